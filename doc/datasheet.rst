wardref datasheet
=================

wardref is a dual-output nanowatt voltage reference for SKY130 (sky130A, 1.8 V devices). One self-biased
subthreshold current core biases two identical threshold-difference generators. Each generator runs an
nfet_01v8 diode D from a mirrored copy of the core current and follows its gate with an nfet_01v8_lvt source
follower F, so each output is the threshold difference of the two device types plus a PTAT term set by their
current-density ratio. VREF1 serves a wake-up comparator. VREF2 has its own 14.5 pF MIM filter and serves an
acquisition ADC, so comparator kickback stays off the ADC reference. MODE selects a sleep range of about 15 nA a
branch or an active range at ten times that, with every current density kept, so the nominal circuit's outputs do
not move between the ranges (each part steps by its own mismatch, see Range change). EN low powers the cell
down, with both outputs held at VSS. There is no trim.

Every figure here names its run. Figures of the extracted layout (Magic, capacitance only) come from the whole
sign-off run that ``make record`` makes (runs/signoff_run.txt and runs/corners.md). Figures of the schematic, with
its estimated wire loads, come from ``make record-schematic`` (runs/schematic.md). Model figures come from the
model bench in both of those runs and in runs/model_fault.txt. The plots are drawn from the same runs by
``make datasheet``, and each names its run under the plot.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.5 to 1.95 V
   * - VSS
     - supply
     - ground, also the substrate of every nfet
   * - EN
     - input
     - from a logic gate on the VDD domain, with edges of a few nanoseconds (sky130_fd_sc_hd__inv_1 through 1 kohm,
       as characterised); high turns the reference on, low powers it down with both outputs at VSS
   * - MODE
     - input
     - from a logic gate on the VDD domain, with edges of a few nanoseconds (sky130_fd_sc_hd__inv_1 through 1 kohm,
       as characterised); high selects the active range, low the sleep range; ignored while EN is low
   * - VREF1
     - output
     - reference for the wake-up comparator, about 127 mV, high impedance, with 1 pF to VSS inside the cell
   * - VREF2
     - output
     - reference for the ADC, about 127 mV, with 14.5 pF to VSS inside the cell

The ports are VDD VSS EN MODE VREF1 VREF2, in this order in the SPICE subcircuit, verilog/wardref.v and
xschem/wardref.sym. The earlier cell had five ports, without EN, and an instance written for it
(``xdut vdd 0 mode vref1 vref2 wardref``) stops ngspice with "Too few parameters for subcircuit type". Tie EN
high where the power-down is not used.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.5 to 1.95 V, rising from 0 V in 10 us or slower through 100 ohm in the testbenches
   * - Temperature
     - 0 to 70 C
   * - EN and MODE drivers
     - a logic gate on the VDD domain each, with edges of a few nanoseconds, as a condition of use (a standard cell
       inverter, sky130_fd_sc_hd__inv_1, through 1 kohm in the testbenches)
   * - VREF1 load
     - a gate, the comparator's input (nfet_01v8 4/1 in the testbenches)
   * - VREF2 load
     - the ADC's sampled capacitance (a 22 um by 22 um MIM capacitor in the testbenches)

A slow edge on EN can leave the core off for milliseconds, and a slow edge on MODE moves the outputs by more than
the excursion rows.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, high R and C), ff_hot (ff, 1.95 V, 70 C, low R and
C) and ss_cold_low_rc (ss, 0 C, low R and C). Every row but the supply current's (1.8 V, 27 C) and the
typical-corner rows runs at 1.5, 1.8 and 1.95 V at each corner, and every bench that sweeps temperature runs from
0 to 70 C.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the four corners and the three supplies, and typical is the tt value at 1.8 V.
The range column gives the range the figure was measured in, and "both" a figure of the range change itself. The
table is written by doc/datasheet_table.py from the run folders of ``make record`` (extracted),
``make record-schematic`` (schematic) and ``make montecarlo`` (mismatch, runs/montecarlo_tt.txt and
runs/montecarlo_samples.csv). The bench column names the bench of signoff/wardref.toml that printed each figure.

.. include:: datasheet_table.rst

