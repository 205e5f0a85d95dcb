Written by make record-schematic from signoff sim signoff/wardref.toml function startup drift psrr noise idd mismatch loop kickback model --schematic -D wires=wired,
2026-12-23. Schematic with the estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12692 | V | tt | 0.12692 | 0.127 | met on the schematic |
| Whole circuit from power-up: each output in each range, every corner and supply | at least 0.1, at most 0.2 | 0.12166 | V | ss_cold vdd=1.5 | 0.12166 | 0.13158 | met on the schematic |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.10312 | ms | ss_cold vdd=1.5 | 0.071854 | 0.10312 | met on the schematic |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.4723 | dB | ff_hot active=0 vdd=1.5 | -10.04 | -9.4723 | met on the schematic |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 109.73 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.695 | 109.73 | met on the schematic |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 109.73 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.695 | 109.73 | met on the schematic |
| VREF1 drift, stretch | at most 120 | 109.73 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.695 | 109.73 | met on the schematic (stretch) |
| VREF2 drift, stretch | at most 120 | 109.73 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.695 | 109.73 | met on the schematic (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.02253 |  | tt active=0, sigma/mean of 30 samples | 0.0075112 | 0.02253 | met on the schematic |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.027493 |  | tt active=0, sigma/mean of 30 samples | 0.0077458 | 0.027493 | met on the schematic |
| VREF1 PSRR at 100 Hz | at least 30 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.654 | met on the schematic |
| VREF2 PSRR at 100 Hz | at least 30 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.657 | met on the schematic |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.654 | met on the schematic (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.657 | met on the schematic (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 199.79 | nV/rtHz | ff_hot vdd=1.5 | 181.44 | 199.79 | met on the schematic |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 199.77 | nV/rtHz | ff_hot vdd=1.5 | 181.42 | 199.77 | met on the schematic |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 128.56 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 94.18 | 128.56 | met on the schematic |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1278.6 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 937.01 | 1278.6 | met on the schematic |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 | 0.20116 | mV | ss_cold_low_rc active=1 vdd=1.5 | 0.047202 | 0.20116 | met on the schematic |
| Slower output's settling to 1% after either MODE edge | at most 250 | 34.246 | us | tt vdd=1.5 | 14.46 | 34.246 | met on the schematic |
| VREF1's largest departure from its level before either MODE edge | at most 15 | 7.349 | mV | ff_hot vdd=1.95 | 3.8276 | 7.349 | met on the schematic |
| VREF2's largest departure from its level before either MODE edge | at most 2 | 1.5799 | mV | ff_hot vdd=1.8 | 1.12 | 1.5799 | met on the schematic |
| VREF1's largest departure after either MODE edge, stretch | at most 5 | 7.349 | mV | ff_hot vdd=1.95 | 3.8276 | 7.349 | missed on the schematic (stretch) |
| VREF2's largest departure after either MODE edge, stretch | at most 1 | 1.5799 | mV | ff_hot vdd=1.8 | 1.12 | 1.5799 | missed on the schematic (stretch) |
| Nominal circuit: largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.1463 | mV | ff_hot vdd=1.8 | 0.063445 | 0.1463 | met on the schematic |
| VREF2's peak to peak over VREF1's under a 100 kHz full-swing clock through 15 fF onto VREF1, active range | at most -66 | -69.513 | dB | ff_hot vdd=1.5 | -73.391 | -69.513 | met on the schematic |
| Model against transistors with R1's coefficient in both: largest error of either output over 0 to 70 C | at most 1 | 0.20225 | mV | ss_cold_low_rc active=1 vdd=1.5 | 0.046968 | 0.20225 | met on the schematic |
| Model's box drift against the transistors', either output, with and without R1's coefficient | at most 10 | 5.5287 | ppm/C | ss_cold_low_rc active=1 vdd=1.5 | 3.0286 | 5.5287 | met on the schematic |

Each value behind the rows:

| Row | Where | Value | Unit |
|---|---|---|---|
| function_tt | tt | 0.127002 | V |
| function_tt | tt | 0.126934 | V |
| function_tt | tt | 0.126922 | V |
| function | tt vdd=1.5 | 0.125077 | V |
| function | tt vdd=1.5 | 0.124985 | V |
| function | tt vdd=1.5 | 0.12498 | V |
| function | tt vdd=1.5 | 0.125075 | V |
| function | tt vdd=1.8 | 0.127002 | V |
| function | tt vdd=1.8 | 0.126934 | V |
| function | tt vdd=1.8 | 0.126922 | V |
| function | tt vdd=1.95 | 0.12792 | V |
| function | tt vdd=1.95 | 0.12782 | V |
| function | tt vdd=1.95 | 0.127843 | V |
| function | ss_cold vdd=1.5 | 0.121775 | V |
| function | ss_cold vdd=1.5 | 0.121661 | V |
| function | ss_cold vdd=1.5 | 0.121693 | V |
| function | ss_cold vdd=1.8 | 0.123653 | V |
| function | ss_cold vdd=1.8 | 0.123588 | V |
| function | ss_cold vdd=1.95 | 0.124546 | V |
| function | ss_cold vdd=1.95 | 0.124497 | V |
| function | ss_cold vdd=1.95 | 0.124482 | V |
| function | ss_cold vdd=1.95 | 0.124545 | V |
| function | ff_hot vdd=1.5 | 0.128634 | V |
| function | ff_hot vdd=1.5 | 0.128522 | V |
| function | ff_hot vdd=1.5 | 0.128502 | V |
| function | ff_hot vdd=1.5 | 0.128633 | V |
| function | ff_hot vdd=1.8 | 0.130624 | V |
| function | ff_hot vdd=1.8 | 0.130477 | V |
| function | ff_hot vdd=1.8 | 0.130507 | V |
| function | ff_hot vdd=1.8 | 0.130623 | V |
| function | ff_hot vdd=1.95 | 0.131576 | V |
| function | ff_hot vdd=1.95 | 0.131471 | V |
| function | ff_hot vdd=1.95 | 0.131469 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123414 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123296 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123307 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123413 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125315 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125237 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125226 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126219 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126109 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126133 | V |
| startup | tt vdd=1.5 | 0.091511 | ms |
| startup | tt vdd=1.8 | 0.0882473 | ms |
| startup | tt vdd=1.95 | 0.0876749 | ms |
| startup | ss_cold vdd=1.5 | 0.103125 | ms |
| startup | ss_cold vdd=1.8 | 0.100495 | ms |
| startup | ss_cold vdd=1.95 | 0.0983535 | ms |
| startup | ff_hot vdd=1.5 | 0.078746 | ms |
| startup | ff_hot vdd=1.8 | 0.0769641 | ms |
| startup | ff_hot vdd=1.95 | 0.0754927 | ms |
| startup | ss_cold_low_rc vdd=1.5 | 0.0759013 | ms |
| startup | ss_cold_low_rc vdd=1.8 | 0.0737039 | ms |
| startup | ss_cold_low_rc vdd=1.95 | 0.0718537 | ms |
| loop | tt active=0 vdd=1.5 | -9.63151 | dB |
| loop | tt active=0 vdd=1.8 | -9.75741 | dB |
| loop | tt active=0 vdd=1.95 | -9.81934 | dB |
| loop | tt active=1 vdd=1.5 | -9.72162 | dB |
| loop | tt active=1 vdd=1.8 | -9.8349 | dB |
| loop | tt active=1 vdd=1.95 | -9.89317 | dB |
| loop | ss_cold active=0 vdd=1.5 | -9.80368 | dB |
| loop | ss_cold active=0 vdd=1.8 | -9.9036 | dB |
| loop | ss_cold active=0 vdd=1.95 | -9.95104 | dB |
| loop | ss_cold active=1 vdd=1.5 | -9.9035 | dB |
| loop | ss_cold active=1 vdd=1.8 | -9.99562 | dB |
| loop | ss_cold active=1 vdd=1.95 | -10.0395 | dB |
| loop | ff_hot active=0 vdd=1.5 | -9.47229 | dB |
| loop | ff_hot active=0 vdd=1.8 | -9.55478 | dB |
| loop | ff_hot active=0 vdd=1.95 | -9.59448 | dB |
| loop | ff_hot active=1 vdd=1.5 | -9.54505 | dB |
| loop | ff_hot active=1 vdd=1.8 | -9.62071 | dB |
| loop | ff_hot active=1 vdd=1.95 | -9.65746 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.5 | -9.78478 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.8 | -9.88223 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.95 | -9.92932 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.5 | -9.89166 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.8 | -9.97415 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.95 | -10.0249 | dB |
| drift_vref1 | tt active=0 vdd=1.5 | 64.695 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.8 | 73.6 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.95 | 78.5675 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.5 | 69.574 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.8 | 66.9659 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.95 | 72.3247 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.5 | 81.2749 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.8 | 71.1556 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.95 | 74.3963 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.5 | 88.0562 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.8 | 76.9887 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.95 | 71.1819 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.5 | 73.9739 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.8 | 82.1049 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.95 | 86.6932 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.5 | 66.8161 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.8 | 76.1474 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.95 | 81.0956 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 96.8519 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 104.97 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 109.729 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 87.0299 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 96.8814 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 102.134 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.5 | 64.695 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.8 | 73.6 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.95 | 78.5675 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.5 | 69.574 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.8 | 66.9659 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.95 | 72.3247 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.5 | 81.2749 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.8 | 71.1556 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.95 | 74.3963 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.5 | 88.0562 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.8 | 76.9887 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.95 | 71.1819 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.5 | 73.9739 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.8 | 82.1049 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.95 | 86.6932 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.5 | 66.8161 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.8 | 76.1474 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.95 | 81.0956 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 96.8519 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 104.97 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 109.729 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 87.0299 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 96.8814 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 102.134 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.5 | 64.695 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.8 | 73.6 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.95 | 78.5675 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.5 | 69.574 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.8 | 66.9659 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.95 | 72.3247 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.5 | 81.2749 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.8 | 71.1556 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.95 | 74.3963 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.5 | 88.0562 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.8 | 76.9887 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.95 | 71.1819 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.5 | 73.9739 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.8 | 82.1049 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.95 | 86.6932 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.5 | 66.8161 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.8 | 76.1474 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.95 | 81.0956 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 96.8519 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 104.97 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 109.729 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 87.0299 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 96.8814 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 102.134 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.5 | 64.695 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.8 | 73.6 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.95 | 78.5675 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.5 | 69.574 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.8 | 66.9659 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.95 | 72.3247 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.5 | 81.2749 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.8 | 71.1556 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.95 | 74.3963 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.5 | 88.0562 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.8 | 76.9887 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.95 | 71.1819 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.5 | 73.9739 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.8 | 82.1049 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.95 | 86.6932 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.5 | 66.8161 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.8 | 76.1474 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.95 | 81.0956 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 96.8519 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 104.97 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 109.729 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 87.0299 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 96.8814 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 102.134 | ppm/C |
| mismatch_vref1 | "tt active=0 |  sigma/mean of 30 samples" | 0.022529909116830633 |
| mismatch_vref1 | "tt active=1 |  sigma/mean of 30 samples" | 0.007511173493877614 |
| mismatch_vref2 | "tt active=0 |  sigma/mean of 30 samples" | 0.027493498266221012 |
| mismatch_vref2 | "tt active=1 |  sigma/mean of 30 samples" | 0.007745757573870702 |
| psrr_vref1 | tt active=0 vdd=1.5 | 43.5642 | dB |
| psrr_vref1 | tt active=0 vdd=1.8 | 44.1336 | dB |
| psrr_vref1 | tt active=0 vdd=1.95 | 44.3999 | dB |
| psrr_vref1 | tt active=1 vdd=1.5 | 43.4592 | dB |
| psrr_vref1 | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref1 | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.5 | 43.7643 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.8 | 44.3715 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.95 | 44.6541 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.5 | 43.6689 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.95 | 44.6298 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.5 | 43.3075 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.8 | 43.8232 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.95 | 44.065 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.5 | 43.184 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.8 | 43.769 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.95 | 44.0278 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 43.6547 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 44.2601 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 44.5416 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| psrr_vref2 | tt active=0 vdd=1.5 | 43.5659 | dB |
| psrr_vref2 | tt active=0 vdd=1.8 | 44.1352 | dB |
| psrr_vref2 | tt active=0 vdd=1.95 | 44.4015 | dB |
| psrr_vref2 | tt active=1 vdd=1.5 | 43.4592 | dB |
| psrr_vref2 | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref2 | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.5 | 43.767 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.8 | 44.3741 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.95 | 44.6566 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.5 | 43.669 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.95 | 44.6299 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.5 | 43.3085 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.8 | 43.8242 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.95 | 44.066 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.5 | 43.184 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.8 | 43.769 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.95 | 44.0278 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 43.6556 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 44.261 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 44.5425 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.5 | 43.5642 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.8 | 44.1336 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.95 | 44.3999 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.5 | 43.4592 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.5 | 43.7643 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.8 | 44.3715 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.95 | 44.6541 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.5 | 43.6689 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.95 | 44.6298 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.5 | 43.3075 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.8 | 43.8232 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.95 | 44.065 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.5 | 43.184 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.8 | 43.769 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.95 | 44.0278 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6547 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2601 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5416 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.5 | 43.5659 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.8 | 44.1352 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.95 | 44.4015 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.5 | 43.4592 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.5 | 43.767 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.8 | 44.3741 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.95 | 44.6566 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.5 | 43.669 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.95 | 44.6299 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.5 | 43.3085 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.8 | 43.8242 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.95 | 44.066 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.5 | 43.184 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.8 | 43.769 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.95 | 44.0278 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6556 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.261 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5425 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| noise_vref1 | tt vdd=1.5 | 194.117 | nV/rtHz |
| noise_vref1 | tt vdd=1.8 | 193.24 | nV/rtHz |
| noise_vref1 | tt vdd=1.95 | 192.879 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.5 | 191.478 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.8 | 190.722 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.95 | 190.376 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.5 | 199.789 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.8 | 199.251 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.95 | 199.002 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.5 | 182.405 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.8 | 181.737 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.95 | 181.44 | nV/rtHz |
| noise_vref2 | tt vdd=1.5 | 194.078 | nV/rtHz |
| noise_vref2 | tt vdd=1.8 | 193.203 | nV/rtHz |
| noise_vref2 | tt vdd=1.95 | 192.843 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.5 | 191.417 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.8 | 190.664 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.95 | 190.319 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.5 | 199.766 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.8 | 199.229 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.95 | 198.98 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.5 | 182.385 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.8 | 181.718 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.95 | 181.421 | nV/rtHz |
| idd_sleep | tt temp=27 vdd=1.8 | 106.098 | nA |
| idd_sleep | ss_cold temp=27 vdd=1.8 | 94.1804 | nA |
| idd_sleep | ff_hot temp=27 vdd=1.8 | 124.555 | nA |
| idd_sleep | ss_cold_low_rc temp=27 vdd=1.8 | 128.557 | nA |
| idd_active | tt temp=27 vdd=1.8 | 1053.15 | nA |
| idd_active | ss_cold temp=27 vdd=1.8 | 937.01 | nA |
| idd_active | ff_hot temp=27 vdd=1.8 | 1213.52 | nA |
| idd_active | ss_cold_low_rc temp=27 vdd=1.8 | 1278.56 | nA |
| model | tt active=0 vdd=1.5 | 0.0615391 | mV |
| model | tt active=0 vdd=1.8 | 0.0654701 | mV |
| model | tt active=0 vdd=1.95 | 0.0794827 | mV |
| model | tt active=1 vdd=1.5 | 0.165785 | mV |
| model | tt active=1 vdd=1.8 | 0.155073 | mV |
| model | tt active=1 vdd=1.95 | 0.165214 | mV |
| model | ss_cold active=0 vdd=1.5 | 0.0710361 | mV |
| model | ss_cold active=0 vdd=1.8 | 0.0758309 | mV |
| model | ss_cold active=0 vdd=1.95 | 0.0905487 | mV |
| model | ss_cold active=1 vdd=1.5 | 0.176518 | mV |
| model | ss_cold active=1 vdd=1.8 | 0.164629 | mV |
| model | ss_cold active=1 vdd=1.95 | 0.175796 | mV |
| model | ff_hot active=0 vdd=1.5 | 0.0472024 | mV |
| model | ff_hot active=0 vdd=1.8 | 0.0497415 | mV |
| model | ff_hot active=0 vdd=1.95 | 0.0618886 | mV |
| model | ff_hot active=1 vdd=1.5 | 0.155481 | mV |
| model | ff_hot active=1 vdd=1.8 | 0.141572 | mV |
| model | ff_hot active=1 vdd=1.95 | 0.149584 | mV |
| model | ss_cold_low_rc active=0 vdd=1.5 | 0.0629317 | mV |
| model | ss_cold_low_rc active=0 vdd=1.8 | 0.0661054 | mV |
| model | ss_cold_low_rc active=0 vdd=1.95 | 0.0796591 | mV |
| model | ss_cold_low_rc active=1 vdd=1.5 | 0.201156 | mV |
| model | ss_cold_low_rc active=1 vdd=1.8 | 0.179868 | mV |
| model | ss_cold_low_rc active=1 vdd=1.95 | 0.187734 | mV |
| mode_settle | tt vdd=1.5 | 34.2456 | us |
| mode_settle | tt vdd=1.8 | 31.2763 | us |
| mode_settle | tt vdd=1.95 | 28.8078 | us |
| mode_settle | ss_cold vdd=1.5 | 32.8632 | us |
| mode_settle | ss_cold vdd=1.8 | 14.4601 | us |
| mode_settle | ss_cold vdd=1.95 | 14.7041 | us |
| mode_settle | ff_hot vdd=1.5 | 33.8628 | us |
| mode_settle | ff_hot vdd=1.8 | 31.0523 | us |
| mode_settle | ff_hot vdd=1.95 | 30.1896 | us |
| mode_settle | ss_cold_low_rc vdd=1.5 | 29.0091 | us |
| mode_settle | ss_cold_low_rc vdd=1.8 | 27.1855 | us |
| mode_settle | ss_cold_low_rc vdd=1.95 | 24.8528 | us |
| mode_excursion_vref1 | tt vdd=1.5 | 4.52248 | mV |
| mode_excursion_vref1 | tt vdd=1.8 | 5.33559 | mV |
| mode_excursion_vref1 | tt vdd=1.95 | 6.44534 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.5 | 3.82757 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.8 | 4.43942 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.95 | 4.98157 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.5 | 6.05146 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.8 | 6.89603 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.95 | 7.34901 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.5 | 4.66489 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.8 | 5.74203 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.95 | 5.94844 | mV |
| mode_excursion_vref2 | tt vdd=1.5 | 1.25818 | mV |
| mode_excursion_vref2 | tt vdd=1.8 | 1.36151 | mV |
| mode_excursion_vref2 | tt vdd=1.95 | 1.40249 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.5 | 1.11998 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.8 | 1.15917 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.95 | 1.2781 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.5 | 1.53381 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.8 | 1.57986 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.95 | 1.41588 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.5 | 1.46877 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.8 | 1.45904 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.95 | 1.47336 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.5 | 4.52248 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.8 | 5.33559 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.95 | 6.44534 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.5 | 3.82757 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.8 | 4.43942 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.95 | 4.98157 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.5 | 6.05146 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.8 | 6.89603 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.95 | 7.34901 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.5 | 4.66489 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.8 | 5.74203 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.95 | 5.94844 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.5 | 1.25818 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.8 | 1.36151 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.95 | 1.40249 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.5 | 1.11998 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.8 | 1.15917 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.95 | 1.2781 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.5 | 1.53381 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.8 | 1.57986 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.95 | 1.41588 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.5 | 1.46877 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.8 | 1.45904 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.95 | 1.47336 | mV |
| range_step_nominal | tt vdd=1.5 | 0.0964347 | mV |
| range_step_nominal | tt vdd=1.8 | 0.080287 | mV |
| range_step_nominal | tt vdd=1.95 | 0.100849 | mV |
| range_step_nominal | ss_cold vdd=1.5 | 0.11481 | mV |
| range_step_nominal | ss_cold vdd=1.8 | 0.0656263 | mV |
| range_step_nominal | ss_cold vdd=1.95 | 0.0634453 | mV |
| range_step_nominal | ff_hot vdd=1.5 | 0.132297 | mV |
| range_step_nominal | ff_hot vdd=1.8 | 0.146305 | mV |
| range_step_nominal | ff_hot vdd=1.95 | 0.106827 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.5 | 0.117475 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.8 | 0.0886374 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.95 | 0.109608 | mV |
| kickback | tt vdd=1.5 | -71.5967 | dB |
| kickback | tt vdd=1.8 | -71.843 | dB |
| kickback | tt vdd=1.95 | -71.957 | dB |
| kickback | ss_cold vdd=1.5 | -73.0493 | dB |
| kickback | ss_cold vdd=1.8 | -73.2817 | dB |
| kickback | ss_cold vdd=1.95 | -73.3911 | dB |
| kickback | ff_hot vdd=1.5 | -69.5128 | dB |
| kickback | ff_hot vdd=1.8 | -69.7725 | dB |
| kickback | ff_hot vdd=1.95 | -69.8943 | dB |
| kickback | ss_cold_low_rc vdd=1.5 | -71.0184 | dB |
| kickback | ss_cold_low_rc vdd=1.8 | -71.2706 | dB |
| kickback | ss_cold_low_rc vdd=1.95 | -71.388 | dB |
| model_r1tc | tt active=0 vdd=1.5 | 0.0580896 | mV |
| model_r1tc | tt active=0 vdd=1.8 | 0.0614215 | mV |
| model_r1tc | tt active=0 vdd=1.95 | 0.0744721 | mV |
| model_r1tc | tt active=1 vdd=1.5 | 0.163778 | mV |
| model_r1tc | tt active=1 vdd=1.8 | 0.151692 | mV |
| model_r1tc | tt active=1 vdd=1.95 | 0.1617 | mV |
| model_r1tc | ss_cold active=0 vdd=1.5 | 0.0637505 | mV |
| model_r1tc | ss_cold active=0 vdd=1.8 | 0.0677083 | mV |
| model_r1tc | ss_cold active=0 vdd=1.95 | 0.0871337 | mV |
| model_r1tc | ss_cold active=1 vdd=1.5 | 0.17327 | mV |
| model_r1tc | ss_cold active=1 vdd=1.8 | 0.159972 | mV |
| model_r1tc | ss_cold active=1 vdd=1.95 | 0.170678 | mV |
| model_r1tc | ff_hot active=0 vdd=1.5 | 0.0469678 | mV |
| model_r1tc | ff_hot active=0 vdd=1.8 | 0.0479226 | mV |
| model_r1tc | ff_hot active=0 vdd=1.95 | 0.0594746 | mV |
| model_r1tc | ff_hot active=1 vdd=1.5 | 0.152377 | mV |
| model_r1tc | ff_hot active=1 vdd=1.8 | 0.139074 | mV |
| model_r1tc | ff_hot active=1 vdd=1.95 | 0.14677 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.5 | 0.0588514 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.8 | 0.0613707 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.95 | 0.0745885 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.5 | 0.202249 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.8 | 0.179342 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.95 | 0.186657 | mV |
| model_shape | tt active=0 vdd=1.5 | 4.44282 | ppm/C |
| model_shape | tt active=0 vdd=1.8 | 3.88788 | ppm/C |
| model_shape | tt active=0 vdd=1.95 | 3.59372 | ppm/C |
| model_shape | tt active=1 vdd=1.5 | 4.79781 | ppm/C |
| model_shape | tt active=1 vdd=1.8 | 4.42075 | ppm/C |
| model_shape | tt active=1 vdd=1.95 | 4.42549 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.5 | 4.85789 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.8 | 4.23751 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.95 | 3.69287 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.5 | 5.17904 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.8 | 4.87623 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.95 | 5.14303 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.5 | 4.36394 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.8 | 3.51728 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.95 | 3.02863 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.5 | 3.53195 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.8 | 3.6924 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.95 | 3.98863 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.5 | 4.29018 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.8 | 4.16064 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.95 | 3.92602 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.5 | 5.52873 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.8 | 3.95423 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.95 | 4.83036 | ppm/C |
