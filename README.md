# wardref

wardref is a dual-output nanowatt voltage reference IP on SKY130 (sky130A, 1.8 V devices) for a wearable
biopotential monitor chip. One self-biased subthreshold current core biases two identical threshold-difference
generators. Each generator drives an nfet_01v8 diode from a mirrored copy of the core current and follows its gate
with an nfet_01v8_lvt source follower, so the output is the threshold difference of the two device types plus a
PTAT term set by their current-density ratio. VREF1 feeds the wake-up comparator. VREF2 has its own 10 pF MIM
filter and feeds the acquisition ADC, so comparator kickback stays off the ADC reference. MODE selects a sleep range
of about 15 nA a branch or an active range at ten times that. Every subthreshold device is one unit plus nine
extensions whose gates stay on their bias lines and whose drains are switched, and R1 is tapped at one tenth, so
every current density, and both outputs, stay put across a range change. There is no trim. The supply is 1.5 to
1.95 V and the temperature 0 to 70 C.

The threshold-difference output and the capacitor start-up follow Yue et al., "16.8/15.2 ppm/°C 81 nW High PSRR
Dual-Output Voltage Reference for Portable Biomedical Application" (Section 2.4).

```
              VDD ---+----------------+------------------+------------------+
                     |                |                  |                  |
      +--------------+---+  PG,PC  +--+-----------+  +---+----------+  +----+---------+
      | wardref_startup  |<--------| wardref_core |->| wardref_vgen |  | wardref_vgen |
      | C0 kick on PG    |   NG    | M11 M12 R1   |  | xvg1         |  | xvg2         |
      | and PC, released |<--------| cascoded     |->| D svt diode  |  |              |
      | by NG            |         | PMOS mirror  |  | F lvt foll.  |  |              |
      +------------------+         +------+-------+  +------+-------+  +------+-------+
      +------------------+  RS, RT        |                 |                 |
MODE->| wardref_range    |<---------------+               VREF1             VREF2 --+-- Cf 10 pF
      | buffer, R1 shunt |--ACT, ACTB--> core, xvg1, xvg2                           |
      +------------------+                                                         VSS
```

## Results

All figures are from the schematic (no layout is drawn yet), with junction areas and estimated wire loads, over
the three locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, high R and C) and ff_hot (ff, 1.95 V,
70 C, low R and C). They come from the run recorded in runs/corners.md (`make record`, 2026-12-23), except the
300-sample mismatch line, which is runs/montecarlo_tt.txt (`make montecarlo`). Rows hold in both ranges unless
marked.

| Figure | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| VREF1, VREF2, each range (V) | 0.1 to 0.2 | 0.1270 | 0.1218 to 0.1316 | ss_cold, ff_hot | met |
| Start-up to 1 %, sleep (ms) | at most 2 | 0.057 | 0.074 | ss_cold | met |
| Mode-switch settling to 1 % (us) | at most 250, own row | 97 | 105 | ss_cold | met |
| Output step between the ranges (mV) | at most 1, own row | 0.015 | 0.036 | ss_cold | met |
| Core loop gain, peak (dB) | at most -6 | -9.7 | -9.6 | ff_hot, sleep | met |
| Box drift, 0 to 70 C, judged (ppm/C) | at most 250 (stretch 120) | 72 | 87 | ff_hot | met |
| Box drift as ngspice gives R1 (ppm/C) | part of the judged figure | 57 | 87 | ss_cold | printed |
| Box drift with R1's tc1 and tc2 (ppm/C) | part of the judged figure | 72 | 87 | ff_hot | printed |
| Mismatch sigma/mean, 30 samples | at most 0.03 | 0.020 (VREF1), 0.023 (VREF2) | 0.023 | tt, sleep | met |
| Mismatch sigma/mean, 300 samples | at most 0.03 | 0.021 (VREF1), 0.022 (VREF2) | 0.022 | tt, sleep | met |
| PSRR at 100 Hz (dB) | at least 30 (stretch 40) | 44.1 | 43.8 | ss_cold | met |
| Spot noise at 1 kHz, active (nV/rtHz) | at most 400 | 193 | 198 | ff_hot | met |
| Supply current, sleep, 1.8 V 27 C (nA) | at most 180 | 106 | 124 | ff_hot | met |
| Supply current, active, 1.8 V 27 C (nA) | at most 1800 | 1055 | 1216 | ff_hot | met |
| Model against transistors (mV) | at most 1 | | | | not built |

ngspice gives res_xhigh_po no temperature coefficient and no thermal noise. The drift bench therefore runs twice,
once as ngspice gives R1 and once with the model card's tc1 applied to every R1 segment by a behavioural copy
(wardref/drift.py), and the judged figure is the larger. F is sized so that the two runs share the drift. The
noise figure leaves out R1's thermal noise. Mismatch is largest in the sleep range, where only the unit devices
conduct. The drift over 1.5 to 1.95 V at each corner (runs/sweep_temp.txt, `make sweep-temp`) is at most
87 ppm/C.

The supply current is drawn through 100 ohm from a 10 us ramp. MODE comes from a kit inverter (sky130_fd_sc_hd__inv_1)
through 1 kohm, VREF1 is loaded by an nfet 4/1 gate as the comparator input and VREF2 by a 22 um by 22 um MIM
capacitor as the ADC's sampling input.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.5 to 1.95 V |
| VSS | supply | ground, also the substrate of every nfet |
| MODE | input | high selects the active range (about 150 nA a branch), low the sleep range (about 15 nA) |
| VREF1 | output | reference for the wake-up comparator, about 0.13 V, high impedance |
| VREF2 | output | reference for the ADC, about 0.13 V, with 10 pF to VSS |

## Source

| Path | Contents |
|---|---|
| xschem/ | the leaf cells wardref_startup, wardref_core, wardref_vgen and wardref_range, as schematics and symbols |
| spice/wardref.spice | the top level: the five blocks, Cf, and estimated wire loads |
| benches/ | ngspice decks, one for each group of figures |
| wardref/ | the measurement package (raw-file reader, box drift, PSRR, noise, settling, worst corner) |
| signoff/ | the sign-off configuration, its locked limits, and the pending list |
| tests/ | pytest tests of the package and the planted faults |
| doc/ | the design review table and the notes on design failures |

## Running

The project needs the `signoff` command, with ngspice, xschem and the sky130A kit under $PDK_ROOT. `signoff` is
the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is listed in signoff/pending.

On a fresh machine, from the root of a clone:

```
python3 -m pip install -e ".[test]" && make function
```

builds the netlists and runs the function bench at the typical corner, and

```
python3 -m pip install -e ".[test]" && make check
```

runs the tests: pytest, then `signoff run` whole on every configuration in signoff/, then prints the open items.
`make bench BENCH=psrr CORNER=ss_cold` runs one bench at one corner. The longer sweeps are `make sweep-temp`
(drift at every corner and at 1.5, 1.8 and 1.95 V) and `make montecarlo` (300 mismatch samples), and both record
their output in runs/ whatever the verdict.

## Open items

signoff/pending lists what is not built or not met. At present that is the Python model, its bench and its
planted fault, the layout with its configuration and fault, and the datasheet.
