Leakage of the pfet drain switches
==================================

The first generator used minimum pfet drain switches (1/0.15) for the D copies (SPD) and the follower extensions
(SF). At ff_hot both outputs sat at 0.193 V in sleep and 0.132 V in the active range, a step of 61 mV. The
function row still passed, because 0.193 V is inside 0.1 to 0.2 V. That case, with every pfet drain
switch of the core and the generators at 1/0.15, gave 0.192 V and a step of 60 mV on the schematic when it was
first recorded. runs/design_failures.txt (minimum_pfet_switches) now reruns the remade patch of the present
circuit, described below.

Cause. At ff and 70 C an off 0.15 um pfet leaks nanoamps. In sleep that current reaches the extension drains, so
the D branch carries more than its unit's current and the off follower extensions conduct. JD rises and JF
falls, and VREF rises with the density ratio.

Fix. The pfet switches in wardref_vgen and wardref_core were made 3/0.25. Since then the follower extensions keep
their drains on VDD and are switched at their sources by an nfet (doc/mode_edge_excursion.rst), so no pfet switch
holds the full supply across it in sleep any more: SPA, SPB and SPD see only their mirror's drain-source voltage,
about 0.15 V. At 3/0.15 they now leak too little to matter. With the planted fault tests/faults/minimum_pfet_switches.patch the
worst range_step_nominal goes from 0.211 to 0.235 mV (extracted, ``make record``), inside the figure's own scatter
from one supply to the next, against at most 1 mV. It stays in signoff/wardref.toml as
a listed miss in signoff/pending, and the pfet switches keep their 0.25 um.
