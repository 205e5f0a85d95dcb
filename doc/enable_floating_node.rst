Floating extension nodes in the enable bench
============================================

The first enable bench ran with ngspice's default trapezoidal rule. At tt and 1.8 V on the schematic, 5 us after
EN rose the second time, both diode lines (DN) fell from 0.54 V to about 0 V and VREF1 fell to 1 mV before the
core brought it back, so startup_en read 0.107 ms. In the same runs the node DX of each generator (the drains of
the nine diode extensions, switched off in sleep) reached 29 to 40 V. Lowering gmin to 1e-15 S for the off current
gave the same picture. These runs were made while designing and were not recorded.

Cause. In sleep DX is held only by off devices and a few femtofarads. EN's rise moves DN by 0.9 V within
0.2 us, which couples into DX through the extensions' gate-drain overlap. The trapezoidal rule does not damp the
ringing that this starts on such a node in the bench's long time steps, and the nine overlap capacitances then
carry it back onto DN. A real node cannot leave the rails by more than a junction drop.

Fix. The enable bench's waveforms use Gear's method (option method=gear). In the same design-time runs DX then
stayed under 1.5 V and DN under 40 mV below VSS, as they did with a maximum step of 0.2 us or a 1e12 ohm shunt on
every node. The recorded startup_en at tt and 1.8 V is 0.081 ms on the extracted layout (runs/corners.md). The
startup bench gave 0.088 ms with Gear's method and 0.089 ms with the trapezoidal rule at tt in a design-time run,
so the other benches keep the default.
