wardref startup: 10 us supply ramp in the sleep range

.include ../spice/wardref.spice
.include harness.sp

vsup vdd_src 0 pwl(0 0 10u {vdd})
rsup vdd_src vdd 100
vmode mode_src 0 {vdd}
* EN high through its inverter
ven en_src 0 0

.control
tran 2u 4m uic
meas tran vref1_final find v(vref1) at=3.99m
meas tran vref2_final find v(vref2) at=3.99m
write startup.raw v(vref1) v(vref2)
.endc
.end
