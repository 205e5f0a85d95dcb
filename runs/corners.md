Written by make record from signoff run signoff/wardref.toml, 2026-12-23. Extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12695 | V | tt | 0.12695 | 0.12696 | met |
| Whole circuit from power-up: each output in each range, every corner | at least 0.1, at most 0.2 | 0.12169 | V | ss_cold | 0.12169 | 0.13155 | met |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.074554 | ms | ss_cold | 0.060707 | 0.074554 | met |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.571 | dB | ff_hot active=0 | -9.8287 | -9.571 | met |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 94.28 | ppm/C | ss_cold_low_rc active=0 | 71.089 | 94.28 | met |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 94.28 | ppm/C | ss_cold_low_rc active=0 | 71.089 | 94.28 | met |
| VREF1 drift, stretch | at most 120 | 94.28 | ppm/C | ss_cold_low_rc active=0 | 71.089 | 94.28 | met (stretch) |
| VREF2 drift, stretch | at most 120 | 94.28 | ppm/C | ss_cold_low_rc active=0 | 71.089 | 94.28 | met (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.024984 |  | tt active=0, sigma/mean of 30 samples | 0.0087719 | 0.024984 | met |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.019566 |  | tt active=0, sigma/mean of 30 samples | 0.0076759 | 0.019566 | met |
| VREF1 PSRR at 100 Hz | at least 30 | 43.654 | dB | ss_cold_low_rc active=1 | 43.654 | 44.135 | met |
| VREF2 PSRR at 100 Hz | at least 30 | 43.654 | dB | ss_cold_low_rc active=1 | 43.654 | 44.135 | met |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.654 | dB | ss_cold_low_rc active=1 | 43.654 | 44.135 | met (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.654 | dB | ss_cold_low_rc active=1 | 43.654 | 44.135 | met (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 198.69 | nV/rtHz | ff_hot | 182.28 | 198.69 | met |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 198.67 | nV/rtHz | ff_hot | 182.27 | 198.67 | met |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 126.97 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 92.976 | 126.97 | met |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1267.4 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 928.15 | 1267.4 | met |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 | 0.08516 | mV | ss_cold active=1 | 0.033196 | 0.08516 | met |
| Slower output's settling to 1% after either MODE edge | at most 250 | 123.93 | us | ss_cold | 88.555 | 123.93 | met |
| Largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.014119 | mV | ss_cold | 0.0083532 | 0.014119 | met |
| Model against transistors with R1's coefficient in both: largest error of either output over 0 to 70 C | at most 1 | 0.078059 | mV | ss_cold active=1 | 0.028416 | 0.078059 | met |

Each value behind the rows:

| Row | Where | Value | Unit |
|---|---|---|---|
| function_tt | tt | 0.126955 | V |
| function_tt | tt | 0.126963 | V |
| function_tt | tt | 0.126948 | V |
| function_tt | tt | 0.126956 | V |
| function | tt | 0.126955 | V |
| function | tt | 0.126963 | V |
| function | tt | 0.126948 | V |
| function | tt | 0.126956 | V |
| function | ss_cold | 0.121704 | V |
| function | ss_cold | 0.12169 | V |
| function | ss_cold | 0.121698 | V |
| function | ff_hot | 0.13154 | V |
| function | ff_hot | 0.131551 | V |
| function | ff_hot | 0.131539 | V |
| function | ss_cold_low_rc | 0.123345 | V |
| function | ss_cold_low_rc | 0.123336 | V |
| function | ss_cold_low_rc | 0.123338 | V |
| startup | tt | 0.0695486 | ms |
| startup | ss_cold | 0.0745539 | ms |
| startup | ff_hot | 0.0607071 | ms |
| startup | ss_cold_low_rc | 0.0628013 | ms |
| loop | tt active=0 | -9.67879 | dB |
| loop | tt active=1 | -9.76663 | dB |
| loop | ss_cold active=0 | -9.72685 | dB |
| loop | ss_cold active=1 | -9.82871 | dB |
| loop | ff_hot active=0 | -9.57097 | dB |
| loop | ff_hot active=1 | -9.65539 | dB |
| loop | ss_cold_low_rc active=0 | -9.71046 | dB |
| loop | ss_cold_low_rc active=1 | -9.81709 | dB |
| drift_vref1 | tt active=0 | 71.0888 | ppm/C |
| drift_vref1 | tt active=1 | 71.2137 | ppm/C |
| drift_vref1 | ss_cold active=0 | 85.202 | ppm/C |
| drift_vref1 | ss_cold active=1 | 84.9066 | ppm/C |
| drift_vref1 | ff_hot active=0 | 85.0282 | ppm/C |
| drift_vref1 | ff_hot active=1 | 85.2894 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 | 94.2798 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 | 94.129 | ppm/C |
| drift_vref2 | tt active=0 | 71.0888 | ppm/C |
| drift_vref2 | tt active=1 | 71.2137 | ppm/C |
| drift_vref2 | ss_cold active=0 | 85.202 | ppm/C |
| drift_vref2 | ss_cold active=1 | 84.9066 | ppm/C |
| drift_vref2 | ff_hot active=0 | 85.0282 | ppm/C |
| drift_vref2 | ff_hot active=1 | 85.2894 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 | 94.2798 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 | 94.129 | ppm/C |
| drift_vref1_stretch | tt active=0 | 71.0888 | ppm/C |
| drift_vref1_stretch | tt active=1 | 71.2137 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 | 85.202 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 | 84.9066 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 | 85.0282 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 | 85.2894 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 | 94.2798 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 | 94.129 | ppm/C |
| drift_vref2_stretch | tt active=0 | 71.0888 | ppm/C |
| drift_vref2_stretch | tt active=1 | 71.2137 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 | 85.202 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 | 84.9066 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 | 85.0282 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 | 85.2894 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 | 94.2798 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 | 94.129 | ppm/C |
| mismatch_vref1 | "tt active=0 |  sigma/mean of 30 samples" | 0.02498394034182721 |
| mismatch_vref1 | "tt active=1 |  sigma/mean of 30 samples" | 0.008771938437932988 |
| mismatch_vref2 | "tt active=0 |  sigma/mean of 30 samples" | 0.019565607415910173 |
| mismatch_vref2 | "tt active=1 |  sigma/mean of 30 samples" | 0.007675916094275839 |
| psrr_vref1 | tt active=0 | 44.1348 | dB |
| psrr_vref1 | tt active=1 | 44.1335 | dB |
| psrr_vref1 | ss_cold active=0 | 43.7663 | dB |
| psrr_vref1 | ss_cold active=1 | 43.7654 | dB |
| psrr_vref1 | ff_hot active=0 | 44.0632 | dB |
| psrr_vref1 | ff_hot active=1 | 44.0667 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 | 43.6561 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 | 43.6545 | dB |
| psrr_vref2 | tt active=0 | 44.1348 | dB |
| psrr_vref2 | tt active=1 | 44.1335 | dB |
| psrr_vref2 | ss_cold active=0 | 43.7668 | dB |
| psrr_vref2 | ss_cold active=1 | 43.7654 | dB |
| psrr_vref2 | ff_hot active=0 | 44.0631 | dB |
| psrr_vref2 | ff_hot active=1 | 44.0667 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 | 43.6561 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 | 43.6545 | dB |
| psrr_vref1_stretch | tt active=0 | 44.1348 | dB |
| psrr_vref1_stretch | tt active=1 | 44.1335 | dB |
| psrr_vref1_stretch | ss_cold active=0 | 43.7663 | dB |
| psrr_vref1_stretch | ss_cold active=1 | 43.7654 | dB |
| psrr_vref1_stretch | ff_hot active=0 | 44.0632 | dB |
| psrr_vref1_stretch | ff_hot active=1 | 44.0667 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 | 43.6561 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 | 43.6545 | dB |
| psrr_vref2_stretch | tt active=0 | 44.1348 | dB |
| psrr_vref2_stretch | tt active=1 | 44.1335 | dB |
| psrr_vref2_stretch | ss_cold active=0 | 43.7668 | dB |
| psrr_vref2_stretch | ss_cold active=1 | 43.7654 | dB |
| psrr_vref2_stretch | ff_hot active=0 | 44.0631 | dB |
| psrr_vref2_stretch | ff_hot active=1 | 44.0667 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 | 43.6561 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 | 43.6545 | dB |
| noise_vref1 | tt | 193.365 | nV/rtHz |
| noise_vref1 | ss_cold | 191.519 | nV/rtHz |
| noise_vref1 | ff_hot | 198.685 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc | 182.282 | nV/rtHz |
| noise_vref2 | tt | 193.341 | nV/rtHz |
| noise_vref2 | ss_cold | 191.479 | nV/rtHz |
| noise_vref2 | ff_hot | 198.67 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc | 182.268 | nV/rtHz |
| idd_sleep | tt temp=27 vdd=1.8 | 105.234 | nA |
| idd_sleep | ss_cold temp=27 vdd=1.8 | 92.9756 | nA |
| idd_sleep | ff_hot temp=27 vdd=1.8 | 124.153 | nA |
| idd_sleep | ss_cold_low_rc temp=27 vdd=1.8 | 126.966 | nA |
| idd_active | tt temp=27 vdd=1.8 | 1048.0 | nA |
| idd_active | ss_cold temp=27 vdd=1.8 | 928.147 | nA |
| idd_active | ff_hot temp=27 vdd=1.8 | 1213.46 | nA |
| idd_active | ss_cold_low_rc temp=27 vdd=1.8 | 1267.38 | nA |
| model | tt active=0 | 0.0348733 | mV |
| model | tt active=1 | 0.0331963 | mV |
| model | ss_cold active=0 | 0.0783 | mV |
| model | ss_cold active=1 | 0.0851601 | mV |
| model | ff_hot active=0 | 0.0697289 | mV |
| model | ff_hot active=1 | 0.064338 | mV |
| model | ss_cold_low_rc active=0 | 0.0400449 | mV |
| model | ss_cold_low_rc active=1 | 0.0378162 | mV |
| mode_settle | tt | 113.873 | us |
| mode_settle | ss_cold | 123.932 | us |
| mode_settle | ff_hot | 98.1072 | us |
| mode_settle | ss_cold_low_rc | 88.5549 | us |
| range_step | tt | 0.00835317 | mV |
| range_step | ss_cold | 0.0141194 | mV |
| range_step | ff_hot | 0.0111654 | mV |
| range_step | ss_cold_low_rc | 0.00871838 | mV |
| model_r1tc | tt active=0 | 0.0552171 | mV |
| model_r1tc | tt active=1 | 0.0512945 | mV |
| model_r1tc | ss_cold active=0 | 0.071732 | mV |
| model_r1tc | ss_cold active=1 | 0.0780588 | mV |
| model_r1tc | ff_hot active=0 | 0.0624322 | mV |
| model_r1tc | ff_hot active=1 | 0.0596334 | mV |
| model_r1tc | ss_cold_low_rc active=0 | 0.0364175 | mV |
| model_r1tc | ss_cold_low_rc active=1 | 0.0284156 | mV |

The function bench's own figures, by corner:

ff_hot:

    settle_up_vref1_us = 4.3677
    settle_up_vref2_us = 6.3677
    settle_down_vref1_us = 68.1072
    settle_down_vref2_us = 98.1072
    settle_mode_us = 98.1072
    range_step_mv = 0.0111654
    excursion_up_vref1_mv = 77.2564
    excursion_up_vref2_mv = 6.20217
    excursion_down_vref1_mv = 60.2104
    excursion_down_vref2_mv = 11.6438

ss_cold:

    settle_up_vref1_us = 6.3037
    settle_up_vref2_us = 2.71906
    settle_down_vref1_us = 75.9321
    settle_down_vref2_us = 123.932
    settle_mode_us = 123.932
    range_step_mv = 0.0141194
    excursion_up_vref1_mv = 57.0031
    excursion_up_vref2_mv = 3.19252
    excursion_down_vref1_mv = 49.3766
    excursion_down_vref2_mv = 8.0225

ss_cold_low_rc:

    settle_up_vref1_us = 3.21816
    settle_up_vref2_us = 1.32347
    settle_down_vref1_us = 58.5549
    settle_down_vref2_us = 88.5549
    settle_mode_us = 88.5549
    range_step_mv = 0.00871838
    excursion_up_vref1_mv = 53.8076
    excursion_up_vref2_mv = 3.30478
    excursion_down_vref1_mv = 50.1505
    excursion_down_vref2_mv = 10.0851

tt:

    settle_up_vref1_us = 3.62748
    settle_up_vref2_us = 1.40054
    settle_down_vref1_us = 73.8725
    settle_down_vref2_us = 113.873
    settle_mode_us = 113.873
    range_step_mv = 0.00835317
    excursion_up_vref1_mv = 75.5115
    excursion_up_vref2_mv = 4.95991
    excursion_down_vref1_mv = 53.1447
    excursion_down_vref2_mv = 10.0646

The model bench's own figures, by corner and range:

ff_hot_active_0:

    err_mv = 0.0697289
    err_r1tc_mv = 0.0624322
    fit_diode_mv = 1.0068
    fit_follower_mv = 1.39862
    fit_sink = 0.00919578
    fit_beta12 = 0.00190936
    model_drift_plain_ppm = 25.1685
    model_drift_r1tc_ppm = 83.6687
    constant_beta_shift_mv = 0.704992
    vth_d_mv = 400.771
    vth_d_tc_uv_per_c = -1144.2
    n_d = 1.62055
    vth_f_mv = 293.819
    beta_f = 0.200028
    n_f = 1.35536
    sink_ratio = 0.944084
    beta12 = 0.183799
    r1_mohm = 3.90375
    r1_tc1_ppm = -2320
    model_vn_nv = 201.596
    model_vn_r1_nv = 5.7262
    model_vn_without_r1_nv = 201.515

ff_hot_active_1:

    err_mv = 0.064338
    err_r1tc_mv = 0.0596334
    fit_diode_mv = 1.0068
    fit_follower_mv = 1.39862
    fit_sink = 0.00919578
    fit_beta12 = 0.00190922
    model_drift_plain_ppm = 25.1716
    model_drift_r1tc_ppm = 83.6656
    constant_beta_shift_mv = 0.704997
    vth_d_mv = 400.771
    vth_d_tc_uv_per_c = -1144.2
    n_d = 1.62055
    vth_f_mv = 293.819
    beta_f = 0.200028
    n_f = 1.35536
    sink_ratio = 0.944084
    beta12 = 0.1838
    r1_mohm = 3.90382
    r1_tc1_ppm = -2320
    model_vn_nv = 201.597
    model_vn_r1_nv = 5.72625
    model_vn_without_r1_nv = 201.516

ss_cold_active_0:

    err_mv = 0.0783
    err_r1tc_mv = 0.071732
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4421
    fit_sink = 0.00938623
    fit_beta12 = 0.00172828
    model_drift_plain_ppm = 83.7148
    model_drift_r1tc_ppm = 49.0721
    constant_beta_shift_mv = 0.7607
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 339.646
    beta_f = 0.200192
    n_f = 1.36155
    sink_ratio = 0.940141
    beta12 = 0.158153
    r1_mohm = 5.28144
    r1_tc1_ppm = -2620
    model_vn_nv = 200.21
    model_vn_r1_nv = 4.29606
    model_vn_without_r1_nv = 200.164

ss_cold_active_1:

    err_mv = 0.0851601
    err_r1tc_mv = 0.0780588
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4421
    fit_sink = 0.00938623
    fit_beta12 = 0.00172825
    model_drift_plain_ppm = 83.7184
    model_drift_r1tc_ppm = 49.0686
    constant_beta_shift_mv = 0.760705
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 339.646
    beta_f = 0.200192
    n_f = 1.36155
    sink_ratio = 0.940141
    beta12 = 0.158153
    r1_mohm = 5.28153
    r1_tc1_ppm = -2620
    model_vn_nv = 200.213
    model_vn_r1_nv = 4.2961
    model_vn_without_r1_nv = 200.167

ss_cold_low_rc_active_0:

    err_mv = 0.0400449
    err_r1tc_mv = 0.0364175
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4421
    fit_sink = 0.00938623
    fit_beta12 = 0.00153493
    model_drift_plain_ppm = 22.6987
    model_drift_r1tc_ppm = 92.3685
    constant_beta_shift_mv = 0.681289
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 339.646
    beta_f = 0.200192
    n_f = 1.36155
    sink_ratio = 0.940141
    beta12 = 0.144926
    r1_mohm = 3.90386
    r1_tc1_ppm = -2320
    model_vn_nv = 187.352
    model_vn_r1_nv = 3.64525
    model_vn_without_r1_nv = 187.316

ss_cold_low_rc_active_1:

    err_mv = 0.0378162
    err_r1tc_mv = 0.0284156
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4421
    fit_sink = 0.00938623
    fit_beta12 = 0.00153486
    model_drift_plain_ppm = 22.7023
    model_drift_r1tc_ppm = 92.365
    constant_beta_shift_mv = 0.681294
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 339.646
    beta_f = 0.200192
    n_f = 1.36155
    sink_ratio = 0.940141
    beta12 = 0.144927
    r1_mohm = 3.90392
    r1_tc1_ppm = -2320
    model_vn_nv = 187.352
    model_vn_r1_nv = 3.64529
    model_vn_without_r1_nv = 187.316

tt_active_0:

    err_mv = 0.0348733
    err_r1tc_mv = 0.0552171
    fit_diode_mv = 0.961666
    fit_follower_mv = 1.42634
    fit_sink = 0.00928739
    fit_beta12 = 0.00140786
    model_drift_plain_ppm = 54.2529
    model_drift_r1tc_ppm = 65.958
    constant_beta_shift_mv = 0.732355
    vth_d_mv = 418.32
    vth_d_tc_uv_per_c = -1141.02
    n_d = 1.62228
    vth_f_mv = 316.153
    beta_f = 0.199999
    n_f = 1.35768
    sink_ratio = 0.942095
    beta12 = 0.166176
    r1_mohm = 4.59257
    r1_tc1_ppm = -2470
    model_vn_nv = 199.375
    model_vn_r1_nv = 4.90215
    model_vn_without_r1_nv = 199.314

tt_active_1:

    err_mv = 0.0331963
    err_r1tc_mv = 0.0512945
    fit_diode_mv = 0.961666
    fit_follower_mv = 1.42634
    fit_sink = 0.00928739
    fit_beta12 = 0.00140787
    model_drift_plain_ppm = 54.2562
    model_drift_r1tc_ppm = 65.9547
    constant_beta_shift_mv = 0.732359
    vth_d_mv = 418.32
    vth_d_tc_uv_per_c = -1141.02
    n_d = 1.62228
    vth_f_mv = 316.153
    beta_f = 0.199999
    n_f = 1.35768
    sink_ratio = 0.942095
    beta12 = 0.166177
    r1_mohm = 4.59264
    r1_tc1_ppm = -2470
    model_vn_nv = 199.375
    model_vn_r1_nv = 4.90219
    model_vn_without_r1_nv = 199.315
