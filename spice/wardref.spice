* wardref top level

.subckt wardref VDD VSS EN MODE VREF1 VREF2

* blocks
xstartup VDD VSS PG PC NG ON OFF wardref_startup
xcore VDD VSS PG PC NG RS RT ACT ACTB wardref_core
xvg1 VDD VSS PG PC NG ACT ACTB OFF VREF1 wardref_vgen
xvg2 VDD VSS PG PC NG ACT ACTB OFF VREF2 wardref_vgen
xrange VDD VSS EN MODE ON OFF ACT ACTB RS RT wardref_range

* ADC reference filter, eight 30 um squares (the generator's largest) for about 14.5 pF; the two beyond the first
* six divide the comparator's kick through NG and the core's share at a MODE edge
xcf1 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf6 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf7 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf8 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* comparator reference hold, 22 um square for about 1 pF: the charge left at a MODE edge (a few femtocoulombs,
* doc/mode_edge_excursion.rst) moves VREF1 by millivolts instead of tens
xcr1 VREF1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* NG hold, 20 um square for about 0.84 pF: the comparator's kick reaches NG through the sinks on VREF1, and VREF2
* moves with NG, so this and the last two Cf units keep VREF2's share under the kickback row with VREF1's capacitor
xcng NG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends
