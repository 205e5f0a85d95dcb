False operating point in the drift sweep
========================================

The first crossings run (``make crossings``) gave 11,204 ppm/C on the extracted layout at ss with low R and C,
at 1.5 V, in the sleep range, where the schematic gave 95 ppm/C. From 10 C up, the ``dc temp`` sweep of the drift
bench sat at VREF1 of 0.27 to 0.30 V with RS at -0.79 V, and returned to the live state only at 45 C.

Cause. The kit's res_xhigh_po body is behavioural, and its voltage and substrate terms admit a false solution with
R1's voltage negative. A DC sweep starts each point from the last one, so once it steps onto that solution it stays
there. The initial operating point was live, and the bench checked only that one.

Fix. The drift bench solves each temperature as its own operating point from the live guess of benches/live.sp,
and gives no figure unless every temperature is live (both outputs between 0.1 and 0.2 V, R1's voltage between
20 and 200 mV). Separate operating points alone were not enough. The first ``make sweep-temp`` after the change
still met the false solution at tt, 1.5 V and 20 C, directly from the guess, with RS at -0.79 V and RT at 11.3 V.
The guess therefore also sets RS (0.07 V) and RT (a tenth of RS in sleep, RS itself in the active range), and
with them every temperature of every corner and supply was live. The crossing is a corner of
signoff/wardref.toml (ss_cold_low_rc), so every row holds there in CI. It gives 94 ppm/C on the extracted layout
(runs/corners.md).
