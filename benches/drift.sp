wardref drift: both outputs from 0 to 70 C, each temperature its own live operating point

* one op a temperature from the live guess, because a dc sweep of temp can step onto the behavioural R1's false
* solution (R1 at -0.8 V) and carry on from there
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
let temps = vector(15)*5
let out1 = vector(15)*0
let out2 = vector(15)*0
let across = vector(15)*0
let supply = vector(15)*0
let index = 0
while index < length(temps)
  let t = temps[index]
  option temp=$&t
  op
  let out1[index] = v(vref1)
  let out2[index] = v(vref2)
  let across[index] = v(xdut.rs)
  let supply[index] = -i(vsup)*1e9
  destroy all
  let index = index + 1
end
let low1 = vecmin(out1)
let high1 = vecmax(out1)
let low2 = vecmin(out2)
let high2 = vecmax(out2)
let low_r1 = vecmin(across)
let high_r1 = vecmax(across)
echo "op_vref1 = $&low1"
echo "op_vref1 = $&high1"
echo "op_vref2 = $&low2"
echo "op_vref2 = $&high2"
echo "op_vr1 = $&low_r1"
echo "op_vr1 = $&high_r1"
if low1 > 0.1 and high1 < 0.2 and low2 > 0.1 and high2 < 0.2 and low_r1 > 0.02 and high_r1 < 0.2
  setplot new
  let temperature = const.temps
  let vref1 = const.out1
  let vref2 = const.out2
  let vr1 = const.across
  let idd_na = const.supply
  setscale temperature
  write drift.raw temperature vref1 vref2 vr1 idd_na
else
  echo "dead operating point at some temperature, no figure"
end
.endc
.end
