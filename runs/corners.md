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
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 |  | mV |  |  |  | not measured |
| Slower output's settling to 1% after either MODE edge | at most 250 | 123.93 | us | ss_cold | 88.555 | 123.93 | met |
| Largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.014119 | mV | ss_cold | 0.0083532 | 0.014119 | met |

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
| mode_settle | tt | 113.873 | us |
| mode_settle | ss_cold | 123.932 | us |
| mode_settle | ff_hot | 98.1072 | us |
| mode_settle | ss_cold_low_rc | 88.5549 | us |
| range_step | tt | 0.00835317 | mV |
| range_step | ss_cold | 0.0141194 | mV |
| range_step | ff_hot | 0.0111654 | mV |
| range_step | ss_cold_low_rc | 0.00871838 | mV |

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
