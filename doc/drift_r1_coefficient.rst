Drift hidden by R1's missing coefficient
========================================

The first generator had F at 3.5/2 (JD/JF = 3.5), which ngspice shows nearly flat: 20 ppm/C at tt, 10 at ss_cold
and 46 at ff_hot. With the model card's tc1 and tc2 put back on every R1 segment, the same circuit drifts 145, 135
and 157 ppm/C (runs/design_failures.txt, follower_for_flat_ngspice). That meets 250 ppm/C, but only by the margin
that a design sized for zero simulated slope happens to leave, and it misses the 120 ppm/C stretch row.

Cause. ngspice drops res_xhigh_po's temperature coefficient, so the simulated core current rises less with
temperature than silicon's. Through the unequal slope factors of D and F, the extra current rise adds a positive
slope to VREF.

Fix. The drift bench (wardref/drift.py) runs both ways and prints the larger drift as the judged figure. F is
3.25/2 (JD/JF = 3.25), which splits the drift between the two runs. The worst corner is now 94 ppm/C
(ss_cold_low_rc, extracted layout, runs/corners.md).
