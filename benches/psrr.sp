wardref psrr: supply rejection at the live operating point

.param active=0
.include ../spice/wardref.spice
.include harness.sp
.include live.sp

vsup vdd_src 0 dc {vdd} ac 1
rsup vdd_src vdd 100
vmode mode_src 0 {vdd*(1-active)}
* EN high through its inverter
ven en_src 0 0

.control
op
let op_vref1 = v(vref1)
let op_vref2 = v(vref2)
let op_vr1 = v(xdut.rs)
let op_idd_na = -i(vsup)*1e9
echo "op_vref1 = $&op_vref1"
echo "op_vref2 = $&op_vref2"
echo "op_vr1 = $&op_vr1"
echo "op_idd_na = $&op_idd_na"
if op_vref1 > 0.1 and op_vref1 < 0.2 and op_vref2 > 0.1 and op_vref2 < 0.2 and op_vr1 > 0.02 and op_vr1 < 0.2
  ac dec 10 1 100k
  write psrr.raw v(vdd_src) v(vref1) v(vref2)
else
  echo "dead operating point, no figure"
end
.endc
.end
