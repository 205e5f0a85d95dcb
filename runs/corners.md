Written by make record from signoff run signoff/wardref.toml, 2026-12-23. Extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12693 | V | tt | 0.12693 | 0.127 | met |
| Whole circuit from power-up: each output in each range, every corner and supply | at least 0.1, at most 0.2 | 0.12163 | V | ss_cold vdd=1.5 | 0.12163 | 0.13158 | met |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.10981 | ms | ss_cold vdd=1.5 | 0.075309 | 0.10981 | met |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.4683 | dB | ff_hot active=0 vdd=1.5 | -10.04 | -9.4683 | met |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 109.71 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.68 | 109.71 | met |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 109.71 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.68 | 109.71 | met |
| VREF1 drift, stretch | at most 120 | 109.71 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.68 | 109.71 | met (stretch) |
| VREF2 drift, stretch | at most 120 | 109.71 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.68 | 109.71 | met (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.020812 |  | tt active=0, sigma/mean of 30 samples | 0.0075988 | 0.020812 | met |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.021614 |  | tt active=0, sigma/mean of 30 samples | 0.0088575 | 0.021614 | met |
| VREF1 PSRR at 100 Hz | at least 30 | 43.183 | dB | ff_hot active=1 vdd=1.5 | 43.183 | 44.656 | met |
| VREF2 PSRR at 100 Hz | at least 30 | 43.183 | dB | ff_hot active=1 vdd=1.5 | 43.183 | 44.659 | met |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.183 | dB | ff_hot active=1 vdd=1.5 | 43.183 | 44.656 | met (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.183 | dB | ff_hot active=1 vdd=1.5 | 43.183 | 44.659 | met (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 199.74 | nV/rtHz | ff_hot vdd=1.5 | 181.39 | 199.74 | met |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 199.71 | nV/rtHz | ff_hot vdd=1.5 | 181.37 | 199.71 | met |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 128.56 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 94.187 | 128.56 | met |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1279.2 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 937.36 | 1279.2 | met |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 | 0.18802 | mV | ss_cold_low_rc active=1 vdd=1.5 | 0.047567 | 0.18802 | met |
| Slower output's settling to 1% after either MODE edge | at most 250 | 34.007 | us | tt vdd=1.5 | 12.471 | 34.007 | met |
| VREF1's largest departure from its level before either MODE edge | at most 15 | 7.69 | mV | ff_hot vdd=1.95 | 4.3939 | 7.69 | met |
| VREF2's largest departure from its level before either MODE edge | at most 2 | 1.7549 | mV | ff_hot vdd=1.5 | 1.2952 | 1.7549 | met |
| VREF1's largest departure after either MODE edge, stretch | at most 5 | 7.69 | mV | ff_hot vdd=1.95 | 4.3939 | 7.69 | missed (stretch) |
| VREF2's largest departure after either MODE edge, stretch | at most 1 | 1.7549 | mV | ff_hot vdd=1.5 | 1.2952 | 1.7549 | missed (stretch) |
| Nominal circuit: largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.15068 | mV | ss_cold_low_rc vdd=1.5 | 0.069354 | 0.15068 | met |
| VREF2's peak to peak over VREF1's under a 100 kHz full-swing clock through 15 fF onto VREF1, active range | at most -66 | -68.977 | dB | ff_hot vdd=1.5 | -72.5 | -68.977 | met |
| Model against transistors with R1's coefficient in both: largest error of either output over 0 to 70 C | at most 1 | 0.18848 | mV | ss_cold_low_rc active=1 vdd=1.5 | 0.047308 | 0.18848 | met |
| Model's box drift against the transistors', either output, with and without R1's coefficient | at most 10 | 4.9685 | ppm/C | ss_cold_low_rc active=1 vdd=1.5 | 3.0131 | 4.9685 | met |

Each value behind the rows:

| Row | Where | Value | Unit |
|---|---|---|---|
| function_tt | tt | 0.127002 | V |
| function_tt | tt | 0.126926 | V |
| function_tt | tt | 0.126932 | V |
| function | tt vdd=1.5 | 0.125076 | V |
| function | tt vdd=1.5 | 0.124968 | V |
| function | tt vdd=1.5 | 0.124987 | V |
| function | tt vdd=1.8 | 0.127002 | V |
| function | tt vdd=1.8 | 0.126926 | V |
| function | tt vdd=1.8 | 0.126932 | V |
| function | tt vdd=1.95 | 0.12792 | V |
| function | tt vdd=1.95 | 0.127806 | V |
| function | tt vdd=1.95 | 0.127835 | V |
| function | ss_cold vdd=1.5 | 0.121775 | V |
| function | ss_cold vdd=1.5 | 0.121631 | V |
| function | ss_cold vdd=1.5 | 0.121679 | V |
| function | ss_cold vdd=1.8 | 0.123653 | V |
| function | ss_cold vdd=1.8 | 0.123603 | V |
| function | ss_cold vdd=1.8 | 0.123584 | V |
| function | ss_cold vdd=1.95 | 0.124545 | V |
| function | ss_cold vdd=1.95 | 0.124513 | V |
| function | ss_cold vdd=1.95 | 0.12447 | V |
| function | ff_hot vdd=1.5 | 0.128634 | V |
| function | ff_hot vdd=1.5 | 0.128516 | V |
| function | ff_hot vdd=1.5 | 0.128514 | V |
| function | ff_hot vdd=1.8 | 0.130623 | V |
| function | ff_hot vdd=1.8 | 0.130518 | V |
| function | ff_hot vdd=1.8 | 0.13052 | V |
| function | ff_hot vdd=1.95 | 0.131576 | V |
| function | ff_hot vdd=1.95 | 0.131443 | V |
| function | ff_hot vdd=1.95 | 0.131475 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123413 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123262 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.12331 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125315 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125198 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125235 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125314 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126219 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126138 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126146 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126218 | V |
| startup | tt vdd=1.5 | 0.0957884 | ms |
| startup | tt vdd=1.8 | 0.0935873 | ms |
| startup | tt vdd=1.95 | 0.0924332 | ms |
| startup | ss_cold vdd=1.5 | 0.109811 | ms |
| startup | ss_cold vdd=1.8 | 0.105112 | ms |
| startup | ss_cold vdd=1.95 | 0.101619 | ms |
| startup | ff_hot vdd=1.5 | 0.082687 | ms |
| startup | ff_hot vdd=1.8 | 0.0791248 | ms |
| startup | ff_hot vdd=1.95 | 0.0788453 | ms |
| startup | ss_cold_low_rc vdd=1.5 | 0.0802551 | ms |
| startup | ss_cold_low_rc vdd=1.8 | 0.0762067 | ms |
| startup | ss_cold_low_rc vdd=1.95 | 0.0753093 | ms |
| loop | tt active=0 vdd=1.5 | -9.63047 | dB |
| loop | tt active=0 vdd=1.8 | -9.75636 | dB |
| loop | tt active=0 vdd=1.95 | -9.81829 | dB |
| loop | tt active=1 vdd=1.5 | -9.72165 | dB |
| loop | tt active=1 vdd=1.8 | -9.83557 | dB |
| loop | tt active=1 vdd=1.95 | -9.89389 | dB |
| loop | ss_cold active=0 vdd=1.5 | -9.80266 | dB |
| loop | ss_cold active=0 vdd=1.8 | -9.90258 | dB |
| loop | ss_cold active=0 vdd=1.95 | -9.95003 | dB |
| loop | ss_cold active=1 vdd=1.5 | -9.90352 | dB |
| loop | ss_cold active=1 vdd=1.8 | -9.99564 | dB |
| loop | ss_cold active=1 vdd=1.95 | -10.0395 | dB |
| loop | ff_hot active=0 vdd=1.5 | -9.46835 | dB |
| loop | ff_hot active=0 vdd=1.8 | -9.55084 | dB |
| loop | ff_hot active=0 vdd=1.95 | -9.59053 | dB |
| loop | ff_hot active=1 vdd=1.5 | -9.54495 | dB |
| loop | ff_hot active=1 vdd=1.8 | -9.62062 | dB |
| loop | ff_hot active=1 vdd=1.95 | -9.65737 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.5 | -9.78407 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.8 | -9.88153 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.95 | -9.92863 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.5 | -9.89168 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.8 | -9.97407 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.95 | -10.025 | dB |
| drift_vref1 | tt active=0 vdd=1.5 | 64.6801 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.8 | 73.5854 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.95 | 78.5529 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.5 | 69.3026 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.8 | 67.4489 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.95 | 72.8062 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.5 | 81.2835 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.8 | 71.164 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.95 | 74.3826 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.5 | 87.8109 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.8 | 76.747 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.95 | 70.9418 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.5 | 73.9581 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.8 | 82.0893 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.95 | 86.6777 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.5 | 67.3403 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.8 | 76.6687 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.95 | 81.6153 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 96.8349 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 104.953 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 109.712 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 87.5901 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 97.4444 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 102.698 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.5 | 64.6801 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.8 | 73.5854 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.95 | 78.5529 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.5 | 69.3026 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.8 | 67.4489 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.95 | 72.8062 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.5 | 81.2835 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.8 | 71.164 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.95 | 74.3825 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.5 | 87.8109 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.8 | 76.747 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.95 | 70.9419 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.5 | 73.9581 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.8 | 82.0893 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.95 | 86.6777 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.5 | 67.3404 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.8 | 76.6687 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.95 | 81.6153 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 96.8349 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 104.953 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 109.712 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 87.5901 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 97.4444 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 102.698 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.5 | 64.6801 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.8 | 73.5854 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.95 | 78.5529 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.5 | 69.3026 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.8 | 67.4489 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.95 | 72.8062 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.5 | 81.2835 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.8 | 71.164 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.95 | 74.3826 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.5 | 87.8109 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.8 | 76.747 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.95 | 70.9418 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.5 | 73.9581 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.8 | 82.0893 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.95 | 86.6777 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.5 | 67.3403 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.8 | 76.6687 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.95 | 81.6153 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 96.8349 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 104.953 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 109.712 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 87.5901 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 97.4444 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 102.698 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.5 | 64.6801 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.8 | 73.5854 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.95 | 78.5529 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.5 | 69.3026 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.8 | 67.4489 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.95 | 72.8062 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.5 | 81.2835 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.8 | 71.164 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.95 | 74.3825 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.5 | 87.8109 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.8 | 76.747 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.95 | 70.9419 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.5 | 73.9581 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.8 | 82.0893 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.95 | 86.6777 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.5 | 67.3404 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.8 | 76.6687 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.95 | 81.6153 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 96.8349 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 104.953 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 109.712 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 87.5901 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 97.4444 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 102.698 | ppm/C |
| mismatch_vref1 | "tt active=0 |  sigma/mean of 30 samples" | 0.02081214114450401 |
| mismatch_vref1 | "tt active=1 |  sigma/mean of 30 samples" | 0.007598845834847729 |
| mismatch_vref2 | "tt active=0 |  sigma/mean of 30 samples" | 0.02161424220878483 |
| mismatch_vref2 | "tt active=1 |  sigma/mean of 30 samples" | 0.008857521661340302 |
| psrr_vref1 | tt active=0 vdd=1.5 | 43.5658 | dB |
| psrr_vref1 | tt active=0 vdd=1.8 | 44.1352 | dB |
| psrr_vref1 | tt active=0 vdd=1.95 | 44.4016 | dB |
| psrr_vref1 | tt active=1 vdd=1.5 | 43.4583 | dB |
| psrr_vref1 | tt active=1 vdd=1.8 | 44.0895 | dB |
| psrr_vref1 | tt active=1 vdd=1.95 | 44.3703 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.5 | 43.7663 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.8 | 44.3735 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.95 | 44.6562 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.5 | 43.6682 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.8 | 44.3328 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.95 | 44.6291 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.5 | 43.3086 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.8 | 43.8243 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.95 | 44.0661 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.5 | 43.1829 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.8 | 43.768 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.95 | 44.0268 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 43.6558 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 44.2613 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 44.5429 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 43.5222 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 44.2025 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 44.5027 | dB |
| psrr_vref2 | tt active=0 vdd=1.5 | 43.5675 | dB |
| psrr_vref2 | tt active=0 vdd=1.8 | 44.1369 | dB |
| psrr_vref2 | tt active=0 vdd=1.95 | 44.4032 | dB |
| psrr_vref2 | tt active=1 vdd=1.5 | 43.4583 | dB |
| psrr_vref2 | tt active=1 vdd=1.8 | 44.0895 | dB |
| psrr_vref2 | tt active=1 vdd=1.95 | 44.3703 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.5 | 43.7691 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.8 | 44.3762 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.95 | 44.6588 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.5 | 43.6682 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.8 | 44.3329 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.95 | 44.6291 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.5 | 43.3096 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.8 | 43.8253 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.95 | 44.0671 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.5 | 43.1829 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.8 | 43.7681 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.95 | 44.0268 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 43.6568 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 44.2623 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 44.5438 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 43.5222 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 44.2025 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 44.5027 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.5 | 43.5658 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.8 | 44.1352 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.95 | 44.4016 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.5 | 43.4583 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.8 | 44.0895 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.95 | 44.3703 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.5 | 43.7663 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.8 | 44.3735 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.95 | 44.6562 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.5 | 43.6682 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.8 | 44.3328 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.95 | 44.6291 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.5 | 43.3086 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.8 | 43.8243 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.95 | 44.0661 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.5 | 43.1829 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.8 | 43.768 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.95 | 44.0268 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6558 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2613 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5429 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.5222 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2025 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5027 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.5 | 43.5675 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.8 | 44.1369 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.95 | 44.4032 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.5 | 43.4583 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.8 | 44.0895 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.95 | 44.3703 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.5 | 43.7691 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.8 | 44.3762 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.95 | 44.6588 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.5 | 43.6682 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.8 | 44.3329 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.95 | 44.6291 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.5 | 43.3096 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.8 | 43.8253 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.95 | 44.0671 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.5 | 43.1829 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.8 | 43.7681 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.95 | 44.0268 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6568 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2623 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5438 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.5222 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2025 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5027 | dB |
| noise_vref1 | tt vdd=1.5 | 194.07 | nV/rtHz |
| noise_vref1 | tt vdd=1.8 | 193.191 | nV/rtHz |
| noise_vref1 | tt vdd=1.95 | 192.829 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.5 | 191.437 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.8 | 190.68 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.95 | 190.335 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.5 | 199.735 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.8 | 199.197 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.95 | 198.947 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.5 | 182.355 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.8 | 181.687 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.95 | 181.39 | nV/rtHz |
| noise_vref2 | tt vdd=1.5 | 194.028 | nV/rtHz |
| noise_vref2 | tt vdd=1.8 | 193.151 | nV/rtHz |
| noise_vref2 | tt vdd=1.95 | 192.79 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.5 | 191.371 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.8 | 190.617 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.95 | 190.273 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.5 | 199.709 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.8 | 199.172 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.95 | 198.923 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.5 | 182.333 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.8 | 181.666 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.95 | 181.369 | nV/rtHz |
| idd_sleep | tt temp=27 vdd=1.8 | 106.105 | nA |
| idd_sleep | ss_cold temp=27 vdd=1.8 | 94.187 | nA |
| idd_sleep | ff_hot temp=27 vdd=1.8 | 124.561 | nA |
| idd_sleep | ss_cold_low_rc temp=27 vdd=1.8 | 128.563 | nA |
| idd_active | tt temp=27 vdd=1.8 | 1053.62 | nA |
| idd_active | ss_cold temp=27 vdd=1.8 | 937.355 | nA |
| idd_active | ff_hot temp=27 vdd=1.8 | 1214.13 | nA |
| idd_active | ss_cold_low_rc temp=27 vdd=1.8 | 1279.18 | nA |
| model | tt active=0 vdd=1.5 | 0.0618473 | mV |
| model | tt active=0 vdd=1.8 | 0.0657888 | mV |
| model | tt active=0 vdd=1.95 | 0.0798086 | mV |
| model | tt active=1 vdd=1.5 | 0.154854 | mV |
| model | tt active=1 vdd=1.8 | 0.143941 | mV |
| model | tt active=1 vdd=1.95 | 0.153989 | mV |
| model | ss_cold active=0 vdd=1.5 | 0.0713172 | mV |
| model | ss_cold active=0 vdd=1.8 | 0.0761164 | mV |
| model | ss_cold active=0 vdd=1.95 | 0.0908369 | mV |
| model | ss_cold active=1 vdd=1.5 | 0.166813 | mV |
| model | ss_cold active=1 vdd=1.8 | 0.154755 | mV |
| model | ss_cold active=1 vdd=1.95 | 0.165844 | mV |
| model | ff_hot active=0 vdd=1.5 | 0.0475666 | mV |
| model | ff_hot active=0 vdd=1.8 | 0.0501122 | mV |
| model | ff_hot active=0 vdd=1.95 | 0.0622618 | mV |
| model | ff_hot active=1 vdd=1.5 | 0.142768 | mV |
| model | ff_hot active=1 vdd=1.8 | 0.128635 | mV |
| model | ff_hot active=1 vdd=1.95 | 0.136542 | mV |
| model | ss_cold_low_rc active=0 vdd=1.5 | 0.0633082 | mV |
| model | ss_cold_low_rc active=0 vdd=1.8 | 0.0664877 | mV |
| model | ss_cold_low_rc active=0 vdd=1.95 | 0.080045 | mV |
| model | ss_cold_low_rc active=1 vdd=1.5 | 0.188016 | mV |
| model | ss_cold_low_rc active=1 vdd=1.8 | 0.166488 | mV |
| model | ss_cold_low_rc active=1 vdd=1.95 | 0.174245 | mV |
| mode_settle | tt vdd=1.5 | 34.0066 | us |
| mode_settle | tt vdd=1.8 | 15.1382 | us |
| mode_settle | tt vdd=1.95 | 14.6001 | us |
| mode_settle | ss_cold vdd=1.5 | 15.6147 | us |
| mode_settle | ss_cold vdd=1.8 | 16.4686 | us |
| mode_settle | ss_cold vdd=1.95 | 15.8967 | us |
| mode_settle | ff_hot vdd=1.5 | 33.8674 | us |
| mode_settle | ff_hot vdd=1.8 | 31.432 | us |
| mode_settle | ff_hot vdd=1.95 | 31.3391 | us |
| mode_settle | ss_cold_low_rc vdd=1.5 | 29.1237 | us |
| mode_settle | ss_cold_low_rc vdd=1.8 | 24.8906 | us |
| mode_settle | ss_cold_low_rc vdd=1.95 | 12.4712 | us |
| mode_excursion_vref1 | tt vdd=1.5 | 5.09155 | mV |
| mode_excursion_vref1 | tt vdd=1.8 | 5.75619 | mV |
| mode_excursion_vref1 | tt vdd=1.95 | 6.69854 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.5 | 4.39388 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.8 | 5.11547 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.95 | 5.8739 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.5 | 6.6604 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.8 | 6.97548 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.95 | 7.68996 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.5 | 5.73073 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.8 | 6.26801 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.95 | 7.16169 | mV |
| mode_excursion_vref2 | tt vdd=1.5 | 1.48522 | mV |
| mode_excursion_vref2 | tt vdd=1.8 | 1.46802 | mV |
| mode_excursion_vref2 | tt vdd=1.95 | 1.48835 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.5 | 1.2952 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.8 | 1.31596 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.95 | 1.33816 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.5 | 1.75494 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.8 | 1.63985 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.95 | 1.57593 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.5 | 1.65526 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.8 | 1.58963 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.95 | 1.6203 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.5 | 5.09155 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.8 | 5.75619 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.95 | 6.69854 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.5 | 4.39388 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.8 | 5.11547 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.95 | 5.8739 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.5 | 6.6604 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.8 | 6.97548 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.95 | 7.68996 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.5 | 5.73073 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.8 | 6.26801 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.95 | 7.16169 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.5 | 1.48522 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.8 | 1.46802 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.95 | 1.48835 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.5 | 1.2952 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.8 | 1.31596 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.95 | 1.33816 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.5 | 1.75494 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.8 | 1.63985 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.95 | 1.57593 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.5 | 1.65526 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.8 | 1.58963 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.95 | 1.6203 | mV |
| range_step_nominal | tt vdd=1.5 | 0.108392 | mV |
| range_step_nominal | tt vdd=1.8 | 0.0755974 | mV |
| range_step_nominal | tt vdd=1.95 | 0.11393 | mV |
| range_step_nominal | ss_cold vdd=1.5 | 0.14386 | mV |
| range_step_nominal | ss_cold vdd=1.8 | 0.0693543 | mV |
| range_step_nominal | ss_cold vdd=1.95 | 0.0756633 | mV |
| range_step_nominal | ff_hot vdd=1.5 | 0.119929 | mV |
| range_step_nominal | ff_hot vdd=1.8 | 0.104958 | mV |
| range_step_nominal | ff_hot vdd=1.95 | 0.132644 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.5 | 0.150679 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.8 | 0.117182 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.95 | 0.0800246 | mV |
| kickback | tt vdd=1.5 | -70.8807 | dB |
| kickback | tt vdd=1.8 | -71.0819 | dB |
| kickback | tt vdd=1.95 | -71.18 | dB |
| kickback | ss_cold vdd=1.5 | -72.2164 | dB |
| kickback | ss_cold vdd=1.8 | -72.4069 | dB |
| kickback | ss_cold vdd=1.95 | -72.5001 | dB |
| kickback | ff_hot vdd=1.5 | -68.9774 | dB |
| kickback | ff_hot vdd=1.8 | -69.2012 | dB |
| kickback | ff_hot vdd=1.95 | -69.3053 | dB |
| kickback | ss_cold_low_rc vdd=1.5 | -70.306 | dB |
| kickback | ss_cold_low_rc vdd=1.8 | -70.5134 | dB |
| kickback | ss_cold_low_rc vdd=1.95 | -70.6136 | dB |
| model_r1tc | tt active=0 vdd=1.5 | 0.0584049 | mV |
| model_r1tc | tt active=0 vdd=1.8 | 0.0617422 | mV |
| model_r1tc | tt active=0 vdd=1.95 | 0.0747953 | mV |
| model_r1tc | tt active=1 vdd=1.5 | 0.152261 | mV |
| model_r1tc | tt active=1 vdd=1.8 | 0.139692 | mV |
| model_r1tc | tt active=1 vdd=1.95 | 0.149601 | mV |
| model_r1tc | ss_cold active=0 vdd=1.5 | 0.0640306 | mV |
| model_r1tc | ss_cold active=0 vdd=1.8 | 0.0680056 | mV |
| model_r1tc | ss_cold active=0 vdd=1.95 | 0.087415 | mV |
| model_r1tc | ss_cold active=1 vdd=1.5 | 0.163036 | mV |
| model_r1tc | ss_cold active=1 vdd=1.8 | 0.149557 | mV |
| model_r1tc | ss_cold active=1 vdd=1.95 | 0.16018 | mV |
| model_r1tc | ff_hot active=0 vdd=1.5 | 0.0473075 | mV |
| model_r1tc | ff_hot active=0 vdd=1.8 | 0.0482683 | mV |
| model_r1tc | ff_hot active=0 vdd=1.95 | 0.0598328 | mV |
| model_r1tc | ff_hot active=1 vdd=1.5 | 0.138701 | mV |
| model_r1tc | ff_hot active=1 vdd=1.8 | 0.12552 | mV |
| model_r1tc | ff_hot active=1 vdd=1.95 | 0.133106 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.5 | 0.0592311 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.8 | 0.0617664 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.95 | 0.0749879 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.5 | 0.188483 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.8 | 0.165322 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.95 | 0.172521 | mV |
| model_shape | tt active=0 vdd=1.5 | 4.42795 | ppm/C |
| model_shape | tt active=0 vdd=1.8 | 3.87324 | ppm/C |
| model_shape | tt active=0 vdd=1.95 | 3.57918 | ppm/C |
| model_shape | tt active=1 vdd=1.5 | 4.52642 | ppm/C |
| model_shape | tt active=1 vdd=1.8 | 4.15185 | ppm/C |
| model_shape | tt active=1 vdd=1.95 | 4.158 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.5 | 4.84384 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.8 | 4.22365 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.95 | 3.67913 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.5 | 4.93377 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.8 | 4.63453 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.95 | 4.90301 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.5 | 4.34815 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.8 | 3.50168 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.95 | 3.0131 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.5 | 3.23954 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.8 | 3.40356 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.95 | 3.70155 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.5 | 4.27311 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.8 | 4.14368 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.95 | 3.90913 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.5 | 4.96854 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.8 | 3.62959 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.95 | 4.51319 | ppm/C |

The function bench's own figures, by corner:

ff_hot_vdd_1.5:

    settle_up_vref1_us = 4.90624
    settle_up_vref2_us = 8.90624
    settle_down_vref1_us = 33.8674
    settle_down_vref2_us = 15.8674
    settle_mode_us = 33.8674
    range_step_mv = 0.119929
    excursion_up_vref1_mv = 5.55378
    excursion_up_vref2_mv = 1.63906
    excursion_down_vref1_mv = 6.6604
    excursion_down_vref2_mv = 1.75494
    excursion_vref1_mv = 6.6604
    excursion_vref2_mv = 1.75494

ff_hot_vdd_1.8:

    settle_up_vref1_us = 4.9758
    settle_up_vref2_us = 6.9758
    settle_down_vref1_us = 31.432
    settle_down_vref2_us = 13.432
    settle_mode_us = 31.432
    range_step_mv = 0.104958
    excursion_up_vref1_mv = 6.474
    excursion_up_vref2_mv = 1.63985
    excursion_down_vref1_mv = 6.97548
    excursion_down_vref2_mv = 1.63051
    excursion_vref1_mv = 6.97548
    excursion_vref2_mv = 1.63985

ff_hot_vdd_1.95:

    settle_up_vref1_us = 5.55812
    settle_up_vref2_us = 7.55812
    settle_down_vref1_us = 31.3391
    settle_down_vref2_us = 13.3391
    settle_mode_us = 31.3391
    range_step_mv = 0.132644
    excursion_up_vref1_mv = 7.33724
    excursion_up_vref2_mv = 1.46777
    excursion_down_vref1_mv = 7.68996
    excursion_down_vref2_mv = 1.57593
    excursion_vref1_mv = 7.68996
    excursion_vref2_mv = 1.57593

ss_cold_low_rc_vdd_1.5:

    settle_up_vref1_us = 6.18989
    settle_up_vref2_us = 8.18989
    settle_down_vref1_us = 29.1237
    settle_down_vref2_us = 0
    settle_mode_us = 29.1237
    range_step_mv = 0.150679
    excursion_up_vref1_mv = 5.73073
    excursion_up_vref2_mv = 1.65526
    excursion_down_vref1_mv = 4.60866
    excursion_down_vref2_mv = 1.16512
    excursion_vref1_mv = 5.73073
    excursion_vref2_mv = 1.65526

ss_cold_low_rc_vdd_1.8:

    settle_up_vref1_us = 5.88051
    settle_up_vref2_us = 7.88051
    settle_down_vref1_us = 24.8906
    settle_down_vref2_us = 0
    settle_mode_us = 24.8906
    range_step_mv = 0.117182
    excursion_up_vref1_mv = 5.54936
    excursion_up_vref2_mv = 1.58963
    excursion_down_vref1_mv = 6.26801
    excursion_down_vref2_mv = 1.03383
    excursion_vref1_mv = 6.26801
    excursion_vref2_mv = 1.58963

ss_cold_low_rc_vdd_1.95:

    settle_up_vref1_us = 5.96791
    settle_up_vref2_us = 7.96791
    settle_down_vref1_us = 12.4712
    settle_down_vref2_us = 0
    settle_mode_us = 12.4712
    range_step_mv = 0.0800246
    excursion_up_vref1_mv = 5.67816
    excursion_up_vref2_mv = 1.6203
    excursion_down_vref1_mv = 7.16169
    excursion_down_vref2_mv = 0.982708
    excursion_vref1_mv = 7.16169
    excursion_vref2_mv = 1.6203

ss_cold_vdd_1.5:

    settle_up_vref1_us = 6.37463
    settle_up_vref2_us = 10.3746
    settle_down_vref1_us = 15.6147
    settle_down_vref2_us = 0
    settle_mode_us = 15.6147
    range_step_mv = 0.14386
    excursion_up_vref1_mv = 4.39388
    excursion_up_vref2_mv = 1.2952
    excursion_down_vref1_mv = 3.80198
    excursion_down_vref2_mv = 0.805282
    excursion_vref1_mv = 4.39388
    excursion_vref2_mv = 1.2952

ss_cold_vdd_1.8:

    settle_up_vref1_us = 7.31862
    settle_up_vref2_us = 9.31862
    settle_down_vref1_us = 16.4686
    settle_down_vref2_us = 0
    settle_mode_us = 16.4686
    range_step_mv = 0.0693543
    excursion_up_vref1_mv = 4.59933
    excursion_up_vref2_mv = 1.31596
    excursion_down_vref1_mv = 5.11547
    excursion_down_vref2_mv = 0.657775
    excursion_vref1_mv = 5.11547
    excursion_vref2_mv = 1.31596

ss_cold_vdd_1.95:

    settle_up_vref1_us = 7.53988
    settle_up_vref2_us = 7.53988
    settle_down_vref1_us = 15.8967
    settle_down_vref2_us = 0
    settle_mode_us = 15.8967
    range_step_mv = 0.0756633
    excursion_up_vref1_mv = 5.00936
    excursion_up_vref2_mv = 1.33816
    excursion_down_vref1_mv = 5.8739
    excursion_down_vref2_mv = 0.587246
    excursion_vref1_mv = 5.8739
    excursion_vref2_mv = 1.33816

tt:

    settle_up_vref1_us = 5.51173
    settle_up_vref2_us = 7.51173
    settle_down_vref1_us = 15.1382
    settle_down_vref2_us = 0
    settle_mode_us = 15.1382
    range_step_mv = 0.0755974
    excursion_up_vref1_mv = 5.35805
    excursion_up_vref2_mv = 1.46802
    excursion_down_vref1_mv = 5.75619
    excursion_down_vref2_mv = 1.03391
    excursion_vref1_mv = 5.75619
    excursion_vref2_mv = 1.46802

tt_vdd_1.5:

    settle_up_vref1_us = 5.42178
    settle_up_vref2_us = 9.42178
    settle_down_vref1_us = 34.0066
    settle_down_vref2_us = 0
    settle_mode_us = 34.0066
    range_step_mv = 0.108392
    excursion_up_vref1_mv = 5.09155
    excursion_up_vref2_mv = 1.48522
    excursion_down_vref1_mv = 4.76713
    excursion_down_vref2_mv = 1.18572
    excursion_vref1_mv = 5.09155
    excursion_vref2_mv = 1.48522

tt_vdd_1.8:

    settle_up_vref1_us = 5.51173
    settle_up_vref2_us = 7.51173
    settle_down_vref1_us = 15.1382
    settle_down_vref2_us = 0
    settle_mode_us = 15.1382
    range_step_mv = 0.0755974
    excursion_up_vref1_mv = 5.35805
    excursion_up_vref2_mv = 1.46802
    excursion_down_vref1_mv = 5.75619
    excursion_down_vref2_mv = 1.03391
    excursion_vref1_mv = 5.75619
    excursion_vref2_mv = 1.46802

tt_vdd_1.95:

    settle_up_vref1_us = 6.7222
    settle_up_vref2_us = 8.7222
    settle_down_vref1_us = 14.6001
    settle_down_vref2_us = 0
    settle_mode_us = 14.6001
    range_step_mv = 0.11393
    excursion_up_vref1_mv = 6.29886
    excursion_up_vref2_mv = 1.48835
    excursion_down_vref1_mv = 6.69854
    excursion_down_vref2_mv = 0.977689
    excursion_vref1_mv = 6.69854
    excursion_vref2_mv = 1.48835

The model bench's own figures, by corner and range:

ff_hot_active_0_vdd_1.5:

    err_mv = 0.0475666
    err_r1tc_mv = 0.0473075
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0778216
    fit_sink = 0.00919578
    fit_beta12 = 0.000767098
    model_drift_plain_ppm = 43.0401
    shape_vref1_ppm = 1.90496
    shape_vref2_ppm = 1.90497
    model_drift_r1tc_ppm = 69.61
    shape_vref1_r1tc_ppm = 4.34814
    shape_vref2_r1tc_ppm = 4.34815
    shape_ppm = 4.34815
    constant_beta_shift_mv = 0.631907
    vth_d_mv = 398.234
    vth_d_tc_uv_per_c = -1137.88
    n_d = 1.51168
    jspec_d_na = 1679.31
    vth_f_mv = 289.354
    beta_f = 0.200901
    n_f = 1.2164
    jspec_f_na = 193.989
    sink_ratio = 0.944084
    beta12 = 0.184263
    r1_mohm = 3.90385
    r1_tc1_ppm = -2320
    model_vn_nv = 205.024
    model_vn_r1_nv = 5.72389
    model_vn_without_r1_nv = 204.944

ff_hot_active_0_vdd_1.8:

    err_mv = 0.0501122
    err_r1tc_mv = 0.0482683
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0744703
    fit_sink = 0.00919578
    fit_beta12 = 0.00109366
    model_drift_plain_ppm = 33.4324
    shape_vref1_ppm = 0.942758
    shape_vref2_ppm = 0.942753
    model_drift_r1tc_ppm = 78.5876
    shape_vref1_r1tc_ppm = 3.50167
    shape_vref2_r1tc_ppm = 3.50168
    shape_ppm = 3.50168
    constant_beta_shift_mv = 0.630008
    vth_d_mv = 398.234
    vth_d_tc_uv_per_c = -1137.88
    n_d = 1.51168
    jspec_d_na = 1679.31
    vth_f_mv = 287.167
    beta_f = 0.200658
    n_f = 1.21404
    jspec_f_na = 194.841
    sink_ratio = 0.944084
    beta12 = 0.164739
    r1_mohm = 3.90378
    r1_tc1_ppm = -2320
    model_vn_nv = 203.447
    model_vn_r1_nv = 5.72277
    model_vn_without_r1_nv = 203.367

ff_hot_active_0_vdd_1.95:

    err_mv = 0.0622618
    err_r1tc_mv = 0.0598328
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0694074
    fit_sink = 0.00919578
    fit_beta12 = 0.00125034
    model_drift_plain_ppm = 28.0776
    shape_vref1_ppm = 0.406344
    shape_vref2_ppm = 0.406333
    model_drift_r1tc_ppm = 83.6646
    shape_vref1_r1tc_ppm = 3.0131
    shape_vref2_r1tc_ppm = 3.0131
    shape_ppm = 3.0131
    constant_beta_shift_mv = 0.631982
    vth_d_mv = 398.234
    vth_d_tc_uv_per_c = -1137.88
    n_d = 1.51168
    jspec_d_na = 1679.31
    vth_f_mv = 286.103
    beta_f = 0.20065
    n_f = 1.21304
    jspec_f_na = 195.865
    sink_ratio = 0.944084
    beta12 = 0.155768
    r1_mohm = 3.90375
    r1_tc1_ppm = -2320
    model_vn_nv = 202.609
    model_vn_r1_nv = 5.7254
    model_vn_without_r1_nv = 202.528

ff_hot_active_1_vdd_1.5:

    err_mv = 0.142768
    err_r1tc_mv = 0.138701
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0778216
    fit_sink = 0.00919578
    fit_beta12 = 0.000767049
    model_drift_plain_ppm = 43.0431
    shape_vref1_ppm = 3.23954
    shape_vref2_ppm = 3.23951
    model_drift_r1tc_ppm = 69.6072
    shape_vref1_r1tc_ppm = 2.26684
    shape_vref2_r1tc_ppm = 2.26682
    shape_ppm = 3.23954
    constant_beta_shift_mv = 0.631912
    vth_d_mv = 398.234
    vth_d_tc_uv_per_c = -1137.88
    n_d = 1.51168
    jspec_d_na = 1679.31
    vth_f_mv = 289.354
    beta_f = 0.200901
    n_f = 1.2164
    jspec_f_na = 193.989
    sink_ratio = 0.944084
    beta12 = 0.184263
    r1_mohm = 3.90391
    r1_tc1_ppm = -2320
    model_vn_nv = 205.024
    model_vn_r1_nv = 5.72395
    model_vn_without_r1_nv = 204.944

ff_hot_active_1_vdd_1.8:

    err_mv = 0.128635
    err_r1tc_mv = 0.12552
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0744703
    fit_sink = 0.00919578
    fit_beta12 = 0.00109372
    model_drift_plain_ppm = 33.4353
    shape_vref1_ppm = 3.40356
    shape_vref2_ppm = 3.40356
    model_drift_r1tc_ppm = 78.5849
    shape_vref1_r1tc_ppm = 1.91615
    shape_vref2_r1tc_ppm = 1.91615
    shape_ppm = 3.40356
    constant_beta_shift_mv = 0.630013
    vth_d_mv = 398.234
    vth_d_tc_uv_per_c = -1137.88
    n_d = 1.51168
    jspec_d_na = 1679.31
    vth_f_mv = 287.167
    beta_f = 0.200658
    n_f = 1.21404
    jspec_f_na = 194.841
    sink_ratio = 0.944084
    beta12 = 0.164739
    r1_mohm = 3.90385
    r1_tc1_ppm = -2320
    model_vn_nv = 203.447
    model_vn_r1_nv = 5.72283
    model_vn_without_r1_nv = 203.366

ff_hot_active_1_vdd_1.95:

    err_mv = 0.136542
    err_r1tc_mv = 0.133106
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0694074
    fit_sink = 0.00919578
    fit_beta12 = 0.00125046
    model_drift_plain_ppm = 28.0805
    shape_vref1_ppm = 3.70155
    shape_vref2_ppm = 3.70155
    model_drift_r1tc_ppm = 83.6618
    shape_vref1_r1tc_ppm = 2.04647
    shape_vref2_r1tc_ppm = 2.04646
    shape_ppm = 3.70155
    constant_beta_shift_mv = 0.631987
    vth_d_mv = 398.234
    vth_d_tc_uv_per_c = -1137.88
    n_d = 1.51168
    jspec_d_na = 1679.31
    vth_f_mv = 286.103
    beta_f = 0.20065
    n_f = 1.21304
    jspec_f_na = 195.865
    sink_ratio = 0.944084
    beta12 = 0.155768
    r1_mohm = 3.90382
    r1_tc1_ppm = -2320
    model_vn_nv = 202.61
    model_vn_r1_nv = 5.72546
    model_vn_without_r1_nv = 202.529

ss_cold_active_0_vdd_1.5:

    err_mv = 0.0713172
    err_r1tc_mv = 0.0640306
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0845973
    fit_sink = 0.00938623
    fit_beta12 = 0.00118706
    model_drift_plain_ppm = 82.8738
    shape_vref1_ppm = 1.59034
    shape_vref2_ppm = 1.59034
    model_drift_r1tc_ppm = 55.1642
    shape_vref1_r1tc_ppm = 4.84382
    shape_vref2_r1tc_ppm = 4.84384
    shape_ppm = 4.84384
    constant_beta_shift_mv = 0.699885
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 331.685
    beta_f = 0.200835
    n_f = 1.21471
    jspec_f_na = 184.721
    sink_ratio = 0.940141
    beta12 = 0.123711
    r1_mohm = 5.28144
    r1_tc1_ppm = -2620
    model_vn_nv = 196.556
    model_vn_r1_nv = 4.63131
    model_vn_without_r1_nv = 196.501

ss_cold_active_0_vdd_1.8:

    err_mv = 0.0761164
    err_r1tc_mv = 0.0680056
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0744562
    fit_sink = 0.00938623
    fit_beta12 = 0.00092497
    model_drift_plain_ppm = 72.1092
    shape_vref1_ppm = 0.945257
    shape_vref2_ppm = 0.94526
    model_drift_r1tc_ppm = 65.0324
    shape_vref1_r1tc_ppm = 4.22365
    shape_vref2_r1tc_ppm = 4.22364
    shape_ppm = 4.22365
    constant_beta_shift_mv = 0.701059
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 329.509
    beta_f = 0.200592
    n_f = 1.21228
    jspec_f_na = 185.402
    sink_ratio = 0.940141
    beta12 = 0.105973
    r1_mohm = 5.28133
    r1_tc1_ppm = -2620
    model_vn_nv = 194.619
    model_vn_r1_nv = 4.6808
    model_vn_without_r1_nv = 194.563

ss_cold_active_0_vdd_1.95:

    err_mv = 0.0908369
    err_r1tc_mv = 0.087415
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0794749
    fit_sink = 0.00938623
    fit_beta12 = 0.000876631
    model_drift_plain_ppm = 66.0356
    shape_vref1_ppm = 0.400106
    shape_vref2_ppm = 0.400113
    model_drift_r1tc_ppm = 70.7035
    shape_vref1_r1tc_ppm = 3.67913
    shape_vref2_r1tc_ppm = 3.67905
    shape_ppm = 3.67913
    constant_beta_shift_mv = 0.704424
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 328.446
    beta_f = 0.200587
    n_f = 1.21119
    jspec_f_na = 186.101
    sink_ratio = 0.940141
    beta12 = 0.0977199
    r1_mohm = 5.28128
    r1_tc1_ppm = -2620
    model_vn_nv = 193.642
    model_vn_r1_nv = 4.70597
    model_vn_without_r1_nv = 193.585

ss_cold_active_1_vdd_1.5:

    err_mv = 0.166813
    err_r1tc_mv = 0.163036
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0845973
    fit_sink = 0.00938623
    fit_beta12 = 0.00118696
    model_drift_plain_ppm = 82.8771
    shape_vref1_ppm = 4.93377
    shape_vref2_ppm = 4.93376
    model_drift_r1tc_ppm = 55.161
    shape_vref1_r1tc_ppm = 3.23504
    shape_vref2_r1tc_ppm = 3.23504
    shape_ppm = 4.93377
    constant_beta_shift_mv = 0.69989
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 331.685
    beta_f = 0.200835
    n_f = 1.21471
    jspec_f_na = 184.721
    sink_ratio = 0.940141
    beta12 = 0.123712
    r1_mohm = 5.28153
    r1_tc1_ppm = -2620
    model_vn_nv = 196.556
    model_vn_r1_nv = 4.63136
    model_vn_without_r1_nv = 196.501

ss_cold_active_1_vdd_1.8:

    err_mv = 0.154755
    err_r1tc_mv = 0.149557
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0744562
    fit_sink = 0.00938623
    fit_beta12 = 0.000924973
    model_drift_plain_ppm = 72.1125
    shape_vref1_ppm = 4.63452
    shape_vref2_ppm = 4.63453
    model_drift_r1tc_ppm = 65.0294
    shape_vref1_r1tc_ppm = 2.40239
    shape_vref2_r1tc_ppm = 2.40239
    shape_ppm = 4.63453
    constant_beta_shift_mv = 0.701064
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 329.509
    beta_f = 0.200592
    n_f = 1.21228
    jspec_f_na = 185.402
    sink_ratio = 0.940141
    beta12 = 0.105973
    r1_mohm = 5.28142
    r1_tc1_ppm = -2620
    model_vn_nv = 194.622
    model_vn_r1_nv = 4.68086
    model_vn_without_r1_nv = 194.566

ss_cold_active_1_vdd_1.95:

    err_mv = 0.165844
    err_r1tc_mv = 0.16018
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0794749
    fit_sink = 0.00938623
    fit_beta12 = 0.000876675
    model_drift_plain_ppm = 66.0388
    shape_vref1_ppm = 4.90301
    shape_vref2_ppm = 4.90301
    model_drift_r1tc_ppm = 70.7004
    shape_vref1_r1tc_ppm = 2.52081
    shape_vref2_r1tc_ppm = 2.5208
    shape_ppm = 4.90301
    constant_beta_shift_mv = 0.704429
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 328.446
    beta_f = 0.200587
    n_f = 1.21119
    jspec_f_na = 186.101
    sink_ratio = 0.940141
    beta12 = 0.0977202
    r1_mohm = 5.28137
    r1_tc1_ppm = -2620
    model_vn_nv = 193.642
    model_vn_r1_nv = 4.70602
    model_vn_without_r1_nv = 193.584

ss_cold_low_rc_active_0_vdd_1.5:

    err_mv = 0.0633082
    err_r1tc_mv = 0.0592311
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0845973
    fit_sink = 0.00938623
    fit_beta12 = 0.000814471
    model_drift_plain_ppm = 25.5951
    shape_vref1_ppm = 2.25679
    shape_vref2_ppm = 2.2568
    model_drift_r1tc_ppm = 92.5618
    shape_vref1_r1tc_ppm = 4.27311
    shape_vref2_r1tc_ppm = 4.27311
    shape_ppm = 4.27311
    constant_beta_shift_mv = 0.61907
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 331.685
    beta_f = 0.200835
    n_f = 1.21471
    jspec_f_na = 184.721
    sink_ratio = 0.940141
    beta12 = 0.11834
    r1_mohm = 3.90386
    r1_tc1_ppm = -2320
    model_vn_nv = 186.909
    model_vn_r1_nv = 3.76793
    model_vn_without_r1_nv = 186.871

ss_cold_low_rc_active_0_vdd_1.8:

    err_mv = 0.0664877
    err_r1tc_mv = 0.0617664
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0744562
    fit_sink = 0.00938623
    fit_beta12 = 0.00113049
    model_drift_plain_ppm = 16.6172
    shape_vref1_ppm = 1.09744
    shape_vref2_ppm = 1.09744
    model_drift_r1tc_ppm = 100.809
    shape_vref1_r1tc_ppm = 4.14368
    shape_vref2_r1tc_ppm = 4.14365
    shape_ppm = 4.14368
    constant_beta_shift_mv = 0.61817
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 329.509
    beta_f = 0.200592
    n_f = 1.21228
    jspec_f_na = 185.402
    sink_ratio = 0.940141
    beta12 = 0.100928
    r1_mohm = 3.9038
    r1_tc1_ppm = -2320
    model_vn_nv = 185.146
    model_vn_r1_nv = 3.81758
    model_vn_without_r1_nv = 185.107

ss_cold_low_rc_active_0_vdd_1.95:

    err_mv = 0.080045
    err_r1tc_mv = 0.0749879
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0794749
    fit_sink = 0.00938623
    fit_beta12 = 0.00128887
    model_drift_plain_ppm = 11.2979
    shape_vref1_ppm = 1.24671
    shape_vref2_ppm = 1.24673
    model_drift_r1tc_ppm = 105.803
    shape_vref1_r1tc_ppm = 3.90913
    shape_vref2_r1tc_ppm = 3.90913
    shape_ppm = 3.90913
    constant_beta_shift_mv = 0.620831
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 328.446
    beta_f = 0.200587
    n_f = 1.21119
    jspec_f_na = 186.101
    sink_ratio = 0.940141
    beta12 = 0.0929109
    r1_mohm = 3.90377
    r1_tc1_ppm = -2320
    model_vn_nv = 184.222
    model_vn_r1_nv = 3.84457
    model_vn_without_r1_nv = 184.182

ss_cold_low_rc_active_1_vdd_1.5:

    err_mv = 0.188016
    err_r1tc_mv = 0.188483
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0845973
    fit_sink = 0.00938623
    fit_beta12 = 0.000814409
    model_drift_plain_ppm = 25.5984
    shape_vref1_ppm = 4.88929
    shape_vref2_ppm = 4.88929
    model_drift_r1tc_ppm = 92.5586
    shape_vref1_r1tc_ppm = 4.96853
    shape_vref2_r1tc_ppm = 4.96854
    shape_ppm = 4.96854
    constant_beta_shift_mv = 0.619074
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 331.685
    beta_f = 0.200835
    n_f = 1.21471
    jspec_f_na = 184.721
    sink_ratio = 0.940141
    beta12 = 0.11834
    r1_mohm = 3.90392
    r1_tc1_ppm = -2320
    model_vn_nv = 186.911
    model_vn_r1_nv = 3.76798
    model_vn_without_r1_nv = 186.873

ss_cold_low_rc_active_1_vdd_1.8:

    err_mv = 0.166488
    err_r1tc_mv = 0.165322
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0744562
    fit_sink = 0.00938623
    fit_beta12 = 0.00113044
    model_drift_plain_ppm = 16.6205
    shape_vref1_ppm = 3.62951
    shape_vref2_ppm = 3.62959
    model_drift_r1tc_ppm = 100.806
    shape_vref1_r1tc_ppm = 3.36154
    shape_vref2_r1tc_ppm = 3.36158
    shape_ppm = 3.62959
    constant_beta_shift_mv = 0.618174
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 329.509
    beta_f = 0.200592
    n_f = 1.21228
    jspec_f_na = 185.402
    sink_ratio = 0.940141
    beta12 = 0.100928
    r1_mohm = 3.90386
    r1_tc1_ppm = -2320
    model_vn_nv = 185.145
    model_vn_r1_nv = 3.81763
    model_vn_without_r1_nv = 185.106

ss_cold_low_rc_active_1_vdd_1.95:

    err_mv = 0.174245
    err_r1tc_mv = 0.172521
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0794749
    fit_sink = 0.00938623
    fit_beta12 = 0.0012888
    model_drift_plain_ppm = 11.3012
    shape_vref1_ppm = 4.51319
    shape_vref2_ppm = 4.51319
    model_drift_r1tc_ppm = 105.8
    shape_vref1_r1tc_ppm = 3.10216
    shape_vref2_r1tc_ppm = 3.10219
    shape_ppm = 4.51319
    constant_beta_shift_mv = 0.620836
    vth_d_mv = 433.3
    vth_d_tc_uv_per_c = -1129.62
    n_d = 1.51392
    jspec_d_na = 1628.38
    vth_f_mv = 328.446
    beta_f = 0.200587
    n_f = 1.21119
    jspec_f_na = 186.101
    sink_ratio = 0.940141
    beta12 = 0.0929112
    r1_mohm = 3.90383
    r1_tc1_ppm = -2320
    model_vn_nv = 184.221
    model_vn_r1_nv = 3.84462
    model_vn_without_r1_nv = 184.181

tt_active_0_vdd_1.5:

    err_mv = 0.0618473
    err_r1tc_mv = 0.0584049
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0855199
    fit_sink = 0.00928739
    fit_beta12 = 0.00096476
    model_drift_plain_ppm = 64.7731
    shape_vref1_ppm = 1.46557
    shape_vref2_ppm = 1.46557
    model_drift_r1tc_ppm = 60.2522
    shape_vref1_r1tc_ppm = 4.42794
    shape_vref2_r1tc_ppm = 4.42795
    shape_ppm = 4.42795
    constant_beta_shift_mv = 0.670902
    vth_d_mv = 415.748
    vth_d_tc_uv_per_c = -1133.73
    n_d = 1.51272
    jspec_d_na = 1652.1
    vth_f_mv = 310.501
    beta_f = 0.200867
    n_f = 1.21552
    jspec_f_na = 189.282
    sink_ratio = 0.942095
    beta12 = 0.153582
    r1_mohm = 4.59265
    r1_tc1_ppm = -2470
    model_vn_nv = 199.314
    model_vn_r1_nv = 5.08415
    model_vn_without_r1_nv = 199.249

tt_active_0_vdd_1.8:

    err_mv = 0.0657888
    err_r1tc_mv = 0.0617422
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0798256
    fit_sink = 0.00928739
    fit_beta12 = 0.000865015
    model_drift_plain_ppm = 54.557
    shape_vref1_ppm = 0.978308
    shape_vref2_ppm = 0.97829
    model_drift_r1tc_ppm = 69.7122
    shape_vref1_r1tc_ppm = 3.87323
    shape_vref2_r1tc_ppm = 3.87324
    shape_ppm = 3.87324
    constant_beta_shift_mv = 0.670572
    vth_d_mv = 415.748
    vth_d_tc_uv_per_c = -1133.73
    n_d = 1.51272
    jspec_d_na = 1652.1
    vth_f_mv = 308.318
    beta_f = 0.200623
    n_f = 1.21311
    jspec_f_na = 189.999
    sink_ratio = 0.942095
    beta12 = 0.134949
    r1_mohm = 4.59257
    r1_tc1_ppm = -2470
    model_vn_nv = 197.567
    model_vn_r1_nv = 5.11
    model_vn_without_r1_nv = 197.501

tt_active_0_vdd_1.95:

    err_mv = 0.0798086
    err_r1tc_mv = 0.0747953
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0724983
    fit_sink = 0.00928739
    fit_beta12 = 0.000949242
    model_drift_plain_ppm = 48.9505
    shape_vref1_ppm = 0.715061
    shape_vref2_ppm = 0.715033
    model_drift_r1tc_ppm = 74.9738
    shape_vref1_r1tc_ppm = 3.57918
    shape_vref2_r1tc_ppm = 3.57918
    shape_ppm = 3.57918
    constant_beta_shift_mv = 0.673364
    vth_d_mv = 415.748
    vth_d_tc_uv_per_c = -1133.73
    n_d = 1.51272
    jspec_d_na = 1652.1
    vth_f_mv = 307.258
    beta_f = 0.200614
    n_f = 1.21211
    jspec_f_na = 191.036
    sink_ratio = 0.942095
    beta12 = 0.126319
    r1_mohm = 4.59252
    r1_tc1_ppm = -2470
    model_vn_nv = 196.653
    model_vn_r1_nv = 5.1243
    model_vn_without_r1_nv = 196.586

tt_active_1_vdd_1.5:

    err_mv = 0.154854
    err_r1tc_mv = 0.152261
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0855199
    fit_sink = 0.00928739
    fit_beta12 = 0.000964865
    model_drift_plain_ppm = 64.7762
    shape_vref1_ppm = 4.52641
    shape_vref2_ppm = 4.52642
    model_drift_r1tc_ppm = 60.2492
    shape_vref1_r1tc_ppm = 3.0141
    shape_vref2_r1tc_ppm = 3.0141
    shape_ppm = 4.52642
    constant_beta_shift_mv = 0.670907
    vth_d_mv = 415.748
    vth_d_tc_uv_per_c = -1133.73
    n_d = 1.51272
    jspec_d_na = 1652.1
    vth_f_mv = 310.501
    beta_f = 0.200867
    n_f = 1.21552
    jspec_f_na = 189.282
    sink_ratio = 0.942095
    beta12 = 0.153582
    r1_mohm = 4.59273
    r1_tc1_ppm = -2470
    model_vn_nv = 199.317
    model_vn_r1_nv = 5.08421
    model_vn_without_r1_nv = 199.252

tt_active_1_vdd_1.8:

    err_mv = 0.143941
    err_r1tc_mv = 0.139692
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0798256
    fit_sink = 0.00928739
    fit_beta12 = 0.000865094
    model_drift_plain_ppm = 54.5601
    shape_vref1_ppm = 4.15185
    shape_vref2_ppm = 4.15185
    model_drift_r1tc_ppm = 69.7093
    shape_vref1_r1tc_ppm = 2.26034
    shape_vref2_r1tc_ppm = 2.26034
    shape_ppm = 4.15185
    constant_beta_shift_mv = 0.670577
    vth_d_mv = 415.748
    vth_d_tc_uv_per_c = -1133.73
    n_d = 1.51272
    jspec_d_na = 1652.1
    vth_f_mv = 308.318
    beta_f = 0.200623
    n_f = 1.21311
    jspec_f_na = 189.999
    sink_ratio = 0.942095
    beta12 = 0.134949
    r1_mohm = 4.59264
    r1_tc1_ppm = -2470
    model_vn_nv = 197.567
    model_vn_r1_nv = 5.11005
    model_vn_without_r1_nv = 197.501

tt_active_1_vdd_1.95:

    err_mv = 0.153989
    err_r1tc_mv = 0.149601
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0724983
    fit_sink = 0.00928739
    fit_beta12 = 0.000949322
    model_drift_plain_ppm = 48.9536
    shape_vref1_ppm = 4.158
    shape_vref2_ppm = 4.158
    model_drift_r1tc_ppm = 74.9709
    shape_vref1_r1tc_ppm = 2.16465
    shape_vref2_r1tc_ppm = 2.16465
    shape_ppm = 4.158
    constant_beta_shift_mv = 0.673369
    vth_d_mv = 415.748
    vth_d_tc_uv_per_c = -1133.73
    n_d = 1.51272
    jspec_d_na = 1652.1
    vth_f_mv = 307.258
    beta_f = 0.200614
    n_f = 1.21211
    jspec_f_na = 191.036
    sink_ratio = 0.942095
    beta12 = 0.126319
    r1_mohm = 4.5926
    r1_tc1_ppm = -2470
    model_vn_nv = 196.653
    model_vn_r1_nv = 5.12436
    model_vn_without_r1_nv = 196.586

The planted faults, each with the row that caught it:

- release_never_conducts: caught by spec:idd_sleep: 4 of 4 runs gave no value: at tt temp=27 vdd=1.8, no line 'idd_sleep_na = number' was printed (only: sleep_vref1, sleep_vref2, active_vref1, active_vref2, sleep_current, active_current, idd_active_na)
- diode_slope_constant: caught by spec:model_shape: 34.8545 ppm/C (at most 10) at ss_cold_low_rc active=0 vdd=1.5; 24 values from 21.227 to 34.855, 24 outside
- m12_drain_switch: caught by spec:mode_excursion_vref2: 5.69354 mV (at most 2) at ff_hot vdd=1.95; 12 values from 2.67 to 5.6935, 12 outside
- minimum_pfet_switches: no item of spec:range_step_nominal went from pass to fail
- follower_widened: caught by spec:model: 2.91227 mV (at most 1) at ss_cold_low_rc active=0 vdd=1.8; 24 values from 2.5693 to 2.9123, 24 outside
