Written by make record-schematic from signoff sim signoff/wardref.toml function startup drift psrr noise idd mismatch loop kickback model --schematic -D wires=wired,
2026-12-23. Schematic with the estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12692 | V | tt | 0.12692 | 0.127 | met on the schematic |
| Whole circuit from power-up: each output in each range, every corner and supply | at least 0.1, at most 0.2 | 0.12163 | V | ss_cold vdd=1.5 | 0.12163 | 0.13158 | met on the schematic |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.076714 | ms | ss_cold vdd=1.8 | 0.055805 | 0.076714 | met on the schematic |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.4713 | dB | ff_hot active=0 vdd=1.5 | -10.04 | -9.4713 | met on the schematic |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 109.73 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.695 | 109.73 | met on the schematic |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 109.73 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.695 | 109.73 | met on the schematic |
| VREF1 drift, stretch | at most 120 | 109.73 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.695 | 109.73 | met on the schematic (stretch) |
| VREF2 drift, stretch | at most 120 | 109.73 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.695 | 109.73 | met on the schematic (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.022468 |  | tt active=0, sigma/mean of 30 samples | 0.0074618 | 0.022468 | met on the schematic |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.027483 |  | tt active=0, sigma/mean of 30 samples | 0.0077658 | 0.027483 | met on the schematic |
| VREF1 PSRR at 100 Hz | at least 30 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.653 | met on the schematic |
| VREF2 PSRR at 100 Hz | at least 30 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.655 | met on the schematic |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.653 | met on the schematic (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.655 | met on the schematic (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 199.79 | nV/rtHz | ff_hot vdd=1.5 | 181.44 | 199.79 | met on the schematic |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 199.78 | nV/rtHz | ff_hot vdd=1.5 | 181.43 | 199.78 | met on the schematic |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 128.56 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 94.18 | 128.56 | met on the schematic |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1278.6 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 937.01 | 1278.6 | met on the schematic |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 | 0.10931 | mV | ss_cold_low_rc active=0 vdd=1.95 | 0.040055 | 0.10931 | met on the schematic |
| Slower output's settling to 1% after either MODE edge | at most 250 | 25.889 | us | ff_hot vdd=1.5 | 6.6978 | 25.889 | met on the schematic |
| VREF1's largest departure from its level before either MODE edge | at most 15 | 12.677 | mV | ff_hot vdd=1.95 | 6.9745 | 12.677 | met on the schematic |
| VREF2's largest departure from its level before either MODE edge | at most 2 | 1.8132 | mV | ss_cold_low_rc vdd=1.8 | 1.4389 | 1.8132 | met on the schematic |
| VREF1's largest departure after either MODE edge, stretch | at most 5 | 12.677 | mV | ff_hot vdd=1.95 | 6.9745 | 12.677 | missed on the schematic (stretch) |
| VREF2's largest departure after either MODE edge, stretch | at most 1 | 1.8132 | mV | ss_cold_low_rc vdd=1.8 | 1.4389 | 1.8132 | missed on the schematic (stretch) |
| Nominal circuit: largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.17707 | mV | tt vdd=1.95 | 0.062458 | 0.17707 | met on the schematic |
| VREF2's peak to peak over VREF1's under a 100 kHz full-swing clock through 15 fF onto VREF1, active range | at most -66 | -68.352 | dB | ff_hot vdd=1.5 | -71.771 | -68.352 | met on the schematic |
| Model against transistors with R1's coefficient in both: largest error of either output over 0 to 70 C | at most 1 | 0.12853 | mV | ss_cold_low_rc active=0 vdd=1.5 | 0.027655 | 0.12853 | met on the schematic |
| Model's box drift against the transistors', either output, with and without R1's coefficient | at most 10 | 10.95 | ppm/C | ss_cold active=0 vdd=1.5 | 3.0246 | 10.95 | missed on the schematic |

Each value behind the rows:

| Row | Where | Value | Unit |
|---|---|---|---|
| function_tt | tt | 0.127002 | V |
| function_tt | tt | 0.126942 | V |
| function_tt | tt | 0.126923 | V |
| function | tt vdd=1.5 | 0.125077 | V |
| function | tt vdd=1.5 | 0.124974 | V |
| function | tt vdd=1.5 | 0.124981 | V |
| function | tt vdd=1.5 | 0.125075 | V |
| function | tt vdd=1.8 | 0.127002 | V |
| function | tt vdd=1.8 | 0.126942 | V |
| function | tt vdd=1.8 | 0.126923 | V |
| function | tt vdd=1.95 | 0.12792 | V |
| function | tt vdd=1.95 | 0.127743 | V |
| function | tt vdd=1.95 | 0.127841 | V |
| function | ss_cold vdd=1.5 | 0.121776 | V |
| function | ss_cold vdd=1.5 | 0.121633 | V |
| function | ss_cold vdd=1.5 | 0.121693 | V |
| function | ss_cold vdd=1.5 | 0.121775 | V |
| function | ss_cold vdd=1.8 | 0.123653 | V |
| function | ss_cold vdd=1.8 | 0.12359 | V |
| function | ss_cold vdd=1.8 | 0.123584 | V |
| function | ss_cold vdd=1.95 | 0.124546 | V |
| function | ss_cold vdd=1.95 | 0.124527 | V |
| function | ss_cold vdd=1.95 | 0.124483 | V |
| function | ss_cold vdd=1.95 | 0.124545 | V |
| function | ff_hot vdd=1.5 | 0.128634 | V |
| function | ff_hot vdd=1.5 | 0.128524 | V |
| function | ff_hot vdd=1.5 | 0.128502 | V |
| function | ff_hot vdd=1.5 | 0.128633 | V |
| function | ff_hot vdd=1.8 | 0.130624 | V |
| function | ff_hot vdd=1.8 | 0.130454 | V |
| function | ff_hot vdd=1.8 | 0.130507 | V |
| function | ff_hot vdd=1.8 | 0.130623 | V |
| function | ff_hot vdd=1.95 | 0.131576 | V |
| function | ff_hot vdd=1.95 | 0.131475 | V |
| function | ff_hot vdd=1.95 | 0.13147 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123414 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123282 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123307 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123413 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125315 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125253 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125226 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126219 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126075 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126132 | V |
| startup | tt vdd=1.5 | 0.0724751 | ms |
| startup | tt vdd=1.8 | 0.0679532 | ms |
| startup | tt vdd=1.95 | 0.0665323 | ms |
| startup | ss_cold vdd=1.5 | 0.0742796 | ms |
| startup | ss_cold vdd=1.8 | 0.0767136 | ms |
| startup | ss_cold vdd=1.95 | 0.0756821 | ms |
| startup | ff_hot vdd=1.5 | 0.0620778 | ms |
| startup | ff_hot vdd=1.8 | 0.0610126 | ms |
| startup | ff_hot vdd=1.95 | 0.0595034 | ms |
| startup | ss_cold_low_rc vdd=1.5 | 0.0604985 | ms |
| startup | ss_cold_low_rc vdd=1.8 | 0.0576043 | ms |
| startup | ss_cold_low_rc vdd=1.95 | 0.0558051 | ms |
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
| loop | ff_hot active=1 vdd=1.8 | -9.62071 | dB |
| loop | ff_hot active=1 vdd=1.95 | -9.65746 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.5 | -9.78458 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.8 | -9.88202 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.95 | -9.92912 | dB |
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
| mismatch_vref1 | "tt active=0 |  sigma/mean of 30 samples" | 0.02246789398082876 |
| mismatch_vref1 | "tt active=1 |  sigma/mean of 30 samples" | 0.007461792292512999 |
| mismatch_vref2 | "tt active=0 |  sigma/mean of 30 samples" | 0.02748335912630277 |
| mismatch_vref2 | "tt active=1 |  sigma/mean of 30 samples" | 0.007765811458985253 |
| psrr_vref1 | tt active=0 vdd=1.5 | 43.5637 | dB |
| psrr_vref1 | tt active=0 vdd=1.8 | 44.1331 | dB |
| psrr_vref1 | tt active=0 vdd=1.95 | 44.3994 | dB |
| psrr_vref1 | tt active=1 vdd=1.5 | 43.4591 | dB |
| psrr_vref1 | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref1 | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.5 | 43.7635 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.8 | 44.3707 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.95 | 44.6533 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.5 | 43.6689 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.95 | 44.6298 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.5 | 43.3072 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.8 | 43.8229 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.95 | 44.0647 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.5 | 43.184 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.8 | 43.769 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.95 | 44.0278 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 43.6543 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 44.2598 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 44.5413 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| psrr_vref2 | tt active=0 vdd=1.5 | 43.5647 | dB |
| psrr_vref2 | tt active=0 vdd=1.8 | 44.1341 | dB |
| psrr_vref2 | tt active=0 vdd=1.95 | 44.4004 | dB |
| psrr_vref2 | tt active=1 vdd=1.5 | 43.4592 | dB |
| psrr_vref2 | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref2 | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.5 | 43.7651 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.8 | 44.3722 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.95 | 44.6548 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.5 | 43.669 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.95 | 44.6298 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.5 | 43.3078 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.8 | 43.8235 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.95 | 44.0653 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.5 | 43.184 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.8 | 43.769 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.95 | 44.0278 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 43.6549 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 44.2603 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 44.5418 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.5 | 43.5637 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.8 | 44.1331 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.95 | 44.3994 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.5 | 43.4591 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.5 | 43.7635 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.8 | 44.3707 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.95 | 44.6533 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.5 | 43.6689 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.95 | 44.6298 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.5 | 43.3072 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.8 | 43.8229 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.95 | 44.0647 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.5 | 43.184 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.8 | 43.769 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.95 | 44.0278 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6543 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2598 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5413 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.5 | 43.5647 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.8 | 44.1341 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.95 | 44.4004 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.5 | 43.4592 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.5 | 43.7651 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.8 | 44.3722 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.95 | 44.6548 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.5 | 43.669 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.95 | 44.6298 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.5 | 43.3078 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.8 | 43.8235 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.95 | 44.0653 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.5 | 43.184 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.8 | 43.769 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.95 | 44.0278 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6549 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2603 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5418 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| noise_vref1 | tt vdd=1.5 | 194.117 | nV/rtHz |
| noise_vref1 | tt vdd=1.8 | 193.241 | nV/rtHz |
| noise_vref1 | tt vdd=1.95 | 192.88 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.5 | 191.479 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.8 | 190.723 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.95 | 190.377 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.5 | 199.789 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.8 | 199.252 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.95 | 199.002 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.5 | 182.405 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.8 | 181.738 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.95 | 181.441 | nV/rtHz |
| noise_vref2 | tt vdd=1.5 | 194.095 | nV/rtHz |
| noise_vref2 | tt vdd=1.8 | 193.219 | nV/rtHz |
| noise_vref2 | tt vdd=1.95 | 192.859 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.5 | 191.443 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.8 | 190.689 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.95 | 190.344 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.5 | 199.776 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.8 | 199.239 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.95 | 198.989 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.5 | 182.393 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.8 | 181.727 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.95 | 181.429 | nV/rtHz |
| idd_sleep | tt temp=27 vdd=1.8 | 106.098 | nA |
| idd_sleep | ss_cold temp=27 vdd=1.8 | 94.1804 | nA |
| idd_sleep | ff_hot temp=27 vdd=1.8 | 124.555 | nA |
| idd_sleep | ss_cold_low_rc temp=27 vdd=1.8 | 128.557 | nA |
| idd_active | tt temp=27 vdd=1.8 | 1053.15 | nA |
| idd_active | ss_cold temp=27 vdd=1.8 | 937.01 | nA |
| idd_active | ff_hot temp=27 vdd=1.8 | 1213.51 | nA |
| idd_active | ss_cold_low_rc temp=27 vdd=1.8 | 1278.56 | nA |
| model | tt active=0 vdd=1.5 | 0.0831826 | mV |
| model | tt active=0 vdd=1.8 | 0.08547 | mV |
| model | tt active=0 vdd=1.95 | 0.0603001 | mV |
| model | tt active=1 vdd=1.5 | 0.0786745 | mV |
| model | tt active=1 vdd=1.8 | 0.0661886 | mV |
| model | tt active=1 vdd=1.95 | 0.0755122 | mV |
| model | ss_cold active=0 vdd=1.5 | 0.0766332 | mV |
| model | ss_cold active=0 vdd=1.8 | 0.0670855 | mV |
| model | ss_cold active=0 vdd=1.95 | 0.0616045 | mV |
| model | ss_cold active=1 vdd=1.5 | 0.10394 | mV |
| model | ss_cold active=1 vdd=1.8 | 0.0862644 | mV |
| model | ss_cold active=1 vdd=1.95 | 0.102267 | mV |
| model | ff_hot active=0 vdd=1.5 | 0.0969645 | mV |
| model | ff_hot active=0 vdd=1.8 | 0.098863 | mV |
| model | ff_hot active=0 vdd=1.95 | 0.0880662 | mV |
| model | ff_hot active=1 vdd=1.5 | 0.0568035 | mV |
| model | ff_hot active=1 vdd=1.8 | 0.040055 | mV |
| model | ff_hot active=1 vdd=1.95 | 0.0468217 | mV |
| model | ss_cold_low_rc active=0 vdd=1.5 | 0.108116 | mV |
| model | ss_cold_low_rc active=0 vdd=1.8 | 0.10655 | mV |
| model | ss_cold_low_rc active=0 vdd=1.95 | 0.109313 | mV |
| model | ss_cold_low_rc active=1 vdd=1.5 | 0.0930992 | mV |
| model | ss_cold_low_rc active=1 vdd=1.8 | 0.0710721 | mV |
| model | ss_cold_low_rc active=1 vdd=1.95 | 0.0838048 | mV |
| mode_settle | tt vdd=1.5 | 24.2247 | us |
| mode_settle | tt vdd=1.8 | 9.27587 | us |
| mode_settle | tt vdd=1.95 | 10.7999 | us |
| mode_settle | ss_cold vdd=1.5 | 10.862 | us |
| mode_settle | ss_cold vdd=1.8 | 10.4572 | us |
| mode_settle | ss_cold vdd=1.95 | 6.6978 | us |
| mode_settle | ff_hot vdd=1.5 | 25.8888 | us |
| mode_settle | ff_hot vdd=1.8 | 25.0845 | us |
| mode_settle | ff_hot vdd=1.95 | 24.1551 | us |
| mode_settle | ss_cold_low_rc vdd=1.5 | 23.015 | us |
| mode_settle | ss_cold_low_rc vdd=1.8 | 19.1825 | us |
| mode_settle | ss_cold_low_rc vdd=1.95 | 8.84856 | us |
| mode_excursion_vref1 | tt vdd=1.5 | 8.12451 | mV |
| mode_excursion_vref1 | tt vdd=1.8 | 9.58215 | mV |
| mode_excursion_vref1 | tt vdd=1.95 | 11.3776 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.5 | 6.97449 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.8 | 8.11833 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.95 | 9.08686 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.5 | 10.3512 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.8 | 12.1333 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.95 | 12.6772 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.5 | 8.23272 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.8 | 10.0035 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.95 | 10.5453 | mV |
| mode_excursion_vref2 | tt vdd=1.5 | 1.54545 | mV |
| mode_excursion_vref2 | tt vdd=1.8 | 1.64579 | mV |
| mode_excursion_vref2 | tt vdd=1.95 | 1.70896 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.5 | 1.45578 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.8 | 1.43892 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.95 | 1.55353 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.5 | 1.61292 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.8 | 1.71735 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.95 | 1.80087 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.5 | 1.78796 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.8 | 1.81322 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.95 | 1.68076 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.5 | 8.12451 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.8 | 9.58215 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.95 | 11.3776 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.5 | 6.97449 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.8 | 8.11833 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.95 | 9.08686 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.5 | 10.3512 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.8 | 12.1333 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.95 | 12.6772 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.5 | 8.23272 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.8 | 10.0035 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.95 | 10.5453 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.5 | 1.54545 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.8 | 1.64579 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.95 | 1.70896 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.5 | 1.45578 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.8 | 1.43892 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.95 | 1.55353 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.5 | 1.61292 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.8 | 1.71735 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.95 | 1.80087 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.5 | 1.78796 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.8 | 1.81322 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.95 | 1.68076 | mV |
| range_step_nominal | tt vdd=1.5 | 0.102386 | mV |
| range_step_nominal | tt vdd=1.8 | 0.0798986 | mV |
| range_step_nominal | tt vdd=1.95 | 0.177068 | mV |
| range_step_nominal | ss_cold vdd=1.5 | 0.142464 | mV |
| range_step_nominal | ss_cold vdd=1.8 | 0.0688634 | mV |
| range_step_nominal | ss_cold vdd=1.95 | 0.062458 | mV |
| range_step_nominal | ff_hot vdd=1.5 | 0.132592 | mV |
| range_step_nominal | ff_hot vdd=1.8 | 0.170056 | mV |
| range_step_nominal | ff_hot vdd=1.95 | 0.10663 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.5 | 0.131108 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.8 | 0.0887686 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.95 | 0.143609 | mV |
| kickback | tt vdd=1.5 | -70.2494 | dB |
| kickback | tt vdd=1.8 | -70.4689 | dB |
| kickback | tt vdd=1.95 | -70.5686 | dB |
| kickback | ss_cold vdd=1.5 | -71.4526 | dB |
| kickback | ss_cold vdd=1.8 | -71.6657 | dB |
| kickback | ss_cold vdd=1.95 | -71.7708 | dB |
| kickback | ff_hot vdd=1.5 | -68.3519 | dB |
| kickback | ff_hot vdd=1.8 | -68.5817 | dB |
| kickback | ff_hot vdd=1.95 | -68.6883 | dB |
| kickback | ss_cold_low_rc vdd=1.5 | -69.8677 | dB |
| kickback | ss_cold_low_rc vdd=1.8 | -70.0834 | dB |
| kickback | ss_cold_low_rc vdd=1.95 | -70.1794 | dB |
| model_r1tc | tt active=0 vdd=1.5 | 0.119989 | mV |
| model_r1tc | tt active=0 vdd=1.8 | 0.123494 | mV |
| model_r1tc | tt active=0 vdd=1.95 | 0.0930935 | mV |
| model_r1tc | tt active=1 vdd=1.5 | 0.0666297 | mV |
| model_r1tc | tt active=1 vdd=1.8 | 0.0536265 | mV |
| model_r1tc | tt active=1 vdd=1.95 | 0.059889 | mV |
| model_r1tc | ss_cold active=0 vdd=1.5 | 0.120777 | mV |
| model_r1tc | ss_cold active=0 vdd=1.8 | 0.10066 | mV |
| model_r1tc | ss_cold active=0 vdd=1.95 | 0.0963566 | mV |
| model_r1tc | ss_cold active=1 vdd=1.5 | 0.089336 | mV |
| model_r1tc | ss_cold active=1 vdd=1.8 | 0.0706026 | mV |
| model_r1tc | ss_cold active=1 vdd=1.95 | 0.0850427 | mV |
| model_r1tc | ff_hot active=0 vdd=1.5 | 0.111206 | mV |
| model_r1tc | ff_hot active=0 vdd=1.8 | 0.11298 | mV |
| model_r1tc | ff_hot active=0 vdd=1.95 | 0.0966457 | mV |
| model_r1tc | ff_hot active=1 vdd=1.5 | 0.0437455 | mV |
| model_r1tc | ff_hot active=1 vdd=1.8 | 0.0276547 | mV |
| model_r1tc | ff_hot active=1 vdd=1.95 | 0.0326528 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.5 | 0.128528 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.8 | 0.105956 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.95 | 0.102547 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.5 | 0.085197 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.8 | 0.0621614 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.95 | 0.0743267 | mV |
| model_shape | tt active=0 vdd=1.5 | 7.17267 | ppm/C |
| model_shape | tt active=0 vdd=1.8 | 7.64204 | ppm/C |
| model_shape | tt active=0 vdd=1.95 | 6.29219 | ppm/C |
| model_shape | tt active=1 vdd=1.5 | 6.15825 | ppm/C |
| model_shape | tt active=1 vdd=1.8 | 4.72465 | ppm/C |
| model_shape | tt active=1 vdd=1.95 | 5.57628 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.5 | 10.95 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.8 | 9.72673 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.95 | 9.37674 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.5 | 4.33774 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.8 | 4.33835 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.95 | 4.38386 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.5 | 3.70752 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.8 | 3.61329 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.95 | 3.02455 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.5 | 7.19615 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.8 | 6.51504 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.95 | 6.89756 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.5 | 4.48347 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.8 | 3.30661 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.95 | 4.56879 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.5 | 8.10671 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.8 | 7.67033 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.95 | 8.15594 | ppm/C |
