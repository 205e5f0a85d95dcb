Written by make record-schematic from signoff sim signoff/wardref.toml function startup drift psrr noise idd mismatch loop model --schematic -D wires=wired,
2026-12-23. Schematic with the estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12698 | V | tt | 0.12698 | 0.12699 | met on the schematic |
| Whole circuit from power-up: each output in each range, every corner | at least 0.1, at most 0.2 | 0.12176 | V | ss_cold | 0.12176 | 0.13156 | met on the schematic |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.071541 | ms | ss_cold | 0.052846 | 0.071541 | met on the schematic |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.5841 | dB | ff_hot active=0 | -9.9141 | -9.5841 | met on the schematic |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 95.297 | ppm/C | ss_cold_low_rc active=0 | 71.638 | 95.297 | met on the schematic |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 95.297 | ppm/C | ss_cold_low_rc active=0 | 71.638 | 95.297 | met on the schematic |
| VREF1 drift, stretch | at most 120 | 95.297 | ppm/C | ss_cold_low_rc active=0 | 71.638 | 95.297 | met on the schematic (stretch) |
| VREF2 drift, stretch | at most 120 | 95.297 | ppm/C | ss_cold_low_rc active=0 | 71.638 | 95.297 | met on the schematic (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.019637 |  | tt active=0, sigma/mean of 30 samples | 0.0060504 | 0.019637 | met on the schematic |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.022661 |  | tt active=0, sigma/mean of 30 samples | 0.0076378 | 0.022661 | met on the schematic |
| VREF1 PSRR at 100 Hz | at least 30 | 43.656 | dB | ss_cold_low_rc active=1 | 43.656 | 44.138 | met on the schematic |
| VREF2 PSRR at 100 Hz | at least 30 | 43.656 | dB | ss_cold_low_rc active=1 | 43.656 | 44.139 | met on the schematic |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.656 | dB | ss_cold_low_rc active=1 | 43.656 | 44.138 | met on the schematic (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.656 | dB | ss_cold_low_rc active=1 | 43.656 | 44.139 | met on the schematic (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 198.61 | nV/rtHz | ff_hot | 181.98 | 198.61 | met on the schematic |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 198.59 | nV/rtHz | ff_hot | 181.97 | 198.59 | met on the schematic |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 128.4 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 94.025 | 128.4 | met on the schematic |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1281.7 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 938.69 | 1281.7 | met on the schematic |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 | 0.1039 | mV | ss_cold_low_rc active=0 | 0.044866 | 0.1039 | met on the schematic |
| Slower output's settling to 1% after either MODE edge | at most 250 | 105.29 | us | ss_cold | 78.645 | 105.29 | met on the schematic |
| Largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.03629 | mV | ss_cold | 0.011068 | 0.03629 | met on the schematic |
| Model against transistors with R1's coefficient in both: largest error of either output over 0 to 70 C | at most 1 | 0.11051 | mV | ss_cold_low_rc active=0 | 0.071972 | 0.11051 | met on the schematic |

Each value behind the rows:

| Row | Where | Value | Unit |
|---|---|---|---|
| function_tt | tt | 0.126995 | V |
| function_tt | tt | 0.12698 | V |
| function_tt | tt | 0.126989 | V |
| function_tt | tt | 0.126994 | V |
| function | tt | 0.126995 | V |
| function | tt | 0.12698 | V |
| function | tt | 0.126989 | V |
| function | tt | 0.126994 | V |
| function | ss_cold | 0.12177 | V |
| function | ss_cold | 0.121806 | V |
| function | ss_cold | 0.121765 | V |
| function | ss_cold | 0.121771 | V |
| function | ff_hot | 0.131555 | V |
| function | ff_hot | 0.131544 | V |
| function | ff_hot | 0.131551 | V |
| function | ff_hot | 0.131556 | V |
| function | ss_cold_low_rc | 0.123409 | V |
| function | ss_cold_low_rc | 0.123394 | V |
| function | ss_cold_low_rc | 0.123402 | V |
| function | ss_cold_low_rc | 0.123411 | V |
| function | ss_cold_low_rc | 0.12341 | V |
| startup | tt | 0.0528462 | ms |
| startup | ss_cold | 0.0715406 | ms |
| startup | ff_hot | 0.0550031 | ms |
| startup | ss_cold_low_rc | 0.0579436 | ms |
| loop | tt active=0 | -9.75024 | dB |
| loop | tt active=1 | -9.84881 | dB |
| loop | ss_cold active=0 | -9.8 | dB |
| loop | ss_cold active=1 | -9.91412 | dB |
| loop | ff_hot active=0 | -9.58413 | dB |
| loop | ff_hot active=1 | -9.67765 | dB |
| loop | ss_cold_low_rc active=0 | -9.78293 | dB |
| loop | ss_cold_low_rc active=1 | -9.9025 | dB |
| drift_vref1 | tt active=0 | 71.8653 | ppm/C |
| drift_vref1 | tt active=1 | 71.6384 | ppm/C |
| drift_vref1 | ss_cold active=0 | 83.8073 | ppm/C |
| drift_vref1 | ss_cold active=1 | 83.9285 | ppm/C |
| drift_vref1 | ff_hot active=0 | 85.3584 | ppm/C |
| drift_vref1 | ff_hot active=1 | 85.3157 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 | 95.2973 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 | 94.8431 | ppm/C |
| drift_vref2 | tt active=0 | 71.8653 | ppm/C |
| drift_vref2 | tt active=1 | 71.6384 | ppm/C |
| drift_vref2 | ss_cold active=0 | 83.8073 | ppm/C |
| drift_vref2 | ss_cold active=1 | 83.9285 | ppm/C |
| drift_vref2 | ff_hot active=0 | 85.3584 | ppm/C |
| drift_vref2 | ff_hot active=1 | 85.3157 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 | 95.2973 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 | 94.8431 | ppm/C |
| drift_vref1_stretch | tt active=0 | 71.8653 | ppm/C |
| drift_vref1_stretch | tt active=1 | 71.6384 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 | 83.8073 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 | 83.9285 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 | 85.3584 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 | 85.3157 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 | 95.2973 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 | 94.8431 | ppm/C |
| drift_vref2_stretch | tt active=0 | 71.8653 | ppm/C |
| drift_vref2_stretch | tt active=1 | 71.6384 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 | 83.8073 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 | 83.9285 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 | 85.3584 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 | 85.3157 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 | 95.2973 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 | 94.8431 | ppm/C |
| mismatch_vref1 | "tt active=0 |  sigma/mean of 30 samples" | 0.01963714288264239 |
| mismatch_vref1 | "tt active=1 |  sigma/mean of 30 samples" | 0.0060504132684410065 |
| mismatch_vref2 | "tt active=0 |  sigma/mean of 30 samples" | 0.02266077082106014 |
| mismatch_vref2 | "tt active=1 |  sigma/mean of 30 samples" | 0.007637789673057028 |
| psrr_vref1 | tt active=0 | 44.1384 | dB |
| psrr_vref1 | tt active=1 | 44.1361 | dB |
| psrr_vref1 | ss_cold active=0 | 43.769 | dB |
| psrr_vref1 | ss_cold active=1 | 43.7673 | dB |
| psrr_vref1 | ff_hot active=0 | 44.0655 | dB |
| psrr_vref1 | ff_hot active=1 | 44.0679 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 | 43.6582 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 | 43.6557 | dB |
| psrr_vref2 | tt active=0 | 44.1394 | dB |
| psrr_vref2 | tt active=1 | 44.1361 | dB |
| psrr_vref2 | ss_cold active=0 | 43.7706 | dB |
| psrr_vref2 | ss_cold active=1 | 43.7673 | dB |
| psrr_vref2 | ff_hot active=0 | 44.066 | dB |
| psrr_vref2 | ff_hot active=1 | 44.0679 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 | 43.6587 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 | 43.6557 | dB |
| psrr_vref1_stretch | tt active=0 | 44.1384 | dB |
| psrr_vref1_stretch | tt active=1 | 44.1361 | dB |
| psrr_vref1_stretch | ss_cold active=0 | 43.769 | dB |
| psrr_vref1_stretch | ss_cold active=1 | 43.7673 | dB |
| psrr_vref1_stretch | ff_hot active=0 | 44.0655 | dB |
| psrr_vref1_stretch | ff_hot active=1 | 44.0679 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 | 43.6582 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 | 43.6557 | dB |
| psrr_vref2_stretch | tt active=0 | 44.1394 | dB |
| psrr_vref2_stretch | tt active=1 | 44.1361 | dB |
| psrr_vref2_stretch | ss_cold active=0 | 43.7706 | dB |
| psrr_vref2_stretch | ss_cold active=1 | 43.7673 | dB |
| psrr_vref2_stretch | ff_hot active=0 | 44.066 | dB |
| psrr_vref2_stretch | ff_hot active=1 | 44.0679 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 | 43.6587 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 | 43.6557 | dB |
| noise_vref1 | tt | 192.918 | nV/rtHz |
| noise_vref1 | ss_cold | 191.136 | nV/rtHz |
| noise_vref1 | ff_hot | 198.607 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc | 181.98 | nV/rtHz |
| noise_vref2 | tt | 192.896 | nV/rtHz |
| noise_vref2 | ss_cold | 191.1 | nV/rtHz |
| noise_vref2 | ff_hot | 198.594 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc | 181.968 | nV/rtHz |
| idd_sleep | tt temp=27 vdd=1.8 | 105.942 | nA |
| idd_sleep | ss_cold temp=27 vdd=1.8 | 94.0253 | nA |
| idd_sleep | ff_hot temp=27 vdd=1.8 | 124.398 | nA |
| idd_sleep | ss_cold_low_rc temp=27 vdd=1.8 | 128.403 | nA |
| idd_active | tt temp=27 vdd=1.8 | 1055.11 | nA |
| idd_active | ss_cold temp=27 vdd=1.8 | 938.69 | nA |
| idd_active | ff_hot temp=27 vdd=1.8 | 1215.89 | nA |
| idd_active | ss_cold_low_rc temp=27 vdd=1.8 | 1281.66 | nA |
| model | tt active=0 | 0.0728988 | mV |
| model | tt active=1 | 0.0678895 | mV |
| model | ss_cold active=0 | 0.0501315 | mV |
| model | ss_cold active=1 | 0.0448657 | mV |
| model | ff_hot active=0 | 0.0814962 | mV |
| model | ff_hot active=1 | 0.0762864 | mV |
| model | ss_cold_low_rc active=0 | 0.1039 | mV |
| model | ss_cold_low_rc active=1 | 0.0962681 | mV |
| mode_settle | tt | 96.5452 | us |
| mode_settle | ss_cold | 105.29 | us |
| mode_settle | ff_hot | 84.7921 | us |
| mode_settle | ss_cold_low_rc | 78.6454 | us |
| range_step | tt | 0.0146999 | mV |
| range_step | ss_cold | 0.0362904 | mV |
| range_step | ff_hot | 0.0110683 | mV |
| range_step | ss_cold_low_rc | 0.0151901 | mV |
| model_r1tc | tt active=0 | 0.100832 | mV |
| model_r1tc | tt active=1 | 0.0941262 | mV |
| model_r1tc | ss_cold active=0 | 0.0965487 | mV |
| model_r1tc | ss_cold active=1 | 0.0890293 | mV |
| model_r1tc | ff_hot active=0 | 0.077268 | mV |
| model_r1tc | ff_hot active=1 | 0.0719718 | mV |
| model_r1tc | ss_cold_low_rc active=0 | 0.110514 | mV |
| model_r1tc | ss_cold_low_rc active=1 | 0.0994098 | mV |
