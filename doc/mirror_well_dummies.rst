Dummy rows of the PMOS mirror
=============================

The second drawing first placed the mirror's dummies at the ends of each row and in one row above the array only.
The bottom matched row faced MB and the cascodes inside the same n-well, more than 10 um from the well's edge but
with no dummy row between, so its units saw other devices where the top row saw dummies. The matching check passed
it, because it looked only at the ends of each row.

Cause. The array started one gate gap above the cascode band, and the unit drain channel over the cascodes was
placed from the array's lowest row, so no room was left for a row below. The MCA drain strip also rose through
that space to the lowest gate strap, which carried PG to the mirror's gates.

Fix. A dummy row, the mirror image of the top one about the array's centre, stands under the bottom matched row
(layout/pmos.tcl). Its n-well tap joins the top bias tap through the bias rows' supply risers, the unit drain
channel keeps its place over the cascodes, and the mirror's PG riser runs down to a pin of its own on the cell's
edge, where the top cell's PG track joins it to the MCA drain. The well-dummies check of wardref/matching.py fails
a pfet group whose outer rows are not faced by dummies, and it fails on the earlier drawing ("no dummy row below").
The new row moved VREF1's excursion after the return to sleep by 0.3 mV on the second drawing.
