wardref idd: idle supply current of the IP in both ranges, from a transient

.include ../spice/wardref.spice
.include harness.sp

vsup vdd_src 0 pwl(0 0 10u {vdd})
rsup vdd_src vdd 100

* sleep, then active from 3 ms
vmode mode_src 0 pwl(0 {vdd} 3m {vdd} 3.000001m 0)
* EN high through its inverter
ven en_src 0 0

.control
tran 2u 6m uic
meas tran sleep_vref1 find v(vref1) at=2.99m
meas tran sleep_vref2 find v(vref2) at=2.99m
meas tran active_vref1 find v(vref1) at=5.99m
meas tran active_vref2 find v(vref2) at=5.99m
meas tran sleep_current avg i(vsup) from=2.5m to=2.99m
meas tran active_current avg i(vsup) from=5.5m to=5.99m
let sleep_na = -sleep_current*1e9
let active_na = -active_current*1e9
if sleep_vref1 > 0.1 and sleep_vref1 < 0.2 and sleep_vref2 > 0.1 and sleep_vref2 < 0.2
  echo "idd_sleep_na = $&sleep_na"
else
  echo "outputs dead in sleep, no current figure"
end
if active_vref1 > 0.1 and active_vref1 < 0.2 and active_vref2 > 0.1 and active_vref2 < 0.2
  echo "idd_active_na = $&active_na"
else
  echo "outputs dead in the active range, no current figure"
end
.endc
.end
