# wardref

wardref is a dual-output nanowatt voltage reference IP on SKY130 (sky130A, 1.8 V devices) for a wearable
biopotential monitor chip. One self-biased subthreshold current core biases two identical threshold-difference
generators. Each generator drives an nfet_01v8 diode from a mirrored copy of the core current and follows its gate
with an nfet_01v8_lvt source follower, so the output is the threshold difference of the two device types plus a
PTAT term set by their current-density ratio. VREF1 feeds the wake-up comparator. VREF2 has its own 14.5 pF MIM
filter and feeds the acquisition ADC, so comparator kickback stays off the ADC reference. MODE selects a sleep range
of about 15 nA a branch or an active range at ten times that, and EN low powers the whole cell down. Every subthreshold device is one unit plus nine
extensions whose gates stay on their bias lines, switched at their drains or, for the followers and M12, at their
sources (doc/mode_edge_excursion.rst), and R1 is tapped at one tenth, so
every current density is kept across a range change and the nominal circuit's outputs do not move. Under
mismatch each part steps by its own amount (about 2.7 mV sigma, see Results). There is no trim. The supply is 1.5 to
1.95 V and the temperature 0 to 70 C.

With EN low, the EN buffer's two outputs (OFF high, ON low) hold PG at VDD and NG, both diode lines, both outputs
and the start-up node K at VSS, and gate the MODE buffer so that every range switch is open. No branch conducts,
and the cell draws only its devices' off current. The start-up capacitor C0 hangs from ON rather than VDD, so ON's
rise kicks K as a supply ramp does. EN must stay low for at least 2 us. A shorter low pulse can leave the core off
for milliseconds after EN rises, with both outputs away from their values. After such a low time, the core starts
again in either range when EN rises with the supply steady, driven by a logic gate with edges of a few nanoseconds
(doc/datasheet.rst, Operating conditions). With EN high from power-up, ON follows VDD and C0 starts the core on the
supply ramp as before.

The threshold-difference output and the capacitor start-up follow Yue et al., "16.8/15.2 ppm/°C 81 nW High PSRR
Dual-Output Voltage Reference for Portable Biomedical Application" (Section 2.4).

```
              VDD ---+----------------+------------------+------------------+
                     |                |                  |                  |
      +--------------+---+  PG,PC  +--+-----------+  +---+----------+  +----+---------+
      | wardref_startup  |<--------| wardref_core |->| wardref_vgen |  | wardref_vgen |
      | C0 kick (from ON)|   NG    | M11 M12 R1   |  | xvg1         |  | xvg2         |
      | on PG and PC,    |<--------| cascoded     |->| D svt diode  |  |              |
      | released by NG   |         | PMOS mirror  |  | F lvt foll.  |  |              |
      +------------------+         +------+-------+  +------+-------+  +------+-------+
      +------------------+  RS, RT        |                 |                 |
  EN->| wardref_range    |<---------------+               VREF1             VREF2 --+-- Cf 14.5 pF
MODE->| buffers, R1 shunt|--ACT, ACTB--> core, xvg1, xvg2                           |
      |                  |--ON, OFF----> startup, xvg1, xvg2                       VSS
      +------------------+
```

## Results

Every figure below comes from the drawn reference, extracted by Magic (capacitance only), in the whole run that CI
makes (`make record`, runs/corners.md), or from the schematic with its estimated wire loads
(`make record-schematic`, runs/schematic.md). Both cover the three locked corners tt (1.8 V, 27 C), ss_cold (ss,
1.5 V, 0 C, high R and C) and ff_hot (ff, 1.95 V, 70 C, low R and C), and the crossing ss_cold_low_rc (ss, 0 C,
low R and C), which signoff/wardref.toml adds. Every row runs at 1.5, 1.8 and 1.95 V at each corner, but the supply
current (1.8 V, 27 C) and the typical-corner rows (function_tt, mismatch). Rows hold in both ranges unless marked.