The layout is 128.8 um by 149.7 um, 19,276 um2 (the area goal of signoff/wardref_layout.toml,
runs/signoff_layout_run.txt). Its DRC is clean in both decks, it matches its schematic, its LEF abstract is true to
it, and Magic's antenna check with the kit's rules finds no violation (``make antenna``).

Output voltage against temperature
----------------------------------

.. image:: datasheet_vref_temperature.png

ngspice gives the res_xhigh_po body no temperature coefficient, so the drift bench runs the extracted netlist twice,
as ngspice simulates R1 and with the model card's tc1 and tc2 put back on every R1 segment, and the judged drift is
the larger of the two. With R1's coefficient the core current falls faster with temperature, which tilts both
outputs upwards. The judged drift is at most 110 ppm/C at every corner and at 1.5, 1.8 and 1.95 V (ss_cold_low_rc at
1.95 V, sleep, runs/corners.md, extracted). The model's drift stands beside the transistors' in the table and
follows it within the model's error. VREF2 follows VREF1 within a microvolt at every point, so only VREF1 is drawn.

.. image:: datasheet_idd_temperature.png

With R1's coefficient put back, as silicon would give it, the supply current over 0 to 70 C, 1.5 to 1.95 V and the
four corners runs from 79 to 163 nA in the sleep range and from 787 to 1620 nA in the active range (the table's
supply-current rows with R1's coefficient, drift bench, extracted, ``make record``). The plot draws each corner at
its own supply (ss_cold and ss_cold_low_rc at 1.5 V, tt at 1.8 V, ff_hot at 1.95 V), and of these ss_cold_low_rc
draws the most at every temperature in both ranges.

Start-up
--------

.. image:: datasheet_startup.png

C0 pulls PG and PC low as the supply rises (with EN high, ON follows VDD and lifts C0's top plate), and MR
releases them once NG conducts. Both outputs are within 1 % of
their final value 110 us after the supply ramp at worst (ss_cold at 1.5 V, startup bench, extracted,
runs/corners.md).

Power-down and enable
---------------------

.. image:: datasheet_enable.png

EN (active high) drives a two-inverter buffer whose outputs OFF and ON power the cell down while EN is low: ON
holds PG at VDD, so that every PMOS branch is off, and OFF holds NG, both diode lines, both outputs and the start-up
node K at VSS. The MODE buffer is a NAND with ON, so every range switch is open in power-down whatever MODE does.
C0 hangs from ON rather than VDD. A supply ramp with EN high lifts ON with VDD and kicks K as before. EN must stay
low for at least 2 us. A shorter low pulse can leave the core off for milliseconds after EN rises, with both
outputs away from their values. After such a low time, a rise of EN with the supply steady lifts ON at once, which
kicks K to 1.43 to 1.87 V (at 1.5 to 1.95 V) and starts the core again. With EN from a logic gate as the pin table
gives, OFF falls before ON rises, so K is released before it is kicked. In the few nanoseconds between the two,
OFF's fall pulls K below VSS through MKO's overlap, by at most 109 mV (ss_cold at 1.5 V, EN's rise with MODE high),
too little to forward-bias a junction. ON falls slowly (its nfet is 0.42/4), so at EN's fall C0 pulls K less far
(enable bench, k_low and k_kick, extracted, runs/corners.md).

With EN low the cell draws at most 126 pA at ff_hot (1.95 V), 25 pA at tt, 20 pA at ss_cold and 19 pA at
ss_cold_low_rc, each the largest over the three supplies (enable bench, extracted, runs/corners.md), after a supply
ramp with EN low and 0.5 to 1 ms after EN falls in either range. The bench measures it with gmin at 1e-15 S and
checks that 1e-16 S moves it by under 5 %. A figure of picoamps from a transient still carries numerical
scatter: adding one constant source to the deck moved the schematic figure at ss_cold_low_rc and 1.8 V from 5.6 to
15.3 pA (runs/schematic.md, before and after), while every other corner moved by under 0.1 pA. Both outputs are within 1.3 mV of VSS 100 us after EN falls and stay
there through a supply ramp with EN low. After 1 ms low, both outputs are within 1 % of their final values at most
100 us after EN rises in the sleep range (ss_cold at 1.5 V) and 11 us in the active range, and a 2 us low pulse on
EN is recovered from within 11 us (the same run). The core overshoots at the kick, so within the first few
microseconds after EN rises in the sleep range VREF1 peaks at 0.44 V and VREF2 at 0.30 V at tt and 1.8 V, and at
0.52 V and 0.35 V at ff_hot and 1.95 V (peak_vref1 and peak_vref2 of the same run). A comparator on VREF1 should
ignore its output for the enable time.

The inverters are on through the whole supply range, so each leaves one device off. Their pfets are 1/0.25 and
their nfets 0.5/0.5 (0.42/4 for ON's), so that each leaks a few picoamps at ff_hot, where a 1/0.15 pfet leaks 12
to 30 nA. ``make off-budget`` (runs/off_budget.txt, schematic, ff_hot at 1.95 V) lists the current of every device
with EN low:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Device, EN low
     - pA
     - Path
   * - MPU (PG to VDD), on
     - 42
     - M12 and its extensions off from PG to RS
   * - MVO of each generator (VREF to VSS), on
     - 23
     - the follower F and its extensions off from VDD
   * - MB (PC's diode), on
     - 12
     - MBN and its extensions off from PC
   * - MDO of each generator, MNG, on
     - 6
     - the cascoded copies off into DN and NG
   * - each buffer device
     - 0.5 to 1.9
     - MNE1, MPE2, MN1E and MP2 off, with MODE low
   * - whole cell (supply current)
     - 138
     - MODE low; 139 with MODE high

The largest share is the off current of the wide, long devices that PG and NG turn off (M12 is 140 um wide in all,
F 32.5 um), and the buffers take under 8 pA together. The stretch figure of 100 pA is therefore not met at ff_hot.

Range change
------------

.. image:: datasheet_mode_edges.png

Each range change connects or disconnects the nine extensions of every device. The followers and M12 are switched at
their sources and every other device at its drain, so that at the return to sleep each floating terminal is refilled
from a supply, and what the edge to the active range moves is restored at the active current. 1 pF on VREF1, 0.84 pF
on NG and Cf take what is left (doc/mode_edge_excursion.rst). VREF1 departs from its level by at most 7.75 mV (ff_hot,
1.95 V, back to sleep) and VREF2 by at most 1.73 mV (ff_hot, 1.5 V, back to sleep), 5.6 and 1.5 mV at tt (function
bench, extracted, runs/corners.md), and both are back within 1 % at most 34 us after either edge (ff_hot, 1.5 V, the
same run). The plot
shows tt and the other corners, each at its own supply (ss_cold 1.5 V, ff_hot 1.95 V).

On the nominal circuit the outputs differ between the ranges by at most 0.211 mV (row range_step_nominal,
extracted, runs/corners.md). Mismatch gives each part its own difference, because the sleep range runs on one unit
of each device and the active range on ten, so a part's outputs do not stay within that figure. Over 300 samples
at tt the active range's output less the sleep range's has a sigma of 2.62 mV for VREF1 and 2.76 mV for VREF2,
and 9.3 mV at most (``make montecarlo``, extracted, runs/montecarlo_samples.csv), about as wide as the sleep
range's own spread.

.. image:: datasheet_mismatch.png

Supply rejection and noise
--------------------------

.. image:: datasheet_psrr.png

.. image:: datasheet_noise.png

The noise bench runs .noise in the active range. The res_xhigh_po body makes no noise in ngspice, so the judged run
adds each segment's thermal noise through a noiseless copy (wardref/noise.py), and the figure without it is printed
beside it. R1 gives about 8 nV/rtHz of the 193 nV/rtHz at tt (noise bench, extracted, the table above); the largest
is 199 nV/rtHz at ff_hot and 1.5 V. The spot noise is flicker noise of the subthreshold devices for the most part,
which the active range's tenfold area lowers.

The model's spot noise follows from the fitted transconductances and from the drain-current noise of one unit of
each kind, which the model bench measures at the model's own currents. The model gives 198 nV/rtHz at tt against 193
from .noise on the extracted layout (model bench, runs/corners.md), and R1's share as 5.1 nV/rtHz against 7.6,
because that share depends on the small difference of D's and F's slopes.

The model
---------

wardref/model.py solves each output from device curves fitted at the corner:

    VGS,D(ID, T) = VGS,F(IF, T, VSB = VREF) + VREF

with VGS = Vth + n VT [ln(J/J0) + sqrt(J/Jspec)] at density J = I/(W/L) and J0 = 10 nA per square, the
weak-inversion log with the first term of moderate inversion, Jspec being the specific current density. Vth is
quadratic and n linear in temperature, Jspec follows (T/300 K)^m, and F's threshold and slope also depend on its
source voltage. The core current solves I R1 (1 + beta12) = VGS,D(I/K11) - VGS,D(I/K12), D's curve at the densities
of M11 and M12 with K12/K11 = 7, ID is a 1:1 copy of it, and IF is the sink's share r(T, VREF, I) of it. The model holds the design's sizes itself (D 2/4, F 3.25/2, M11 and each sink 2/4, M12 14/4,
R1 ten res_xhigh_po_0p35 segments of 62.3 um), so a size that the drawn circuit changes is not followed by the
model.

The model bench (wardref/model_bench.py) writes its block decks as kit device lines that include only the corner's
header: D alone over current and temperature, F over current, temperature and source voltage, M11 with one sink
unit held at VREF, and the core with a 1:1 mirror, each from 0 to 70 C. The configured netlist serves only the
whole-circuit temperature sweep that the model is compared with. The curves are fitted from 4 to 60 nA a unit,
and they leave up to 0.10 mV (D) and 0.09 mV (F)
of residual (fit_diode_mv and fit_follower_mv in runs/corners.md). At tt the fitted parameters are (model bench,
runs/corners.md):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter (27 C)
     - Value
     - Unit
   * - D's VGS at J0
     - 415.7
     - mV
   * - its temperature coefficient
     - -1134
     - uV/C
   * - D's slope factor nD
     - 1.513
     -
   * - D's specific current density Jspec
     - 1652
     - nA per square
   * - F's VGS at J0 and VSB = 0
     - 308.3
     - mV
   * - F's body effect dVth/dVSB at 125 mV
     - 0.200
     -
   * - F's slope factor nF at 125 mV
     - 1.213
     -
   * - F's specific current density Jspec
     - 190
     - nA per square
   * - sink current over M11's at 125 mV and 15 nA
     - 0.942
     -
   * - M12's body effect beta12
     - 0.135
     -
   * - R1, sleep range
     - 4.593
     - Mohm
   * - R1's tc1 at the corner's sheet resistance
     - -2470
     - ppm/C

The model follows both outputs within 0.188 mV over 0 to 70 C at every corner and supply in both ranges, and within
0.188 mV with R1's coefficient applied in both the model and the transistors. Its box drift follows the transistors'
within 5.0 ppm/C (row model_shape, ss_cold_low_rc at 1.5 V in the active range; the table and
runs/corners.md). The first-order form (VGS,D - VGS,F at VSB = 0) / (1 + beta), with beta the tangent at 0.12 V,
would overstate VREF by about 0.7 mV (constant_beta_shift_mv in runs/model_fault.txt), which is why the model solves
F's threshold at VSB = VREF.

.. image:: datasheet_model.png

The planted follower slip (tests/faults/follower_widened.patch) widens every F unit from 3.25 to 3.5 um in the
schematic and the layout. It raises both outputs by 2.6 to 2.9 mV, and the model, which keeps 3.25 um, then misses
them at every corner (runs/model_fault.txt), so the model row fails on it. A model that holds D's slope factor at
its 27 C value (tests/faults/diode_slope_constant.patch) misses the drift by 21 to 35 ppm/C, which the model_shape
row catches (the planted faults at the end of runs/corners.md).

What was not run
----------------

Mismatch ran at tt only, as the specification asks: 300 samples on the extracted layout (``make montecarlo``), and
the sign-off rows' 30 samples on both the extracted layout (``make record``) and the schematic (``make
record-schematic``). Noise ran in the active range only. The model's noise leaves out the cascodes, the range
switches and the start-up devices. The drift with R1's coefficient rests on the kit's model card, because ngspice
drops that coefficient. The charge at each MODE edge (``make charge``) ran on the schematic with its estimated wire loads only, and
the excursion figures' check with a tenfold finer time step at tt and 1.8 V only. The off budget
(``make off-budget``) ran on the schematic at ff_hot and 1.95 V only. The enable bench's waveforms use Gear's method
(doc/enable_floating_node.rst), and the other benches keep ngspice's trapezoidal rule, which was compared with
Gear's method on the startup bench at tt only.
