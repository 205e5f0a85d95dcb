Written by make record from signoff run signoff/wardref.toml, 2026-12-23. Extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12699 | V | tt | 0.12699 | 0.12699 | met |
| Whole circuit from power-up: each output in each range, every corner and supply | at least 0.1, at most 0.2 | 0.12175 | V | ss_cold vdd=1.5 | 0.12175 | 0.13156 | met |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.071187 | ms | ss_cold vdd=1.5 | 0.055174 | 0.071187 | met |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.4612 | dB | ff_hot active=0 vdd=1.5 | -10.039 | -9.4612 | met |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 108.24 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 65.455 | 108.24 | met |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 108.24 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 65.456 | 108.24 | met |
| VREF1 drift, stretch | at most 120 | 108.24 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 65.455 | 108.24 | met (stretch) |
| VREF2 drift, stretch | at most 120 | 108.24 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 65.456 | 108.24 | met (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.022638 |  | tt active=0, sigma/mean of 30 samples | 0.007502 | 0.022638 | met |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.023722 |  | tt active=0, sigma/mean of 30 samples | 0.0062954 | 0.023722 | met |
| VREF1 PSRR at 100 Hz | at least 30 | 43.302 | dB | ff_hot active=1 vdd=1.5 | 43.302 | 44.659 | met |
| VREF2 PSRR at 100 Hz | at least 30 | 43.302 | dB | ff_hot active=1 vdd=1.5 | 43.302 | 44.659 | met |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.302 | dB | ff_hot active=1 vdd=1.5 | 43.302 | 44.659 | met (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.302 | dB | ff_hot active=1 vdd=1.5 | 43.302 | 44.659 | met (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 199.38 | nV/rtHz | ff_hot vdd=1.5 | 181.14 | 199.38 | met |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 199.37 | nV/rtHz | ff_hot vdd=1.5 | 181.12 | 199.37 | met |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 128.41 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 94.035 | 128.41 | met |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1281.9 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 938.82 | 1281.9 | met |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 | 0.10357 | mV | ss_cold_low_rc active=0 vdd=1.5 | 0.045325 | 0.10357 | met |
| Slower output's settling to 1% after either MODE edge | at most 250 | 132.28 | us | ss_cold vdd=1.95 | 87.052 | 132.28 | met |
| Nominal circuit: largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.029676 | mV | ff_hot vdd=1.8 | 0.0040537 | 0.029676 | met |
| VREF2's peak to peak over VREF1's under a 100 kHz full-swing clock through 15 fF onto VREF1, active range | at most -66 | -70.564 | dB | ff_hot vdd=1.95 | -73.89 | -70.564 | met |
| Model against transistors with R1's coefficient in both: largest error of either output over 0 to 70 C | at most 1 | 0.11027 | mV | ss_cold_low_rc active=0 vdd=1.5 | 0.064218 | 0.11027 | met |
| Model's box drift against the transistors', either output, with and without R1's coefficient | at most 10 | 8.8743 | ppm/C | ss_cold active=0 vdd=1.5 | 2.6194 | 8.8743 | met |

Each value behind the rows:

| Row | Where | Value | Unit |
|---|---|---|---|
| function_tt | tt | 0.126995 | V |
| function_tt | tt | 0.126994 | V |
| function_tt | tt | 0.12699 | V |
| function | tt vdd=1.5 | 0.12507 | V |
| function | tt vdd=1.5 | 0.12506 | V |
| function | tt vdd=1.5 | 0.125064 | V |
| function | tt vdd=1.8 | 0.126995 | V |
| function | tt vdd=1.8 | 0.126994 | V |
| function | tt vdd=1.8 | 0.12699 | V |
| function | tt vdd=1.95 | 0.127913 | V |
| function | tt vdd=1.95 | 0.127915 | V |
| function | tt vdd=1.95 | 0.127907 | V |
| function | ss_cold vdd=1.5 | 0.12177 | V |
| function | ss_cold vdd=1.5 | 0.121748 | V |
| function | ss_cold vdd=1.5 | 0.121764 | V |
| function | ss_cold vdd=1.8 | 0.123646 | V |
| function | ss_cold vdd=1.8 | 0.123643 | V |
| function | ss_cold vdd=1.8 | 0.123642 | V |
| function | ss_cold vdd=1.95 | 0.124538 | V |
| function | ss_cold vdd=1.95 | 0.124523 | V |
| function | ss_cold vdd=1.95 | 0.124532 | V |
| function | ss_cold vdd=1.95 | 0.124537 | V |
| function | ff_hot vdd=1.5 | 0.128613 | V |
| function | ff_hot vdd=1.5 | 0.128609 | V |
| function | ff_hot vdd=1.8 | 0.130603 | V |
| function | ff_hot vdd=1.8 | 0.130633 | V |
| function | ff_hot vdd=1.8 | 0.130599 | V |
| function | ff_hot vdd=1.95 | 0.131555 | V |
| function | ff_hot vdd=1.95 | 0.131561 | V |
| function | ff_hot vdd=1.95 | 0.131551 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123409 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123386 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123402 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.12531 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125302 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125304 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126213 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126201 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126206 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126214 | V |
| startup | tt vdd=1.5 | 0.0655884 | ms |
| startup | tt vdd=1.8 | 0.062043 | ms |
| startup | tt vdd=1.95 | 0.0622965 | ms |
| startup | ss_cold vdd=1.5 | 0.0711868 | ms |
| startup | ss_cold vdd=1.8 | 0.0704271 | ms |
| startup | ss_cold vdd=1.95 | 0.0666161 | ms |
| startup | ff_hot vdd=1.5 | 0.0614851 | ms |
| startup | ff_hot vdd=1.8 | 0.0578086 | ms |
| startup | ff_hot vdd=1.95 | 0.0583507 | ms |
| startup | ss_cold_low_rc vdd=1.5 | 0.0597165 | ms |
| startup | ss_cold_low_rc vdd=1.8 | 0.0566555 | ms |
| startup | ss_cold_low_rc vdd=1.95 | 0.0551744 | ms |
| loop | tt active=0 vdd=1.5 | -9.62709 | dB |
| loop | tt active=0 vdd=1.8 | -9.75029 | dB |
| loop | tt active=0 vdd=1.95 | -9.8112 | dB |
| loop | tt active=1 vdd=1.5 | -9.72058 | dB |
| loop | tt active=1 vdd=1.8 | -9.83819 | dB |
| loop | tt active=1 vdd=1.95 | -9.89656 | dB |
| loop | ss_cold active=0 vdd=1.5 | -9.79913 | dB |
| loop | ss_cold active=0 vdd=1.8 | -9.89711 | dB |
| loop | ss_cold active=0 vdd=1.95 | -9.94361 | dB |
| loop | ss_cold active=1 vdd=1.5 | -9.90247 | dB |
| loop | ss_cold active=1 vdd=1.8 | -9.99523 | dB |
| loop | ss_cold active=1 vdd=1.95 | -10.0392 | dB |
| loop | ff_hot active=0 vdd=1.5 | -9.46116 | dB |
| loop | ff_hot active=0 vdd=1.8 | -9.54421 | dB |
| loop | ff_hot active=0 vdd=1.95 | -9.58429 | dB |
| loop | ff_hot active=1 vdd=1.5 | -9.54276 | dB |
| loop | ff_hot active=1 vdd=1.8 | -9.61934 | dB |
| loop | ff_hot active=1 vdd=1.95 | -9.66733 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.5 | -9.78191 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.8 | -9.87007 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.95 | -9.92427 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.5 | -9.89013 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.8 | -9.97294 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.95 | -10.0245 | dB |
| drift_vref1 | tt active=0 vdd=1.5 | 65.4554 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.8 | 71.8717 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.95 | 76.8792 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.5 | 65.5715 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.8 | 71.6603 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.95 | 76.6844 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.5 | 83.7707 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.8 | 73.5778 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.95 | 72.4432 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.5 | 83.9184 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.8 | 73.6976 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.95 | 72.2429 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.5 | 72.4743 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.8 | 80.7136 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.95 | 85.3571 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.5 | 72.4379 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.8 | 80.7036 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.95 | 85.3412 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 95.3047 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 103.466 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 108.244 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 94.8653 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 103.135 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 107.934 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.5 | 65.4555 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.8 | 71.8717 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.95 | 76.8791 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.5 | 65.5715 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.8 | 71.6603 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.95 | 76.6844 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.5 | 83.7707 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.8 | 73.5777 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.95 | 72.4432 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.5 | 83.9184 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.8 | 73.6976 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.95 | 72.2429 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.5 | 72.4743 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.8 | 80.7136 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.95 | 85.3571 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.5 | 72.4379 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.8 | 80.7036 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.95 | 85.3412 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 95.3047 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 103.466 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 108.244 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 94.8653 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 103.135 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 107.934 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.5 | 65.4554 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.8 | 71.8717 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.95 | 76.8792 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.5 | 65.5715 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.8 | 71.6603 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.95 | 76.6844 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.5 | 83.7707 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.8 | 73.5778 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.95 | 72.4432 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.5 | 83.9184 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.8 | 73.6976 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.95 | 72.2429 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.5 | 72.4743 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.8 | 80.7136 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.95 | 85.3571 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.5 | 72.4379 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.8 | 80.7036 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.95 | 85.3412 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 95.3047 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 103.466 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 108.244 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 94.8653 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 103.135 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 107.934 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.5 | 65.4555 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.8 | 71.8717 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.95 | 76.8791 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.5 | 65.5715 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.8 | 71.6603 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.95 | 76.6844 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.5 | 83.7707 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.8 | 73.5777 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.95 | 72.4432 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.5 | 83.9184 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.8 | 73.6976 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.95 | 72.2429 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.5 | 72.4743 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.8 | 80.7136 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.95 | 85.3571 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.5 | 72.4379 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.8 | 80.7036 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.95 | 85.3412 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 95.3047 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 103.466 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 108.244 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 94.8653 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 103.135 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 107.934 | ppm/C |
| mismatch_vref1 | "tt active=0 |  sigma/mean of 30 samples" | 0.02263754081507461 |
| mismatch_vref1 | "tt active=1 |  sigma/mean of 30 samples" | 0.007502033976239793 |
| mismatch_vref2 | "tt active=0 |  sigma/mean of 30 samples" | 0.023721553937684055 |
| mismatch_vref2 | "tt active=1 |  sigma/mean of 30 samples" | 0.006295432017365591 |
| psrr_vref1 | tt active=0 vdd=1.5 | 43.5667 | dB |
| psrr_vref1 | tt active=0 vdd=1.8 | 44.1363 | dB |
| psrr_vref1 | tt active=0 vdd=1.95 | 44.4027 | dB |
| psrr_vref1 | tt active=1 vdd=1.5 | 43.5624 | dB |
| psrr_vref1 | tt active=1 vdd=1.8 | 44.136 | dB |
| psrr_vref1 | tt active=1 vdd=1.95 | 44.4038 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.5 | 43.7668 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.8 | 44.3744 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.95 | 44.6572 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.5 | 43.7673 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.8 | 44.3752 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.95 | 44.6593 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.5 | 43.3066 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.8 | 43.822 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.95 | 44.0636 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.5 | 43.3022 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.8 | 43.8236 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.95 | 44.0678 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 43.6566 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 44.2617 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 44.544 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 43.6558 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 44.2596 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 44.5434 | dB |
| psrr_vref2 | tt active=0 vdd=1.5 | 43.5678 | dB |
| psrr_vref2 | tt active=0 vdd=1.8 | 44.1373 | dB |
| psrr_vref2 | tt active=0 vdd=1.95 | 44.4037 | dB |
| psrr_vref2 | tt active=1 vdd=1.5 | 43.5624 | dB |
| psrr_vref2 | tt active=1 vdd=1.8 | 44.136 | dB |
| psrr_vref2 | tt active=1 vdd=1.95 | 44.4038 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.5 | 43.7685 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.8 | 44.376 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.95 | 44.6587 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.5 | 43.7673 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.8 | 44.3753 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.95 | 44.6593 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.5 | 43.3072 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.8 | 43.8226 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.95 | 44.0642 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.5 | 43.3022 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.8 | 43.8236 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.95 | 44.0678 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 43.6572 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 44.2622 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 44.5445 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 43.6558 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 44.2596 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 44.5434 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.5 | 43.5667 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.8 | 44.1363 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.95 | 44.4027 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.5 | 43.5624 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.8 | 44.136 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.95 | 44.4038 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.5 | 43.7668 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.8 | 44.3744 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.95 | 44.6572 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.5 | 43.7673 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.8 | 44.3752 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.95 | 44.6593 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.5 | 43.3066 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.8 | 43.822 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.95 | 44.0636 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.5 | 43.3022 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.8 | 43.8236 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.95 | 44.0678 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6566 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2617 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.544 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.6558 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2596 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5434 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.5 | 43.5678 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.8 | 44.1373 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.95 | 44.4037 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.5 | 43.5624 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.8 | 44.136 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.95 | 44.4038 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.5 | 43.7685 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.8 | 44.376 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.95 | 44.6587 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.5 | 43.7673 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.8 | 44.3753 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.95 | 44.6593 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.5 | 43.3072 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.8 | 43.8226 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.95 | 44.0642 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.5 | 43.3022 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.8 | 43.8236 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.95 | 44.0678 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6572 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2622 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5445 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.6558 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2596 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5434 | dB |
| noise_vref1 | tt vdd=1.5 | 193.768 | nV/rtHz |
| noise_vref1 | tt vdd=1.8 | 192.939 | nV/rtHz |
| noise_vref1 | tt vdd=1.95 | 192.595 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.5 | 191.159 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.8 | 190.464 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.95 | 190.135 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.5 | 199.383 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.8 | 198.911 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.95 | 198.63 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.5 | 182.004 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.8 | 181.414 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.95 | 181.137 | nV/rtHz |
| noise_vref2 | tt vdd=1.5 | 193.743 | nV/rtHz |
| noise_vref2 | tt vdd=1.8 | 192.915 | nV/rtHz |
| noise_vref2 | tt vdd=1.95 | 192.572 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.5 | 191.121 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.8 | 190.427 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.95 | 190.099 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.5 | 199.368 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.8 | 198.897 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.95 | 198.616 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.5 | 181.992 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.8 | 181.402 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.95 | 181.125 | nV/rtHz |
| idd_sleep | tt temp=27 vdd=1.8 | 105.953 | nA |
| idd_sleep | ss_cold temp=27 vdd=1.8 | 94.0355 | nA |
| idd_sleep | ff_hot temp=27 vdd=1.8 | 124.409 | nA |
| idd_sleep | ss_cold_low_rc temp=27 vdd=1.8 | 128.412 | nA |
| idd_active | tt temp=27 vdd=1.8 | 1055.26 | nA |
| idd_active | ss_cold temp=27 vdd=1.8 | 938.819 | nA |
| idd_active | ff_hot temp=27 vdd=1.8 | 1216.11 | nA |
| idd_active | ss_cold_low_rc temp=27 vdd=1.8 | 1281.9 | nA |
| model | tt active=0 vdd=1.5 | 0.0767303 | mV |
| model | tt active=0 vdd=1.8 | 0.0731942 | mV |
| model | tt active=0 vdd=1.95 | 0.0535605 | mV |
| model | tt active=1 vdd=1.5 | 0.0717229 | mV |
| model | tt active=1 vdd=1.8 | 0.0684234 | mV |
| model | tt active=1 vdd=1.95 | 0.0486591 | mV |
| model | ss_cold active=0 vdd=1.5 | 0.0499418 | mV |
| model | ss_cold active=0 vdd=1.8 | 0.0584751 | mV |
| model | ss_cold active=0 vdd=1.95 | 0.0523065 | mV |
| model | ss_cold active=1 vdd=1.5 | 0.0453253 | mV |
| model | ss_cold active=1 vdd=1.8 | 0.0520348 | mV |
| model | ss_cold active=1 vdd=1.95 | 0.0455371 | mV |
| model | ff_hot active=0 vdd=1.5 | 0.0917725 | mV |
| model | ff_hot active=0 vdd=1.8 | 0.0930314 | mV |
| model | ff_hot active=0 vdd=1.95 | 0.0819154 | mV |
| model | ff_hot active=1 vdd=1.5 | 0.0863199 | mV |
| model | ff_hot active=1 vdd=1.8 | 0.0880644 | mV |
| model | ff_hot active=1 vdd=1.95 | 0.0769114 | mV |
| model | ss_cold_low_rc active=0 vdd=1.5 | 0.103573 | mV |
| model | ss_cold_low_rc active=0 vdd=1.8 | 0.0867958 | mV |
| model | ss_cold_low_rc active=0 vdd=1.95 | 0.102248 | mV |
| model | ss_cold_low_rc active=1 vdd=1.5 | 0.0968654 | mV |
| model | ss_cold_low_rc active=1 vdd=1.8 | 0.0808323 | mV |
| model | ss_cold_low_rc active=1 vdd=1.95 | 0.0944318 | mV |
| mode_settle | tt vdd=1.5 | 104.362 | us |
| mode_settle | tt vdd=1.8 | 110.761 | us |
| mode_settle | tt vdd=1.95 | 114.19 | us |
| mode_settle | ss_cold vdd=1.5 | 119.016 | us |
| mode_settle | ss_cold vdd=1.8 | 128.696 | us |
| mode_settle | ss_cold vdd=1.95 | 132.278 | us |
| mode_settle | ff_hot vdd=1.5 | 90.7514 | us |
| mode_settle | ff_hot vdd=1.8 | 95.2555 | us |
| mode_settle | ff_hot vdd=1.95 | 97.7572 | us |
| mode_settle | ss_cold_low_rc vdd=1.5 | 87.0518 | us |
| mode_settle | ss_cold_low_rc vdd=1.8 | 93.1789 | us |
| mode_settle | ss_cold_low_rc vdd=1.95 | 94.5691 | us |
| range_step_nominal | tt vdd=1.5 | 0.0102229 | mV |
| range_step_nominal | tt vdd=1.8 | 0.00576596 | mV |
| range_step_nominal | tt vdd=1.95 | 0.00607636 | mV |
| range_step_nominal | ss_cold vdd=1.5 | 0.0215679 | mV |
| range_step_nominal | ss_cold vdd=1.8 | 0.00464683 | mV |
| range_step_nominal | ss_cold vdd=1.95 | 0.0150359 | mV |
| range_step_nominal | ff_hot vdd=1.5 | 0.00405374 | mV |
| range_step_nominal | ff_hot vdd=1.8 | 0.0296756 | mV |
| range_step_nominal | ff_hot vdd=1.95 | 0.0052604 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.5 | 0.0225801 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.8 | 0.00804753 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.95 | 0.0127583 | mV |
| kickback | tt vdd=1.5 | -72.6003 | dB |
| kickback | tt vdd=1.8 | -72.3159 | dB |
| kickback | tt vdd=1.95 | -72.1903 | dB |
| kickback | ss_cold vdd=1.5 | -73.8901 | dB |
| kickback | ss_cold vdd=1.8 | -73.5944 | dB |
| kickback | ss_cold vdd=1.95 | -73.4611 | dB |
| kickback | ff_hot vdd=1.5 | -70.914 | dB |
| kickback | ff_hot vdd=1.8 | -70.6711 | dB |
| kickback | ff_hot vdd=1.95 | -70.5644 | dB |
| kickback | ss_cold_low_rc vdd=1.5 | -71.4857 | dB |
| kickback | ss_cold_low_rc vdd=1.8 | -71.2198 | dB |
| kickback | ss_cold_low_rc vdd=1.95 | -71.0948 | dB |
| model_r1tc | tt active=0 vdd=1.5 | 0.098054 | mV |
| model_r1tc | tt active=0 vdd=1.8 | 0.101256 | mV |
| model_r1tc | tt active=0 vdd=1.95 | 0.0707058 | mV |
| model_r1tc | tt active=1 vdd=1.5 | 0.0909609 | mV |
| model_r1tc | tt active=1 vdd=1.8 | 0.0948345 | mV |
| model_r1tc | tt active=1 vdd=1.95 | 0.0642177 | mV |
| model_r1tc | ss_cold active=0 vdd=1.5 | 0.0965584 | mV |
| model_r1tc | ss_cold active=0 vdd=1.8 | 0.0759702 | mV |
| model_r1tc | ss_cold active=0 vdd=1.95 | 0.0714279 | mV |
| model_r1tc | ss_cold active=1 vdd=1.5 | 0.0896296 | mV |
| model_r1tc | ss_cold active=1 vdd=1.8 | 0.0695488 | mV |
| model_r1tc | ss_cold active=1 vdd=1.95 | 0.0648808 | mV |
| model_r1tc | ff_hot active=0 vdd=1.5 | 0.0921461 | mV |
| model_r1tc | ff_hot active=0 vdd=1.8 | 0.094015 | mV |
| model_r1tc | ff_hot active=0 vdd=1.95 | 0.0777534 | mV |
| model_r1tc | ff_hot active=1 vdd=1.5 | 0.0867778 | mV |
| model_r1tc | ff_hot active=1 vdd=1.8 | 0.0892235 | mV |
| model_r1tc | ff_hot active=1 vdd=1.95 | 0.0728095 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.5 | 0.110274 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.8 | 0.0910585 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.95 | 0.0911692 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.5 | 0.100176 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.8 | 0.083477 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.95 | 0.0835068 | mV |
| model_shape | tt active=0 vdd=1.5 | 5.36198 | ppm/C |
| model_shape | tt active=0 vdd=1.8 | 5.91373 | ppm/C |
| model_shape | tt active=0 vdd=1.95 | 4.60387 | ppm/C |
| model_shape | tt active=1 vdd=1.5 | 5.08141 | ppm/C |
| model_shape | tt active=1 vdd=1.8 | 5.70553 | ppm/C |
| model_shape | tt active=1 vdd=1.95 | 4.4124 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.5 | 8.87435 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.8 | 7.73527 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.95 | 7.42358 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.5 | 8.55881 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.8 | 7.51518 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.95 | 7.22677 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.5 | 3.51222 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.8 | 3.5265 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.95 | 4.09472 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.5 | 3.35203 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.8 | 3.40199 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.95 | 3.38892 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.5 | 2.93619 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.8 | 3.058 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.95 | 5.09352 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.5 | 2.61944 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.8 | 3.26216 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.95 | 5.12758 | ppm/C |

The function bench's own figures, by corner:

ff_hot_vdd_1.5:

    settle_up_vref1_us = 4.65002
    settle_up_vref2_us = 4.65002
    settle_down_vref1_us = 64.7514
    settle_down_vref2_us = 90.7514
    settle_mode_us = 90.7514
    range_step_mv = 0.00405374
    excursion_up_vref1_mv = 44.6475
    excursion_up_vref2_mv = 3.0908
    excursion_down_vref1_mv = 64.9261
    excursion_down_vref2_mv = 5.12143

ff_hot_vdd_1.8:

    settle_up_vref1_us = 4.02114
    settle_up_vref2_us = 6.02114
    settle_down_vref1_us = 69.2555
    settle_down_vref2_us = 95.2555
    settle_mode_us = 95.2555
    range_step_mv = 0.0296756
    excursion_up_vref1_mv = 40.2047
    excursion_up_vref2_mv = 4.38627
    excursion_down_vref1_mv = 65.8179
    excursion_down_vref2_mv = 5.9495

ff_hot_vdd_1.95:

    settle_up_vref1_us = 3.36064
    settle_up_vref2_us = 5.36064
    settle_down_vref1_us = 69.7572
    settle_down_vref2_us = 97.7572
    settle_mode_us = 97.7572
    range_step_mv = 0.0052604
    excursion_up_vref1_mv = 37.7861
    excursion_up_vref2_mv = 4.92603
    excursion_down_vref1_mv = 66.2223
    excursion_down_vref2_mv = 6.31088

ss_cold_low_rc_vdd_1.5:

    settle_up_vref1_us = 3.99102
    settle_up_vref2_us = 5.99102
    settle_down_vref1_us = 61.0518
    settle_down_vref2_us = 87.0518
    settle_mode_us = 87.0518
    range_step_mv = 0.0225801
    excursion_up_vref1_mv = 42.7256
    excursion_up_vref2_mv = 2.14431
    excursion_down_vref1_mv = 53.1753
    excursion_down_vref2_mv = 5.30581

ss_cold_low_rc_vdd_1.8:

    settle_up_vref1_us = 3.30562
    settle_up_vref2_us = 5.30562
    settle_down_vref1_us = 65.1789
    settle_down_vref2_us = 93.1789
    settle_mode_us = 93.1789
    range_step_mv = 0.00804753
    excursion_up_vref1_mv = 38.3332
    excursion_up_vref2_mv = 3.32189
    excursion_down_vref1_mv = 53.7936
    excursion_down_vref2_mv = 6.10194

ss_cold_low_rc_vdd_1.95:

    settle_up_vref1_us = 3.47125
    settle_up_vref2_us = 5.47125
    settle_down_vref1_us = 68.5691
    settle_down_vref2_us = 94.5691
    settle_mode_us = 94.5691
    range_step_mv = 0.0127583
    excursion_up_vref1_mv = 36.5101
    excursion_up_vref2_mv = 4.14542
    excursion_down_vref1_mv = 54.3319
    excursion_down_vref2_mv = 6.31327

ss_cold_vdd_1.5:

    settle_up_vref1_us = 4.14608
    settle_up_vref2_us = 6.14608
    settle_down_vref1_us = 79.0163
    settle_down_vref2_us = 119.016
    settle_mode_us = 119.016
    range_step_mv = 0.0215679
    excursion_up_vref1_mv = 42.3062
    excursion_up_vref2_mv = 1.98786
    excursion_down_vref1_mv = 52.4737
    excursion_down_vref2_mv = 4.3029

ss_cold_vdd_1.8:

    settle_up_vref1_us = 4.62785
    settle_up_vref2_us = 6.62785
    settle_down_vref1_us = 84.6958
    settle_down_vref2_us = 128.696
    settle_mode_us = 128.696
    range_step_mv = 0.00464683
    excursion_up_vref1_mv = 36.8204
    excursion_up_vref2_mv = 2.92341
    excursion_down_vref1_mv = 53.1848
    excursion_down_vref2_mv = 4.88928

ss_cold_vdd_1.95:

    settle_up_vref1_us = 3.77526
    settle_up_vref2_us = 5.77526
    settle_down_vref1_us = 88.278
    settle_down_vref2_us = 132.278
    settle_mode_us = 132.278
    range_step_mv = 0.0150359
    excursion_up_vref1_mv = 35.3073
    excursion_up_vref2_mv = 3.41205
    excursion_down_vref1_mv = 53.8397
    excursion_down_vref2_mv = 5.09431

tt:

    settle_up_vref1_us = 3.35752
    settle_up_vref2_us = 5.35752
    settle_down_vref1_us = 76.7615
    settle_down_vref2_us = 110.761
    settle_mode_us = 110.761
    range_step_mv = 0.00576596
    excursion_up_vref1_mv = 38.0144
    excursion_up_vref2_mv = 3.4135
    excursion_down_vref1_mv = 58.0891
    excursion_down_vref2_mv = 5.3515

tt_vdd_1.5:

    settle_up_vref1_us = 5.20658
    settle_up_vref2_us = 5.20658
    settle_down_vref1_us = 72.3621
    settle_down_vref2_us = 104.362
    settle_mode_us = 104.362
    range_step_mv = 0.0102229
    excursion_up_vref1_mv = 43.756
    excursion_up_vref2_mv = 2.44948
    excursion_down_vref1_mv = 57.1614
    excursion_down_vref2_mv = 4.67109

tt_vdd_1.8:

    settle_up_vref1_us = 3.35752
    settle_up_vref2_us = 5.35752
    settle_down_vref1_us = 76.7615
    settle_down_vref2_us = 110.761
    settle_mode_us = 110.761
    range_step_mv = 0.00576596
    excursion_up_vref1_mv = 38.0144
    excursion_up_vref2_mv = 3.4135
    excursion_down_vref1_mv = 58.0891
    excursion_down_vref2_mv = 5.3515

tt_vdd_1.95:

    settle_up_vref1_us = 4.43926
    settle_up_vref2_us = 6.43926
    settle_down_vref1_us = 80.1902
    settle_down_vref2_us = 114.19
    settle_mode_us = 114.19
    range_step_mv = 0.00607636
    excursion_up_vref1_mv = 33.2892
    excursion_up_vref2_mv = 4.32727
    excursion_down_vref1_mv = 58.6136
    excursion_down_vref2_mv = 5.63824

The model bench's own figures, by corner and range:

ff_hot_active_0_vdd_1.5:

    err_mv = 0.0917725
    err_r1tc_mv = 0.0921461
    fit_diode_mv = 1.0068
    fit_follower_mv = 1.40411
    fit_sink = 0.00919578
    fit_beta12 = 0.001439
    model_drift_plain_ppm = 39.3757
    shape_vref1_ppm = 3.51222
    shape_vref2_ppm = 3.51222
    model_drift_r1tc_ppm = 70.2664
    shape_vref1_r1tc_ppm = 2.2079
    shape_vref2_r1tc_ppm = 2.20791
    shape_ppm = 3.51222
    constant_beta_shift_mv = 0.691338
    vth_d_mv = 400.771
    vth_d_tc_uv_per_c = -1144.2
    n_d = 1.62055
    vth_f_mv = 297.14
    beta_f = 0.200273
    n_f = 1.35979
    sink_ratio = 0.944084
    beta12 = 0.213661
    r1_mohm = 3.90385
    r1_tc1_ppm = -2320
    model_vn_nv = 204.175
    model_vn_r1_nv = 5.71778
    model_vn_without_r1_nv = 204.095

ff_hot_active_0_vdd_1.8:

    err_mv = 0.0930314
    err_r1tc_mv = 0.094015
    fit_diode_mv = 1.0068
    fit_follower_mv = 1.34015
    fit_sink = 0.00919578
    fit_beta12 = 0.00171281
    model_drift_plain_ppm = 30.6096
    shape_vref1_ppm = 3.5265
    shape_vref2_ppm = 3.5265
    model_drift_r1tc_ppm = 78.4916
    shape_vref1_r1tc_ppm = 2.22198
    shape_vref2_r1tc_ppm = 2.22198
    shape_ppm = 3.5265
    constant_beta_shift_mv = 0.692691
    vth_d_mv = 400.771
    vth_d_tc_uv_per_c = -1144.2
    n_d = 1.62055
    vth_f_mv = 294.912
    beta_f = 0.200073
    n_f = 1.35669
    sink_ratio = 0.944084
    beta12 = 0.193199
    r1_mohm = 3.90378
    r1_tc1_ppm = -2320
    model_vn_nv = 202.49
    model_vn_r1_nv = 5.71989
    model_vn_without_r1_nv = 202.409

ff_hot_active_0_vdd_1.95:

    err_mv = 0.0819154
    err_r1tc_mv = 0.0777534
    fit_diode_mv = 1.0068
    fit_follower_mv = 1.39862
    fit_sink = 0.00919578
    fit_beta12 = 0.00190936
    model_drift_plain_ppm = 25.1685
    shape_vref1_ppm = 4.09472
    shape_vref2_ppm = 4.09471
    model_drift_r1tc_ppm = 83.6687
    shape_vref1_r1tc_ppm = 1.6884
    shape_vref2_r1tc_ppm = 1.68841
    shape_ppm = 4.09472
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

ff_hot_active_1_vdd_1.5:

    err_mv = 0.0863199
    err_r1tc_mv = 0.0867778
    fit_diode_mv = 1.0068
    fit_follower_mv = 1.40411
    fit_sink = 0.00919578
    fit_beta12 = 0.00143895
    model_drift_plain_ppm = 39.3789
    shape_vref1_ppm = 3.35203
    shape_vref2_ppm = 3.35203
    model_drift_r1tc_ppm = 70.2633
    shape_vref1_r1tc_ppm = 2.17458
    shape_vref2_r1tc_ppm = 2.17458
    shape_ppm = 3.35203
    constant_beta_shift_mv = 0.691343
    vth_d_mv = 400.771
    vth_d_tc_uv_per_c = -1144.2
    n_d = 1.62055
    vth_f_mv = 297.14
    beta_f = 0.200273
    n_f = 1.35979
    sink_ratio = 0.944084
    beta12 = 0.213662
    r1_mohm = 3.90391
    r1_tc1_ppm = -2320
    model_vn_nv = 204.175
    model_vn_r1_nv = 5.71783
    model_vn_without_r1_nv = 204.095

ff_hot_active_1_vdd_1.8:

    err_mv = 0.0880644
    err_r1tc_mv = 0.0892235
    fit_diode_mv = 1.0068
    fit_follower_mv = 1.34015
    fit_sink = 0.00919578
    fit_beta12 = 0.00171278
    model_drift_plain_ppm = 30.6127
    shape_vref1_ppm = 3.40199
    shape_vref2_ppm = 3.40199
    model_drift_r1tc_ppm = 78.4886
    shape_vref1_r1tc_ppm = 2.21502
    shape_vref2_r1tc_ppm = 2.21502
    shape_ppm = 3.40199
    constant_beta_shift_mv = 0.692696
    vth_d_mv = 400.771
    vth_d_tc_uv_per_c = -1144.2
    n_d = 1.62055
    vth_f_mv = 294.912
    beta_f = 0.200073
    n_f = 1.35669
    sink_ratio = 0.944084
    beta12 = 0.1932
    r1_mohm = 3.90385
    r1_tc1_ppm = -2320
    model_vn_nv = 202.49
    model_vn_r1_nv = 5.71994
    model_vn_without_r1_nv = 202.409

ff_hot_active_1_vdd_1.95:

    err_mv = 0.0769114
    err_r1tc_mv = 0.0728095
    fit_diode_mv = 1.0068
    fit_follower_mv = 1.39862
    fit_sink = 0.00919578
    fit_beta12 = 0.00190922
    model_drift_plain_ppm = 25.1716
    shape_vref1_ppm = 3.38892
    shape_vref2_ppm = 3.38892
    model_drift_r1tc_ppm = 83.6656
    shape_vref1_r1tc_ppm = 1.67561
    shape_vref2_r1tc_ppm = 1.67561
    shape_ppm = 3.38892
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

ss_cold_active_0_vdd_1.5:

    err_mv = 0.0499418
    err_r1tc_mv = 0.0965584
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4421
    fit_sink = 0.00938623
    fit_beta12 = 0.00172828
    model_drift_plain_ppm = 83.7148
    shape_vref1_ppm = 0.0558393
    shape_vref2_ppm = 0.0558362
    model_drift_r1tc_ppm = 49.0721
    shape_vref1_r1tc_ppm = 8.87435
    shape_vref2_r1tc_ppm = 8.87435
    shape_ppm = 8.87435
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

ss_cold_active_0_vdd_1.8:

    err_mv = 0.0584751
    err_r1tc_mv = 0.0759702
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.44036
    fit_sink = 0.00938623
    fit_beta12 = 0.00158527
    model_drift_plain_ppm = 72.6468
    shape_vref1_ppm = 0.93095
    shape_vref2_ppm = 0.930918
    model_drift_r1tc_ppm = 59.5432
    shape_vref1_r1tc_ppm = 7.73527
    shape_vref2_r1tc_ppm = 7.73526
    shape_ppm = 7.73527
    constant_beta_shift_mv = 0.769711
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 337.431
    beta_f = 0.199994
    n_f = 1.35842
    sink_ratio = 0.940141
    beta12 = 0.139498
    r1_mohm = 5.28133
    r1_tc1_ppm = -2620
    model_vn_nv = 198.069
    model_vn_r1_nv = 4.35835
    model_vn_without_r1_nv = 198.021

ss_cold_active_0_vdd_1.95:

    err_mv = 0.0523065
    err_r1tc_mv = 0.0714279
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4223
    fit_sink = 0.00938623
    fit_beta12 = 0.00148653
    model_drift_plain_ppm = 66.7945
    shape_vref1_ppm = 1.22079
    shape_vref2_ppm = 1.22075
    model_drift_r1tc_ppm = 65.0196
    shape_vref1_r1tc_ppm = 7.42358
    shape_vref2_r1tc_ppm = 7.42357
    shape_ppm = 7.42358
    constant_beta_shift_mv = 0.764785
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 336.348
    beta_f = 0.199981
    n_f = 1.35693
    sink_ratio = 0.940141
    beta12 = 0.13082
    r1_mohm = 5.28128
    r1_tc1_ppm = -2620
    model_vn_nv = 196.996
    model_vn_r1_nv = 4.39253
    model_vn_without_r1_nv = 196.947

ss_cold_active_1_vdd_1.5:

    err_mv = 0.0453253
    err_r1tc_mv = 0.0896296
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4421
    fit_sink = 0.00938623
    fit_beta12 = 0.00172825
    model_drift_plain_ppm = 83.7184
    shape_vref1_ppm = 0.199931
    shape_vref2_ppm = 0.199931
    model_drift_r1tc_ppm = 49.0686
    shape_vref1_r1tc_ppm = 8.55881
    shape_vref2_r1tc_ppm = 8.55881
    shape_ppm = 8.55881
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

ss_cold_active_1_vdd_1.8:

    err_mv = 0.0520348
    err_r1tc_mv = 0.0695488
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.44036
    fit_sink = 0.00938623
    fit_beta12 = 0.00158527
    model_drift_plain_ppm = 72.6504
    shape_vref1_ppm = 1.04724
    shape_vref2_ppm = 1.04724
    model_drift_r1tc_ppm = 59.5398
    shape_vref1_r1tc_ppm = 7.51518
    shape_vref2_r1tc_ppm = 7.51518
    shape_ppm = 7.51518
    constant_beta_shift_mv = 0.769715
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 337.431
    beta_f = 0.199994
    n_f = 1.35842
    sink_ratio = 0.940141
    beta12 = 0.139499
    r1_mohm = 5.28142
    r1_tc1_ppm = -2620
    model_vn_nv = 198.069
    model_vn_r1_nv = 4.35839
    model_vn_without_r1_nv = 198.021

ss_cold_active_1_vdd_1.95:

    err_mv = 0.0455371
    err_r1tc_mv = 0.0648808
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4223
    fit_sink = 0.00938623
    fit_beta12 = 0.00148655
    model_drift_plain_ppm = 66.798
    shape_vref1_ppm = 1.34275
    shape_vref2_ppm = 1.34275
    model_drift_r1tc_ppm = 65.0162
    shape_vref1_r1tc_ppm = 7.22677
    shape_vref2_r1tc_ppm = 7.22677
    shape_ppm = 7.22677
    constant_beta_shift_mv = 0.76479
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 336.348
    beta_f = 0.199981
    n_f = 1.35693
    sink_ratio = 0.940141
    beta12 = 0.130821
    r1_mohm = 5.28137
    r1_tc1_ppm = -2620
    model_vn_nv = 196.996
    model_vn_r1_nv = 4.39257
    model_vn_without_r1_nv = 196.947

ss_cold_low_rc_active_0_vdd_1.5:

    err_mv = 0.103573
    err_r1tc_mv = 0.110274
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4421
    fit_sink = 0.00938623
    fit_beta12 = 0.00153493
    model_drift_plain_ppm = 22.6987
    shape_vref1_ppm = 2.37015
    shape_vref2_ppm = 2.37015
    model_drift_r1tc_ppm = 92.3685
    shape_vref1_r1tc_ppm = 2.93619
    shape_vref2_r1tc_ppm = 2.93619
    shape_ppm = 2.93619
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

ss_cold_low_rc_active_0_vdd_1.8:

    err_mv = 0.0867958
    err_r1tc_mv = 0.0910585
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.44036
    fit_sink = 0.00938623
    fit_beta12 = 0.00186934
    model_drift_plain_ppm = 12.9008
    shape_vref1_ppm = 3.05799
    shape_vref2_ppm = 3.058
    model_drift_r1tc_ppm = 101.663
    shape_vref1_r1tc_ppm = 1.8025
    shape_vref2_r1tc_ppm = 1.80251
    shape_ppm = 3.058
    constant_beta_shift_mv = 0.687611
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 337.431
    beta_f = 0.199994
    n_f = 1.35842
    sink_ratio = 0.940141
    beta12 = 0.126678
    r1_mohm = 3.9038
    r1_tc1_ppm = -2320
    model_vn_nv = 185.418
    model_vn_r1_nv = 3.69965
    model_vn_without_r1_nv = 185.381

ss_cold_low_rc_active_0_vdd_1.95:

    err_mv = 0.102248
    err_r1tc_mv = 0.0911692
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4223
    fit_sink = 0.00938623
    fit_beta12 = 0.00203641
    model_drift_plain_ppm = 7.97228
    shape_vref1_ppm = 5.09352
    shape_vref2_ppm = 5.0935
    model_drift_r1tc_ppm = 106.272
    shape_vref1_r1tc_ppm = 1.97154
    shape_vref2_r1tc_ppm = 1.97154
    shape_ppm = 5.09352
    constant_beta_shift_mv = 0.683672
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 336.348
    beta_f = 0.199981
    n_f = 1.35693
    sink_ratio = 0.940141
    beta12 = 0.118278
    r1_mohm = 3.90377
    r1_tc1_ppm = -2320
    model_vn_nv = 184.427
    model_vn_r1_nv = 3.72986
    model_vn_without_r1_nv = 184.389

ss_cold_low_rc_active_1_vdd_1.5:

    err_mv = 0.0968654
    err_r1tc_mv = 0.100176
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4421
    fit_sink = 0.00938623
    fit_beta12 = 0.00153486
    model_drift_plain_ppm = 22.7023
    shape_vref1_ppm = 2.61944
    shape_vref2_ppm = 2.61943
    model_drift_r1tc_ppm = 92.365
    shape_vref1_r1tc_ppm = 2.50032
    shape_vref2_r1tc_ppm = 2.50032
    shape_ppm = 2.61944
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

ss_cold_low_rc_active_1_vdd_1.8:

    err_mv = 0.0808323
    err_r1tc_mv = 0.083477
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.44036
    fit_sink = 0.00938623
    fit_beta12 = 0.00186929
    model_drift_plain_ppm = 12.9044
    shape_vref1_ppm = 3.26216
    shape_vref2_ppm = 3.26216
    model_drift_r1tc_ppm = 101.66
    shape_vref1_r1tc_ppm = 1.47507
    shape_vref2_r1tc_ppm = 1.47507
    shape_ppm = 3.26216
    constant_beta_shift_mv = 0.687616
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 337.431
    beta_f = 0.199994
    n_f = 1.35842
    sink_ratio = 0.940141
    beta12 = 0.126679
    r1_mohm = 3.90386
    r1_tc1_ppm = -2320
    model_vn_nv = 185.421
    model_vn_r1_nv = 3.69968
    model_vn_without_r1_nv = 185.384

ss_cold_low_rc_active_1_vdd_1.95:

    err_mv = 0.0944318
    err_r1tc_mv = 0.0835068
    fit_diode_mv = 0.985185
    fit_follower_mv = 1.4223
    fit_sink = 0.00938623
    fit_beta12 = 0.00203633
    model_drift_plain_ppm = 7.9756
    shape_vref1_ppm = 5.12758
    shape_vref2_ppm = 5.12758
    model_drift_r1tc_ppm = 106.269
    shape_vref1_r1tc_ppm = 1.66538
    shape_vref2_r1tc_ppm = 1.66538
    shape_ppm = 5.12758
    constant_beta_shift_mv = 0.683677
    vth_d_mv = 435.886
    vth_d_tc_uv_per_c = -1137.03
    n_d = 1.62467
    vth_f_mv = 336.348
    beta_f = 0.199981
    n_f = 1.35693
    sink_ratio = 0.940141
    beta12 = 0.118278
    r1_mohm = 3.90383
    r1_tc1_ppm = -2320
    model_vn_nv = 184.427
    model_vn_r1_nv = 3.72989
    model_vn_without_r1_nv = 184.389

tt_active_0_vdd_1.5:

    err_mv = 0.0767303
    err_r1tc_mv = 0.098054
    fit_diode_mv = 0.961666
    fit_follower_mv = 1.3994
    fit_sink = 0.00928739
    fit_beta12 = 0.00161185
    model_drift_plain_ppm = 63.4123
    shape_vref1_ppm = 2.0431
    shape_vref2_ppm = 2.04311
    model_drift_r1tc_ppm = 57.5223
    shape_vref1_r1tc_ppm = 5.36196
    shape_vref2_r1tc_ppm = 5.36198
    shape_ppm = 5.36198
    constant_beta_shift_mv = 0.733525
    vth_d_mv = 418.32
    vth_d_tc_uv_per_c = -1141.02
    n_d = 1.62228
    vth_f_mv = 318.363
    beta_f = 0.200269
    n_f = 1.36067
    sink_ratio = 0.942095
    beta12 = 0.185738
    r1_mohm = 4.59265
    r1_tc1_ppm = -2470
    model_vn_nv = 201.296
    model_vn_r1_nv = 4.86059
    model_vn_without_r1_nv = 201.238

tt_active_0_vdd_1.8:

    err_mv = 0.0731942
    err_r1tc_mv = 0.101256
    fit_diode_mv = 0.961666
    fit_follower_mv = 1.42634
    fit_sink = 0.00928739
    fit_beta12 = 0.00140786
    model_drift_plain_ppm = 54.2529
    shape_vref1_ppm = 1.40021
    shape_vref2_ppm = 1.4002
    model_drift_r1tc_ppm = 65.958
    shape_vref1_r1tc_ppm = 5.91373
    shape_vref2_r1tc_ppm = 5.91373
    shape_ppm = 5.91373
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

tt_active_0_vdd_1.95:

    err_mv = 0.0535605
    err_r1tc_mv = 0.0707058
    fit_diode_mv = 0.961666
    fit_follower_mv = 1.34012
    fit_sink = 0.00928739
    fit_beta12 = 0.00131101
    model_drift_plain_ppm = 47.7994
    shape_vref1_ppm = 2.47424
    shape_vref2_ppm = 2.47424
    model_drift_r1tc_ppm = 72.2753
    shape_vref1_r1tc_ppm = 4.60387
    shape_vref2_r1tc_ppm = 4.60385
    shape_ppm = 4.60387
    constant_beta_shift_mv = 0.736428
    vth_d_mv = 418.32
    vth_d_tc_uv_per_c = -1141.02
    n_d = 1.62228
    vth_f_mv = 315.065
    beta_f = 0.20001
    n_f = 1.35596
    sink_ratio = 0.942095
    beta12 = 0.157117
    r1_mohm = 4.59252
    r1_tc1_ppm = -2470
    model_vn_nv = 198.35
    model_vn_r1_nv = 4.92967
    model_vn_without_r1_nv = 198.289

tt_active_1_vdd_1.5:

    err_mv = 0.0717229
    err_r1tc_mv = 0.0909609
    fit_diode_mv = 0.961666
    fit_follower_mv = 1.3994
    fit_sink = 0.00928739
    fit_beta12 = 0.00161181
    model_drift_plain_ppm = 63.4158
    shape_vref1_ppm = 2.15571
    shape_vref2_ppm = 2.15571
    model_drift_r1tc_ppm = 57.519
    shape_vref1_r1tc_ppm = 5.08141
    shape_vref2_r1tc_ppm = 5.08141
    shape_ppm = 5.08141
    constant_beta_shift_mv = 0.73353
    vth_d_mv = 418.32
    vth_d_tc_uv_per_c = -1141.02
    n_d = 1.62228
    vth_f_mv = 318.363
    beta_f = 0.200269
    n_f = 1.36067
    sink_ratio = 0.942095
    beta12 = 0.185739
    r1_mohm = 4.59273
    r1_tc1_ppm = -2470
    model_vn_nv = 201.296
    model_vn_r1_nv = 4.86063
    model_vn_without_r1_nv = 201.237

tt_active_1_vdd_1.8:

    err_mv = 0.0684234
    err_r1tc_mv = 0.0948345
    fit_diode_mv = 0.961666
    fit_follower_mv = 1.42634
    fit_sink = 0.00928739
    fit_beta12 = 0.00140787
    model_drift_plain_ppm = 54.2562
    shape_vref1_ppm = 1.50454
    shape_vref2_ppm = 1.50455
    model_drift_r1tc_ppm = 65.9547
    shape_vref1_r1tc_ppm = 5.70553
    shape_vref2_r1tc_ppm = 5.70552
    shape_ppm = 5.70553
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

tt_active_1_vdd_1.95:

    err_mv = 0.0486591
    err_r1tc_mv = 0.0642177
    fit_diode_mv = 0.961666
    fit_follower_mv = 1.34012
    fit_sink = 0.00928739
    fit_beta12 = 0.00131105
    model_drift_plain_ppm = 47.8028
    shape_vref1_ppm = 2.58796
    shape_vref2_ppm = 2.58796
    model_drift_r1tc_ppm = 72.272
    shape_vref1_r1tc_ppm = 4.41239
    shape_vref2_r1tc_ppm = 4.4124
    shape_ppm = 4.4124
    constant_beta_shift_mv = 0.736433
    vth_d_mv = 418.32
    vth_d_tc_uv_per_c = -1141.02
    n_d = 1.62228
    vth_f_mv = 315.065
    beta_f = 0.20001
    n_f = 1.35596
    sink_ratio = 0.942095
    beta12 = 0.157118
    r1_mohm = 4.5926
    r1_tc1_ppm = -2470
    model_vn_nv = 198.35
    model_vn_r1_nv = 4.92971
    model_vn_without_r1_nv = 198.289

The planted faults, each with the row that caught it:

- release_never_conducts: caught by spec:idd_sleep: 4 of 4 runs gave no value: at tt temp=27 vdd=1.8, no line 'idd_sleep_na = number' was printed (only: sleep_vref1, sleep_vref2, active_vref1, active_vref2, sleep_current, active_current)
- diode_slope_constant: caught by spec:model_shape: 110.428 ppm/C (at most 10) at ss_cold_low_rc active=1 vdd=1.8; 24 values from 80.178 to 110.43, 24 outside
- follower_widened: caught by spec:model: 2.99019 mV (at most 1) at ss_cold_low_rc active=0 vdd=1.95; 24 values from 2.7452 to 2.9902, 24 outside
- minimum_pfet_switches: caught by spec:range_step_nominal: 64.6318 mV (at most 1) at ff_hot vdd=1.95; 12 values from 0.0087566 to 64.632, 4 outside
