Moderate inversion in the model's device curves
===============================================

When the follower and M12 extensions were moved to source switches, model_shape rose to 10.95 ppm/C at ss_cold,
1.5 V in the sleep range, over its 10 ppm/C, although the model's sizes had not changed. The transistors' VREF was
6 uV higher at 0 C and 24 uV higher at 70 C than before, because the follower extensions' sources no longer sit on
VREF, where their junctions had leaked to the substrate at high temperature.

Cause. The leakage had hidden part of the model's own shortfall. Its curves, VGS = Vth + n VT ln(J/J0), have no
moderate-inversion term, so the residual of the D and F fits was bowed against current (up to 1.0 and 1.4 mV at the
ends of the 4 to 60 nA window) and the fitted n was an average over the window. With R1's coefficient the core
current moves 7 % below and 12 % above the plain run over 0 to 70 C, and the model followed only about 92 % of the
output's change.

Fix. Each curve carries the first moderate-inversion term, VGS = Vth + n VT [ln(J/J0) + sqrt(J/Jspec)], with the
specific density Jspec fitted at each corner from the same block runs, and the core current is solved on D's curve
at the densities of M11 and M12 (wardref/model.py). The fit residuals fell to 0.10 mV, and model_shape is at most
5.0 ppm/C on the extracted layout (runs/corners.md). The planted slope-factor fault now misses the drift by 21 to
35 ppm/C instead of 80 to 110, because n no longer absorbs the curvature's temperature dependence, and model_shape
still catches it at every point.
