* wardref test harness: the IP, its loads and the EN and MODE drivers

xdut vdd 0 en mode vref1 vref2 wardref

* MODE from a kit inverter on its own supply, so vsup carries only the IP's current
vlogic vdd_logic 0 {vdd}
rmode mode_src mode_in 1k
xmode mode_in 0 0 vdd_logic vdd_logic mode sky130_fd_sc_hd__inv_1

* EN from a kit inverter of the same kind; a bench ties en_src low for EN high, the enable bench drives it
ren en_src en_in 1k
xen en_in 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1

* comparator input device on VREF1
xcomparator 0 vref1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ADC reference input on VREF2, the sampled share of its capacitor array
xadc vref2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