| Figure | Limit | Extracted, worst | Worst at | Schematic, worst | Status |
|---|---|---|---|---|---|
| VREF1, VREF2, each range (V) | 0.1 to 0.2 | 0.1216 to 0.1316 (0.1269 at tt) | ss_cold 1.5 V, ff_hot | 0.1218 to 0.1316 | met |
| Start-up to 1 %, sleep (ms) | at most 2 | 0.110 | ss_cold 1.5 V | 0.104 | met |
| Mode-switch settling to 1 % (us) | at most 250, own row | 34 | ff_hot 1.5 V | 35 | met |
| VREF1 excursion after either MODE edge (mV) | at most 15 (stretch 5), own row | 7.75 | ff_hot 1.95 V | 6.89 | met (stretch missed) |
| VREF2 excursion after either MODE edge (mV) | at most 2 (stretch 1), own row | 1.73 | ff_hot 1.5 V | 1.62 | met (stretch missed) |
| Output step between the ranges, nominal circuit (mV) | at most 1, own row | 0.211 | ff_hot 1.8 V | 0.145 | met |
| Core loop gain, peak (dB) | at most -6 | -9.5 | ff_hot 1.5 V, sleep | -9.5 | met |
| Box drift, 0 to 70 C, judged (ppm/C) | at most 250 (stretch 120) | 110 | ss_cold_low_rc 1.95 V | 110 | met |
| Mismatch sigma/mean, 30 samples | at most 0.03 | 0.021 (VREF1), 0.020 (VREF2) | tt, sleep | 0.022, 0.023 | met |
| Mismatch sigma/mean, 300 samples | at most 0.03 | 0.022 (VREF1), 0.023 (VREF2) | tt, sleep | | met |
| PSRR at 100 Hz (dB) | at least 30 (stretch 40) | 43.2 | ff_hot 1.5 V, active | 43.2 | met |
| Spot noise at 1 kHz, active, with R1 (nV/rtHz) | at most 400 | 200 | ff_hot 1.5 V | 200 | met |
| Supply current, sleep, 1.8 V 27 C (nA) | at most 180 | 129 | ss_cold_low_rc | 129 | met |
| Supply current, active, 1.8 V 27 C (nA) | at most 1800 | 1279 | ss_cold_low_rc | 1279 | met |
| Supply current with EN low (nA) | at most 1 (stretch 0.1), own row | 0.126 | ff_hot 1.95 V | 0.135 | met (stretch missed) |
| Either output 100 us after EN falls (mV) | at most 10, own row | 1.22 | ss_cold_low_rc 1.8 V | 0.51 | met |
| Enable to 1 % after 1 ms low, sleep (ms) | at most 2, own row | 0.100 | ss_cold 1.5 V | 0.096 | met |
| Enable to 1 % after 1 ms low, active (ms) | at most 2, own row | 0.011 | ss_cold 1.5 V | 0.010 | met |
| Recovery from a 2 us low pulse on EN, active (ms) | at most 2, own row | 0.011 | ss_cold 1.5 V | 0.010 | met |
| VREF2 over VREF1 under the comparator's kick (dB) | at most -66, own row | -69.0 | ff_hot 1.5 V | -69.5 | met |
| Model against transistors, 0 to 70 C (mV) | at most 1 | 0.188 | ss_cold_low_rc 1.5 V, active | 0.201 | met |
| The same with R1's coefficient in both (mV) | at most 1, own row | 0.189 | ss_cold_low_rc 1.5 V, active | 0.202 | met |
| Model's box drift less the transistors' (ppm/C) | at most 10, own row | 4.97 | ss_cold_low_rc 1.5 V, active | 5.53 | met |

