Excursion of the outputs after a MODE edge
==========================================

Every subthreshold device is one unit plus nine extensions whose gates stay on their bias lines, and a range change
connects or disconnects the extensions with a switch. Each switched terminal sits at one voltage in the sleep range
and another in the active range, so each edge moves charge. The circuit places every switch so that at the return
to sleep, which the bias lines would restore only at the sleep current, the floating terminals are refilled from a
rail and not from a live node, and so that what the edge to the active range moves is restored at the active current
or cancels on its node.

Switch placement
----------------

.. list-table::
   :header-rows: 1
   :widths: 20 18 62

   * - Extensions
     - Switch
     - What moves at each edge
   * - MPA, MPB, MB (core), MPD (each generator)
     - at the drain (SPA, SPB, SPD pfet 3/0.25, SB nfet 1/0.15)
     - Back to sleep the drains rise to VDD through their own channels. To the active range they give their
       charge to PA, PB, PC and DA.
   * - M11, MBN (core), MD and the sink MS (each generator)
     - at the drain (nfet 1/0.15)
     - Back to sleep the drains fall to VSS through their own channels. To the active range they take their
       charge from NG, PC, DN and VREF.
   * - MF, the follower (each generator)
     - at the source (SF, nfet 2/0.15, drains on VDD)
     - Back to sleep the sources float up to cut-off (about 0.4 V) on current from VDD, and VREF is left alone.
       To the active range they give VREF about as much as the closing sink drains take from it.
   * - M12 (core)
     - at the source (S12, nfet 1/0.15, drains on PG)
     - Back to sleep the sources float up to cut-off on current from PG, and CX (20 fF from ACTB, which rises at
       that edge) gives PG part of that charge at once. To the active range they give their charge to RS, which
       recovers in tens of nanoseconds at the active current.

SF and SS of each generator share ACT and change within a gate delay of each other, so the follower and sink
extensions never run against each other. What is left is divided by three capacitors: 1 pF on VREF1 (Cr, 22 um
square), 0.84 pF on NG (CNG, 20 um square) and two more Cf units, 14.5 pF on VREF2 in all. The kickback row judges
VREF2's share of the comparator's kick over VREF1's own swing, and Cr shrinks the swing while the share reaching
VREF2 through the sinks' overlap onto NG stays, so CNG and the two Cf units pay for Cr there: with Cr alone the
kickback figure was -65.9 dB at ff_hot, 1.5 V on the schematic (a run made while designing, not recorded), and
it is -69.0 dB extracted with all three (runs/corners.md).
SF is 2 um wide because its drop at the active current lowers the follower extensions' share and moves VREF by a
fraction of a millivolt with temperature, which the model does not carry; at 4 um VREF1's excursion rose to 16 mV
on the schematic (ff_hot, 1.5 V, with 0.55 pF on VREF1, a run made while designing, not recorded).

Placements that were simulated and left, on the schematic with its estimated wire loads (function bench's edges,
runs made while designing and not kept as make targets):

- The follower switched at its drain (the earlier circuit): the drain, about 60 fC from VDD to VREF, empties into
  VREF after the return to sleep while only the unit sink takes it away.
- M12 switched at its drain (the earlier circuit): the drain dumps into RS at the return to sleep and moves PG and
  NG for about 100 us at the sleep current. The planted fault tests/faults/m12_drain_switch.patch restores it and
  fails mode_excursion_vref2 at every corner.
- M12 switched at both ends: the return to sleep is clean, but the floating pair leaks down to RS within
  milliseconds of sleep, and the next edge to the active range pulls PG down by 147 mV at tt (VREF2 3.3 mV).
- Every branch switched at both of its sources (mirror and sink alike): the two halves do not balance, and DN swings
  70 to 80 mV at each edge (VREF1 28 mV, VREF2 6 mV at ff_hot).
- M12 switched at both ends with capacitors on PG and NG: about 9 pF on each was needed to hold VREF2 under 2 mV,
  far over the area goal.

Charge at each edge
-------------------

