Noise paths of the model
========================

The first cut of the model's spot noise gave about half of the .noise figure at tt in the active range, in a run
of the model bench that was not recorded. R1's share already agreed within a factor of 1.5, so the shortfall lay
in the transistors' own noise.

Cause. That cut treated all of the core's noise as one common change of the core current, which moves both D's and
F's currents and reaches the output only through the small difference of their slopes. M11's noise and MPB's noise
also reach the sink directly, because the sink copies M11's gate, and there they act through 1/gmF like the sink's
own noise.

Fix. wardref/model.py now follows each device's noise current through its own path: the core's loop, D's
current (MPA, MPD) and the sink's current (MPB, M11). The model gives 199 nV/rtHz at tt against 193 from .noise
on the extracted layout (runs/corners.md), and tests/test_model.py checks that R1's share and the rest add in
power.
