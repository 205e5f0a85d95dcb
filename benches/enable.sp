wardref enable: power-down and enable, in the sleep range and with MODE high

.include ../spice/wardref.spice
.include harness.sp

vsup vdd_src 0 pwl(0 0 10u {vdd})
rsup vdd_src vdd 100

* EN (its inverter turns en_src over): low through the supply ramp, high from 2 ms, low from 4 ms for 1 ms, high
* from 5 ms, low from 8 ms for 1 ms with MODE high, high from 9 ms, and a 2 us pulse low at 11 ms
ven en_src 0 pwl(0 {vdd} 2m {vdd} 2.000001m 0 4m 0 4.000001m {vdd} 5m {vdd} 5.000001m 0
+ 8m 0 8.000001m {vdd} 9m {vdd} 9.000001m 0 11m 0 11.000001m {vdd} 11.002m {vdd} 11.002001m 0)
* MODE: sleep until 7 ms, active from then on
vmode mode_src 0 pwl(0 {vdd} 7m {vdd} 7.000001m 0)

* the edges for the post: EN's first rise, its falls, its rises after each 1 ms low, the pulse's rise, and the end
* of each wait
vrise_first rise_first 0 2m
vfall_sleep fall_sleep 0 4m
vfall_active fall_active 0 8m
vrise_sleep rise_sleep 0 5m
vrise_active rise_active 0 9m
vrise_pulse rise_pulse 0 11.002m
vend_sleep end_sleep 0 7m
vend_active end_active 0 11m

.control
* the waves at ngspice's own gmin, by Gear's method: the trapezoidal rule lets the switched-off extension nodes
* (DX, a few femtofarads) ring to tens of volts at EN's rise and kick the diode lines (doc/enable_floating_node.rst)
option method=gear
tran 1u 13m uic
meas tran gmin_ramp avg i(vsup) from=1.5m to=1.99m
meas tran k_low min v(xdut.xstartup.k) from=2m to=13m
meas tran k_kick max v(xdut.xstartup.k) from=5m to=5.01m
meas tran peak_vref1 max v(vref1) from=5m to=5.1m
meas tran peak_vref2 max v(vref2) from=5m to=5.1m
write enable.raw v(vref1) v(vref2) v(en) v(rise_first) v(fall_sleep) v(fall_active) v(rise_sleep) v(rise_active) v(rise_pulse) v(end_sleep) v(end_active)

* the off current is picoamps, and gmin beside every junction adds picoamps of its own: the same run at 1e-15 S,
* and the ramp once more at 1e-16 S, give the figure only if the two agree
option gmin=1e-15
tran 1u 13m uic
meas tran off_ramp avg i(vsup) from=1.5m to=1.99m
meas tran off_sleep avg i(vsup) from=4.5m to=4.99m
meas tran off_active avg i(vsup) from=8.5m to=8.99m
let off_pa = -1e12*off_ramp
if -1e12*off_sleep > off_pa
  let off_pa = -1e12*off_sleep
end
if -1e12*off_active > off_pa
  let off_pa = -1e12*off_active
end
let ramp_pa = -1e12*off_ramp
set first_ramp_pa = "$&ramp_pa"
set first_off_pa = "$&off_pa"

option gmin=1e-16
tran 1u 2m uic
meas tran low_ramp avg i(vsup) from=1.5m to=1.99m
let low_pa = -1e12*low_ramp
let ramp_pa = $first_ramp_pa
let off_pa = $first_off_pa
echo "off current on the ramp with EN low: $&ramp_pa pA at gmin 1e-15, $&low_pa pA at gmin 1e-16"
if abs(low_pa - ramp_pa) < 0.05*abs(ramp_pa) + 0.5
  let off_na = off_pa*1e-3
  echo "idd_off_na = $&off_na"
else
  echo "off current still moves with gmin, no figure"
end
.endc
.end