The 300-sample lines are runs/montecarlo_tt.txt (`make montecarlo`, extracted). Over those samples the active
range's output less the sleep range's has a sigma of 2.62 mV (VREF1) and 2.76 mV (VREF2) and reaches 9.3 mV, so
only the nominal circuit keeps its outputs within the own row's 1 mV across a range change; a part's outputs step
by about as much as their spread in the sleep range, where only the unit devices conduct. Every bench also ran
once at the other crossings of the ranges, ff at 70 C and 1.5 V and each extreme with its passives reversed, on the
schematic and on the extracted layout, and met every row (runs/crossings.txt, `make crossings`).

ngspice gives res_xhigh_po no temperature coefficient and no thermal noise. The drift bench therefore runs twice,
once as ngspice gives R1 and once with the model card's tc1 and tc2 applied to every R1 segment by a behavioural
copy (wardref/drift.py), and the judged figure is the larger. The noise bench adds each segment's thermal noise in
its copy (wardref/noise.py) and prints the figure without R1 beside the judged one.

The Python model (wardref/model.py) solves each output from device curves that the model bench fits at each
corner to block runs of its own, at the design's sizes, and is compared with the whole circuit's temperature
sweep, both in level (err_mv) and in box drift (shape_ppm). Each device curve carries the weak-inversion log and
the first moderate-inversion term. The planted follower slip moves both outputs by 2.6 to 2.9 mV, which the model,
keeping its own sizes, misses (runs/model_fault.txt, `make model-fault`), and a model that holds D's slope factor
at its 27 C value misses the transistors' drift by 21 to 35 ppm/C (the planted faults at
the end of runs/corners.md). doc/datasheet.rst is the reference manual, with the full table of characteristics and
its plots.

The function bench prints the largest departure of each output from its level before each MODE edge, and rows
mode_excursion_vref1 and mode_excursion_vref2 judge the worse edge. The follower and M12 extensions are switched at
their sources, so that the return to sleep refills their floating terminals from the supplies and not from VREF or
RS, 20 fF from ACTB to PG gives PG part of the M12 sources' charge at that edge, and 1 pF on VREF1, 0.84 pF on NG
and two more Cf units take what is left (doc/mode_edge_excursion.rst, with the charge at each edge from
`make charge`). On the extracted layout VREF1 moves by at most 7.75 mV and VREF2 by at most 1.73 mV, against 33 to
66 mV and 2 to 6.3 mV before the switches were moved; the stretch rows at 5 and 1 mV are not met. The planted fault
tests/faults/m12_drain_switch.patch puts M12's switch back at its drains and takes VREF2 to 3.0 to 5.8 mV.

The enable bench (benches/enable.sp) ramps the supply with EN low, raises EN at 2 ms, holds it low from 4 to 5 ms,
then from 8 to 9 ms with MODE high, and pulses it low for 2 us at 11 ms. idd_off is the largest supply current
over the quiet windows with EN low, from transients at gmin 1e-15 S, given only if the ramp's figure moves by under
5 % at 1e-16 S; the waveforms come from a run at ngspice's own gmin by Gear's method (doc/enable_floating_node.rst).
The enable times are timed from EN's rise after the core has run and MR has emptied K, so nothing left from the
supply ramp can start the core. With C0 put back on VDD (tests/faults/second_trigger_missing.patch) the core stays
off after EN rises and startup_en gives no figure at any corner. The cell draws at most 126 pA with EN low (ff_hot,
1.95 V, extracted), and runs/off_budget.txt (`make off-budget`, schematic) lists each device's share: the wide
devices that PG and NG turn off carry most of it, and the always-on buffers under 8 pA.

The supply current is drawn through 100 ohm from a 10 us ramp. MODE and EN each come from a kit inverter
(sky130_fd_sc_hd__inv_1, simulated from its own extracted layout) through 1 kohm, and every bench but the enable
bench ties EN high, VREF1 is loaded by an nfet 4/1 gate as the comparator
input and VREF2 by a 22 um by 22 um MIM capacitor as the ADC's sampling input. The kickback bench drives 15 fF onto
VREF1 from a second kit inverter clocked at 100 kHz.

