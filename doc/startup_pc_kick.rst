Start-up with a kick on PG alone
================================

With the start-up's PC kick (MK2) removed, the core did not start. At 4 ms VREF1 was 0.062 to 0.094 V and VREF2
0.002 to 0.029 V at the three corners, and the startup row got no figure (runs/design_failures.txt, no_pc_kick).

Cause. PC is sunk only through the bias branch on NG, which is still at 0 V after the ramp. The cascode gates
couple PC to the n-well, so PC follows VDD and the cascodes stay off. The kick on PG turns on the mirror, but no
current passes the cascodes into M11, NG stays low and K is never released.

Fix. wardref_startup has a PC port and MK2 (1/1, gate K), which pulls PC low until NG releases K. Start-up takes
0.075 ms at ss_cold on the extracted layout (runs/corners.md).
