# wardref

wardref is a dual-output nanowatt voltage reference IP on SKY130 (sky130A, 1.8 V devices) for a wearable
biopotential monitor chip. One self-biased subthreshold current core biases two identical threshold-difference
generators. Each generator drives an nfet_01v8 diode from a mirrored copy of the core current and follows its gate
with an nfet_01v8_lvt source follower, so the output is the threshold difference of the two device types plus a
PTAT term set by their current-density ratio. VREF1 feeds the wake-up comparator. VREF2 has its own 10.9 pF MIM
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
MODE->| wardref_range    |<---------------+               VREF1             VREF2 --+-- Cf 10.9 pF
      | buffer, R1 shunt |--ACT, ACTB--> core, xvg1, xvg2                           |
      +------------------+                                                         VSS
```

## Results

Every figure below comes from the drawn reference, extracted by Magic (capacitance only), in the whole run that CI
makes (`make record`, runs/corners.md), or from the schematic with its estimated wire loads
(`make record-schematic`, runs/schematic.md). Both cover the three locked corners tt (1.8 V, 27 C), ss_cold (ss,
1.5 V, 0 C, high R and C) and ff_hot (ff, 1.95 V, 70 C, low R and C), and the crossing ss_cold_low_rc (ss, 1.5 V,
0 C, low R and C), which signoff/wardref.toml adds. Rows hold in both ranges unless marked.

| Figure | Limit | Extracted, worst | Worst at | Schematic, worst | Status |
|---|---|---|---|---|---|
| VREF1, VREF2, each range (V) | 0.1 to 0.2 | 0.1217 to 0.1316 (0.1270 at tt) | ss_cold, ff_hot | 0.1218 to 0.1316 | met |
| Start-up to 1 %, sleep (ms) | at most 2 | 0.075 | ss_cold | 0.072 | met |
| Mode-switch settling to 1 % (us) | at most 250, own row | 124 | ss_cold | 105 | met |
| Output step between the ranges (mV) | at most 1, own row | 0.014 | ss_cold | 0.036 | met |
| Core loop gain, peak (dB) | at most -6 | -9.6 | ff_hot, sleep | -9.6 | met |
| Box drift, 0 to 70 C, judged (ppm/C) | at most 250 (stretch 120) | 94 | ss_cold_low_rc | 95 | met |
| Mismatch sigma/mean, 30 samples | at most 0.03 | 0.025 (VREF1), 0.020 (VREF2) | tt, sleep | 0.020, 0.023 | met |
| Mismatch sigma/mean, 300 samples | at most 0.03 | 0.023 (VREF1), 0.022 (VREF2) | tt, sleep | | met |
| PSRR at 100 Hz (dB) | at least 30 (stretch 40) | 43.7 | ss_cold_low_rc | 43.7 | met |
| Spot noise at 1 kHz, active, with R1 (nV/rtHz) | at most 400 | 199 | ff_hot | 199 | met |
| Supply current, sleep, 1.8 V 27 C (nA) | at most 180 | 127 | ss_cold_low_rc | 128 | met |
| Supply current, active, 1.8 V 27 C (nA) | at most 1800 | 1267 | ss_cold_low_rc | 1282 | met |
| Model against transistors, 0 to 70 C (mV) | at most 1 | 0.085 | ss_cold, active | 0.104 | met |
| The same with R1's coefficient in both (mV) | at most 1, own row | 0.078 | ss_cold, active | 0.111 | met |

The 300-sample line is runs/montecarlo_tt.txt (`make montecarlo`, extracted). The drift over 1.5 to 1.95 V at
every corner (runs/sweep_temp.txt, `make sweep-temp`, extracted) is at most 107 ppm/C, at ss_cold_low_rc and
1.95 V. Every bench also ran once at the other crossings of the ranges, ff at 70 C and 1.5 V and each extreme
with its passives reversed, on the schematic and on the extracted layout, and met every row (runs/crossings.txt,
`make crossings`).

ngspice gives res_xhigh_po no temperature coefficient and no thermal noise. The drift bench therefore runs twice,
once as ngspice gives R1 and once with the model card's tc1 and tc2 applied to every R1 segment by a behavioural
copy (wardref/drift.py), and the judged figure is the larger. The noise bench adds each segment's thermal noise in
its copy (wardref/noise.py) and prints the figure without R1 beside the judged one. Mismatch is largest in the
sleep range, where only the unit devices conduct.

The Python model (wardref/model.py) solves each output from device curves that the model bench fits at each
corner to block runs of its own, at the design's sizes, and is compared with the whole circuit's temperature
sweep. The planted follower slip moves both outputs by about 2.8 mV, which the model, keeping its own sizes,
misses by 2.75 to 2.91 mV at every corner (runs/model_fault.txt, `make model-fault`). doc/datasheet.rst is the
reference manual, with the full table of characteristics and its plots.

The function bench also prints the largest excursion of each output after each MODE edge. On the extracted
layout at tt VREF1 moves by 76 mV after the sleep-to-active edge and 53 mV after the return, and VREF2, behind Cf,
by 5 and 10 mV (runs/corners.md, the function bench's figures). Both are back within 1 % inside the settling
time above, so the wake-up comparator must ignore VREF1 for that long after a range change
(doc/mode_edge_excursion.rst).

The supply current is drawn through 100 ohm from a 10 us ramp. MODE comes from a kit inverter (sky130_fd_sc_hd__inv_1,
simulated from its own extracted layout) through 1 kohm, VREF1 is loaded by an nfet 4/1 gate as the comparator
input and VREF2 by a 22 um by 22 um MIM capacitor as the ADC's sampling input.

## Layout

![wardref, drawn](doc/wardref_layout.png)

The reference is drawn in one row under a channel of metal3 tracks, one for each net, which straight metal2 stubs
reach from every pin (layout/wardref.tcl, which sources one script for each matching group). From the left: the
PMOS array (MPA, MPB, both MPD copies and the PC bias MB in one n-well, the four conducting units in the centre),
the two D/F threshold pairs (their conducting units in the centre, lvt implant over F only), the NMOS array (M11,
both sinks and MBN interleaved, M12 around them), R1 (ten res_xhigh_po_0p35 segments with a dummy at each side),
the start-up and range switch devices, C0 and the six Cf units. VREF1 runs between the supply tracks and the nets
that switch with MODE lie at the far side of the channel. The cell is 675.8 um by 98.2 um, 65,434 um2
(signoff/wardref_layout.toml), against a planned 20,000 um2, because the groups sit side by side in one row.
signoff/wardref_layout.toml finds zero DRC errors (the kit's KLayout deck and Magic's full rules) and an LVS
match, and its function row is met at every corner on the extracted layout. doc/wardref_layout.png is made by
doc/layout_png.py from build/layout/wardref.gds.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.5 to 1.95 V |
| VSS | supply | ground, also the substrate of every nfet |
| MODE | input | high selects the active range (about 150 nA a branch), low the sleep range (about 15 nA) |
| VREF1 | output | reference for the wake-up comparator, about 0.13 V, high impedance |
| VREF2 | output | reference for the ADC, about 0.13 V, with 10.9 pF to VSS |

## Source

| Path | Contents |
|---|---|
| xschem/ | the leaf cells wardref_startup, wardref_core, wardref_vgen and wardref_range, as schematics and symbols |
| spice/wardref.spice | the top level: the five blocks and Cf |
| spice/wireload.spice | the estimated wire loads, which make adds for schematic runs only |
| layout/ | the Magic Tcl script of the drawn reference (wardref.tcl) and of its matching groups |
| benches/ | ngspice decks, one for each group of figures |
| wardref/ | the measurement package (raw-file reader, box drift, PSRR, noise, settling, worst corner), the command benches that work on copies of the netlist (drift, noise, loop), the model (model.py) and its bench (model_bench.py) |
| signoff/ | the sign-off configurations, their locked limits, and the pending list |
| sweeps/ | the configuration of the crossings, which CI does not run |
| tests/ | pytest tests of the package, their cases, and the planted faults |
| runs/ | recorded runs, and the design-failure cases with their script |
| doc/ | the datasheet (datasheet.rst) with its table, plots and their scripts, the design review table, the notes on design failures, and the layout picture with its script |

## Running

The project needs the `signoff` command, with ngspice, xschem, Magic, netgen, KLayout and the sky130A kit under
$PDK_ROOT. `signoff` is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is listed in signoff/pending.

On a fresh machine, from the root of a clone:

```
python3 -m pip install -e ".[test]" && make function
```

builds the netlists and the layout and runs the function bench at the typical corner on the extracted layout, and

```
python3 -m pip install -e ".[test,datasheet]" && make check
```

runs the tests: pytest, then `signoff run` whole on every configuration in signoff/ (signoff/wardref.toml, every
row on the extracted layout, and signoff/wardref_layout.toml, DRC, LVS and the drawn function row), then prints
the open items. `make bench BENCH=psrr CORNER=ss_cold` runs one bench at one corner. The longer runs record their
output in runs/ whatever the verdict: `make record` and `make record-schematic` (the tables above),
`make sweep-temp` (drift at every corner and at 1.5, 1.8 and 1.95 V), `make montecarlo` (300 mismatch samples),
`make crossings`, `make design-failures` and `make model-fault` (err_mv of the clean design and of the planted
follower slip). `make release` records `signoff run --release` on each configuration. `make datasheet` writes
doc/datasheet_table.rst and the plots from the runs of `make record`, `make record-schematic` and
`make montecarlo`; it needs matplotlib (`pip install -e ".[datasheet]"`).
`$PYTHON_EXE doc/layout_png.py build/layout/wardref.gds doc/wardref_layout.png` redraws the layout picture.

## Open items

signoff/pending lists what is not built or not met, and CI prints it. At present it is empty: every row of the
specification and every project row is met at every corner on the extracted layout, and signoff/wardref.toml and
signoff/wardref_layout.toml both end SIGNOFF PASS (runs/signoff_run.txt, runs/release_wardref.txt and
runs/release_wardref_layout.txt).
