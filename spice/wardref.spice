* wardref top level

.subckt wardref VDD VSS MODE VREF1 VREF2

* blocks
xstartup VDD VSS PG PC NG wardref_startup
xcore VDD VSS PG PC NG RS RT ACT ACTB wardref_core
xvg1 VDD VSS PG PC NG ACT ACTB VREF1 wardref_vgen
xvg2 VDD VSS PG PC NG ACT ACTB VREF2 wardref_vgen
xrange VDD VSS MODE ACT ACTB RS RT wardref_range

* ADC reference filter, six 30 um squares (the generator's largest) for about 10.9 pF
xcf1 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf6 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* comparator reference hold, 16 um square for about 0.55 pF: the charge left at a MODE edge (a few femtocoulombs,
* doc/mode_edge_excursion.rst) moves VREF1 by millivolts instead of tens; a larger one would divide the comparator's
* kick on VREF1 further than its share reaching VREF2 through NG, and the kickback row judges their ratio
xcr1 VREF1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends
