Written by make record from signoff run signoff/wardref.toml, 2026-12-23. Extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12688 | V | tt | 0.12688 | 0.127 | met |
| Whole circuit from power-up: each output in each range, every corner and supply | at least 0.1, at most 0.2 | 0.12163 | V | ss_cold vdd=1.5 | 0.12163 | 0.13157 | met |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.10954 | ms | ss_cold vdd=1.5 | 0.073969 | 0.10954 | met |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.4669 | dB | ff_hot active=0 vdd=1.5 | -10.039 | -9.4669 | met |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 109.65 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.565 | 109.65 | met |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 109.65 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.565 | 109.65 | met |
| VREF1 drift, stretch | at most 120 | 109.65 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.565 | 109.65 | met (stretch) |
| VREF2 drift, stretch | at most 120 | 109.65 | ppm/C | ss_cold_low_rc active=0 vdd=1.95 | 64.565 | 109.65 | met (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.020647 |  | tt active=0, sigma/mean of 30 samples | 0.0070355 | 0.020647 | met |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.020276 |  | tt active=0, sigma/mean of 30 samples | 0.0059152 | 0.020276 | met |
| VREF1 PSRR at 100 Hz | at least 30 | 43.183 | dB | ff_hot active=1 vdd=1.5 | 43.183 | 44.656 | met |
| VREF2 PSRR at 100 Hz | at least 30 | 43.183 | dB | ff_hot active=1 vdd=1.5 | 43.183 | 44.659 | met |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.183 | dB | ff_hot active=1 vdd=1.5 | 43.183 | 44.656 | met (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.183 | dB | ff_hot active=1 vdd=1.5 | 43.183 | 44.659 | met (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 199.74 | nV/rtHz | ff_hot vdd=1.5 | 181.39 | 199.74 | met |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 199.71 | nV/rtHz | ff_hot vdd=1.5 | 181.37 | 199.71 | met |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 128.53 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 94.15 | 128.53 | met |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1279.2 | nA | ss_cold_low_rc temp=27 vdd=1.8 | 937.32 | 1279.2 | met |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 | 0.18811 | mV | ss_cold_low_rc active=1 vdd=1.5 | 0.048863 | 0.18811 | met |
| Slower output's settling to 1% after either MODE edge | at most 250 | 34.069 | us | ff_hot vdd=1.5 | 12.263 | 34.069 | met |
| VREF1's largest departure from its level before either MODE edge | at most 15 | 7.7475 | mV | ff_hot vdd=1.95 | 4.2732 | 7.7475 | met |
| VREF2's largest departure from its level before either MODE edge | at most 2 | 1.7273 | mV | ff_hot vdd=1.5 | 1.3014 | 1.7273 | met |
| VREF1's largest departure after either MODE edge, stretch | at most 5 | 7.7475 | mV | ff_hot vdd=1.95 | 4.2732 | 7.7475 | missed (stretch) |
| VREF2's largest departure after either MODE edge, stretch | at most 1 | 1.7273 | mV | ff_hot vdd=1.5 | 1.3014 | 1.7273 | missed (stretch) |
| Nominal circuit: largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.2114 | mV | ff_hot vdd=1.8 | 0.065929 | 0.2114 | met |
| VREF2's peak to peak over VREF1's under a 100 kHz full-swing clock through 15 fF onto VREF1, active range | at most -66 | -68.98 | dB | ff_hot vdd=1.5 | -72.502 | -68.98 | met |
| Supply current with EN low: after a supply ramp with EN low, and 0.5 to 1 ms after EN falls in either range | at most 1 | 0.12625 | nA | ff_hot vdd=1.95 | 0.018746 | 0.12625 | met |
| Supply current with EN low, stretch | at most 0.1 | 0.12625 | nA | ff_hot vdd=1.95 | 0.018746 | 0.12625 | missed (stretch) |
| Either output 100 us after EN falls in either range, and its highest on a supply ramp with EN low | at most 10 | 1.2164 | mV | ss_cold_low_rc vdd=1.8 | 0.92601 | 1.2164 | met |
| Sleep range: EN low for 1 ms after the core has run, then high; time until both outputs are within 1 % | at most 2 | 0.099974 | ms | ss_cold vdd=1.5 | 0.064688 | 0.099974 | met |
| The same with MODE high | at most 2 | 0.010974 | ms | ss_cold vdd=1.5 | 0.0057968 | 0.010974 | met |
| MODE high, EN low for 2 us: time from its rise until both outputs are within 1 % | at most 2 | 0.01101 | ms | ss_cold vdd=1.5 | 0.0063178 | 0.01101 | met |
| Model against transistors with R1's coefficient in both: largest error of either output over 0 to 70 C | at most 1 | 0.18858 | mV | ss_cold_low_rc active=1 vdd=1.5 | 0.048324 | 0.18858 | met |
| Model's box drift against the transistors', either output, with and without R1's coefficient | at most 10 | 4.9745 | ppm/C | ss_cold_low_rc active=1 vdd=1.5 | 2.8459 | 4.9745 | met |

Each value behind the rows:

| Row | Where | Value | Unit |
|---|---|---|---|
| function_tt | tt | 0.127001 | V |
| function_tt | tt | 0.126907 | V |
| function_tt | tt | 0.126885 | V |
| function_tt | tt | 0.127 | V |
| function | tt vdd=1.5 | 0.125075 | V |
| function | tt vdd=1.5 | 0.125019 | V |
| function | tt vdd=1.5 | 0.125009 | V |
| function | tt vdd=1.8 | 0.127001 | V |
| function | tt vdd=1.8 | 0.126907 | V |
| function | tt vdd=1.8 | 0.126885 | V |
| function | tt vdd=1.8 | 0.127 | V |
| function | tt vdd=1.95 | 0.127919 | V |
| function | tt vdd=1.95 | 0.127829 | V |
| function | tt vdd=1.95 | 0.127837 | V |
| function | ss_cold vdd=1.5 | 0.121774 | V |
| function | ss_cold vdd=1.5 | 0.121632 | V |
| function | ss_cold vdd=1.5 | 0.121713 | V |
| function | ss_cold vdd=1.8 | 0.123652 | V |
| function | ss_cold vdd=1.8 | 0.123599 | V |
| function | ss_cold vdd=1.8 | 0.123574 | V |
| function | ss_cold vdd=1.8 | 0.123651 | V |
| function | ss_cold vdd=1.95 | 0.124544 | V |
| function | ss_cold vdd=1.95 | 0.12436 | V |
| function | ss_cold vdd=1.95 | 0.124428 | V |
| function | ff_hot vdd=1.5 | 0.128631 | V |
| function | ff_hot vdd=1.5 | 0.128518 | V |
| function | ff_hot vdd=1.5 | 0.128501 | V |
| function | ff_hot vdd=1.8 | 0.130621 | V |
| function | ff_hot vdd=1.8 | 0.130409 | V |
| function | ff_hot vdd=1.8 | 0.130503 | V |
| function | ff_hot vdd=1.8 | 0.13062 | V |
| function | ff_hot vdd=1.95 | 0.131573 | V |
| function | ff_hot vdd=1.95 | 0.13149 | V |
| function | ff_hot vdd=1.95 | 0.131449 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123412 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.12324 | V |
| function | ss_cold_low_rc vdd=1.5 | 0.123325 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125314 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.12522 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125222 | V |
| function | ss_cold_low_rc vdd=1.8 | 0.125313 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126218 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126019 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126103 | V |
| function | ss_cold_low_rc vdd=1.95 | 0.126217 | V |
| startup | tt vdd=1.5 | 0.0944901 | ms |
| startup | tt vdd=1.8 | 0.0936085 | ms |
| startup | tt vdd=1.95 | 0.0922379 | ms |
| startup | ss_cold vdd=1.5 | 0.109543 | ms |
| startup | ss_cold vdd=1.8 | 0.105257 | ms |
| startup | ss_cold vdd=1.95 | 0.103974 | ms |
| startup | ff_hot vdd=1.5 | 0.0828497 | ms |
| startup | ff_hot vdd=1.8 | 0.0805154 | ms |
| startup | ff_hot vdd=1.95 | 0.0793722 | ms |
| startup | ss_cold_low_rc vdd=1.5 | 0.0781894 | ms |
| startup | ss_cold_low_rc vdd=1.8 | 0.0756694 | ms |
| startup | ss_cold_low_rc vdd=1.95 | 0.0739686 | ms |
| loop | tt active=0 vdd=1.5 | -9.62946 | dB |
| loop | tt active=0 vdd=1.8 | -9.75522 | dB |
| loop | tt active=0 vdd=1.95 | -9.81714 | dB |
| loop | tt active=1 vdd=1.5 | -9.72155 | dB |
| loop | tt active=1 vdd=1.8 | -9.83545 | dB |
| loop | tt active=1 vdd=1.95 | -9.89378 | dB |
| loop | ss_cold active=0 vdd=1.5 | -9.80138 | dB |
| loop | ss_cold active=0 vdd=1.8 | -9.90134 | dB |
| loop | ss_cold active=0 vdd=1.95 | -9.94879 | dB |
| loop | ss_cold active=1 vdd=1.5 | -9.90339 | dB |
| loop | ss_cold active=1 vdd=1.8 | -9.99551 | dB |
| loop | ss_cold active=1 vdd=1.95 | -10.0394 | dB |
| loop | ff_hot active=0 vdd=1.5 | -9.46689 | dB |
| loop | ff_hot active=0 vdd=1.8 | -9.54941 | dB |
| loop | ff_hot active=0 vdd=1.95 | -9.58911 | dB |
| loop | ff_hot active=1 vdd=1.5 | -9.5448 | dB |
| loop | ff_hot active=1 vdd=1.8 | -9.62048 | dB |
| loop | ff_hot active=1 vdd=1.95 | -9.65723 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.5 | -9.78314 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.8 | -9.8806 | dB |
| loop | ss_cold_low_rc active=0 vdd=1.95 | -9.9277 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.5 | -9.89158 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.8 | -9.97398 | dB |
| loop | ss_cold_low_rc active=1 vdd=1.95 | -10.0249 | dB |
| drift_vref1 | tt active=0 vdd=1.5 | 64.5648 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.8 | 73.4733 | ppm/C |
| drift_vref1 | tt active=0 vdd=1.95 | 78.4424 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.5 | 69.3181 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.8 | 67.4378 | ppm/C |
| drift_vref1 | tt active=1 vdd=1.95 | 72.7954 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.5 | 81.3998 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.8 | 71.277 | ppm/C |
| drift_vref1 | ss_cold active=0 vdd=1.95 | 74.3099 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.5 | 87.8226 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.8 | 76.7584 | ppm/C |
| drift_vref1 | ss_cold active=1 vdd=1.95 | 70.9531 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.5 | 73.7823 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.8 | 81.9192 | ppm/C |
| drift_vref1 | ff_hot active=0 vdd=1.95 | 86.5105 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.5 | 67.3234 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.8 | 76.6529 | ppm/C |
| drift_vref1 | ff_hot active=1 vdd=1.95 | 81.6001 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 96.7754 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 104.893 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 109.652 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.5 | 87.5841 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.8 | 97.4384 | ppm/C |
| drift_vref1 | ss_cold_low_rc active=1 vdd=1.95 | 102.692 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.5 | 64.5648 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.8 | 73.4733 | ppm/C |
| drift_vref2 | tt active=0 vdd=1.95 | 78.4424 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.5 | 69.3181 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.8 | 67.4378 | ppm/C |
| drift_vref2 | tt active=1 vdd=1.95 | 72.7953 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.5 | 81.3998 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.8 | 71.277 | ppm/C |
| drift_vref2 | ss_cold active=0 vdd=1.95 | 74.3099 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.5 | 87.8226 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.8 | 76.7584 | ppm/C |
| drift_vref2 | ss_cold active=1 vdd=1.95 | 70.9531 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.5 | 73.7823 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.8 | 81.9193 | ppm/C |
| drift_vref2 | ff_hot active=0 vdd=1.95 | 86.5105 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.5 | 67.3234 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.8 | 76.6529 | ppm/C |
| drift_vref2 | ff_hot active=1 vdd=1.95 | 81.6001 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 96.7754 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 104.893 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 109.652 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 87.5841 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 97.4384 | ppm/C |
| drift_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 102.692 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.5 | 64.5648 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.8 | 73.4733 | ppm/C |
| drift_vref1_stretch | tt active=0 vdd=1.95 | 78.4424 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.5 | 69.3181 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.8 | 67.4378 | ppm/C |
| drift_vref1_stretch | tt active=1 vdd=1.95 | 72.7954 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.5 | 81.3998 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.8 | 71.277 | ppm/C |
| drift_vref1_stretch | ss_cold active=0 vdd=1.95 | 74.3099 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.5 | 87.8226 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.8 | 76.7584 | ppm/C |
| drift_vref1_stretch | ss_cold active=1 vdd=1.95 | 70.9531 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.5 | 73.7823 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.8 | 81.9192 | ppm/C |
| drift_vref1_stretch | ff_hot active=0 vdd=1.95 | 86.5105 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.5 | 67.3234 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.8 | 76.6529 | ppm/C |
| drift_vref1_stretch | ff_hot active=1 vdd=1.95 | 81.6001 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 96.7754 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 104.893 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 109.652 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.5 | 87.5841 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.8 | 97.4384 | ppm/C |
| drift_vref1_stretch | ss_cold_low_rc active=1 vdd=1.95 | 102.692 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.5 | 64.5648 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.8 | 73.4733 | ppm/C |
| drift_vref2_stretch | tt active=0 vdd=1.95 | 78.4424 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.5 | 69.3181 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.8 | 67.4378 | ppm/C |
| drift_vref2_stretch | tt active=1 vdd=1.95 | 72.7953 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.5 | 81.3998 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.8 | 71.277 | ppm/C |
| drift_vref2_stretch | ss_cold active=0 vdd=1.95 | 74.3099 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.5 | 87.8226 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.8 | 76.7584 | ppm/C |
| drift_vref2_stretch | ss_cold active=1 vdd=1.95 | 70.9531 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.5 | 73.7823 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.8 | 81.9193 | ppm/C |
| drift_vref2_stretch | ff_hot active=0 vdd=1.95 | 86.5105 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.5 | 67.3234 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.8 | 76.6529 | ppm/C |
| drift_vref2_stretch | ff_hot active=1 vdd=1.95 | 81.6001 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 96.7754 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 104.893 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 109.652 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 87.5841 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 97.4384 | ppm/C |
| drift_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 102.692 | ppm/C |
| mismatch_vref1 | "tt active=0 |  sigma/mean of 30 samples" | 0.020646857678365257 |
| mismatch_vref1 | "tt active=1 |  sigma/mean of 30 samples" | 0.007035491657101867 |
| mismatch_vref2 | "tt active=0 |  sigma/mean of 30 samples" | 0.020275979580535855 |
| mismatch_vref2 | "tt active=1 |  sigma/mean of 30 samples" | 0.005915227721558527 |
| psrr_vref1 | tt active=0 vdd=1.5 | 43.5657 | dB |
| psrr_vref1 | tt active=0 vdd=1.8 | 44.1352 | dB |
| psrr_vref1 | tt active=0 vdd=1.95 | 44.4015 | dB |
| psrr_vref1 | tt active=1 vdd=1.5 | 43.4583 | dB |
| psrr_vref1 | tt active=1 vdd=1.8 | 44.0895 | dB |
| psrr_vref1 | tt active=1 vdd=1.95 | 44.3703 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.5 | 43.7662 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.8 | 44.3735 | dB |
| psrr_vref1 | ss_cold active=0 vdd=1.95 | 44.6562 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.5 | 43.6682 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.8 | 44.3328 | dB |
| psrr_vref1 | ss_cold active=1 vdd=1.95 | 44.6291 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.5 | 43.3084 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.8 | 43.8241 | dB |
| psrr_vref1 | ff_hot active=0 vdd=1.95 | 44.0659 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.5 | 43.1828 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.8 | 43.7678 | dB |
| psrr_vref1 | ff_hot active=1 vdd=1.95 | 44.0265 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.5 | 43.6558 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.8 | 44.2613 | dB |
| psrr_vref1 | ss_cold_low_rc active=0 vdd=1.95 | 44.5428 | dB |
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
| psrr_vref2 | ff_hot active=0 vdd=1.5 | 43.3094 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.8 | 43.8251 | dB |
| psrr_vref2 | ff_hot active=0 vdd=1.95 | 44.0669 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.5 | 43.1828 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.8 | 43.7678 | dB |
| psrr_vref2 | ff_hot active=1 vdd=1.95 | 44.0265 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.5 | 43.6568 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.8 | 44.2623 | dB |
| psrr_vref2 | ss_cold_low_rc active=0 vdd=1.95 | 44.5438 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.5 | 43.5222 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.8 | 44.2025 | dB |
| psrr_vref2 | ss_cold_low_rc active=1 vdd=1.95 | 44.5027 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.5 | 43.5657 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.8 | 44.1352 | dB |
| psrr_vref1_stretch | tt active=0 vdd=1.95 | 44.4015 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.5 | 43.4583 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.8 | 44.0895 | dB |
| psrr_vref1_stretch | tt active=1 vdd=1.95 | 44.3703 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.5 | 43.7662 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.8 | 44.3735 | dB |
| psrr_vref1_stretch | ss_cold active=0 vdd=1.95 | 44.6562 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.5 | 43.6682 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.8 | 44.3328 | dB |
| psrr_vref1_stretch | ss_cold active=1 vdd=1.95 | 44.6291 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.5 | 43.3084 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.8 | 43.8241 | dB |
| psrr_vref1_stretch | ff_hot active=0 vdd=1.95 | 44.0659 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.5 | 43.1828 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.8 | 43.7678 | dB |
| psrr_vref1_stretch | ff_hot active=1 vdd=1.95 | 44.0265 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6558 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2613 | dB |
| psrr_vref1_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5428 | dB |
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
| psrr_vref2_stretch | ff_hot active=0 vdd=1.5 | 43.3094 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.8 | 43.8251 | dB |
| psrr_vref2_stretch | ff_hot active=0 vdd=1.95 | 44.0669 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.5 | 43.1828 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.8 | 43.7678 | dB |
| psrr_vref2_stretch | ff_hot active=1 vdd=1.95 | 44.0265 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.5 | 43.6568 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.8 | 44.2623 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=0 vdd=1.95 | 44.5438 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.5 | 43.5222 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.8 | 44.2025 | dB |
| psrr_vref2_stretch | ss_cold_low_rc active=1 vdd=1.95 | 44.5027 | dB |
| noise_vref1 | tt vdd=1.5 | 194.07 | nV/rtHz |
| noise_vref1 | tt vdd=1.8 | 193.191 | nV/rtHz |
| noise_vref1 | tt vdd=1.95 | 192.83 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.5 | 191.437 | nV/rtHz |
| noise_vref1 | ss_cold vdd=1.8 | 190.681 | nV/rtHz |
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
| noise_vref2 | ss_cold vdd=1.8 | 190.618 | nV/rtHz |
| noise_vref2 | ss_cold vdd=1.95 | 190.274 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.5 | 199.709 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.8 | 199.172 | nV/rtHz |
| noise_vref2 | ff_hot vdd=1.95 | 198.923 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.5 | 182.333 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.8 | 181.666 | nV/rtHz |
| noise_vref2 | ss_cold_low_rc vdd=1.95 | 181.369 | nV/rtHz |
| idd_sleep | tt temp=27 vdd=1.8 | 105.779 | nA |
| idd_sleep | ss_cold temp=27 vdd=1.8 | 94.1495 | nA |
| idd_sleep | ff_hot temp=27 vdd=1.8 | 121.622 | nA |
| idd_sleep | ss_cold_low_rc temp=27 vdd=1.8 | 128.526 | nA |
| idd_active | tt temp=27 vdd=1.8 | 1053.3 | nA |
| idd_active | ss_cold temp=27 vdd=1.8 | 937.321 | nA |
| idd_active | ff_hot temp=27 vdd=1.8 | 1211.22 | nA |
| idd_active | ss_cold_low_rc temp=27 vdd=1.8 | 1279.15 | nA |
| model | tt active=0 vdd=1.5 | 0.0630215 | mV |
| model | tt active=0 vdd=1.8 | 0.0669996 | mV |
| model | tt active=0 vdd=1.95 | 0.0810816 | mV |
| model | tt active=1 vdd=1.5 | 0.154982 | mV |
| model | tt active=1 vdd=1.8 | 0.144068 | mV |
| model | tt active=1 vdd=1.95 | 0.154115 | mV |
| model | ss_cold active=0 vdd=1.5 | 0.0726107 | mV |
| model | ss_cold active=0 vdd=1.8 | 0.0774011 | mV |
| model | ss_cold active=0 vdd=1.95 | 0.0921179 | mV |
| model | ss_cold active=1 vdd=1.5 | 0.166947 | mV |
| model | ss_cold active=1 vdd=1.8 | 0.154887 | mV |
| model | ss_cold active=1 vdd=1.95 | 0.165976 | mV |
| model | ff_hot active=0 vdd=1.5 | 0.0488627 | mV |
| model | ff_hot active=0 vdd=1.8 | 0.0513928 | mV |
| model | ff_hot active=0 vdd=1.95 | 0.0635352 | mV |
| model | ff_hot active=1 vdd=1.5 | 0.142895 | mV |
| model | ff_hot active=1 vdd=1.8 | 0.128759 | mV |
| model | ff_hot active=1 vdd=1.95 | 0.136664 | mV |
| model | ss_cold_low_rc active=0 vdd=1.5 | 0.0642648 | mV |
| model | ss_cold_low_rc active=0 vdd=1.8 | 0.0674385 | mV |
| model | ss_cold_low_rc active=0 vdd=1.95 | 0.0809925 | mV |
| model | ss_cold_low_rc active=1 vdd=1.5 | 0.188114 | mV |
| model | ss_cold_low_rc active=1 vdd=1.8 | 0.166586 | mV |
| model | ss_cold_low_rc active=1 vdd=1.95 | 0.174343 | mV |
| mode_settle | tt vdd=1.5 | 33.1278 | us |
| mode_settle | tt vdd=1.8 | 13.5913 | us |
| mode_settle | tt vdd=1.95 | 14.7345 | us |
| mode_settle | ss_cold vdd=1.5 | 16.5326 | us |
| mode_settle | ss_cold vdd=1.8 | 17.1811 | us |
| mode_settle | ss_cold vdd=1.95 | 16.8162 | us |
| mode_settle | ff_hot vdd=1.5 | 34.069 | us |
| mode_settle | ff_hot vdd=1.8 | 31.124 | us |
| mode_settle | ff_hot vdd=1.95 | 29.6622 | us |
| mode_settle | ss_cold_low_rc vdd=1.5 | 28.5103 | us |
| mode_settle | ss_cold_low_rc vdd=1.8 | 25.5101 | us |
| mode_settle | ss_cold_low_rc vdd=1.95 | 12.2627 | us |
| mode_excursion_vref1 | tt vdd=1.5 | 4.8153 | mV |
| mode_excursion_vref1 | tt vdd=1.8 | 5.58103 | mV |
| mode_excursion_vref1 | tt vdd=1.95 | 6.32476 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.5 | 4.27325 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.8 | 4.72785 | mV |
| mode_excursion_vref1 | ss_cold vdd=1.95 | 5.40188 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.5 | 6.48105 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.8 | 6.4082 | mV |
| mode_excursion_vref1 | ff_hot vdd=1.95 | 7.74747 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.5 | 5.76324 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.8 | 5.98372 | mV |
| mode_excursion_vref1 | ss_cold_low_rc vdd=1.95 | 6.65119 | mV |
| mode_excursion_vref2 | tt vdd=1.5 | 1.42605 | mV |
| mode_excursion_vref2 | tt vdd=1.8 | 1.52249 | mV |
| mode_excursion_vref2 | tt vdd=1.95 | 1.50471 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.5 | 1.30136 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.8 | 1.33682 | mV |
| mode_excursion_vref2 | ss_cold vdd=1.95 | 1.32252 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.5 | 1.72726 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.8 | 1.59855 | mV |
| mode_excursion_vref2 | ff_hot vdd=1.95 | 1.67063 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.5 | 1.53905 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.8 | 1.67419 | mV |
| mode_excursion_vref2 | ss_cold_low_rc vdd=1.95 | 1.62839 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.5 | 4.8153 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.8 | 5.58103 | mV |
| mode_excursion_vref1_stretch | tt vdd=1.95 | 6.32476 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.5 | 4.27325 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.8 | 4.72785 | mV |
| mode_excursion_vref1_stretch | ss_cold vdd=1.95 | 5.40188 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.5 | 6.48105 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.8 | 6.4082 | mV |
| mode_excursion_vref1_stretch | ff_hot vdd=1.95 | 7.74747 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.5 | 5.76324 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.8 | 5.98372 | mV |
| mode_excursion_vref1_stretch | ss_cold_low_rc vdd=1.95 | 6.65119 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.5 | 1.42605 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.8 | 1.52249 | mV |
| mode_excursion_vref2_stretch | tt vdd=1.95 | 1.50471 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.5 | 1.30136 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.8 | 1.33682 | mV |
| mode_excursion_vref2_stretch | ss_cold vdd=1.95 | 1.32252 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.5 | 1.72726 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.8 | 1.59855 | mV |
| mode_excursion_vref2_stretch | ff_hot vdd=1.95 | 1.67063 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.5 | 1.53905 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.8 | 1.67419 | mV |
| mode_excursion_vref2_stretch | ss_cold_low_rc vdd=1.95 | 1.62839 | mV |
| range_step_nominal | tt vdd=1.5 | 0.0659287 | mV |
| range_step_nominal | tt vdd=1.8 | 0.115913 | mV |
| range_step_nominal | tt vdd=1.95 | 0.0896659 | mV |
| range_step_nominal | ss_cold vdd=1.5 | 0.141497 | mV |
| range_step_nominal | ss_cold vdd=1.8 | 0.0782773 | mV |
| range_step_nominal | ss_cold vdd=1.95 | 0.183919 | mV |
| range_step_nominal | ff_hot vdd=1.5 | 0.130162 | mV |
| range_step_nominal | ff_hot vdd=1.8 | 0.211398 | mV |
| range_step_nominal | ff_hot vdd=1.95 | 0.123785 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.5 | 0.172638 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.8 | 0.0939534 | mV |
| range_step_nominal | ss_cold_low_rc vdd=1.95 | 0.198186 | mV |
| kickback | tt vdd=1.5 | -70.8827 | dB |
| kickback | tt vdd=1.8 | -71.0836 | dB |
| kickback | tt vdd=1.95 | -71.1825 | dB |
| kickback | ss_cold vdd=1.5 | -72.2178 | dB |
| kickback | ss_cold vdd=1.8 | -72.4087 | dB |
| kickback | ss_cold vdd=1.95 | -72.502 | dB |
| kickback | ff_hot vdd=1.5 | -68.9795 | dB |
| kickback | ff_hot vdd=1.8 | -69.2025 | dB |
| kickback | ff_hot vdd=1.95 | -69.3091 | dB |
| kickback | ss_cold_low_rc vdd=1.5 | -70.3072 | dB |
| kickback | ss_cold_low_rc vdd=1.8 | -70.5145 | dB |
| kickback | ss_cold_low_rc vdd=1.95 | -70.6154 | dB |
| idd_off | tt vdd=1.5 | 0.0242858 | nA |
| idd_off | tt vdd=1.8 | 0.024402 | nA |
| idd_off | tt vdd=1.95 | 0.0246027 | nA |
| idd_off | ss_cold vdd=1.5 | 0.0187458 | nA |
| idd_off | ss_cold vdd=1.8 | 0.0193232 | nA |
| idd_off | ss_cold vdd=1.95 | 0.0195288 | nA |
| idd_off | ff_hot vdd=1.5 | 0.125554 | nA |
| idd_off | ff_hot vdd=1.8 | 0.125885 | nA |
| idd_off | ff_hot vdd=1.95 | 0.126247 | nA |
| idd_off | ss_cold_low_rc vdd=1.5 | 0.019031 | nA |
| idd_off | ss_cold_low_rc vdd=1.8 | 0.0193795 | nA |
| idd_off | ss_cold_low_rc vdd=1.95 | 0.0193072 | nA |
| idd_off_stretch | tt vdd=1.5 | 0.0242858 | nA |
| idd_off_stretch | tt vdd=1.8 | 0.024402 | nA |
| idd_off_stretch | tt vdd=1.95 | 0.0246027 | nA |
| idd_off_stretch | ss_cold vdd=1.5 | 0.0187458 | nA |
| idd_off_stretch | ss_cold vdd=1.8 | 0.0193232 | nA |
| idd_off_stretch | ss_cold vdd=1.95 | 0.0195288 | nA |
| idd_off_stretch | ff_hot vdd=1.5 | 0.125554 | nA |
| idd_off_stretch | ff_hot vdd=1.8 | 0.125885 | nA |
| idd_off_stretch | ff_hot vdd=1.95 | 0.126247 | nA |
| idd_off_stretch | ss_cold_low_rc vdd=1.5 | 0.019031 | nA |
| idd_off_stretch | ss_cold_low_rc vdd=1.8 | 0.0193795 | nA |
| idd_off_stretch | ss_cold_low_rc vdd=1.95 | 0.0193072 | nA |
| off_vref | tt vdd=1.5 | 0.998142 | mV |
| off_vref | tt vdd=1.8 | 1.01606 | mV |
| off_vref | tt vdd=1.95 | 1.02982 | mV |
| off_vref | ss_cold vdd=1.5 | 0.926011 | mV |
| off_vref | ss_cold vdd=1.8 | 0.9962 | mV |
| off_vref | ss_cold vdd=1.95 | 0.94712 | mV |
| off_vref | ff_hot vdd=1.5 | 1.03727 | mV |
| off_vref | ff_hot vdd=1.8 | 1.06847 | mV |
| off_vref | ff_hot vdd=1.95 | 1.0876 | mV |
| off_vref | ss_cold_low_rc vdd=1.5 | 1.13594 | mV |
| off_vref | ss_cold_low_rc vdd=1.8 | 1.2164 | mV |
| off_vref | ss_cold_low_rc vdd=1.95 | 1.20978 | mV |
| startup_en | tt vdd=1.5 | 0.0864702 | ms |
| startup_en | tt vdd=1.8 | 0.0806756 | ms |
| startup_en | tt vdd=1.95 | 0.0767048 | ms |
| startup_en | ss_cold vdd=1.5 | 0.0999737 | ms |
| startup_en | ss_cold vdd=1.8 | 0.0892899 | ms |
| startup_en | ss_cold vdd=1.95 | 0.0799046 | ms |
| startup_en | ff_hot vdd=1.5 | 0.0730322 | ms |
| startup_en | ff_hot vdd=1.8 | 0.0697355 | ms |
| startup_en | ff_hot vdd=1.95 | 0.0685433 | ms |
| startup_en | ss_cold_low_rc vdd=1.5 | 0.0699109 | ms |
| startup_en | ss_cold_low_rc vdd=1.8 | 0.0670516 | ms |
| startup_en | ss_cold_low_rc vdd=1.95 | 0.0646881 | ms |
| startup_en_active | tt vdd=1.5 | 0.00910463 | ms |
| startup_en_active | tt vdd=1.8 | 0.00808329 | ms |
| startup_en_active | tt vdd=1.95 | 0.00723627 | ms |
| startup_en_active | ss_cold vdd=1.5 | 0.010974 | ms |
| startup_en_active | ss_cold vdd=1.8 | 0.00772545 | ms |
| startup_en_active | ss_cold vdd=1.95 | 0.00579682 | ms |
| startup_en_active | ff_hot vdd=1.5 | 0.00773448 | ms |
| startup_en_active | ff_hot vdd=1.8 | 0.00660134 | ms |
| startup_en_active | ff_hot vdd=1.95 | 0.00635595 | ms |
| startup_en_active | ss_cold_low_rc vdd=1.5 | 0.0068412 | ms |
| startup_en_active | ss_cold_low_rc vdd=1.8 | 0.00651424 | ms |
| startup_en_active | ss_cold_low_rc vdd=1.95 | 0.00603586 | ms |
| startup_en_pulse | tt vdd=1.5 | 0.00893258 | ms |
| startup_en_pulse | tt vdd=1.8 | 0.00847049 | ms |
| startup_en_pulse | tt vdd=1.95 | 0.00741252 | ms |
| startup_en_pulse | ss_cold vdd=1.5 | 0.0110101 | ms |
| startup_en_pulse | ss_cold vdd=1.8 | 0.00832765 | ms |
| startup_en_pulse | ss_cold vdd=1.95 | 0.00749855 | ms |
| startup_en_pulse | ff_hot vdd=1.5 | 0.00802553 | ms |
| startup_en_pulse | ff_hot vdd=1.8 | 0.00739733 | ms |
| startup_en_pulse | ff_hot vdd=1.95 | 0.00734282 | ms |
| startup_en_pulse | ss_cold_low_rc vdd=1.5 | 0.00684251 | ms |
| startup_en_pulse | ss_cold_low_rc vdd=1.8 | 0.00660382 | ms |
| startup_en_pulse | ss_cold_low_rc vdd=1.95 | 0.00631785 | ms |
| model_r1tc | tt active=0 vdd=1.5 | 0.0595507 | mV |
| model_r1tc | tt active=0 vdd=1.8 | 0.0628779 | mV |
| model_r1tc | tt active=0 vdd=1.95 | 0.0759264 | mV |
| model_r1tc | tt active=1 vdd=1.5 | 0.152383 | mV |
| model_r1tc | tt active=1 vdd=1.8 | 0.139821 | mV |
| model_r1tc | tt active=1 vdd=1.95 | 0.149729 | mV |
| model_r1tc | ss_cold active=0 vdd=1.5 | 0.0652785 | mV |
| model_r1tc | ss_cold active=0 vdd=1.8 | 0.0692462 | mV |
| model_r1tc | ss_cold active=0 vdd=1.95 | 0.0886269 | mV |
| model_r1tc | ss_cold active=1 vdd=1.5 | 0.163162 | mV |
| model_r1tc | ss_cold active=1 vdd=1.8 | 0.149683 | mV |
| model_r1tc | ss_cold active=1 vdd=1.95 | 0.160305 | mV |
| model_r1tc | ff_hot active=0 vdd=1.5 | 0.0483238 | mV |
| model_r1tc | ff_hot active=0 vdd=1.8 | 0.049276 | mV |
| model_r1tc | ff_hot active=0 vdd=1.95 | 0.0608564 | mV |
| model_r1tc | ff_hot active=1 vdd=1.5 | 0.138835 | mV |
| model_r1tc | ff_hot active=1 vdd=1.8 | 0.125638 | mV |
| model_r1tc | ff_hot active=1 vdd=1.95 | 0.133223 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.5 | 0.0601495 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.8 | 0.062686 | mV |
| model_r1tc | ss_cold_low_rc active=0 vdd=1.95 | 0.0759052 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.5 | 0.188577 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.8 | 0.165415 | mV |
| model_r1tc | ss_cold_low_rc active=1 vdd=1.95 | 0.172614 | mV |
| model_shape | tt active=0 vdd=1.5 | 4.31264 | ppm/C |
| model_shape | tt active=0 vdd=1.8 | 3.76114 | ppm/C |
| model_shape | tt active=0 vdd=1.95 | 3.46867 | ppm/C |
| model_shape | tt active=1 vdd=1.5 | 4.54186 | ppm/C |
| model_shape | tt active=1 vdd=1.8 | 4.1668 | ppm/C |
| model_shape | tt active=1 vdd=1.95 | 4.17269 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.5 | 4.76767 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.8 | 4.14997 | ppm/C |
| model_shape | ss_cold active=0 vdd=1.95 | 3.60643 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.5 | 4.9455 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.8 | 4.6459 | ppm/C |
| model_shape | ss_cold active=1 vdd=1.95 | 4.91424 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.5 | 4.17234 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.8 | 3.33163 | ppm/C |
| model_shape | ff_hot active=0 vdd=1.95 | 2.84591 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.5 | 3.26038 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.8 | 3.42328 | ppm/C |
| model_shape | ff_hot active=1 vdd=1.95 | 3.72057 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.5 | 4.21359 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.8 | 4.08372 | ppm/C |
| model_shape | ss_cold_low_rc active=0 vdd=1.95 | 3.84901 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.5 | 4.97452 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.8 | 3.63838 | ppm/C |
| model_shape | ss_cold_low_rc active=1 vdd=1.95 | 4.52146 | ppm/C |

The function bench's own figures, by corner:

ff_hot_vdd_1.5:

    settle_up_vref1_us = 5.23092
    settle_up_vref2_us = 7.23092
    settle_down_vref1_us = 34.069
    settle_down_vref2_us = 14.069
    settle_mode_us = 34.069
    range_step_mv = 0.130162
    excursion_up_vref1_mv = 5.20661
    excursion_up_vref2_mv = 1.63814
    excursion_down_vref1_mv = 6.48105
    excursion_down_vref2_mv = 1.72726
    excursion_vref1_mv = 6.48105
    excursion_vref2_mv = 1.72726

ff_hot_vdd_1.8:

    settle_up_vref1_us = 5.89389
    settle_up_vref2_us = 7.89389
    settle_down_vref1_us = 31.124
    settle_down_vref2_us = 13.124
    settle_mode_us = 31.124
    range_step_mv = 0.211398
    excursion_up_vref1_mv = 6.10912
    excursion_up_vref2_mv = 1.57464
    excursion_down_vref1_mv = 6.4082
    excursion_down_vref2_mv = 1.59855
    excursion_vref1_mv = 6.4082
    excursion_vref2_mv = 1.59855

ff_hot_vdd_1.95:

    settle_up_vref1_us = 4.69003
    settle_up_vref2_us = 8.69003
    settle_down_vref1_us = 29.6622
    settle_down_vref2_us = 13.6622
    settle_mode_us = 29.6622
    range_step_mv = 0.123785
    excursion_up_vref1_mv = 7.02242
    excursion_up_vref2_mv = 1.67063
    excursion_down_vref1_mv = 7.74747
    excursion_down_vref2_mv = 1.5195
    excursion_vref1_mv = 7.74747
    excursion_vref2_mv = 1.67063

ss_cold_low_rc_vdd_1.5:

    settle_up_vref1_us = 5.75257
    settle_up_vref2_us = 7.75257
    settle_down_vref1_us = 28.5103
    settle_down_vref2_us = 0
    settle_mode_us = 28.5103
    range_step_mv = 0.172638
    excursion_up_vref1_mv = 5.76324
    excursion_up_vref2_mv = 1.53905
    excursion_down_vref1_mv = 4.46015
    excursion_down_vref2_mv = 1.10865
    excursion_vref1_mv = 5.76324
    excursion_vref2_mv = 1.53905

ss_cold_low_rc_vdd_1.8:

    settle_up_vref1_us = 6.96627
    settle_up_vref2_us = 6.96627
    settle_down_vref1_us = 25.5101
    settle_down_vref2_us = 0
    settle_mode_us = 25.5101
    range_step_mv = 0.0939534
    excursion_up_vref1_mv = 5.29291
    excursion_up_vref2_mv = 1.67419
    excursion_down_vref1_mv = 5.98372
    excursion_down_vref2_mv = 1.01946
    excursion_vref1_mv = 5.98372
    excursion_vref2_mv = 1.67419

ss_cold_low_rc_vdd_1.95:

    settle_up_vref1_us = 5.77237
    settle_up_vref2_us = 7.77237
    settle_down_vref1_us = 12.2627
    settle_down_vref2_us = 0
    settle_mode_us = 12.2627
    range_step_mv = 0.198186
    excursion_up_vref1_mv = 5.43067
    excursion_up_vref2_mv = 1.62839
    excursion_down_vref1_mv = 6.65119
    excursion_down_vref2_mv = 0.977142
    excursion_vref1_mv = 6.65119
    excursion_vref2_mv = 1.62839

ss_cold_vdd_1.5:

    settle_up_vref1_us = 6.0009
    settle_up_vref2_us = 10.0009
    settle_down_vref1_us = 16.5326
    settle_down_vref2_us = 0
    settle_mode_us = 16.5326
    range_step_mv = 0.141497
    excursion_up_vref1_mv = 4.27325
    excursion_up_vref2_mv = 1.30136
    excursion_down_vref1_mv = 3.79818
    excursion_down_vref2_mv = 0.762007
    excursion_vref1_mv = 4.27325
    excursion_vref2_mv = 1.30136

ss_cold_vdd_1.8:

    settle_up_vref1_us = 7.23339
    settle_up_vref2_us = 9.23339
    settle_down_vref1_us = 17.1811
    settle_down_vref2_us = 0
    settle_mode_us = 17.1811
    range_step_mv = 0.0782773
    excursion_up_vref1_mv = 3.99086
    excursion_up_vref2_mv = 1.33682
    excursion_down_vref1_mv = 4.72785
    excursion_down_vref2_mv = 0.638942
    excursion_vref1_mv = 4.72785
    excursion_vref2_mv = 1.33682

ss_cold_vdd_1.95:

    settle_up_vref1_us = 5.70108
    settle_up_vref2_us = 9.70108
    settle_down_vref1_us = 16.8162
    settle_down_vref2_us = 0
    settle_mode_us = 16.8162
    range_step_mv = 0.183919
    excursion_up_vref1_mv = 4.6962
    excursion_up_vref2_mv = 1.32252
    excursion_down_vref1_mv = 5.40188
    excursion_down_vref2_mv = 0.57918
    excursion_vref1_mv = 5.40188
    excursion_vref2_mv = 1.32252

tt:

    settle_up_vref1_us = 7.16861
    settle_up_vref2_us = 9.16861
    settle_down_vref1_us = 13.5913
    settle_down_vref2_us = 0
    settle_mode_us = 13.5913
    range_step_mv = 0.115913
    excursion_up_vref1_mv = 5.10439
    excursion_up_vref2_mv = 1.52249
    excursion_down_vref1_mv = 5.58103
    excursion_down_vref2_mv = 1.02381
    excursion_vref1_mv = 5.58103
    excursion_vref2_mv = 1.52249

tt_vdd_1.5:

    settle_up_vref1_us = 6.88738
    settle_up_vref2_us = 8.88738
    settle_down_vref1_us = 33.1278
    settle_down_vref2_us = 0
    settle_mode_us = 33.1278
    range_step_mv = 0.0659287
    excursion_up_vref1_mv = 4.42169
    excursion_up_vref2_mv = 1.42605
    excursion_down_vref1_mv = 4.8153
    excursion_down_vref2_mv = 1.13722
    excursion_vref1_mv = 4.8153
    excursion_vref2_mv = 1.42605

tt_vdd_1.8:

    settle_up_vref1_us = 7.16861
    settle_up_vref2_us = 9.16861
    settle_down_vref1_us = 13.5913
    settle_down_vref2_us = 0
    settle_mode_us = 13.5913
    range_step_mv = 0.115913
    excursion_up_vref1_mv = 5.10439
    excursion_up_vref2_mv = 1.52249
    excursion_down_vref1_mv = 5.58103
    excursion_down_vref2_mv = 1.02381
    excursion_vref1_mv = 5.58103
    excursion_vref2_mv = 1.52249

tt_vdd_1.95:

    settle_up_vref1_us = 5.07175
    settle_up_vref2_us = 9.07175
    settle_down_vref1_us = 14.7345
    settle_down_vref2_us = 0
    settle_mode_us = 14.7345
    range_step_mv = 0.0896659
    excursion_up_vref1_mv = 5.93622
    excursion_up_vref2_mv = 1.50471
    excursion_down_vref1_mv = 6.32476
    excursion_down_vref2_mv = 0.945558
    excursion_vref1_mv = 6.32476
    excursion_vref2_mv = 1.50471

The enable bench's own measures (K, and the supply current on the ramp
with EN low at ngspice's own gmin, at 1e-15 S and at 1e-16 S, and the outputs' peaks after EN's second rise), by corner:

ff_hot_vdd_1.5:

    gmin_ramp           =  -1.992982e-10 from=  1.500000e-03 to=  1.990994e-03
    k_low               =  -5.662347e-02 at=  1.100200e-02
    k_kick              =  1.435269e+00 at=  5.000008e-03
    peak_vref1          =  3.827323e-01 at=  5.000540e-03
    peak_vref2          =  2.589235e-01 at=  5.000846e-03
    off_ramp            =  -1.177088e-10 from=  1.500000e-03 to=  1.990994e-03
    off_sleep           =  -9.239686e-11 from=  4.500000e-03 to=  4.990100e-03
    off_active          =  -1.255536e-10 from=  8.500000e-03 to=  8.990032e-03
    low_ramp            =  -1.176613e-10 from=  1.500000e-03 to=  1.990994e-03

ff_hot_vdd_1.8:

    gmin_ramp           =  -2.201456e-10 from=  1.500000e-03 to=  1.990921e-03
    k_low               =  -3.393559e-02 at=  1.100200e-02
    k_kick              =  1.719891e+00 at=  5.000007e-03
    peak_vref1          =  4.753262e-01 at=  5.000277e-03
    peak_vref2          =  3.177756e-01 at=  5.000442e-03
    off_ramp            =  -1.222937e-10 from=  1.500000e-03 to=  1.990921e-03
    off_sleep           =  -9.675446e-11 from=  4.500000e-03 to=  4.990594e-03
    off_active          =  -1.258846e-10 from=  8.500000e-03 to=  8.990820e-03
    low_ramp            =  -1.222397e-10 from=  1.500000e-03 to=  1.990921e-03

ff_hot_vdd_1.95:

    gmin_ramp           =  -2.313672e-10 from=  1.500000e-03 to=  1.990887e-03
    k_low               =  -2.923996e-02 at=  1.100200e-02
    k_kick              =  1.859745e+00 at=  5.000007e-03
    peak_vref1          =  5.204455e-01 at=  5.000227e-03
    peak_vref2          =  3.475269e-01 at=  5.000356e-03
    off_ramp            =  -1.254357e-10 from=  1.500000e-03 to=  1.990887e-03
    off_sleep           =  -9.905691e-11 from=  4.500000e-03 to=  4.990366e-03
    off_active          =  -1.262466e-10 from=  8.500000e-03 to=  8.990128e-03
    low_ramp            =  -1.253914e-10 from=  1.500000e-03 to=  1.990887e-03

ss_cold_low_rc_vdd_1.5:

    gmin_ramp           =  -8.145611e-11 from=  1.500000e-03 to=  1.990994e-03
    k_low               =  -1.086956e-01 at=  9.000003e-03
    k_kick              =  1.431979e+00 at=  5.000012e-03
    peak_vref1          =  3.327868e-01 at=  5.000743e-03
    peak_vref2          =  2.311769e-01 at=  5.001053e-03
    off_ramp            =  -6.247643e-13 from=  1.500000e-03 to=  1.990994e-03
    off_sleep           =  -5.603717e-12 from=  4.500000e-03 to=  4.990793e-03
    off_active          =  -1.903099e-11 from=  8.500000e-03 to=  8.990806e-03
    low_ramp            =  -5.699135e-13 from=  1.500000e-03 to=  1.990994e-03

ss_cold_low_rc_vdd_1.8:

    gmin_ramp           =  -9.816375e-11 from=  1.500000e-03 to=  1.990921e-03
    k_low               =  -6.495287e-02 at=  9.000002e-03
    k_kick              =  1.716870e+00 at=  5.000009e-03
    peak_vref1          =  4.214529e-01 at=  5.000326e-03
    peak_vref2          =  2.887644e-01 at=  5.000505e-03
    off_ramp            =  -1.174493e-12 from=  1.500000e-03 to=  1.990921e-03
    off_sleep           =  -5.614037e-12 from=  4.500000e-03 to=  4.990225e-03
    off_active          =  -1.937950e-11 from=  8.500000e-03 to=  8.990508e-03
    low_ramp            =  -1.121267e-12 from=  1.500000e-03 to=  1.990921e-03

ss_cold_low_rc_vdd_1.95:

    gmin_ramp           =  -1.075447e-10 from=  1.500000e-03 to=  1.990893e-03
    k_low               =  -5.472478e-02 at=  9.000002e-03
    k_kick              =  1.857328e+00 at=  5.000008e-03
    peak_vref1          =  4.685714e-01 at=  5.000249e-03
    peak_vref2          =  3.186688e-01 at=  5.000379e-03
    off_ramp            =  -2.542988e-12 from=  1.500000e-03 to=  1.990809e-03
    off_sleep           =  -5.624604e-12 from=  4.500000e-03 to=  4.990729e-03
    off_active          =  -1.930716e-11 from=  8.500000e-03 to=  8.990974e-03
    low_ramp            =  -2.480269e-12 from=  1.500000e-03 to=  1.990809e-03

ss_cold_vdd_1.5:

    gmin_ramp           =  -8.144734e-11 from=  1.500000e-03 to=  1.990952e-03
    k_low               =  -1.092970e-01 at=  9.000003e-03
    k_kick              =  1.444172e+00 at=  5.000012e-03
    peak_vref1          =  3.284910e-01 at=  5.000805e-03
    peak_vref2          =  2.232018e-01 at=  5.001101e-03
    off_ramp            =  -6.244429e-13 from=  1.500000e-03 to=  1.990952e-03
    off_sleep           =  -5.659879e-12 from=  4.500000e-03 to=  4.990152e-03
    off_active          =  -1.874582e-11 from=  8.500000e-03 to=  8.990401e-03
    low_ramp            =  -5.740706e-13 from=  1.500000e-03 to=  1.990952e-03

ss_cold_vdd_1.8:

    gmin_ramp           =  -9.817119e-11 from=  1.500000e-03 to=  1.990864e-03
    k_low               =  -6.554674e-02 at=  9.000002e-03
    k_kick              =  1.730893e+00 at=  5.000008e-03
    peak_vref1          =  4.167593e-01 at=  5.000348e-03
    peak_vref2          =  2.783321e-01 at=  5.000535e-03
    off_ramp            =  -1.174215e-12 from=  1.500000e-03 to=  1.990864e-03
    off_sleep           =  -5.645930e-12 from=  4.500000e-03 to=  4.990134e-03
    off_active          =  -1.932318e-11 from=  8.500000e-03 to=  8.990168e-03
    low_ramp            =  -1.119049e-12 from=  1.500000e-03 to=  1.990864e-03

ss_cold_vdd_1.95:

    gmin_ramp           =  -1.075541e-10 from=  1.500000e-03 to=  1.990604e-03
    k_low               =  -5.462073e-02 at=  9.000002e-03
    k_kick              =  1.874052e+00 at=  5.000007e-03
    peak_vref1          =  4.633002e-01 at=  5.000255e-03
    peak_vref2          =  3.060388e-01 at=  5.000407e-03
    off_ramp            =  -2.542322e-12 from=  1.500000e-03 to=  1.990603e-03
    off_sleep           =  -5.661170e-12 from=  4.500000e-03 to=  4.990299e-03
    off_active          =  -1.952880e-11 from=  8.500000e-03 to=  8.990119e-03
    low_ramp            =  -2.479588e-12 from=  1.500000e-03 to=  1.990603e-03

tt_vdd_1.5:

    gmin_ramp           =  -8.675370e-11 from=  1.500000e-03 to=  1.990973e-03
    k_low               =  -8.081545e-02 at=  9.000003e-03
    k_kick              =  1.441454e+00 at=  5.000011e-03
    peak_vref1          =  3.506577e-01 at=  5.000649e-03
    peak_vref2          =  2.384336e-01 at=  5.000932e-03
    off_ramp            =  -5.478532e-12 from=  1.500000e-03 to=  1.990973e-03
    off_sleep           =  -8.067481e-12 from=  4.500000e-03 to=  4.990012e-03
    off_active          =  -2.428577e-11 from=  8.500000e-03 to=  8.990845e-03
    low_ramp            =  -5.422946e-12 from=  1.500000e-03 to=  1.990973e-03

tt_vdd_1.8:

    gmin_ramp           =  -1.033017e-10 from=  1.500000e-03 to=  1.990894e-03
    k_low               =  -5.444522e-02 at=  9.000002e-03
    k_kick              =  1.728760e+00 at=  5.000008e-03
    peak_vref1          =  4.411853e-01 at=  5.000313e-03
    peak_vref2          =  2.952097e-01 at=  5.000487e-03
    off_ramp            =  -6.007101e-12 from=  1.500000e-03 to=  1.990894e-03
    off_sleep           =  -8.287858e-12 from=  4.500000e-03 to=  4.990405e-03
    off_active          =  -2.440196e-11 from=  8.500000e-03 to=  8.990600e-03
    low_ramp            =  -5.934667e-12 from=  1.500000e-03 to=  1.990894e-03

tt_vdd_1.95:

    gmin_ramp           =  -1.125883e-10 from=  1.500000e-03 to=  1.990863e-03
    k_low               =  -4.073424e-02 at=  9.000002e-03
    k_kick              =  1.865693e+00 at=  5.000007e-03
    peak_vref1          =  4.878003e-01 at=  5.000242e-03
    peak_vref2          =  3.237624e-01 at=  5.000377e-03
    off_ramp            =  -7.323916e-12 from=  1.500000e-03 to=  1.990863e-03
    off_sleep           =  -8.481178e-12 from=  4.500000e-03 to=  4.990524e-03
    off_active          =  -2.460272e-11 from=  8.500000e-03 to=  8.990749e-03
    low_ramp            =  -7.275504e-12 from=  1.500000e-03 to=  1.990863e-03

The model bench's own figures, by corner and range:

ff_hot_active_0_vdd_1.5:

    err_mv = 0.0488627
    err_r1tc_mv = 0.0483238
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0778216
    fit_sink = 0.00919578
    fit_beta12 = 0.000767098
    model_drift_plain_ppm = 43.0401
    shape_vref1_ppm = 1.68989
    shape_vref2_ppm = 1.68989
    model_drift_r1tc_ppm = 69.61
    shape_vref1_r1tc_ppm = 4.17233
    shape_vref2_r1tc_ppm = 4.17234
    shape_ppm = 4.17234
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

    err_mv = 0.0513928
    err_r1tc_mv = 0.049276
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0744703
    fit_sink = 0.00919578
    fit_beta12 = 0.00109366
    model_drift_plain_ppm = 33.4324
    shape_vref1_ppm = 0.734248
    shape_vref2_ppm = 0.734255
    model_drift_r1tc_ppm = 78.5876
    shape_vref1_r1tc_ppm = 3.33161
    shape_vref2_r1tc_ppm = 3.33163
    shape_ppm = 3.33163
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

    err_mv = 0.0635352
    err_r1tc_mv = 0.0608564
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0694074
    fit_sink = 0.00919578
    fit_beta12 = 0.00125034
    model_drift_plain_ppm = 28.0776
    shape_vref1_ppm = 0.201036
    shape_vref2_ppm = 0.201023
    model_drift_r1tc_ppm = 83.6646
    shape_vref1_r1tc_ppm = 2.84591
    shape_vref2_r1tc_ppm = 2.84591
    shape_ppm = 2.84591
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

    err_mv = 0.142895
    err_r1tc_mv = 0.138835
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0778216
    fit_sink = 0.00919578
    fit_beta12 = 0.000767049
    model_drift_plain_ppm = 43.0431
    shape_vref1_ppm = 3.26038
    shape_vref2_ppm = 3.26038
    model_drift_r1tc_ppm = 69.6072
    shape_vref1_r1tc_ppm = 2.28375
    shape_vref2_r1tc_ppm = 2.28375
    shape_ppm = 3.26038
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

    err_mv = 0.128759
    err_r1tc_mv = 0.125638
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0744703
    fit_sink = 0.00919578
    fit_beta12 = 0.00109372
    model_drift_plain_ppm = 33.4353
    shape_vref1_ppm = 3.42328
    shape_vref2_ppm = 3.42328
    model_drift_r1tc_ppm = 78.5849
    shape_vref1_r1tc_ppm = 1.932
    shape_vref2_r1tc_ppm = 1.93201
    shape_ppm = 3.42328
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

    err_mv = 0.136664
    err_r1tc_mv = 0.133223
    fit_diode_mv = 0.100898
    fit_follower_mv = 0.0694074
    fit_sink = 0.00919578
    fit_beta12 = 0.00125046
    model_drift_plain_ppm = 28.0805
    shape_vref1_ppm = 3.72057
    shape_vref2_ppm = 3.72057
    model_drift_r1tc_ppm = 83.6618
    shape_vref1_r1tc_ppm = 2.06167
    shape_vref2_r1tc_ppm = 2.06167
    shape_ppm = 3.72057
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

    err_mv = 0.0726107
    err_r1tc_mv = 0.0652785
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0845973
    fit_sink = 0.00938623
    fit_beta12 = 0.00118706
    model_drift_plain_ppm = 82.8738
    shape_vref1_ppm = 1.47397
    shape_vref2_ppm = 1.47396
    model_drift_r1tc_ppm = 55.1642
    shape_vref1_r1tc_ppm = 4.76766
    shape_vref2_r1tc_ppm = 4.76767
    shape_ppm = 4.76767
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

    err_mv = 0.0774011
    err_r1tc_mv = 0.0692462
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0744562
    fit_sink = 0.00938623
    fit_beta12 = 0.00092497
    model_drift_plain_ppm = 72.1092
    shape_vref1_ppm = 0.832228
    shape_vref2_ppm = 0.832209
    model_drift_r1tc_ppm = 65.0324
    shape_vref1_r1tc_ppm = 4.14995
    shape_vref2_r1tc_ppm = 4.14997
    shape_ppm = 4.14997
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

    err_mv = 0.0921179
    err_r1tc_mv = 0.0886269
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0794749
    fit_sink = 0.00938623
    fit_beta12 = 0.000876631
    model_drift_plain_ppm = 66.0356
    shape_vref1_ppm = 0.28858
    shape_vref2_ppm = 0.288584
    model_drift_r1tc_ppm = 70.7035
    shape_vref1_r1tc_ppm = 3.60639
    shape_vref2_r1tc_ppm = 3.60643
    shape_ppm = 3.60643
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

    err_mv = 0.166947
    err_r1tc_mv = 0.163162
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0845973
    fit_sink = 0.00938623
    fit_beta12 = 0.00118696
    model_drift_plain_ppm = 82.8771
    shape_vref1_ppm = 4.9455
    shape_vref2_ppm = 4.9455
    model_drift_r1tc_ppm = 55.161
    shape_vref1_r1tc_ppm = 3.24272
    shape_vref2_r1tc_ppm = 3.24272
    shape_ppm = 4.9455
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

    err_mv = 0.154887
    err_r1tc_mv = 0.149683
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0744562
    fit_sink = 0.00938623
    fit_beta12 = 0.000924973
    model_drift_plain_ppm = 72.1125
    shape_vref1_ppm = 4.6459
    shape_vref2_ppm = 4.6459
    model_drift_r1tc_ppm = 65.0294
    shape_vref1_r1tc_ppm = 2.40983
    shape_vref2_r1tc_ppm = 2.40982
    shape_ppm = 4.6459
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

    err_mv = 0.165976
    err_r1tc_mv = 0.160305
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0794749
    fit_sink = 0.00938623
    fit_beta12 = 0.000876675
    model_drift_plain_ppm = 66.0388
    shape_vref1_ppm = 4.91424
    shape_vref2_ppm = 4.91424
    model_drift_r1tc_ppm = 70.7004
    shape_vref1_r1tc_ppm = 2.5281
    shape_vref2_r1tc_ppm = 2.5281
    shape_ppm = 4.91424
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

    err_mv = 0.0642648
    err_r1tc_mv = 0.0601495
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0845973
    fit_sink = 0.00938623
    fit_beta12 = 0.000814471
    model_drift_plain_ppm = 25.5951
    shape_vref1_ppm = 2.1979
    shape_vref2_ppm = 2.1979
    model_drift_r1tc_ppm = 92.5618
    shape_vref1_r1tc_ppm = 4.21359
    shape_vref2_r1tc_ppm = 4.21359
    shape_ppm = 4.21359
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

    err_mv = 0.0674385
    err_r1tc_mv = 0.062686
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0744562
    fit_sink = 0.00938623
    fit_beta12 = 0.00113049
    model_drift_plain_ppm = 16.6172
    shape_vref1_ppm = 1.05982
    shape_vref2_ppm = 1.05983
    model_drift_r1tc_ppm = 100.809
    shape_vref1_r1tc_ppm = 4.08371
    shape_vref2_r1tc_ppm = 4.08372
    shape_ppm = 4.08372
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

    err_mv = 0.0809925
    err_r1tc_mv = 0.0759052
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0794749
    fit_sink = 0.00938623
    fit_beta12 = 0.00128887
    model_drift_plain_ppm = 11.2979
    shape_vref1_ppm = 1.26647
    shape_vref2_ppm = 1.26648
    model_drift_r1tc_ppm = 105.803
    shape_vref1_r1tc_ppm = 3.849
    shape_vref2_r1tc_ppm = 3.84901
    shape_ppm = 3.84901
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

    err_mv = 0.188114
    err_r1tc_mv = 0.188577
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0845973
    fit_sink = 0.00938623
    fit_beta12 = 0.000814409
    model_drift_plain_ppm = 25.5984
    shape_vref1_ppm = 4.89799
    shape_vref2_ppm = 4.89795
    model_drift_r1tc_ppm = 92.5586
    shape_vref1_r1tc_ppm = 4.97452
    shape_vref2_r1tc_ppm = 4.9745
    shape_ppm = 4.97452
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

    err_mv = 0.166586
    err_r1tc_mv = 0.165415
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0744562
    fit_sink = 0.00938623
    fit_beta12 = 0.00113044
    model_drift_plain_ppm = 16.6205
    shape_vref1_ppm = 3.63838
    shape_vref2_ppm = 3.63838
    model_drift_r1tc_ppm = 100.806
    shape_vref1_r1tc_ppm = 3.36758
    shape_vref2_r1tc_ppm = 3.36758
    shape_ppm = 3.63838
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

    err_mv = 0.174343
    err_r1tc_mv = 0.172614
    fit_diode_mv = 0.0976138
    fit_follower_mv = 0.0794749
    fit_sink = 0.00938623
    fit_beta12 = 0.0012888
    model_drift_plain_ppm = 11.3012
    shape_vref1_ppm = 4.52146
    shape_vref2_ppm = 4.52146
    model_drift_r1tc_ppm = 105.8
    shape_vref1_r1tc_ppm = 3.1082
    shape_vref2_r1tc_ppm = 3.1082
    shape_ppm = 4.52146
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

    err_mv = 0.0630215
    err_r1tc_mv = 0.0595507
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0855199
    fit_sink = 0.00928739
    fit_beta12 = 0.00096476
    model_drift_plain_ppm = 64.7731
    shape_vref1_ppm = 1.31106
    shape_vref2_ppm = 1.31106
    model_drift_r1tc_ppm = 60.2522
    shape_vref1_r1tc_ppm = 4.31264
    shape_vref2_r1tc_ppm = 4.31263
    shape_ppm = 4.31264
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

    err_mv = 0.0669996
    err_r1tc_mv = 0.0628779
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0798256
    fit_sink = 0.00928739
    fit_beta12 = 0.000865015
    model_drift_plain_ppm = 54.557
    shape_vref1_ppm = 0.827863
    shape_vref2_ppm = 0.827892
    model_drift_r1tc_ppm = 69.7122
    shape_vref1_r1tc_ppm = 3.76113
    shape_vref2_r1tc_ppm = 3.76114
    shape_ppm = 3.76114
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

    err_mv = 0.0810816
    err_r1tc_mv = 0.0759264
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0724983
    fit_sink = 0.00928739
    fit_beta12 = 0.000949242
    model_drift_plain_ppm = 48.9505
    shape_vref1_ppm = 0.566662
    shape_vref2_ppm = 0.566679
    model_drift_r1tc_ppm = 74.9738
    shape_vref1_r1tc_ppm = 3.46867
    shape_vref2_r1tc_ppm = 3.46867
    shape_ppm = 3.46867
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

    err_mv = 0.154982
    err_r1tc_mv = 0.152383
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0855199
    fit_sink = 0.00928739
    fit_beta12 = 0.000964865
    model_drift_plain_ppm = 64.7762
    shape_vref1_ppm = 4.54186
    shape_vref2_ppm = 4.54186
    model_drift_r1tc_ppm = 60.2492
    shape_vref1_r1tc_ppm = 3.02559
    shape_vref2_r1tc_ppm = 3.02559
    shape_ppm = 4.54186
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

    err_mv = 0.144068
    err_r1tc_mv = 0.139821
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0798256
    fit_sink = 0.00928739
    fit_beta12 = 0.000865094
    model_drift_plain_ppm = 54.5601
    shape_vref1_ppm = 4.1668
    shape_vref2_ppm = 4.16677
    model_drift_r1tc_ppm = 69.7093
    shape_vref1_r1tc_ppm = 2.27143
    shape_vref2_r1tc_ppm = 2.27142
    shape_ppm = 4.1668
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

    err_mv = 0.154115
    err_r1tc_mv = 0.149729
    fit_diode_mv = 0.0992408
    fit_follower_mv = 0.0724983
    fit_sink = 0.00928739
    fit_beta12 = 0.000949322
    model_drift_plain_ppm = 48.9536
    shape_vref1_ppm = 4.17266
    shape_vref2_ppm = 4.17269
    model_drift_r1tc_ppm = 74.9709
    shape_vref1_r1tc_ppm = 2.17551
    shape_vref2_r1tc_ppm = 2.17553
    shape_ppm = 4.17269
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
- diode_slope_constant: caught by spec:model_shape: 34.7949 ppm/C (at most 10) at ss_cold_low_rc active=0 vdd=1.5; 24 values from 21.219 to 34.795, 24 outside
- follower_widened: caught by spec:model: 2.91065 mV (at most 1) at ss_cold_low_rc active=0 vdd=1.8; 24 values from 2.5691 to 2.9106, 24 outside
- m12_drain_switch: caught by spec:mode_excursion_vref2: 5.80625 mV (at most 2) at ff_hot vdd=1.95; 12 values from 2.9557 to 5.8063, 12 outside
- minimum_pfet_switches: no item of spec:range_step_nominal went from pass to fail
- second_trigger_missing: caught by spec:startup_en: 12 of 12 runs gave no value: at tt vdd=1.5, no line 'startup_en_ms = number' was printed (only: gmin_ramp, k_low, k_kick, peak_vref1, peak_vref2, off_ramp, off_sleep, off_active and 3 more)
