Written by make record from signoff run signoff/wardref.toml, 2026-12-23.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit from power-up: each output in each range, typical corner | at least 0.1, at most 0.2 | 0.12698 | V | tt | 0.12698 | 0.12699 | met on the schematic |
| Whole circuit from power-up: each output in each range, every corner | at least 0.1, at most 0.2 | 0.12176 | V | ss_cold | 0.12176 | 0.13156 | met on the schematic |
| After a 10 us supply ramp, both outputs within 1% of final, sleep range | at most 2 | 0.073541 | ms | ss_cold | 0.055093 | 0.073541 | met on the schematic |
| Stability: peak gain of the core's positive-feedback loop over frequency | at most -6 | -9.6165 | dB | ff_hot active=0 | -9.9321 | -9.6165 | met on the schematic |
| VREF1 box-method drift, 0 to 70 C | at most 250 | 86.903 | ppm/C | ff_hot active=0 | 71.515 | 86.903 | met on the schematic |
| VREF2 box-method drift, 0 to 70 C | at most 250 | 86.903 | ppm/C | ff_hot active=0 | 71.515 | 86.903 | met on the schematic |
| VREF1 drift, stretch | at most 120 | 86.903 | ppm/C | ff_hot active=0 | 71.515 | 86.903 | met on the schematic (stretch) |
| VREF2 drift, stretch | at most 120 | 86.903 | ppm/C | ff_hot active=0 | 71.515 | 86.903 | met on the schematic (stretch) |
| VREF1 mismatch sigma over mean, typical corner | at most 0.03 | 0.019655 |  | tt active=0, sigma/mean of 30 samples | 0.0058766 | 0.019655 | met on the schematic |
| VREF2 mismatch sigma over mean, typical corner | at most 0.03 | 0.022718 |  | tt active=0, sigma/mean of 30 samples | 0.0076807 | 0.022718 | met on the schematic |
| VREF1 PSRR at 100 Hz | at least 30 | 43.769 | dB | ss_cold active=1 | 43.769 | 44.138 | met on the schematic |
| VREF2 PSRR at 100 Hz | at least 30 | 43.769 | dB | ss_cold active=1 | 43.769 | 44.139 | met on the schematic |
| VREF1 PSRR at 100 Hz, stretch | at least 40 | 43.769 | dB | ss_cold active=1 | 43.769 | 44.138 | met on the schematic (stretch) |
| VREF2 PSRR at 100 Hz, stretch | at least 40 | 43.769 | dB | ss_cold active=1 | 43.769 | 44.139 | met on the schematic (stretch) |
| VREF1 spot noise at 1 kHz, active range, .noise | at most 400 | 198.45 | nV/rtHz | ff_hot | 190.96 | 198.45 | met on the schematic |
| VREF2 spot noise at 1 kHz, active range, .noise | at most 400 | 198.44 | nV/rtHz | ff_hot | 190.93 | 198.44 | met on the schematic |
| Supply current, sleep range, 1.8 V and 27 C | at most 180 | 124.4 | nA | ff_hot temp=27 vdd=1.8 | 94.025 | 124.4 | met on the schematic |
| Supply current, active range, 1.8 V and 27 C | at most 1800 | 1215.9 | nA | ff_hot temp=27 vdd=1.8 | 938.69 | 1215.9 | met on the schematic |
| Model against transistors: largest error of either output over 0 to 70 C | at most 1 |  | mV |  |  |  | not measured |
| Slower output's settling to 1% after either MODE edge | at most 250 | 105.29 | us | ss_cold | 84.793 | 105.29 | met on the schematic |
| Largest change of either output between the ranges, and on the return to sleep | at most 1 | 0.036305 | mV | ss_cold | 0.01107 | 0.036305 | met on the schematic |
