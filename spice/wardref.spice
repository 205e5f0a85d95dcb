* wardref top level

.subckt wardref VDD VSS MODE VREF1 VREF2

* blocks
xstartup VDD VSS PG PC NG wardref_startup
xcore VDD VSS PG PC NG RS RT ACT ACTB wardref_core
xvg1 VDD VSS PG PC NG ACT ACTB VREF1 wardref_vgen
xvg2 VDD VSS PG PC NG ACT ACTB VREF2 wardref_vgen
xrange VDD VSS MODE ACT ACTB RS RT wardref_range

* ADC reference filter, five 32 um squares for about 10 pF
xcf1 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf2 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf3 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf4 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf5 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire loads, estimated; they go when the block is drawn
cwire_pg PG VSS 30f
cwire_pc PC VSS 30f
cwire_ng NG VSS 30f
cwire_act ACT VSS 15f
cwire_actb ACTB VSS 15f
cwire_rs RS VSS 10f
cwire_vref1 VREF1 VSS 20f
cwire_vref2 VREF2 VSS 20f

.ends
