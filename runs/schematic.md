Written by make record-schematic from signoff sim signoff/wardref.toml function startup drift psrr noise idd mismatch loop kickback model --schematic -D wires=wired,
2026-12-23. Schematic with the estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12686 | V | tt | 0.12686 | 0.127 | met on the schematic |
| Whole circuit from power-up: each output in each range, every corner and supply | at least 0.1, at most 0.2 | 0.12162 | V | ss_cold vdd=1.5 | 0.12162 | 0.13158 | met on the schematic |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.076699 | ms | ss_cold vdd=1.8 | 0.055811 | 0.076699 | met on the schematic |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.4713 | dB | ff_hot active=0 vdd=1.5 | -10.04 | -9.4713 | met on the schematic |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 109.74 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 61.588 | 109.74 | met on the schematic |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 109.74 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 61.588 | 109.74 | met on the schematic |
| VREF1 drift, stretch | at most 120 | 109.74 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 61.588 | 109.74 | met on the schematic (stretch) |
| VREF2 drift, stretch | at most 120 | 109.74 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 61.588 | 109.74 | met on the schematic (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.022468 |  | tt active=0, sigma/mean of 30 samples | 0.0074678 | 0.022468 | met on the schematic |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.027483 |  | tt active=0, sigma/mean of 30 samples | 0.0077675 | 0.027483 | met on the schematic |
| VREF1 PSRR at 100 Hz | at least 30 | 43.063 | dB | ff_hot active=1 vdd=1.5 | 43.063 | 44.653 | met on the schematic |
| VREF2 PSRR at 100 Hz | at least 30 | 43.063 | dB | ff_hot active=1 vdd=1.5 | 43.063 | 44.655 | met on the schematic |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.063 | dB | ff_hot active=1 vdd=1.5 | 43.063 | 44.653 | met on the schematic (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.063 | dB | ff_hot active=1 vdd=1.5 | 43.063 | 44.655 | met on the schematic (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 200.14 | nV/rtHz | ff_hot vdd=1.5 | 181.73 | 200.14 | met on the schematic |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 200.13 | nV/rtHz | ff_hot vdd=1.5 | 181.72 | 200.13 | met on the schematic |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 128.56 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 94.18 | 128.56 | met on the schematic |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1278.5 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 937 | 1278.5 | met on the schematic |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 | 0.22441 | mV | ss_cold_low_rc active=1 vdd=1.5 | 0.0603 | 0.22441 | met on the schematic |
| Slower output's settling to 1% after either MODE edge | at most 250 | 25.834 | us | ff_hot vdd=1.5 | 6.7589 | 25.834 | met on the schematic |
| VREF1's largest departure from its level before either MODE edge | at most 15 | 8.9238 | mV | ff_hot vdd=1.5 | 6.5159 | 8.9238 | met on the schematic |
| VREF2's largest departure from its level before either MODE edge | at most 2 | 1.7379 | mV | ss_cold_low_rc vdd=1.5 | 1.3736 | 1.7379 | met on the schematic |
| VREF1's largest departure after either MODE edge, stretch | at most 5 | 8.9238 | mV | ff_hot vdd=1.5 | 6.5159 | 8.9238 | missed on the schematic (stretch) |
| VREF2's largest departure after either MODE edge, stretch | at most 1 | 1.7379 | mV | ss_cold_low_rc vdd=1.5 | 1.3736 | 1.7379 | missed on the schematic (stretch) |
| Nominal circuit: largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.23359 | mV | ff_hot vdd=1.5 | 0.12071 | 0.23359 | met on the schematic |
| VREF2's peak to peak over VREF1's under a 100 kHz full-swing clock through 15 fF onto VREF1, active range | at most -66 | -68.442 | dB | ff_hot vdd=1.5 | -71.844 | -68.442 | met on the schematic |
| Model against transistors with R1's coefficient in both: largest error of either output over 0 to 70 C | at most 1 | 0.22535 | mV | ss_cold_low_rc active=1 vdd=1.5 | 0.093198 | 0.22535 | met on the schematic |
| Model's box drift against the transistors', either output, with and without R1's coefficient | at most 10 | 13.628 | ppm/C | ss_cold_low_rc active=1 vdd=1.5 | 3.0183 | 13.628 | missed on the schematic |

Each value behind the rows:

| Row | Where | Value | Unit |
|---|---|---|---|
| function_tt | tt | 0.127002 | V |
| function_tt | tt | 0.126857 | V |
| function | tt vdd=1.5 | 0.125077 | V |
| function | tt vdd=1.5 | 0.124866 | V |
| function | tt vdd=1.5 | 0.124899 | V |
| function | tt vdd=1.5 | 0.125076 | V |
| function | tt vdd=1.8 | 0.127002 | V |
| function | tt vdd=1.8 | 0.126857 | V |
| function | tt vdd=1.95 | 0.12792 | V |
| function | tt vdd=1.95 | 0.127756 | V |
| function | tt vdd=1.95 | 0.127782 | V |
| function | ss_cold vdd=1.5 | 0.121776 | V |
| function | ss_cold vdd=1.5 | 0.121622 | V |
| function | ss_cold vdd=1.5 | 0.121623 | V |
| function | ss_cold vdd=1.5 | 0.121775 | V |
| function | ss_cold vdd=1.8 | 0.123653 | V |
| function | ss_cold vdd=1.8 | 0.123526 | V |
| function | ss_cold vdd=1.8 | 0.12353 | V |
| function | ss_cold vdd=1.95 | 0.124546 | V |
| function | ss_cold vdd=1.95 | 0.124425 | V |
| function | ss_cold vdd=1.95 | 0.124428 | V |
| function | ss_cold vdd=1.95 | 0.124545 | V |
| function | ff_hot vdd=1.5 | 0.128634 | V |
| function | ff_hot vdd=1.5 | 0.128407 | V |
| function | ff_hot vdd=1.5 | 0.128401 | V |
| function | ff_hot vdd=1.8 | 0.130624 | V |
| function | ff_hot vdd=1.8 | 0.130405 | V |
| function | ff_hot vdd=1.8 | 0.130426 | V |
| function | ff_hot vdd=1.8 | 0.130623 | V |
| function | ff_hot vdd=1.95 | 0.131576 | V |
| function | ff_hot vdd=1.95 | 0.131384 | V |
| function | ff_hot vdd=1.95 | 0.13139 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123414 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123185 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123207 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123413 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125315 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125185 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125153 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126219 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126063 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126065 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126218 | V |
| startup | tt vdd=1.5 | 0.0724512 | ms |
| startup | tt vdd=1.8 | 0.0679344 | ms |
| startup | tt vdd=1.95 | 0.0665762 | ms |
| startup | ss_cold vdd=1.5 | 0.0742975 | ms |
| startup | ss_cold vdd=1.8 | 0.076699 | ms |
| startup | ss_cold vdd=1.95 | 0.0756791 | ms |
| startup | ff_hot vdd=1.5 | 0.0620776 | ms |
| startup | ff_hot vdd=1.8 | 0.0609969 | ms |
| startup | ff_hot vdd=1.95 | 0.0595089 | ms |
| startup | ss_cold_low_rc vdd=1.5 | 0.0605003 | ms |
| startup | ss_cold_low_rc vdd=1.8 | 0.0581814 | ms |
| startup | ss_cold_low_rc vdd=1.95 | 0.0558106 | ms |
| loop | tt active=0 vdd=1.5 | -9.63121 | dB |
| loop | tt active=0 vdd=1.8 | -9.75712 | dB |
| loop | tt active=0 vdd=1.95 | -9.81904 | dB |
| loop | tt active=1 vdd=1.5 | -9.72162 | dB |
| loop | tt active=1 vdd=1.8 | -9.8349 | dB |
| loop | tt active=1 vdd=1.95 | -9.89317 | dB |
| loop | ss_cold active=0 vdd=1.5 | -9.8033 | dB |
| loop | ss_cold active=0 vdd=1.8 | -9.90321 | dB |
| loop | ss_cold active=0 vdd=1.95 | -9.95066 | dB |
| loop | ss_cold active=1 vdd=1.5 | -9.9035 | dB |
| loop | ss_cold active=1 vdd=1.8 | -9.99562 | dB |
| loop | ss_cold active=1 vdd=1.95 | -10.0395 | dB |
| loop | ff_hot active=0 vdd=1.5 | -9.47126 | dB |
| loop | ff_hot active=0 vdd=1.8 | -9.55375 | dB |
| loop | ff_hot active=0 vdd=1.95 | -9.59345 | dB |
| loop | ff_hot active=1 vdd=1.5 | -9.54505 | dB |
| loop | ff_hot active=1 vdd=1.8 | -9.62072 | dB |
| loop | ff_hot active=1 vdd=1.95 | -9.65746 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.5 | -9.78458 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.8 | -9.88202 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.95 | -9.92912 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.5 | -9.89166 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.8 | -9.97415 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.95 | -10.0249 | dB |
| drift_vref1 | tt active=0 vdd=1.5 | 64.7064 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.8 | 73.6117 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.95 | 78.5792 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.5 | 73.3954 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.8 | 62.557 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.95 | 68.2602 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.5 | 81.2516 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.8 | 71.1328 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.95 | 74.4164 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.5 | 92.2015 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.8 | 80.1992 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.95 | 74.1244 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.5 | 73.9653 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.8 | 82.098 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.95 | 86.687 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.5 | 61.5877 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.8 | 71.9986 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.95 | 77.2504 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 96.8675 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 104.985 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 109.744 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 79.0481 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 90.7415 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 96.5042 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.5 | 64.7064 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.8 | 73.6117 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.95 | 78.5792 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.5 | 73.3954 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.8 | 62.557 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.95 | 68.2602 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.5 | 81.2516 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.8 | 71.1328 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.95 | 74.4164 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.5 | 92.2015 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.8 | 80.1992 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.95 | 74.1244 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.5 | 73.9653 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.8 | 82.0979 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.95 | 86.687 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.5 | 61.5877 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.8 | 71.9986 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.95 | 77.2504 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 96.8675 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 104.985 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 109.744 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 79.0481 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 90.7415 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 96.5042 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.5 | 64.7064 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.8 | 73.6117 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.95 | 78.5792 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.5 | 73.3954 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.8 | 62.557 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.95 | 68.2602 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.5 | 81.2516 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.8 | 71.1328 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.95 | 74.4164 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.5 | 92.2015 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.8 | 80.1992 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.95 | 74.1244 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.5 | 73.9653 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.8 | 82.098 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.95 | 86.687 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.5 | 61.5877 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.8 | 71.9986 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.95 | 77.2504 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 96.8675 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 104.985 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 109.744 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 79.0481 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 90.7415 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 96.5042 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.5 | 64.7064 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.8 | 73.6117 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.95 | 78.5792 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.5 | 73.3954 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.8 | 62.557 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.95 | 68.2602 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.5 | 81.2516 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.8 | 71.1328 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.95 | 74.4164 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.5 | 92.2015 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.8 | 80.1992 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.95 | 74.1244 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.5 | 73.9653 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.8 | 82.0979 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.95 | 86.687 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.5 | 61.5877 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.8 | 71.9986 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.95 | 77.2504 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 96.8675 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 104.985 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 109.744 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 79.0481 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 90.7415 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 96.5042 | ppm/C |
| mismatch_vref1 | "tt active=0 |  sigma/mean of 30 samples" | 0.02246789398082876 |
| mismatch_vref1 | "tt active=1 |  sigma/mean of 30 samples" | 0.007467814250108075 |
| mismatch_vref2 | "tt active=0 |  sigma/mean of 30 samples" | 0.027483493365146296 |
| mismatch_vref2 | "tt active=1 |  sigma/mean of 30 samples" | 0.007767476231631674 |
| psrr_vref1 | tt active=0 vdd=1.5 | 43.5637 | dB |
| psrr_vref1 | tt active=0 vdd=1.8 | 44.1331 | dB |
| psrr_vref1 | tt active=0 vdd=1.95 | 44.3994 | dB |
| psrr_vref1 | tt active=1 vdd=1.5 | 43.345 | dB |
| psrr_vref1 | tt active=1 vdd=1.8 | 44.0422 | dB |
| psrr_vref1 | tt active=1 vdd=1.95 | 44.3371 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.5 | 43.7635 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.8 | 44.3707 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.95 | 44.6533 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.5 | 43.5509 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.8 | 44.286 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.95 | 44.5965 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.5 | 43.3071 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.8 | 43.8228 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.95 | 44.0647 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.5 | 43.063 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.8 | 43.7159 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.95 | 43.99 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 43.6543 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 44.2598 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 44.5413 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 43.364 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 44.1394 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 44.4587 | dB |
| psrr_vref2 | tt active=0 vdd=1.5 | 43.5647 | dB |
| psrr_vref2 | tt active=0 vdd=1.8 | 44.1341 | dB |
| psrr_vref2 | tt active=0 vdd=1.95 | 44.4004 | dB |
| psrr_vref2 | tt active=1 vdd=1.5 | 43.345 | dB |
| psrr_vref2 | tt active=1 vdd=1.8 | 44.0422 | dB |
| psrr_vref2 | tt active=1 vdd=1.95 | 44.3371 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.5 | 43.7651 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.8 | 44.3722 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.95 | 44.6548 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.5 | 43.5509 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.8 | 44.286 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.95 | 44.5965 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.5 | 43.3077 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.8 | 43.8234 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.95 | 44.0652 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.5 | 43.063 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.8 | 43.7159 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.95 | 43.99 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 43.6549 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 44.2603 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 44.5418 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 43.364 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 44.1394 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 44.4587 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.5 | 43.5637 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.8 | 44.1331 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.95 | 44.3994 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.5 | 43.345 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.8 | 44.0422 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.95 | 44.3371 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.5 | 43.7635 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.8 | 44.3707 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.95 | 44.6533 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.5 | 43.5509 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.8 | 44.286 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.95 | 44.5965 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.5 | 43.3071 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.8 | 43.8228 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.95 | 44.0647 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.5 | 43.063 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.8 | 43.7159 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.95 | 43.99 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6543 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2598 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5413 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.364 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.1394 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.4587 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.5 | 43.5647 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.8 | 44.1341 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.95 | 44.4004 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.5 | 43.345 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.8 | 44.0422 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.95 | 44.3371 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.5 | 43.7651 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.8 | 44.3722 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.95 | 44.6548 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.5 | 43.5509 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.8 | 44.286 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.95 | 44.5965 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.5 | 43.3077 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.8 | 43.8234 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.95 | 44.0652 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.5 | 43.063 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.8 | 43.7159 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.95 | 43.99 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6549 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2603 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5418 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.364 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.1394 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.4587 | dB |
| noise_vref1 | tt vdd=1.5 | 194.432 | nV/rtHz |
| noise_vref1 | tt vdd=1.8 | 193.497 | nV/rtHz |
| noise_vref1 | tt vdd=1.95 | 193.12 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.5 | 191.78 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.8 | 190.96 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.95 | 190.598 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.5 | 200.141 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.8 | 199.545 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.95 | 199.279 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.5 | 182.799 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.8 | 182.048 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.95 | 181.729 | nV/rtHz |
| noise_vref2 | tt vdd=1.5 | 194.41 | nV/rtHz |
| noise_vref2 | tt vdd=1.8 | 193.476 | nV/rtHz |
| noise_vref2 | tt vdd=1.95 | 193.099 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.5 | 191.744 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.8 | 190.926 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.95 | 190.564 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.5 | 200.128 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.8 | 199.532 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.95 | 199.266 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.5 | 182.787 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.8 | 182.037 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.95 | 181.718 | nV/rtHz |
| idd_sleep | tt temp=27 vdd=1.8 | 106.098 | nA |
| idd_sleep | ss_cold temp=27 vdd=1.8 | 94.1804 | nA |
| idd_sleep | ff_hot temp=27 vdd=1.8 | 124.555 | nA |
| idd_sleep | ss_cold_low_rc temp=27 vdd=1.8 | 128.557 | nA |
| idd_active | tt temp=27 vdd=1.8 | 1053.15 | nA |
| idd_active | ss_cold temp=27 vdd=1.8 | 937.002 | nA |
| idd_active | ff_hot temp=27 vdd=1.8 | 1213.51 | nA |
| idd_active | ss_cold_low_rc temp=27 vdd=1.8 | 1278.55 | nA |
| model | tt active=0 vdd=1.5 | 0.0832925 | mV |
| model | tt active=0 vdd=1.8 | 0.0855836 | mV |
| model | tt active=0 vdd=1.95 | 0.0603 | mV |
| model | tt active=1 vdd=1.5 | 0.169376 | mV |
| model | tt active=1 vdd=1.8 | 0.136783 | mV |
| model | tt active=1 vdd=1.95 | 0.141307 | mV |
| model | ss_cold active=0 vdd=1.5 | 0.0768313 | mV |
| model | ss_cold active=0 vdd=1.8 | 0.0670863 | mV |
| model | ss_cold active=0 vdd=1.95 | 0.0616053 | mV |
| model | ss_cold active=1 vdd=1.5 | 0.197222 | mV |
| model | ss_cold active=1 vdd=1.8 | 0.160899 | mV |
| model | ss_cold active=1 vdd=1.95 | 0.168898 | mV |
| model | ff_hot active=0 vdd=1.5 | 0.0969635 | mV |
| model | ff_hot active=0 vdd=1.8 | 0.0988621 | mV |
| model | ff_hot active=0 vdd=1.95 | 0.0880653 | mV |
| model | ff_hot active=1 vdd=1.5 | 0.151591 | mV |
| model | ff_hot active=1 vdd=1.8 | 0.115253 | mV |
| model | ff_hot active=1 vdd=1.95 | 0.119819 | mV |
| model | ss_cold_low_rc active=0 vdd=1.5 | 0.108116 | mV |
| model | ss_cold_low_rc active=0 vdd=1.8 | 0.10655 | mV |
| model | ss_cold_low_rc active=0 vdd=1.95 | 0.109314 | mV |
| model | ss_cold_low_rc active=1 vdd=1.5 | 0.224413 | mV |
| model | ss_cold_low_rc active=1 vdd=1.8 | 0.177891 | mV |
| model | ss_cold_low_rc active=1 vdd=1.95 | 0.175938 | mV |
| mode_settle | tt vdd=1.5 | 24.0151 | us |
| mode_settle | tt vdd=1.8 | 9.64461 | us |
| mode_settle | tt vdd=1.95 | 10.7792 | us |
| mode_settle | ss_cold vdd=1.5 | 10.8534 | us |
| mode_settle | ss_cold vdd=1.8 | 10.5978 | us |
| mode_settle | ss_cold vdd=1.95 | 6.75893 | us |
| mode_settle | ff_hot vdd=1.5 | 25.8342 | us |
| mode_settle | ff_hot vdd=1.8 | 23.7268 | us |
| mode_settle | ff_hot vdd=1.95 | 24.3155 | us |
| mode_settle | ss_cold_low_rc vdd=1.5 | 23.0848 | us |
| mode_settle | ss_cold_low_rc vdd=1.8 | 19.231 | us |
| mode_settle | ss_cold_low_rc vdd=1.95 | 8.83865 | us |
| mode_excursion_vref1 | tt vdd=1.5 | 7.69703 | mV |
| mode_excursion_vref1 | tt vdd=1.8 | 6.61761 | mV |
| mode_excursion_vref1 | tt vdd=1.95 | 7.33881 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.5 | 6.51592 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.8 | 7.55299 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.95 | 8.16094 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.5 | 8.92377 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.8 | 8.24684 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.95 | 8.65802 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.5 | 8.91841 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.8 | 8.19028 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.95 | 8.11842 | mV |
| mode_excursion_vref2 | tt vdd=1.5 | 1.56387 | mV |
| mode_excursion_vref2 | tt vdd=1.8 | 1.46219 | mV |
| mode_excursion_vref2 | tt vdd=1.95 | 1.56695 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.5 | 1.41317 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.8 | 1.37361 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.95 | 1.43227 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.5 | 1.57699 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.8 | 1.72207 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.95 | 1.48447 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.5 | 1.7379 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.8 | 1.7196 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.95 | 1.69227 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.5 | 7.69703 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.8 | 6.61761 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.95 | 7.33881 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.5 | 6.51592 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.8 | 7.55299 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.95 | 8.16094 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.5 | 8.92377 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.8 | 8.24684 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.95 | 8.65802 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.5 | 8.91841 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.8 | 8.19028 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.95 | 8.11842 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.5 | 1.56387 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.8 | 1.46219 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.95 | 1.56695 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.5 | 1.41317 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.8 | 1.37361 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.95 | 1.43227 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.5 | 1.57699 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.8 | 1.72207 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.95 | 1.48447 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.5 | 1.7379 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.8 | 1.7196 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.95 | 1.69227 | mV |
| range_step_nominal | tt vdd=1.5 | 0.210891 | mV |
| range_step_nominal | tt vdd=1.8 | 0.145725 | mV |
| range_step_nominal | tt vdd=1.95 | 0.164607 | mV |
| range_step_nominal | ss_cold vdd=1.5 | 0.153507 | mV |
| range_step_nominal | ss_cold vdd=1.8 | 0.127484 | mV |
| range_step_nominal | ss_cold vdd=1.95 | 0.120713 | mV |
| range_step_nominal | ff_hot vdd=1.5 | 0.233594 | mV |
| range_step_nominal | ff_hot vdd=1.8 | 0.218322 | mV |
| range_step_nominal | ff_hot vdd=1.95 | 0.192601 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.5 | 0.228962 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.8 | 0.162353 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.95 | 0.155638 | mV |
| kickback | tt vdd=1.5 | -70.34 | dB |
| kickback | tt vdd=1.8 | -70.5449 | dB |
| kickback | tt vdd=1.95 | -70.6463 | dB |
| kickback | ss_cold vdd=1.5 | -71.5437 | dB |
| kickback | ss_cold vdd=1.8 | -71.7437 | dB |
| kickback | ss_cold vdd=1.95 | -71.8442 | dB |
| kickback | ff_hot vdd=1.5 | -68.4419 | dB |
| kickback | ff_hot vdd=1.8 | -68.6655 | dB |
| kickback | ff_hot vdd=1.95 | -68.7699 | dB |
| kickback | ss_cold_low_rc vdd=1.5 | -69.9787 | dB |
| kickback | ss_cold_low_rc vdd=1.8 | -70.1792 | dB |
| kickback | ss_cold_low_rc vdd=1.95 | -70.2747 | dB |
| model_r1tc | tt active=0 vdd=1.5 | 0.120089 | mV |
| model_r1tc | tt active=0 vdd=1.8 | 0.123597 | mV |
| model_r1tc | tt active=0 vdd=1.95 | 0.0931981 | mV |
| model_r1tc | tt active=1 vdd=1.5 | 0.159918 | mV |
| model_r1tc | tt active=1 vdd=1.8 | 0.125023 | mV |
| model_r1tc | tt active=1 vdd=1.95 | 0.131546 | mV |
| model_r1tc | ss_cold active=0 vdd=1.5 | 0.120954 | mV |
| model_r1tc | ss_cold active=0 vdd=1.8 | 0.100836 | mV |
| model_r1tc | ss_cold active=0 vdd=1.95 | 0.0965323 | mV |
| model_r1tc | ss_cold active=1 vdd=1.5 | 0.184984 | mV |
| model_r1tc | ss_cold active=1 vdd=1.8 | 0.144077 | mV |
| model_r1tc | ss_cold active=1 vdd=1.95 | 0.153968 | mV |
| model_r1tc | ff_hot active=0 vdd=1.5 | 0.111127 | mV |
| model_r1tc | ff_hot active=0 vdd=1.8 | 0.112915 | mV |
| model_r1tc | ff_hot active=0 vdd=1.95 | 0.0965871 | mV |
| model_r1tc | ff_hot active=1 vdd=1.5 | 0.144396 | mV |
| model_r1tc | ff_hot active=1 vdd=1.8 | 0.10452 | mV |
| model_r1tc | ff_hot active=1 vdd=1.95 | 0.106582 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.5 | 0.128663 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.8 | 0.10609 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.95 | 0.10268 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.5 | 0.225352 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.8 | 0.176184 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.95 | 0.17262 | mV |
| model_shape | tt active=0 vdd=1.5 | 7.18407 | ppm/C |
| model_shape | tt active=0 vdd=1.8 | 7.65365 | ppm/C |
| model_shape | tt active=0 vdd=1.95 | 6.30388 | ppm/C |
| model_shape | tt active=1 vdd=1.5 | 9.97961 | ppm/C |
| model_shape | tt active=1 vdd=1.8 | 7.71766 | ppm/C |
| model_shape | tt active=1 vdd=1.95 | 8.33169 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.5 | 10.9707 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.8 | 9.74708 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.95 | 9.39686 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.5 | 8.48305 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.8 | 7.54883 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.95 | 7.32637 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.5 | 3.69891 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.8 | 3.60633 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.95 | 3.01833 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.5 | 10.7965 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.8 | 9.36474 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.95 | 9.53173 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.5 | 4.49904 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.8 | 3.32185 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.95 | 4.56281 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.5 | 13.6282 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.8 | 11.9491 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.95 | 12.0627 | ppm/C |
