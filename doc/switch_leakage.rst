Leakage of the pfet drain switches
==================================

The first generator used minimum pfet drain switches (1/0.15) for the D copies (SPD) and the follower extensions
(SF). At ff_hot both outputs sat at 0.193 V in sleep and 0.132 V in the active range, a step of 61 mV. The
function row still passed, because 0.193 V is inside 0.1 to 0.2 V. The recorded case, with every pfet drain
switch of the core and the generators at 1/0.15, gives 0.192 V and a step of 60 mV on the schematic
(runs/design_failures.txt, minimum_pfet_switches).

Cause. At ff and 70 C an off 0.15 um pfet leaks nanoamps. In sleep that current reaches the extension drains, so
the D branch carries more than its unit's current and the off follower extensions conduct. JD rises and JF
falls, and VREF rises with the density ratio.

Fix. The pfet switches in wardref_vgen and wardref_core are 3/0.25. The project's row range_step (at most 1 mV)
holds the step, which is 0.008 to 0.014 mV at the four corners on the extracted layout (runs/corners.md), and the
planted fault tests/faults/minimum_pfet_switches.patch, drawn in the schematic and the layout, shows that the row
catches the minimum switches there (60 mV at ff_hot).
