Excursion of the outputs after a MODE edge
==========================================

The function bench prints the largest departure of each output from the level that it held before each MODE
edge (excursion_up_* after sleep to active, excursion_down_* after active to sleep). At tt and 1.8 V:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Netlist
     - VREF1 up
     - VREF1 down
     - VREF2 up
     - VREF2 down
   * - Schematic with its estimated wire loads (runs/schematic_run.txt)
     - 42.8 mV
     - 53.2 mV
     - 3.2 mV
     - 3.1 mV
   * - Extracted layout (runs/corners.md)
     - 38.0 mV
     - 58.1 mV
     - 3.4 mV
     - 5.4 mV

Both outputs are back within 1 % long before the mode_settle row's 250 us.

Cause in the circuit. It is neither the switches' channel charge nor the order of ACT and ACTB, which differ by
one inverter delay. It is the charge held on the switched drain nodes. In sleep the follower extensions' drain FX
sits at VREF, and the sink and diode extensions' drains SX and DX are pulled to VSS by their own devices. When ACT
rises, SS and SD connect SX and DX at 0 V to VREF and DN, and the charge is shared at once, so VREF1 dips. When
ACTB rises, SF opens with FX at VDD, and the follower extensions, still biased by DN, empty FX into VREF until FX
falls to VREF (about 5 us), while only the unit sink, 15 nA, takes the current away, so VREF1 rises. VREF1 carries
only the comparator's gate and its wiring, so it moves about as much more than VREF2 as its capacitance is smaller
than Cf.

Cause in the drawing. The first drawing ran the FX and N11X tracks beside VREF1 across the whole cell, and its
excursion after the edge to the active range was 76 mV at tt, 63 mV of it drawn coupling, with a peak of 0.2025 V
outside the output window. The second drawing puts VSS beside VREF1 and keeps every switched net off it, so the
coupling that is left is a few femtofarads (1.6 fF from VREF1 to FX1 and 3.2 fF to the D node, of 31 fF on VREF1 in
all, summed from the extracted netlist of the function bench at tt in ``make record``). What still differs from the
schematic is the wiring's own load. VREF1 carries 31 fF of wire against the schematic's 20 fF estimate, which lowers
the dip after the edge to the active range, and FX1 carries about 23 fF of drawn wire that the schematic leaves out,
which raises the excursion after the return to sleep.

As first drawn, the second drawing came within 4.7 mV (up) but 5.1 mV (down) of the schematic. The FX track of
each F row is now 0.16 um wide and the VDD track beside it 0.2 um, the pair's VDD column stands in line with its
VREF column (VREF leaves downward, VDD upward) instead of beside the FX column, and FX1's channel track lies
between FX2 and ACTB instead of beside VDD. That takes FX1's wire from 24.8 to 23.0 fF and its share to VDD from
7.2 to 5.3 fF, and the excursions are within 4.8 mV (up) and 4.9 mV (down) of the schematic's. The margin is
small, and the excursion does not move monotonically with any one coupling, so every variant tried is recorded in
runs/excursion_attempts.md, including the PMOS mirror's bottom dummy row, which alone moved the figure after the
return to sleep by 0.3 mV.

Fix. None in the circuit. The excursion is held to the settling time by the mode_settle row, so the wake-up
comparator must ignore VREF1 for that time after a range change. A capacitor on VREF1 would scale the excursion
down by its share of the node's capacitance (about a quarter with 0.6 pF of MIM), at the cost of start-up and
settling time.
