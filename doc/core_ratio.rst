Core ratio K12/K11
==================

The wardref architecture (Principle) sizes K12/K11 at about 12 for 15 nA a branch, from I*R1 = 1.1*VT*ln(K12/K11).
With M12 at 24/4 against M11 at 2/4 the schematic drew 131.8 nA in sleep at tt, about 18.8 nA a branch
(runs/design_failures.txt, core_ratio_12).

Cause. The factor of 1.1 was a hand estimate. On the transistors at tt, I*R1 is 70 mV at 15 nA with K12/K11 = 7
(op_vr1 of the drift runs at tt in runs/design_failures.txt), which is 1.39*VT*ln(K12/K11), so a given ratio sets
more current than estimated.

Fix. M12 is 14/4, K12/K11 = 7. The sleep current is 105 nA at tt on the extracted layout (runs/corners.md), 15 nA a branch.
