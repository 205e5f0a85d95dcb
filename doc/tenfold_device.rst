One wide device in place of nine units
======================================

A range extension drawn as one device nine or ten times the unit's width does not carry that multiple of the unit's
current. At the same bias, nfet_01v8 20/4 carries 12.0 times the current of 2/4, and nfet_01v8_lvt 32.5/2 carries
12.2 times that of 3.25/2 (runs/design_failures.txt, tenfold_device).

Cause. The kit's models are binned by width and carry narrow-width terms, so threshold and slope change with W.
The densities, and VREF, would then differ between the ranges.

Fix. Every extension is nine separate instances of the unit (xschem instance vectors such as MF_EXT[8:0]), which
also gives each unit its own mismatch draw.