``make charge`` (benches/charge.sp, wardref/charge.py, sweeps/charge.toml) runs both edges on the schematic with
its estimated wire loads at tt, ss_cold and ff_hot from each range's operating point, and integrates each switch's
current over 50 us from the edge, less its settled current. Each terminal's figure therefore holds its node's charge
together with the extensions' current deficit while the lines settle (up to about 200 fC on a bias line), and the
sum on each live node is what that node must absorb. Sums from runs/charge_schematic.txt (fC, into the node):

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Node, edge to active / back to sleep
     - tt
     - ss_cold
     - ff_hot
   * - VREF1
     - -1.88 / -1.51
     - -1.35 / -0.86
     - -2.21 / -1.88
   * - VREF2
     - -2.94 / -1.82
     - -2.54 / -1.02
     - -3.46 / -2.32
   * - DN (each generator)
     - 10.4 / 0.5
     - 9.0 / 0.4
     - 12.1 / 0.5
   * - PG
     - -151 / -64
     - -140 / -56
     - -167 / -82
   * - NG
     - 69.5 / 0.8
     - 64.7 / 0.5
     - 75.0 / 0.9
   * - PC
     - 28.8 / 2.9
     - 26.1 / 1.3
     - 32.2 / 3.6
   * - RS
     - 11.8 / -1.7
     - 11.5 / -1.3
     - 13.1 / -2.0

The schematic run carries only the estimated wire loads of the top-level nets. The drawn wire on each switched net,
read from the extracted netlist of ``make record``'s function run at tt with ``python3 -m wardref.charge wires``,
adds C dV at each edge (tt, dV from the table of runs/charge_schematic.txt):

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Net
     - Extracted wire (fF)
     - C dV (fC)
     - Live node
   * - PAX, PBX
     - 51.4, 60.5
     - 7.8, 9.3
     - PG, NG through the cascodes
   * - PCX, PCNX
     - 38.0, 5.1
     - 38.5, 4.0
     - PC, in opposite signs
   * - N11X
     - 45.5
     - 21.1
     - NG
   * - N12S
     - 67.6
     - 20.2
     - RS up, PG back to sleep
   * - DAX, DX (each generator)
     - 62.8, 22.6
     - 9.6, 10.5
     - DN, in opposite signs
   * - FS, SX (each generator)
     - 16.7, 43.9
     - 4.6, 5.6
     - VREF, in opposite signs

Against the plan's table (15 fC on 1 pF for VREF1's row, 29 fC on 14.5 pF for VREF2's) the outputs receive a few
femtocoulombs. PG takes the largest share back to sleep, from the M12 sources' slow refill, of which CX returns
about 35 fC at the edge itself. The figures leave out each switch's own gate feedthrough and channel charge, of
order 1 fC for these switches, which show as the immediate step of a few millivolts on VREF1 at each edge.

Figures
-------

The function bench prints the largest departure of each output from its level before each MODE edge, and
excursion_vref1_mv and excursion_vref2_mv, the worse of the two edges, are judged by rows mode_excursion_vref1
(at most 15 mV) and mode_excursion_vref2 (at most 2 mV) at every corner and supply. On the extracted layout the
worst are 7.75 mV on VREF1 (ff_hot, 1.95 V, back to sleep) and 1.73 mV on VREF2 (ff_hot, 1.5 V, back to sleep)
(runs/corners.md, ``make record``), against 33 to 66 mV and 2 to 6.3 mV before the switches were moved. The stretch
rows at 5 and 1 mV are not met. The schematic's figures are in runs/schematic.md.

A floating node's sleep level decides the next edge's charge. The follower and M12 sources settle at cut-off and
stay there, so the figures do not depend on how long the sleep lasts: a 20 ms sleep gave the same figures as the
bench's 4 ms at tt and ff_hot on the schematic (runs made while designing, not recorded).

The bench's largest time step is 2 us. With it ten times finer, on the circuit before the power-down (the function deck of signoff/wardref.toml's run at tt, 1.8 V on
the extracted layout, rerun by hand with ``tran 0.2u 12m 0 0.2u``, not kept) the figures moved from 5.36 to 5.36 mV
(VREF1, edge to active), 1.47 to 1.40 mV (VREF2), 5.76 to 5.76 mV and 1.03 to 1.03 mV (back to sleep), within 5 %.
