wardref kickback: the wake-up comparator's clock kicking VREF1, seen on VREF2, active range

.include ../spice/wardref.spice
.include harness.sp

vsup vdd_src 0 pwl(0 0 10u {vdd})
rsup vdd_src vdd 100

* active range from power-up (the inverter turns MODE over)
vmode mode_src 0 0
* EN high through its inverter
ven en_src 0 0

* the comparator's latch: a full-swing 100 kHz clock from a kit inverter through its 15 fF of input coupling,
* started once both outputs have settled
vclock clock_src 0 pulse(0 {vdd} 1m 1n 1n 5u 10u)
xclock clock_src 0 0 vdd_logic vdd_logic clock sky130_fd_sc_hd__inv_1
ckick clock vref1 15f

.options reltol=1e-5
.control
tran 20n 1.6m 1.4m 20n uic
write kickback.raw v(vref1) v(vref2)
.endc
.end
