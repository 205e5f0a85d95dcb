wardref function: power-up in sleep, MODE up, MODE down

.include ../spice/wardref.spice
.include harness.sp

* supply through 100 ohm, 10 us ramp
vsup vdd_src 0 pwl(0 0 10u {vdd})
rsup vdd_src vdd 100

* MODE input: sleep, active from 4 ms, sleep from 8 ms (the inverter turns it over)
vmode mode_src 0 pwl(0 {vdd} 4m {vdd} 4.000001m 0 8m 0 8.000001m {vdd})
* EN high through its inverter
ven en_src 0 0

* edge times for the settling measure
vedge_up edge_up 0 4m
vedge_down edge_down 0 8m

.control
tran 2u 12m uic
meas tran vref1_sleep find v(vref1) at=3.99m
meas tran vref2_sleep find v(vref2) at=3.99m
meas tran vref1_active find v(vref1) at=7.99m
meas tran vref2_active find v(vref2) at=7.99m
meas tran vref1_back find v(vref1) at=11.99m
meas tran vref2_back find v(vref2) at=11.99m
echo "vref = $&vref1_sleep"
echo "vref = $&vref2_sleep"
echo "vref = $&vref1_active"
echo "vref = $&vref2_active"
echo "vref = $&vref1_back"
echo "vref = $&vref2_back"
write function.raw v(vref1) v(vref2) v(edge_up) v(edge_down)
.endc
.end
