wardref mismatch: settled outputs of one mismatch sample at the live operating point, in both ranges

* the sample's own range first, then MODE is turned to the other range and the same sample (its mismatch is kept
* across alter) is solved again, so the difference of each output between the ranges is known sample by sample
.param active=0
.include ../spice/wardref.spice
.include harness.sp
.include live.sp

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 100
vmode mode_src 0 {vdd*(1-active)}
* EN high through its inverter
ven en_src 0 0

.control
* vectors made before the first analysis live in the const plot, which the second op still sees
let own = vector(3)*0
let other = vector(3)*0
let was_active = 0
let live = 0
op
let own[0] = v(vref1)
let own[1] = v(vref2)
let own[2] = v(xdut.rs)
let op_vr1 = own[2]
let op_idd_na = -i(vsup)*1e9
echo "op_vr1 = $&op_vr1"
echo "op_idd_na = $&op_idd_na"
let op_vref1 = own[0]
let op_vref2 = own[1]
if op_vref1 > 0.1 and op_vref1 < 0.2 and op_vref2 > 0.1 and op_vref2 < 0.2 and op_vr1 > 0.02 and op_vr1 < 0.2
  let live[0] = 1
  echo "vref1 = $&op_vref1"
  echo "vref2 = $&op_vref2"
else
  echo "op_vref1 = $&op_vref1"
  echo "op_vref2 = $&op_vref2"
  echo "dead operating point, no figure"
end

* the other range; the MODE inverter's input is low in the active range, and each difference is the active
* range's output less the sleep range's
if v(mode_src) < 0.5*v(vdd_src)
  let was_active[0] = 1
end
let other_mode = v(vdd_src) - v(mode_src)
alter vmode dc = $&other_mode
op
let other[0] = v(vref1)
let other[1] = v(vref2)
let other[2] = v(xdut.rs)
if live > 0.5 and other[0] > 0.1 and other[0] < 0.2 and other[1] > 0.1 and other[1] < 0.2 and other[2] > 0.02 and other[2] < 0.2
  let step1 = (other[0] - own[0])*(1 - 2*was_active)*1e3
  let step2 = (other[1] - own[1])*(1 - 2*was_active)*1e3
  echo "range_diff_vref1_mv = $&step1"
  echo "range_diff_vref2_mv = $&step2"
else
  let op_other_vref1 = other[0]
  let op_other_vref2 = other[1]
  echo "op_other_vref1 = $&op_other_vref1"
  echo "op_other_vref2 = $&op_other_vref2"
  echo "dead operating point in the other range, no range difference"
end
.endc
.end
