Written by make record-schematic from signoff sim signoff/wardref.toml function startup drift psrr noise idd mismatch loop kickback model --schematic -D wires=wired,
2026-12-23. Schematic with the estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12699 | V | tt | 0.12699 | 0.127 | met on the schematic |
| Whole circuit from power-up: each output in each range, every corner and supply | at least 0.1, at most 0.2 | 0.12176 | V | ss_cold vdd=1.5 | 0.12176 | 0.13156 | met on the schematic |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.069674 | ms | ss_cold vdd=1.5 | 0.031989 | 0.069674 | met on the schematic |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.461 | dB | ff_hot active=0 vdd=1.5 | -10.039 | -9.461 | met on the schematic |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 108.26 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 65.446 | 108.26 | met on the schematic |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 108.26 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 65.446 | 108.26 | met on the schematic |
| VREF1 drift, stretch | at most 120 | 108.26 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 65.446 | 108.26 | met on the schematic (stretch) |
| VREF2 drift, stretch | at most 120 | 108.26 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 65.446 | 108.26 | met on the schematic (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.019431 |  | tt active=0, sigma/mean of 30 samples | 0.008208 | 0.019431 | met on the schematic |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.016872 |  | tt active=0, sigma/mean of 30 samples | 0.0069718 | 0.016872 | met on the schematic |
| VREF1 PSRR at 100 Hz | at least 30 | 43.302 | dB | ff_hot active=1 vdd=1.5 | 43.302 | 44.659 | met on the schematic |
| VREF2 PSRR at 100 Hz | at least 30 | 43.302 | dB | ff_hot active=1 vdd=1.5 | 43.302 | 44.659 | met on the schematic |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.302 | dB | ff_hot active=1 vdd=1.5 | 43.302 | 44.659 | met on the schematic (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.302 | dB | ff_hot active=1 vdd=1.5 | 43.302 | 44.659 | met on the schematic (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 199.39 | nV/rtHz | ff_hot vdd=1.5 | 181.14 | 199.39 | met on the schematic |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 199.37 | nV/rtHz | ff_hot vdd=1.5 | 181.13 | 199.37 | met on the schematic |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 128.41 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 94.036 | 128.41 | met on the schematic |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1281.7 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 938.69 | 1281.7 | met on the schematic |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 | 0.1039 | mV | ss_cold_low_rc active=0 vdd=1.5 | 0.044877 | 0.1039 | met on the schematic |
| Slower output's settling to 1% after either MODE edge | at most 250 | 112.85 | us | ss_cold vdd=1.95 | 77.334 | 112.85 | met on the schematic |
| Nominal circuit: largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.05549 | mV | ss_cold_low_rc vdd=1.8 | 0.0067486 | 0.05549 | met on the schematic |
| VREF2's peak to peak over VREF1's under a 100 kHz full-swing clock through 15 fF onto VREF1, active range | at most -66 | -72.581 | dB | ff_hot vdd=1.95 | -76.924 | -72.581 | met on the schematic |
| Model against transistors with R1's coefficient in both: largest error of either output over 0 to 70 C | at most 1 | 0.11073 | mV | ss_cold_low_rc active=0 vdd=1.5 | 0.063513 | 0.11073 | met on the schematic |
| Model's box drift against the transistors', either output, with and without R1's coefficient | at most 10 | 8.8884 | ppm/C | ss_cold active=0 vdd=1.5 | 2.6324 | 8.8884 | met on the schematic |

Each value behind the rows:

| Row | Where | Value | Unit |
|---|---|---|---|
| function_tt | tt | 0.126996 | V |
| function_tt | tt | 0.126989 | V |
| function | tt vdd=1.5 | 0.125071 | V |
| function | tt vdd=1.5 | 0.12507 | V |
| function | tt vdd=1.5 | 0.125064 | V |
| function | tt vdd=1.5 | 0.125073 | V |
| function | tt vdd=1.8 | 0.126996 | V |
| function | tt vdd=1.8 | 0.126989 | V |
| function | tt vdd=1.95 | 0.127913 | V |
| function | tt vdd=1.95 | 0.127894 | V |
| function | tt vdd=1.95 | 0.127906 | V |
| function | tt vdd=1.95 | 0.127914 | V |
| function | ss_cold vdd=1.5 | 0.12177 | V |
| function | ss_cold vdd=1.5 | 0.121817 | V |
| function | ss_cold vdd=1.5 | 0.121765 | V |
| function | ss_cold vdd=1.5 | 0.121769 | V |
| function | ss_cold vdd=1.5 | 0.121771 | V |
| function | ss_cold vdd=1.8 | 0.123647 | V |
| function | ss_cold vdd=1.8 | 0.123634 | V |
| function | ss_cold vdd=1.8 | 0.123641 | V |
| function | ss_cold vdd=1.8 | 0.123646 | V |
| function | ss_cold vdd=1.95 | 0.124538 | V |
| function | ss_cold vdd=1.95 | 0.124522 | V |
| function | ss_cold vdd=1.95 | 0.124533 | V |
| function | ff_hot vdd=1.5 | 0.128614 | V |
| function | ff_hot vdd=1.5 | 0.128567 | V |
| function | ff_hot vdd=1.5 | 0.128608 | V |
| function | ff_hot vdd=1.5 | 0.128613 | V |
| function | ff_hot vdd=1.8 | 0.130603 | V |
| function | ff_hot vdd=1.8 | 0.130574 | V |
| function | ff_hot vdd=1.8 | 0.130598 | V |
| function | ff_hot vdd=1.8 | 0.130604 | V |
| function | ff_hot vdd=1.95 | 0.131556 | V |
| function | ff_hot vdd=1.95 | 0.131545 | V |
| function | ff_hot vdd=1.95 | 0.131551 | V |
| function | ff_hot vdd=1.95 | 0.131555 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123409 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.12337 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123401 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.12341 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.12531 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125255 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125303 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126214 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126205 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126207 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126213 | V |
| startup | tt vdd=1.5 | 0.0426586 | ms |
| startup | tt vdd=1.8 | 0.0527252 | ms |
| startup | tt vdd=1.95 | 0.0614596 | ms |
| startup | ss_cold vdd=1.5 | 0.0696739 | ms |
| startup | ss_cold vdd=1.8 | 0.0488003 | ms |
| startup | ss_cold vdd=1.95 | 0.0393076 | ms |
| startup | ff_hot vdd=1.5 | 0.0588289 | ms |
| startup | ff_hot vdd=1.8 | 0.0545182 | ms |
| startup | ff_hot vdd=1.95 | 0.0549658 | ms |
| startup | ss_cold_low_rc vdd=1.5 | 0.0373927 | ms |
| startup | ss_cold_low_rc vdd=1.8 | 0.0319885 | ms |
| startup | ss_cold_low_rc vdd=1.95 | 0.0520143 | ms |
| loop | tt active=0 vdd=1.5 | -9.62698 | dB |
| loop | tt active=0 vdd=1.8 | -9.7502 | dB |
| loop | tt active=0 vdd=1.95 | -9.81111 | dB |
| loop | tt active=1 vdd=1.5 | -9.72055 | dB |
| loop | tt active=1 vdd=1.8 | -9.83808 | dB |
| loop | tt active=1 vdd=1.95 | -9.89642 | dB |
| loop | ss_cold active=0 vdd=1.5 | -9.79903 | dB |
| loop | ss_cold active=0 vdd=1.8 | -9.89702 | dB |
| loop | ss_cold active=0 vdd=1.95 | -9.94351 | dB |
| loop | ss_cold active=1 vdd=1.5 | -9.90244 | dB |
| loop | ss_cold active=1 vdd=1.8 | -9.9952 | dB |
| loop | ss_cold active=1 vdd=1.95 | -10.0392 | dB |
| loop | ff_hot active=0 vdd=1.5 | -9.46104 | dB |
| loop | ff_hot active=0 vdd=1.8 | -9.54409 | dB |
| loop | ff_hot active=0 vdd=1.95 | -9.58416 | dB |
| loop | ff_hot active=1 vdd=1.5 | -9.54271 | dB |
| loop | ff_hot active=1 vdd=1.8 | -9.61929 | dB |
| loop | ff_hot active=1 vdd=1.95 | -9.66728 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.5 | -9.78178 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.8 | -9.86993 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.95 | -9.92414 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.5 | -9.89009 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.8 | -9.97292 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.95 | -10.0245 | dB |
| drift_vref1 | tt active=0 vdd=1.5 | 65.4463 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.8 | 71.8863 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.95 | 76.8936 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.5 | 65.5839 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.8 | 71.6377 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.95 | 76.6619 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.5 | 83.7621 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.8 | 73.5694 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.95 | 72.4568 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.5 | 83.9282 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.8 | 73.7074 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.95 | 72.2235 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.5 | 72.4901 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.8 | 80.7292 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.95 | 85.3725 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.5 | 72.4113 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.8 | 80.6773 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.95 | 85.3151 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 95.3218 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 103.483 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 108.261 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 94.8422 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 103.111 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 107.91 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.5 | 65.4463 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.8 | 71.8863 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.95 | 76.8936 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.5 | 65.5839 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.8 | 71.6377 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.95 | 76.6619 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.5 | 83.7621 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.8 | 73.5694 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.95 | 72.4568 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.5 | 83.9282 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.8 | 73.7074 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.95 | 72.2235 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.5 | 72.4901 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.8 | 80.7292 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.95 | 85.3725 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.5 | 72.4113 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.8 | 80.6773 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.95 | 85.3151 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 95.3218 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 103.483 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 108.261 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 94.8422 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 103.111 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 107.91 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.5 | 65.4463 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.8 | 71.8863 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.95 | 76.8936 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.5 | 65.5839 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.8 | 71.6377 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.95 | 76.6619 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.5 | 83.7621 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.8 | 73.5694 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.95 | 72.4568 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.5 | 83.9282 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.8 | 73.7074 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.95 | 72.2235 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.5 | 72.4901 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.8 | 80.7292 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.95 | 85.3725 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.5 | 72.4113 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.8 | 80.6773 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.95 | 85.3151 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 95.3218 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 103.483 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 108.261 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 94.8422 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 103.111 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 107.91 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.5 | 65.4463 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.8 | 71.8863 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.95 | 76.8936 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.5 | 65.5839 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.8 | 71.6377 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.95 | 76.6619 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.5 | 83.7621 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.8 | 73.5694 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.95 | 72.4568 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.5 | 83.9282 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.8 | 73.7074 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.95 | 72.2235 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.5 | 72.4901 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.8 | 80.7292 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.95 | 85.3725 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.5 | 72.4113 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.8 | 80.6773 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.95 | 85.3151 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 95.3218 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 103.483 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 108.261 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 94.8422 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 103.111 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 107.91 | ppm/C |
| mismatch_vref1 | "tt active=0 |  sigma/mean of 30 samples" | 0.01943087933627719 |
| mismatch_vref1 | "tt active=1 |  sigma/mean of 30 samples" | 0.008208001992155337 |
| mismatch_vref2 | "tt active=0 |  sigma/mean of 30 samples" | 0.016872186752855834 |
| mismatch_vref2 | "tt active=1 |  sigma/mean of 30 samples" | 0.006971812864533065 |
| psrr_vref1 | tt active=0 vdd=1.5 | 43.5665 | dB |
| psrr_vref1 | tt active=0 vdd=1.8 | 44.1361 | dB |
| psrr_vref1 | tt active=0 vdd=1.95 | 44.4025 | dB |
| psrr_vref1 | tt active=1 vdd=1.5 | 43.5624 | dB |
| psrr_vref1 | tt active=1 vdd=1.8 | 44.136 | dB |
| psrr_vref1 | tt active=1 vdd=1.95 | 44.4038 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.5 | 43.7665 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.8 | 44.374 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.95 | 44.6568 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.5 | 43.7673 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.8 | 44.3753 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.95 | 44.6593 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.5 | 43.3064 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.8 | 43.8218 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.95 | 44.0634 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.5 | 43.3022 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.8 | 43.8236 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.95 | 44.0678 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 43.6564 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 44.2615 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 44.5438 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 43.6558 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 44.2596 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 44.5434 | dB |
| psrr_vref2 | tt active=0 vdd=1.5 | 43.5675 | dB |
| psrr_vref2 | tt active=0 vdd=1.8 | 44.137 | dB |
| psrr_vref2 | tt active=0 vdd=1.95 | 44.4034 | dB |
| psrr_vref2 | tt active=1 vdd=1.5 | 43.5624 | dB |
| psrr_vref2 | tt active=1 vdd=1.8 | 44.136 | dB |
| psrr_vref2 | tt active=1 vdd=1.95 | 44.4038 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.5 | 43.7681 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.8 | 44.3756 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.95 | 44.6583 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.5 | 43.7673 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.8 | 44.3753 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.95 | 44.6593 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.5 | 43.307 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.8 | 43.8224 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.95 | 44.064 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.5 | 43.3022 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.8 | 43.8236 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.95 | 44.0678 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 43.657 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 44.262 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 44.5443 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 43.6558 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 44.2596 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 44.5434 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.5 | 43.5665 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.8 | 44.1361 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.95 | 44.4025 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.5 | 43.5624 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.8 | 44.136 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.95 | 44.4038 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.5 | 43.7665 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.8 | 44.374 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.95 | 44.6568 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.5 | 43.7673 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.8 | 44.3753 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.95 | 44.6593 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.5 | 43.3064 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.8 | 43.8218 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.95 | 44.0634 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.5 | 43.3022 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.8 | 43.8236 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.95 | 44.0678 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6564 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2615 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5438 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.6558 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2596 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5434 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.5 | 43.5675 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.8 | 44.137 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.95 | 44.4034 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.5 | 43.5624 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.8 | 44.136 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.95 | 44.4038 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.5 | 43.7681 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.8 | 44.3756 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.95 | 44.6583 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.5 | 43.7673 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.8 | 44.3753 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.95 | 44.6593 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.5 | 43.307 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.8 | 43.8224 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.95 | 44.064 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.5 | 43.3022 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.8 | 43.8236 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.95 | 44.0678 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.657 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.262 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5443 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.6558 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2596 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5434 | dB |
| noise_vref1 | tt vdd=1.5 | 193.77 | nV/rtHz |
| noise_vref1 | tt vdd=1.8 | 192.942 | nV/rtHz |
| noise_vref1 | tt vdd=1.95 | 192.598 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.5 | 191.162 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.8 | 190.467 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.95 | 190.138 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.5 | 199.386 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.8 | 198.914 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.95 | 198.632 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.5 | 182.007 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.8 | 181.417 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.95 | 181.14 | nV/rtHz |
| noise_vref2 | tt vdd=1.5 | 193.748 | nV/rtHz |
| noise_vref2 | tt vdd=1.8 | 192.921 | nV/rtHz |
| noise_vref2 | tt vdd=1.95 | 192.577 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.5 | 191.126 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.8 | 190.433 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.95 | 190.105 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.5 | 199.372 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.8 | 198.901 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.95 | 198.619 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.5 | 181.995 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.8 | 181.405 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.95 | 181.129 | nV/rtHz |
| idd_sleep | tt temp=27 vdd=1.8 | 105.953 | nA |
| idd_sleep | ss_cold temp=27 vdd=1.8 | 94.0362 | nA |
| idd_sleep | ff_hot temp=27 vdd=1.8 | 124.41 | nA |
| idd_sleep | ss_cold_low_rc temp=27 vdd=1.8 | 128.413 | nA |
| idd_active | tt temp=27 vdd=1.8 | 1055.11 | nA |
| idd_active | ss_cold temp=27 vdd=1.8 | 938.694 | nA |
| idd_active | ff_hot temp=27 vdd=1.8 | 1215.89 | nA |
| idd_active | ss_cold_low_rc temp=27 vdd=1.8 | 1281.66 | nA |
| model | tt active=0 vdd=1.5 | 0.0770019 | mV |
| model | tt active=0 vdd=1.8 | 0.0734706 | mV |
| model | tt active=0 vdd=1.95 | 0.0538395 | mV |
| model | tt active=1 vdd=1.5 | 0.071198 | mV |
| model | tt active=1 vdd=1.8 | 0.0678971 | mV |
| model | tt active=1 vdd=1.95 | 0.0481322 | mV |
| model | ss_cold active=0 vdd=1.5 | 0.0501849 | mV |
| model | ss_cold active=0 vdd=1.8 | 0.0587598 | mV |
| model | ss_cold active=0 vdd=1.95 | 0.0525954 | mV |
| model | ss_cold active=1 vdd=1.5 | 0.0448774 | mV |
| model | ss_cold active=1 vdd=1.8 | 0.0514857 | mV |
| model | ss_cold active=1 vdd=1.95 | 0.0449722 | mV |
| model | ff_hot active=0 vdd=1.5 | 0.0920834 | mV |
| model | ff_hot active=0 vdd=1.8 | 0.0933485 | mV |
| model | ff_hot active=0 vdd=1.95 | 0.0822356 | mV |
| model | ff_hot active=1 vdd=1.5 | 0.0856957 | mV |
| model | ff_hot active=1 vdd=1.8 | 0.087436 | mV |
| model | ff_hot active=1 vdd=1.95 | 0.0762807 | mV |
| model | ss_cold_low_rc active=0 vdd=1.5 | 0.1039 | mV |
| model | ss_cold_low_rc active=0 vdd=1.8 | 0.0871268 | mV |
| model | ss_cold_low_rc active=0 vdd=1.95 | 0.102627 | mV |
| model | ss_cold_low_rc active=1 vdd=1.5 | 0.0962798 | mV |
| model | ss_cold_low_rc active=1 vdd=1.8 | 0.0802554 | mV |
| model | ss_cold_low_rc active=1 vdd=1.95 | 0.0936998 | mV |
| mode_settle | tt vdd=1.5 | 92.5635 | us |
| mode_settle | tt vdd=1.8 | 97.1389 | us |
| mode_settle | tt vdd=1.95 | 98.8068 | us |
| mode_settle | ss_cold vdd=1.5 | 105.752 | us |
| mode_settle | ss_cold vdd=1.8 | 111.162 | us |
| mode_settle | ss_cold vdd=1.95 | 112.852 | us |
| mode_settle | ff_hot vdd=1.5 | 81.1953 | us |
| mode_settle | ff_hot vdd=1.8 | 85.0475 | us |
| mode_settle | ff_hot vdd=1.95 | 85.6613 | us |
| mode_settle | ss_cold_low_rc vdd=1.5 | 77.3335 | us |
| mode_settle | ss_cold_low_rc vdd=1.8 | 80.8908 | us |
| mode_settle | ss_cold_low_rc vdd=1.95 | 82.4688 | us |
| range_step_nominal | tt vdd=1.5 | 0.00674861 | mV |
| range_step_nominal | tt vdd=1.8 | 0.00704143 | mV |
| range_step_nominal | tt vdd=1.95 | 0.0194616 | mV |
| range_step_nominal | ss_cold vdd=1.5 | 0.0471496 | mV |
| range_step_nominal | ss_cold vdd=1.8 | 0.0124892 | mV |
| range_step_nominal | ss_cold vdd=1.95 | 0.016151 | mV |
| range_step_nominal | ff_hot vdd=1.5 | 0.0471157 | mV |
| range_step_nominal | ff_hot vdd=1.8 | 0.0295343 | mV |
| range_step_nominal | ff_hot vdd=1.95 | 0.0113274 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.5 | 0.0398106 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.8 | 0.0554902 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.95 | 0.00843775 | mV |
| kickback | tt vdd=1.5 | -75.2375 | dB |
| kickback | tt vdd=1.8 | -74.9145 | dB |
| kickback | tt vdd=1.95 | -74.7941 | dB |
| kickback | ss_cold vdd=1.5 | -76.9239 | dB |
| kickback | ss_cold vdd=1.8 | -76.5457 | dB |
| kickback | ss_cold vdd=1.95 | -76.4161 | dB |
| kickback | ff_hot vdd=1.5 | -72.9204 | dB |
| kickback | ff_hot vdd=1.8 | -72.6659 | dB |
| kickback | ff_hot vdd=1.95 | -72.5807 | dB |
| kickback | ss_cold_low_rc vdd=1.5 | -74.1575 | dB |
| kickback | ss_cold_low_rc vdd=1.8 | -73.8269 | dB |
| kickback | ss_cold_low_rc vdd=1.95 | -73.7085 | dB |
| model_r1tc | tt active=0 vdd=1.5 | 0.0984415 | mV |
| model_r1tc | tt active=0 vdd=1.8 | 0.101648 | mV |
| model_r1tc | tt active=0 vdd=1.95 | 0.0711012 | mV |
| model_r1tc | tt active=1 vdd=1.5 | 0.0902632 | mV |
| model_r1tc | tt active=1 vdd=1.8 | 0.0941319 | mV |
| model_r1tc | tt active=1 vdd=1.95 | 0.0635126 | mV |
| model_r1tc | ss_cold active=0 vdd=1.5 | 0.0969078 | mV |
| model_r1tc | ss_cold active=0 vdd=1.8 | 0.0763242 | mV |
| model_r1tc | ss_cold active=0 vdd=1.95 | 0.0717838 | mV |
| model_r1tc | ss_cold active=1 vdd=1.5 | 0.0890393 | mV |
| model_r1tc | ss_cold active=1 vdd=1.8 | 0.0689529 | mV |
| model_r1tc | ss_cold active=1 vdd=1.95 | 0.0642822 | mV |
| model_r1tc | ff_hot active=0 vdd=1.5 | 0.0925845 | mV |
| model_r1tc | ff_hot active=0 vdd=1.8 | 0.0944597 | mV |
| model_r1tc | ff_hot active=0 vdd=1.95 | 0.0782013 | mV |
| model_r1tc | ff_hot active=1 vdd=1.5 | 0.0859407 | mV |
| model_r1tc | ff_hot active=1 vdd=1.8 | 0.0883816 | mV |
| model_r1tc | ff_hot active=1 vdd=1.95 | 0.0719651 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.5 | 0.110733 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.8 | 0.0914244 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.95 | 0.0915422 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.5 | 0.0994134 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.8 | 0.0827944 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.95 | 0.0827922 | mV |
| model_shape | tt active=0 vdd=1.5 | 5.37677 | ppm/C |
| model_shape | tt active=0 vdd=1.8 | 5.92831 | ppm/C |
| model_shape | tt active=0 vdd=1.95 | 4.61835 | ppm/C |
| model_shape | tt active=1 vdd=1.5 | 5.0588 | ppm/C |
| model_shape | tt active=1 vdd=1.8 | 5.683 | ppm/C |
| model_shape | tt active=1 vdd=1.95 | 4.38991 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.5 | 8.88839 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.8 | 7.74909 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.95 | 7.43724 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.5 | 8.53928 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.8 | 7.49573 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.95 | 7.20736 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.5 | 3.5026 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.8 | 3.51707 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.95 | 4.08538 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.5 | 3.36774 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.8 | 3.4175 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.95 | 3.40368 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.5 | 2.95329 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.8 | 3.04746 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.95 | 5.08994 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.5 | 2.63236 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.8 | 3.27656 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.95 | 5.12319 | ppm/C |