## Layout

![wardref, drawn](doc/wardref_layout.png)

The reference is drawn as one cell in four rows with a channel of metal1 tracks between each two
(layout/wardref.tcl, which places the group cells of layout/pmos.tcl, layout/pairs.tcl, layout/nmos.tcl and
layout/control.tcl, drawn with the helpers of layout/draw.tcl). From the top: the PMOS array (MPA, MPB, both MPD
copies as a 6 by 12 array with their units as a cross-quad at the centre and a row of dummies at its top and bottom,
MB, the cascodes and the pfet switches, in one n-well), the two threshold pairs (D above and below F in three rows,
one lvt block over each F row, the source switch SF beside it), the NMOS array (M11, M12, both sinks in two rows
with their units as a cross-quad, MBN and the switches), and R1 with the start-up and range block. That block
is two device rows, each under its own band of tracks: the EN buffer and the gated MODE buffer at the bottom, beside
the EN and MODE pins, and the start-up devices, the power-down clamps of K, PG and NG, the R1 shunt and the ACT
inverter above. Each pair cell holds its own clamps of DN and VREF (MDO, MVO), whose OFF line runs above VREF2's
upper VSS shield. Six of the eight
Cf units lie over the PMOS array and the pairs, their bottom plates on VSS, and C0 beside them; Cr (VREF1's 1 pF),
the other two Cf units and CNG (NG's 0.84 pF) lie abutted over the NMOS array, and CX over the channel above the
start-up and range block. Every matched group is common-centroid in both
axes for its ten-unit devices, which tests/test_matching.py checks on Magic's extraction of the cell, together with
the dummies at every row's ends and between the mirror and its well's edge, and the device list against the
schematic. Each track spans only its own pins, VREF1, VREF2 and both D nodes run between VSS tracks, and the
switched nets are kept off the quiet ones. The cell is 128.8 um by 149.7 um, 19,276 um2 (wardref.area_um2, the area
goal of signoff/wardref_layout.toml, runs/signoff_layout_run.txt), against the planned 20,000 um2.
signoff/wardref_layout.toml finds zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match and
a LEF abstract true to the layout, and its function row is met at every corner and supply on the extracted layout.
`make antenna` runs Magic's antenna check with the kit's rules and finds no violation. doc/wardref_layout.png is
made by doc/layout_png.py from build/layout/wardref.gds.

## Pins

Every pin is a labelled shape on the cell's edge, and `make layout` writes the LEF abstract
(build/layout/wardref.lef, Magic's `lef write -hide`), which is built and not committed. The ports are
VDD VSS EN MODE VREF1 VREF2, in this order in the SPICE subcircuit, verilog/wardref.v and xschem/wardref.sym. The
earlier cell had five ports, without EN, so an instance written for it (`xdut vdd 0 mode vref1 vref2 wardref`)
stops ngspice with "Too few parameters for subcircuit type"; tie EN high where the power-down is not used.
verilog/wardref.v declares VDD and VSS only under USE_POWER_PINS, and tests/test_views.py holds its ports to the
LEF's pins. xschem/wardref.sym includes build/spice/wardref.bare.spice (made by `make netlists`), the whole hierarchy
as LVS compares it, because spice/wardref.spice alone leaves the leaf cells undefined; xschem/ must be on the
integrator's XSCHEM_LIBRARY_PATH.

| Pin | Direction | Layer, edge | Description |
|---|---|---|---|
| VDD | supply | metal1, right | 1.5 to 1.95 V |
| VSS | supply | metal1, left | ground, also the substrate of every nfet |
| EN | input | metal3, right | high turns the reference on, low powers it down with both outputs held at VSS |
| MODE | input | metal3, right | high selects the active range (about 150 nA a branch), low the sleep range (about 15 nA); ignored while EN is low |
| VREF1 | output | metal1, left | reference for the wake-up comparator, about 0.13 V, with 1 pF to VSS |
| VREF2 | output | metal1, right | reference for the ADC, about 0.13 V, with 14.5 pF to VSS |

## Source

| Path | Contents |
|---|---|
| xschem/ | the leaf cells wardref_startup, wardref_core, wardref_vgen and wardref_range, as schematics and symbols, and the whole cell's symbol for a chip's schematic (wardref.sym) |
| spice/wardref.spice | the top level: the five blocks and Cf |
| verilog/wardref.v | the cell's ports for a chip's digital top level, the supplies under USE_POWER_PINS |
| spice/wireload.spice | the estimated wire loads, which make adds for schematic runs only |
| layout/ | the Magic Tcl scripts of the drawn reference (wardref.tcl), of its groups (pmos.tcl, pairs.tcl, nmos.tcl with R1, control.tcl) and their shared helpers (draw.tcl), and the antenna check (antenna.tcl) |
| benches/ | ngspice decks, one for each group of figures, the charge bench of the switched terminals (charge.sp) and the off budget (off_budget.sp) |
| wardref/ | the measurement package (raw-file reader, box drift, PSRR, noise, settling, kickback, worst corner), the command benches that work on copies of the netlist (drift, noise, loop), the model (model.py) and its bench (model_bench.py), the matching and device-list check of the drawn cell (matching.py), the charge that each range switch moves (charge.py), and each device's current with EN low (off_budget.py) |
| signoff/ | the sign-off configurations, their locked limits, and the pending list |
| sweeps/ | the configurations of the crossings, the charge bench and the off budget, which CI does not run |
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

runs the tests: pytest (including the matching and device-list checks of the drawn cell and the views' ports),
Magic's antenna check (`make antenna`), Icarus Verilog's reading of verilog/wardref.v (`make verilog`), then `signoff run` whole on every configuration in signoff/ (signoff/wardref.toml, every row on
the extracted layout, and signoff/wardref_layout.toml, DRC, LVS, the LEF, the area goal and the drawn function row),
then prints the open items. `make bench BENCH=psrr CORNER=ss_cold` runs one bench at one corner, and `make matching`
prints the matching check of the drawn cell. The longer runs record their output in runs/ whatever the verdict:
`make record`, `make record-layout` (signoff/wardref_layout.toml) and `make record-schematic` (the tables above),
`make sweep-temp` (drift at every corner and at 1.5, 1.8 and 1.95 V), `make montecarlo` (300 mismatch samples),
`make crossings`, `make charge` (the charge that each range switch moves at a MODE edge, on the schematic),
`make off-budget` (each device's current with EN low at ff_hot, on the schematic),
`make design-failures` and `make model-fault` (err_mv of the clean design and of the planted
follower slip). `make release` records `signoff run --release` on each configuration. `make datasheet` writes
doc/datasheet_table.rst and the plots from the runs of `make record`, `make record-schematic` and `make montecarlo`;
it needs matplotlib (`pip install -e ".[datasheet]"`).
`$PYTHON_EXE doc/layout_png.py build/layout/wardref.gds doc/wardref_layout.png` redraws the layout picture.

## Open items

signoff/pending lists what is not built or not met, and CI prints it. Every row of the specification and every
project row is met at every corner and supply on the extracted layout, and the stretch figures of the excursion
rows and of the off current are not. Three items are open: the antenna check, which signoff lacks and
`make antenna` stands in for (a 'tool:' row); the layout scripts' length, 1,294 lines against fewer than the first
drawing's 1,168; and the planted fault minimum_pfet_switches, a listed miss, because the remaining pfet drain
switches see only a few hundred millivolts in sleep and no longer disturb the circuit at minimum length. Only a
run whose last line is SIGNOFF PASS is signed off, and signoff/wardref.toml ends SIGNOFF OPEN.
