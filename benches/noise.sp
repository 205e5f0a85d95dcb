wardref noise: output noise density of both outputs, active range

.param active=1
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
  noise v(vref1) vsup dec 10 100 10k
  setplot noise1
  write noise_vref1.raw onoise_spectrum
  noise v(vref2) vsup dec 10 100 10k
  setplot noise3
  write noise_vref2.raw onoise_spectrum
else
  echo "dead operating point, no figure"
end
.endc
.end
