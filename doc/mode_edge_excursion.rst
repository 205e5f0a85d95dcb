Excursion of the outputs after a MODE edge
==========================================

Every subthreshold device is one unit plus nine extensions whose gates stay on their bias lines, and a range change
connects or disconnects the extensions with a switch. Each switched terminal sits at one voltage in the sleep range
and another in the active range, so each edge moves charge. The circuit places every switch so that the charge at
the return to sleep, which the bias lines would restore only at the sleep current, never comes from a live node,
and so that what the edge to the active range moves is restored at the active current or cancels on the node.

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
       that edge) gives PG about that charge. To the active range they give their charge to RS, which recovers in
       tens of nanoseconds at the active current.

SF and SS of each generator share ACT and change within a gate delay of each other, so the follower and sink
extensions never run against each other. VREF1 carries a 0.55 pF MIM capacitor (16 um square) that takes the
charge left over. A larger one would divide the comparator's kick on VREF1 further than the share of it that
reaches VREF2 through NG, and the kickback row judges their ratio: 1 pF gave -65.9 dB at ff_hot, 1.5 V on the
schematic against the row's -66 dB.

Two placements were ruled out. A follower switched at its drain (the earlier circuit) empties the drain, about
60 fC from VDD to VREF, into VREF after the return to sleep while only the unit sink takes it away, and an M12
extension switched at its drain dumps that drain into RS, which moves PG and NG for about 100 us at the sleep
current. Switching M12 at both ends keeps the return to sleep clean, but the floating pair leaks down to RS within
milliseconds of sleep, and the next edge to the active range then pulls PG down by 147 mV at tt (VREF2 3.3 mV).
The planted fault tests/faults/m12_drain_switch.patch restores the drain switch and must fail
mode_excursion_vref2.

Charge at each edge
-------------------

``make charge`` (benches/charge.sp, wardref/charge.py, sweeps/charge.toml) runs the function bench's edges on the
schematic with its estimated wire loads at tt, ss_cold and ff_hot, and integrates each switch's current over each
edge less the extensions' own current, so each figure is the charge that the kit's devices and the wire loads need
between the two ranges. It prints the table per terminal and the sum per live node in runs/charge_schematic.txt
where that run has been made.

Figures
-------

The function bench prints the largest departure of each output from its level before each MODE edge, and
excursion_vref1_mv and excursion_vref2_mv, the worse of the two edges, are judged by rows mode_excursion_vref1
(at most 15 mV) and mode_excursion_vref2 (at most 2 mV) at every corner and supply. On the schematic with its
estimated wire loads (``make record-schematic``, runs/schematic.md) the worst are 8.9 mV on VREF1 at ff_hot,
1.5 V and 1.74 mV on VREF2 at ss_cold_low_rc, 1.5 V, with the follower switch at 1 um; the extracted figures are
in runs/corners.md (``make record``) and the README's table.

The bench's largest time step is 2 us. With it ten times finer the figures at tt, 1.8 V on the schematic moved
from 4.54 to 4.30 mV (VREF1, edge to active), 1.41 to 1.48 mV (VREF2), 2.91 to 2.92 mV and 0.54 to 0.52 mV (back
to sleep), all within 6 % (one unrecorded run of the deck with ``tran 0.2u 12m 0 0.2u``, VREF1 at 1 pF).

A floating node's sleep level decides the next edge's charge. The follower and M12 sources settle at cut-off
within microseconds and stay there, so the figures do not depend on how long the sleep lasts: a 20 ms sleep gave
the same figures as the bench's 4 ms at tt and ff_hot.
