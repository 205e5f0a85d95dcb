Written by make record-schematic from signoff sim signoff/wardref.toml function startup drift psrr noise idd mismatch loop kickback model enable --schematic -D wires=wired,
2026-12-23. Schematic with the estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12686 | V | tt | 0.12686 | 0.127 | met on the schematic |
| Whole circuit from power-up: each output in each range, every corner and supply | at least 0.1, at most 0.2 | 0.12176 | V | ss_cold vdd=1.5 | 0.12176 | 0.13157 | met on the schematic |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.10445 | ms | ss_cold vdd=1.5 | 0.069205 | 0.10445 | met on the schematic |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.4708 | dB | ff_hot active=0 vdd=1.5 | -10.039 | -9.4708 | met on the schematic |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 109.67 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.58 | 109.67 | met on the schematic |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 109.67 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.58 | 109.67 | met on the schematic |
| VREF1 drift, stretch | at most 120 | 109.67 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.58 | 109.67 | met on the schematic (stretch) |
| VREF2 drift, stretch | at most 120 | 109.67 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.58 | 109.67 | met on the schematic (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.021913 |  | tt active=0, sigma/mean of 30 samples | 0.0060506 | 0.021913 | met on the schematic |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.022609 |  | tt active=0, sigma/mean of 30 samples | 0.0069604 | 0.022609 | met on the schematic |
| VREF1 PSRR at 100 Hz | at least 30 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.654 | met on the schematic |
| VREF2 PSRR at 100 Hz | at least 30 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.657 | met on the schematic |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.654 | met on the schematic (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.184 | dB | ff_hot active=1 vdd=1.5 | 43.184 | 44.657 | met on the schematic (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 199.79 | nV/rtHz | ff_hot vdd=1.5 | 181.44 | 199.79 | met on the schematic |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 199.77 | nV/rtHz | ff_hot vdd=1.5 | 181.42 | 199.77 | met on the schematic |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 128.52 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 94.143 | 128.52 | met on the schematic |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1278.7 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 937.17 | 1278.7 | met on the schematic |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 | 0.20125 | mV | ss_cold_low_rc active=1 vdd=1.5 | 0.048499 | 0.20125 | met on the schematic |
| Slower output's settling to 1% after either MODE edge | at most 250 | 34.652 | us | ss_cold vdd=1.5 | 13.268 | 34.652 | met on the schematic |
| VREF1's largest departure from its level before either MODE edge | at most 15 | 6.8903 | mV | ff_hot vdd=1.95 | 4.0076 | 6.8903 | met on the schematic |
| VREF2's largest departure from its level before either MODE edge | at most 2 | 1.6221 | mV | ff_hot vdd=1.5 | 1.2039 | 1.6221 | met on the schematic |
| VREF1's largest departure after either MODE edge, stretch | at most 5 | 6.8903 | mV | ff_hot vdd=1.95 | 4.0076 | 6.8903 | missed on the schematic (stretch) |
| VREF2's largest departure after either MODE edge, stretch | at most 1 | 1.6221 | mV | ff_hot vdd=1.5 | 1.2039 | 1.6221 | missed on the schematic (stretch) |
| Nominal circuit: largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.14539 | mV | ss_cold_low_rc vdd=1.8 | 0.034433 | 0.14539 | met on the schematic |
| VREF2's peak to peak over VREF1's under a 100 kHz full-swing clock through 15 fF onto VREF1, active range | at most -66 | -69.511 | dB | ff_hot vdd=1.5 | -73.389 | -69.511 | met on the schematic |
| Supply current with EN low: after a supply ramp with EN low, and 0.5 to 1 ms after EN falls in either range | at most 1 | 0.1352 | nA | ff_hot vdd=1.95 | 0.015274 | 0.1352 | met on the schematic |
| Supply current with EN low, stretch | at most 0.1 | 0.1352 | nA | ff_hot vdd=1.95 | 0.015274 | 0.1352 | missed on the schematic (stretch) |
| Either output 100 us after EN falls in either range, and its highest on a supply ramp with EN low | at most 10 | 0.50579 | mV | ff_hot vdd=1.95 | 0.22628 | 0.50579 | met on the schematic |
| Sleep range: EN low for 1 ms after the core has run, then high; time until both outputs are within 1 % | at most 2 | 0.096285 | ms | ss_cold vdd=1.5 | 0.061508 | 0.096285 | met on the schematic |
| The same with MODE high | at most 2 | 0.0098553 | ms | ss_cold vdd=1.5 | 0.0044821 | 0.0098553 | met on the schematic |
| MODE high, EN low for 2 us: time from its rise until both outputs are within 1 % | at most 2 | 0.0098227 | ms | ss_cold vdd=1.5 | 0.0064693 | 0.0098227 | met on the schematic |
| Model against transistors with R1's coefficient in both: largest error of either output over 0 to 70 C | at most 1 | 0.20234 | mV | ss_cold_low_rc active=1 vdd=1.5 | 0.047985 | 0.20234 | met on the schematic |
| Model's box drift against the transistors', either output, with and without R1's coefficient | at most 10 | 5.5347 | ppm/C | ss_cold_low_rc active=1 vdd=1.5 | 2.8614 | 5.5347 | met on the schematic |

Each value behind the rows:

| Row | Where | Value | Unit |
|---|---|---|---|
| function_tt | tt | 0.127001 | V |
| function_tt | tt | 0.126857 | V |
| function_tt | tt | 0.12694 | V |
| function | tt vdd=1.5 | 0.125076 | V |
| function | tt vdd=1.5 | 0.125052 | V |
| function | tt vdd=1.5 | 0.125029 | V |
| function | tt vdd=1.8 | 0.127001 | V |
| function | tt vdd=1.8 | 0.126857 | V |
| function | tt vdd=1.8 | 0.12694 | V |
| function | tt vdd=1.95 | 0.127919 | V |
| function | tt vdd=1.95 | 0.127822 | V |
| function | tt vdd=1.95 | 0.127849 | V |
| function | ss_cold vdd=1.5 | 0.121775 | V |
| function | ss_cold vdd=1.5 | 0.121847 | V |
| function | ss_cold vdd=1.5 | 0.121759 | V |
| function | ss_cold vdd=1.5 | 0.121774 | V |
| function | ss_cold vdd=1.8 | 0.123652 | V |
| function | ss_cold vdd=1.8 | 0.123618 | V |
| function | ss_cold vdd=1.8 | 0.123631 | V |
| function | ss_cold vdd=1.8 | 0.12365 | V |
| function | ss_cold vdd=1.95 | 0.124544 | V |
| function | ss_cold vdd=1.95 | 0.124474 | V |
| function | ss_cold vdd=1.95 | 0.124516 | V |
| function | ff_hot vdd=1.5 | 0.128632 | V |
| function | ff_hot vdd=1.5 | 0.128502 | V |
| function | ff_hot vdd=1.5 | 0.128524 | V |
| function | ff_hot vdd=1.8 | 0.130621 | V |
| function | ff_hot vdd=1.8 | 0.130535 | V |
| function | ff_hot vdd=1.8 | 0.130527 | V |
| function | ff_hot vdd=1.95 | 0.131574 | V |
| function | ff_hot vdd=1.95 | 0.131521 | V |
| function | ff_hot vdd=1.95 | 0.131485 | V |
| function | ff_hot vdd=1.95 | 0.131572 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123413 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123437 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123367 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123412 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125314 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125169 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125248 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125313 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126218 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126141 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126154 | V |
| startup | tt vdd=1.5 | 0.0904544 | ms |
| startup | tt vdd=1.8 | 0.0893273 | ms |
| startup | tt vdd=1.95 | 0.0879862 | ms |
| startup | ss_cold vdd=1.5 | 0.104446 | ms |
| startup | ss_cold vdd=1.8 | 0.102415 | ms |
| startup | ss_cold vdd=1.95 | 0.0924123 | ms |
| startup | ff_hot vdd=1.5 | 0.0791071 | ms |
| startup | ff_hot vdd=1.8 | 0.0742229 | ms |
| startup | ff_hot vdd=1.95 | 0.0746934 | ms |
| startup | ss_cold_low_rc vdd=1.5 | 0.0763752 | ms |
| startup | ss_cold_low_rc vdd=1.8 | 0.072965 | ms |
| startup | ss_cold_low_rc vdd=1.95 | 0.0692047 | ms |
| loop | tt active=0 vdd=1.5 | -9.6305 | dB |
| loop | tt active=0 vdd=1.8 | -9.75627 | dB |
| loop | tt active=0 vdd=1.95 | -9.81819 | dB |
| loop | tt active=1 vdd=1.5 | -9.72152 | dB |
| loop | tt active=1 vdd=1.8 | -9.83478 | dB |
| loop | tt active=1 vdd=1.95 | -9.89305 | dB |
| loop | ss_cold active=0 vdd=1.5 | -9.8024 | dB |
| loop | ss_cold active=0 vdd=1.8 | -9.90235 | dB |
| loop | ss_cold active=0 vdd=1.95 | -9.9498 | dB |
| loop | ss_cold active=1 vdd=1.5 | -9.90337 | dB |
| loop | ss_cold active=1 vdd=1.8 | -9.99549 | dB |
| loop | ss_cold active=1 vdd=1.95 | -10.0394 | dB |
| loop | ff_hot active=0 vdd=1.5 | -9.47082 | dB |
| loop | ff_hot active=0 vdd=1.8 | -9.55334 | dB |
| loop | ff_hot active=0 vdd=1.95 | -9.59305 | dB |
| loop | ff_hot active=1 vdd=1.5 | -9.5449 | dB |
| loop | ff_hot active=1 vdd=1.8 | -9.62057 | dB |
| loop | ff_hot active=1 vdd=1.95 | -9.65731 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.5 | -9.78385 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.8 | -9.88129 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.95 | -9.9284 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.5 | -9.89156 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.8 | -9.97406 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.95 | -10.0248 | dB |
| drift_vref1 | tt active=0 vdd=1.5 | 64.5797 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.8 | 73.488 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.95 | 78.457 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.5 | 69.5895 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.8 | 66.9548 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.95 | 72.3138 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.5 | 81.3913 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.8 | 71.2686 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.95 | 74.3237 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.5 | 88.0679 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.8 | 77.0001 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.95 | 71.1931 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.5 | 73.7982 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.8 | 81.9349 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.95 | 86.526 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.5 | 66.7992 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.8 | 76.1315 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.95 | 81.0804 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 96.7924 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 104.91 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 109.669 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 87.0239 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 96.8754 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 102.128 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.5 | 64.5797 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.8 | 73.488 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.95 | 78.457 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.5 | 69.5895 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.8 | 66.9548 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.95 | 72.3138 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.5 | 81.3913 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.8 | 71.2686 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.95 | 74.3237 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.5 | 88.0679 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.8 | 77.0001 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.95 | 71.1931 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.5 | 73.7982 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.8 | 81.9349 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.95 | 86.526 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.5 | 66.7992 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.8 | 76.1315 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.95 | 81.0804 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 96.7924 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 104.91 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 109.669 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 87.0239 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 96.8754 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 102.128 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.5 | 64.5797 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.8 | 73.488 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.95 | 78.457 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.5 | 69.5895 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.8 | 66.9548 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.95 | 72.3138 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.5 | 81.3913 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.8 | 71.2686 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.95 | 74.3237 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.5 | 88.0679 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.8 | 77.0001 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.95 | 71.1931 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.5 | 73.7982 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.8 | 81.9349 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.95 | 86.526 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.5 | 66.7992 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.8 | 76.1315 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.95 | 81.0804 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 96.7924 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 104.91 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 109.669 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 87.0239 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 96.8754 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 102.128 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.5 | 64.5797 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.8 | 73.488 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.95 | 78.457 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.5 | 69.5895 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.8 | 66.9548 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.95 | 72.3138 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.5 | 81.3913 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.8 | 71.2686 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.95 | 74.3237 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.5 | 88.0679 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.8 | 77.0001 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.95 | 71.1931 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.5 | 73.7982 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.8 | 81.9349 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.95 | 86.526 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.5 | 66.7992 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.8 | 76.1315 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.95 | 81.0804 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 96.7924 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 104.91 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 109.669 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 87.0239 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 96.8754 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 102.128 | ppm/C |
| mismatch_vref1 | "tt active=0 |  sigma/mean of 30 samples" | 0.021913371039477714 |
| mismatch_vref1 | "tt active=1 |  sigma/mean of 30 samples" | 0.006050573487150992 |
| mismatch_vref2 | "tt active=0 |  sigma/mean of 30 samples" | 0.022608787142615275 |
| mismatch_vref2 | "tt active=1 |  sigma/mean of 30 samples" | 0.0069604386098780155 |
| psrr_vref1 | tt active=0 vdd=1.5 | 43.5641 | dB |
| psrr_vref1 | tt active=0 vdd=1.8 | 44.1336 | dB |
| psrr_vref1 | tt active=0 vdd=1.95 | 44.3999 | dB |
| psrr_vref1 | tt active=1 vdd=1.5 | 43.4591 | dB |
| psrr_vref1 | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref1 | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.5 | 43.7642 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.8 | 44.3714 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.95 | 44.654 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.5 | 43.6689 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.95 | 44.6298 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.5 | 43.3074 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.8 | 43.823 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.95 | 44.0648 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.5 | 43.1838 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.8 | 43.7687 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.95 | 44.0274 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 43.6546 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 44.2601 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 44.5416 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| psrr_vref2 | tt active=0 vdd=1.5 | 43.5658 | dB |
| psrr_vref2 | tt active=0 vdd=1.8 | 44.1352 | dB |
| psrr_vref2 | tt active=0 vdd=1.95 | 44.4015 | dB |
| psrr_vref2 | tt active=1 vdd=1.5 | 43.4592 | dB |
| psrr_vref2 | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref2 | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.5 | 43.7669 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.8 | 44.374 | dB |
| psrr_vref2 | ss_cold active=0 vdd=1.95 | 44.6566 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.5 | 43.669 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref2 | ss_cold active=1 vdd=1.95 | 44.6299 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.5 | 43.3083 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.8 | 43.824 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.95 | 44.0658 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.5 | 43.1838 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.8 | 43.7687 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.95 | 44.0274 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 43.6556 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 44.261 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 44.5425 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.5 | 43.5641 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.8 | 44.1336 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.95 | 44.3999 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.5 | 43.4591 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.5 | 43.7642 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.8 | 44.3714 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.95 | 44.654 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.5 | 43.6689 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.95 | 44.6298 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.5 | 43.3074 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.8 | 43.823 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.95 | 44.0648 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.5 | 43.1838 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.8 | 43.7687 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.95 | 44.0274 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6546 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2601 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5416 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.5233 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2035 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5037 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.5 | 43.5658 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.8 | 44.1352 | dB |
| psrr_vref2_stretch | tt active=0 vdd=1.95 | 44.4015 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.5 | 43.4592 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.8 | 44.0903 | dB |
| psrr_vref2_stretch | tt active=1 vdd=1.95 | 44.3711 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.5 | 43.7669 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.8 | 44.374 | dB |
| psrr_vref2_stretch | ss_cold active=0 vdd=1.95 | 44.6566 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.5 | 43.669 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.8 | 44.3336 | dB |
| psrr_vref2_stretch | ss_cold active=1 vdd=1.95 | 44.6299 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.5 | 43.3083 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.8 | 43.824 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.95 | 44.0658 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.5 | 43.1838 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.8 | 43.7687 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.95 | 44.0274 | dB |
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
| noise_vref1 | ss_cold vdd=1.95 | 190.377 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.5 | 199.789 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.8 | 199.251 | nV/rtHz |
| noise_vref1 | ff_hot vdd=1.95 | 199.002 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.5 | 182.405 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.8 | 181.738 | nV/rtHz |
| noise_vref1 | ss_cold_low_rc vdd=1.95 | 181.44 | nV/rtHz |
| noise_vref2 | tt vdd=1.5 | 194.078 | nV/rtHz |
| noise_vref2 | tt vdd=1.8 | 193.204 | nV/rtHz |
| noise_vref2 | tt vdd=1.95 | 192.844 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.5 | 191.417 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.8 | 190.664 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.95 | 190.32 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.5 | 199.766 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.8 | 199.229 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.95 | 198.98 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.5 | 182.385 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.8 | 181.718 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.95 | 181.421 | nV/rtHz |
| idd_sleep | tt temp=27 vdd=1.8 | 105.773 | nA |
| idd_sleep | ss_cold temp=27 vdd=1.8 | 94.1432 | nA |
| idd_sleep | ff_hot temp=27 vdd=1.8 | 121.615 | nA |
| idd_sleep | ss_cold_low_rc temp=27 vdd=1.8 | 128.519 | nA |
| idd_active | tt temp=27 vdd=1.8 | 1052.95 | nA |
| idd_active | ss_cold temp=27 vdd=1.8 | 937.166 | nA |
| idd_active | ff_hot temp=27 vdd=1.8 | 1210.65 | nA |
| idd_active | ss_cold_low_rc temp=27 vdd=1.8 | 1278.66 | nA |
| model | tt active=0 vdd=1.5 | 0.0627136 | mV |
| model | tt active=0 vdd=1.8 | 0.0666813 | mV |
| model | tt active=0 vdd=1.95 | 0.080756 | mV |
| model | tt active=1 vdd=1.5 | 0.165913 | mV |
| model | tt active=1 vdd=1.8 | 0.1552 | mV |
| model | tt active=1 vdd=1.95 | 0.16534 | mV |
| model | ss_cold active=0 vdd=1.5 | 0.0723299 | mV |
| model | ss_cold active=0 vdd=1.8 | 0.0771158 | mV |
| model | ss_cold active=0 vdd=1.95 | 0.0918296 | mV |
| model | ss_cold active=1 vdd=1.5 | 0.176652 | mV |
| model | ss_cold active=1 vdd=1.8 | 0.164761 | mV |
| model | ss_cold active=1 vdd=1.95 | 0.175927 | mV |
| model | ff_hot active=0 vdd=1.5 | 0.0484986 | mV |
| model | ff_hot active=0 vdd=1.8 | 0.0510226 | mV |
| model | ff_hot active=0 vdd=1.95 | 0.063162 | mV |
| model | ff_hot active=1 vdd=1.5 | 0.155608 | mV |
| model | ff_hot active=1 vdd=1.8 | 0.141696 | mV |
| model | ff_hot active=1 vdd=1.95 | 0.149706 | mV |
| model | ss_cold_low_rc active=0 vdd=1.5 | 0.0638886 | mV |
| model | ss_cold_low_rc active=0 vdd=1.8 | 0.067056 | mV |
| model | ss_cold_low_rc active=0 vdd=1.95 | 0.0806069 | mV |
| model | ss_cold_low_rc active=1 vdd=1.5 | 0.201255 | mV |
| model | ss_cold_low_rc active=1 vdd=1.8 | 0.179966 | mV |
| model | ss_cold_low_rc active=1 vdd=1.95 | 0.187831 | mV |
| mode_settle | tt vdd=1.5 | 34.335 | us |
| mode_settle | tt vdd=1.8 | 31.2479 | us |
| mode_settle | tt vdd=1.95 | 28.8153 | us |
| mode_settle | ss_cold vdd=1.5 | 34.6519 | us |
| mode_settle | ss_cold vdd=1.8 | 13.2678 | us |
| mode_settle | ss_cold vdd=1.95 | 14.7112 | us |
| mode_settle | ff_hot vdd=1.5 | 32.3433 | us |
| mode_settle | ff_hot vdd=1.8 | 31.2089 | us |
| mode_settle | ff_hot vdd=1.95 | 31.494 | us |
| mode_settle | ss_cold_low_rc vdd=1.5 | 28.4535 | us |
| mode_settle | ss_cold_low_rc vdd=1.8 | 26.6767 | us |
| mode_settle | ss_cold_low_rc vdd=1.95 | 24.6347 | us |
| mode_excursion_vref1 | tt vdd=1.5 | 4.69704 | mV |
| mode_excursion_vref1 | tt vdd=1.8 | 5.33446 | mV |
| mode_excursion_vref1 | tt vdd=1.95 | 5.79363 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.5 | 4.00759 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.8 | 4.33753 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.95 | 4.82932 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.5 | 5.55841 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.8 | 6.84865 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.95 | 6.89033 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.5 | 5.78186 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.8 | 5.20228 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.95 | 5.86748 | mV |
| mode_excursion_vref2 | tt vdd=1.5 | 1.44006 | mV |
| mode_excursion_vref2 | tt vdd=1.8 | 1.35283 | mV |
| mode_excursion_vref2 | tt vdd=1.95 | 1.27176 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.5 | 1.26849 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.8 | 1.20682 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.95 | 1.20385 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.5 | 1.62214 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.8 | 1.55657 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.95 | 1.53141 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.5 | 1.61071 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.8 | 1.57882 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.95 | 1.37198 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.5 | 4.69704 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.8 | 5.33446 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.95 | 5.79363 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.5 | 4.00759 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.8 | 4.33753 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.95 | 4.82932 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.5 | 5.55841 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.8 | 6.84865 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.95 | 6.89033 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.5 | 5.78186 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.8 | 5.20228 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.95 | 5.86748 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.5 | 1.44006 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.8 | 1.35283 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.95 | 1.27176 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.5 | 1.26849 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.8 | 1.20682 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.95 | 1.20385 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.5 | 1.62214 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.8 | 1.55657 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.95 | 1.53141 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.5 | 1.61071 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.8 | 1.57882 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.95 | 1.37198 | mV |
| range_step_nominal | tt vdd=1.5 | 0.0465195 | mV |
| range_step_nominal | tt vdd=1.8 | 0.144286 | mV |
| range_step_nominal | tt vdd=1.95 | 0.0971416 | mV |
| range_step_nominal | ss_cold vdd=1.5 | 0.0717264 | mV |
| range_step_nominal | ss_cold vdd=1.8 | 0.0344329 | mV |
| range_step_nominal | ss_cold vdd=1.95 | 0.0700195 | mV |
| range_step_nominal | ff_hot vdd=1.5 | 0.129477 | mV |
| range_step_nominal | ff_hot vdd=1.8 | 0.0941205 | mV |
| range_step_nominal | ff_hot vdd=1.95 | 0.0888957 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.5 | 0.0461542 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.8 | 0.145394 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.95 | 0.0769174 | mV |
| kickback | tt vdd=1.5 | -71.5941 | dB |
| kickback | tt vdd=1.8 | -71.8415 | dB |
| kickback | tt vdd=1.95 | -71.9554 | dB |
| kickback | ss_cold vdd=1.5 | -73.0475 | dB |
| kickback | ss_cold vdd=1.8 | -73.2801 | dB |
| kickback | ss_cold vdd=1.95 | -73.3891 | dB |
| kickback | ff_hot vdd=1.5 | -69.5111 | dB |
| kickback | ff_hot vdd=1.8 | -69.77 | dB |
| kickback | ff_hot vdd=1.95 | -69.8917 | dB |
| kickback | ss_cold_low_rc vdd=1.5 | -71.0159 | dB |
| kickback | ss_cold_low_rc vdd=1.8 | -71.2684 | dB |
| kickback | ss_cold_low_rc vdd=1.95 | -71.3858 | dB |
| idd_off | tt vdd=1.5 | 0.0199956 | nA |
| idd_off | tt vdd=1.8 | 0.0202716 | nA |
| idd_off | tt vdd=1.95 | 0.0202328 | nA |
| idd_off | ss_cold vdd=1.5 | 0.0156055 | nA |
| idd_off | ss_cold vdd=1.8 | 0.0160251 | nA |
| idd_off | ss_cold vdd=1.95 | 0.0156459 | nA |
| idd_off | ff_hot vdd=1.5 | 0.132612 | nA |
| idd_off | ff_hot vdd=1.8 | 0.134634 | nA |
| idd_off | ff_hot vdd=1.95 | 0.135198 | nA |
| idd_off | ss_cold_low_rc vdd=1.5 | 0.0158518 | nA |
| idd_off | ss_cold_low_rc vdd=1.8 | 0.0152745 | nA |
| idd_off | ss_cold_low_rc vdd=1.95 | 0.015972 | nA |
| idd_off_stretch | tt vdd=1.5 | 0.0199956 | nA |
| idd_off_stretch | tt vdd=1.8 | 0.0202716 | nA |
| idd_off_stretch | tt vdd=1.95 | 0.0202328 | nA |
| idd_off_stretch | ss_cold vdd=1.5 | 0.0156055 | nA |
| idd_off_stretch | ss_cold vdd=1.8 | 0.0160251 | nA |
| idd_off_stretch | ss_cold vdd=1.95 | 0.0156459 | nA |
| idd_off_stretch | ff_hot vdd=1.5 | 0.132612 | nA |
| idd_off_stretch | ff_hot vdd=1.8 | 0.134634 | nA |
| idd_off_stretch | ff_hot vdd=1.95 | 0.135198 | nA |
| idd_off_stretch | ss_cold_low_rc vdd=1.5 | 0.0158518 | nA |
| idd_off_stretch | ss_cold_low_rc vdd=1.8 | 0.0152745 | nA |
| idd_off_stretch | ss_cold_low_rc vdd=1.95 | 0.015972 | nA |
| off_vref | tt vdd=1.5 | 0.37529 | mV |
| off_vref | tt vdd=1.8 | 0.389489 | mV |
| off_vref | tt vdd=1.95 | 0.317062 | mV |
| off_vref | ss_cold vdd=1.5 | 0.226276 | mV |
| off_vref | ss_cold vdd=1.8 | 0.345068 | mV |
| off_vref | ss_cold vdd=1.95 | 0.32129 | mV |
| off_vref | ff_hot vdd=1.5 | 0.444428 | mV |
| off_vref | ff_hot vdd=1.8 | 0.459115 | mV |
| off_vref | ff_hot vdd=1.95 | 0.505785 | mV |
| off_vref | ss_cold_low_rc vdd=1.5 | 0.323265 | mV |
| off_vref | ss_cold_low_rc vdd=1.8 | 0.423198 | mV |
| off_vref | ss_cold_low_rc vdd=1.95 | 0.36756 | mV |
| startup_en | tt vdd=1.5 | 0.083383 | ms |
| startup_en | tt vdd=1.8 | 0.0768855 | ms |
| startup_en | tt vdd=1.95 | 0.0733833 | ms |
| startup_en | ss_cold vdd=1.5 | 0.096285 | ms |
| startup_en | ss_cold vdd=1.8 | 0.0839267 | ms |
| startup_en | ss_cold vdd=1.95 | 0.0726467 | ms |
| startup_en | ff_hot vdd=1.5 | 0.0702205 | ms |
| startup_en | ff_hot vdd=1.8 | 0.0663197 | ms |
| startup_en | ff_hot vdd=1.95 | 0.0644141 | ms |
| startup_en | ss_cold_low_rc vdd=1.5 | 0.0667264 | ms |
| startup_en | ss_cold_low_rc vdd=1.8 | 0.0633452 | ms |
| startup_en | ss_cold_low_rc vdd=1.95 | 0.0615076 | ms |
| startup_en_active | tt vdd=1.5 | 0.00883283 | ms |
| startup_en_active | tt vdd=1.8 | 0.00712916 | ms |
| startup_en_active | tt vdd=1.95 | 0.00622213 | ms |
| startup_en_active | ss_cold vdd=1.5 | 0.00985534 | ms |
| startup_en_active | ss_cold vdd=1.8 | 0.00738565 | ms |
| startup_en_active | ss_cold vdd=1.95 | 0.00448214 | ms |
| startup_en_active | ff_hot vdd=1.5 | 0.00736326 | ms |
| startup_en_active | ff_hot vdd=1.8 | 0.0067987 | ms |
| startup_en_active | ff_hot vdd=1.95 | 0.00618563 | ms |
| startup_en_active | ss_cold_low_rc vdd=1.5 | 0.00693846 | ms |
| startup_en_active | ss_cold_low_rc vdd=1.8 | 0.00621509 | ms |
| startup_en_active | ss_cold_low_rc vdd=1.95 | 0.00618459 | ms |
| startup_en_pulse | tt vdd=1.5 | 0.008908 | ms |
| startup_en_pulse | tt vdd=1.8 | 0.00728906 | ms |
| startup_en_pulse | tt vdd=1.95 | 0.00738677 | ms |
| startup_en_pulse | ss_cold vdd=1.5 | 0.0098227 | ms |
| startup_en_pulse | ss_cold vdd=1.8 | 0.0075758 | ms |
| startup_en_pulse | ss_cold vdd=1.95 | 0.00648705 | ms |
| startup_en_pulse | ff_hot vdd=1.5 | 0.00723199 | ms |
| startup_en_pulse | ff_hot vdd=1.8 | 0.0070697 | ms |
| startup_en_pulse | ff_hot vdd=1.95 | 0.00686187 | ms |
| startup_en_pulse | ss_cold_low_rc vdd=1.5 | 0.00649903 | ms |
| startup_en_pulse | ss_cold_low_rc vdd=1.8 | 0.00646927 | ms |
| startup_en_pulse | ss_cold_low_rc vdd=1.95 | 0.00650679 | ms |
| model_r1tc | tt active=0 vdd=1.5 | 0.0592358 | mV |
| model_r1tc | tt active=0 vdd=1.8 | 0.0625577 | mV |
| model_r1tc | tt active=0 vdd=1.95 | 0.0756037 | mV |
| model_r1tc | tt active=1 vdd=1.5 | 0.163901 | mV |
| model_r1tc | tt active=1 vdd=1.8 | 0.15182 | mV |
| model_r1tc | tt active=1 vdd=1.95 | 0.161828 | mV |
| model_r1tc | ss_cold active=0 vdd=1.5 | 0.0649914 | mV |
| model_r1tc | ss_cold active=0 vdd=1.8 | 0.0689494 | mV |
| model_r1tc | ss_cold active=0 vdd=1.95 | 0.0883463 | mV |
| model_r1tc | ss_cold active=1 vdd=1.5 | 0.173397 | mV |
| model_r1tc | ss_cold active=1 vdd=1.8 | 0.160098 | mV |
| model_r1tc | ss_cold active=1 vdd=1.95 | 0.170803 | mV |
| model_r1tc | ff_hot active=0 vdd=1.5 | 0.0479846 | mV |
| model_r1tc | ff_hot active=0 vdd=1.8 | 0.0489304 | mV |
| model_r1tc | ff_hot active=0 vdd=1.95 | 0.0604987 | mV |
| model_r1tc | ff_hot active=1 vdd=1.5 | 0.15251 | mV |
| model_r1tc | ff_hot active=1 vdd=1.8 | 0.139193 | mV |
| model_r1tc | ff_hot active=1 vdd=1.95 | 0.146886 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.5 | 0.0597703 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.8 | 0.0622904 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.95 | 0.0755061 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.5 | 0.202343 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.8 | 0.179435 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.95 | 0.18675 | mV |
| model_shape | tt active=0 vdd=1.5 | 4.32748 | ppm/C |
| model_shape | tt active=0 vdd=1.8 | 3.77582 | ppm/C |
| model_shape | tt active=0 vdd=1.95 | 3.48326 | ppm/C |
| model_shape | tt active=1 vdd=1.5 | 4.81328 | ppm/C |
| model_shape | tt active=1 vdd=1.8 | 4.43571 | ppm/C |
| model_shape | tt active=1 vdd=1.95 | 4.44018 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.5 | 4.78177 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.8 | 4.16375 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.95 | 3.6202 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.5 | 5.19079 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.8 | 4.88762 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.95 | 5.15426 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.5 | 4.18821 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.8 | 3.34728 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.95 | 2.86143 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.5 | 3.55282 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.8 | 3.71213 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.95 | 4.00766 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.5 | 4.23067 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.8 | 4.10068 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.95 | 3.86593 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.5 | 5.53471 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.8 | 3.96303 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.95 | 4.83865 | ppm/C |
