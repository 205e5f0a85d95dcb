wardref loop: gain of the core's positive-feedback loop over frequency

* The top level's wiring is repeated here, because a current can't be injected into a net inside xdut. Each run
* injects at one of PG and NG. With the injection at PG, v(ng)/v(pg) is the forward half of the loop with NG
* loaded as in the circuit, and with it at NG, v(pg)/v(ng) is the return half, so their product is the loop gain.

.param active=0

xstartup vdd 0 pg pc ng wardref_startup
xcore vdd 0 pg pc ng rs rt act actb wardref_core
xvg1 vdd 0 pg pc ng act actb vref1 wardref_vgen
xvg2 vdd 0 pg pc ng act actb vref2 wardref_vgen
xrange vdd 0 mode act actb rs rt wardref_range
xcf1 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf2 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf3 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf4 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf5 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
cwire_pg pg 0 30f
cwire_pc pc 0 30f
cwire_ng ng 0 30f
cwire_act act 0 15f
cwire_actb actb 0 15f
cwire_rs rs 0 10f
cwire_vref1 vref1 0 20f
cwire_vref2 vref2 0 20f

* loads and MODE driver as in the harness
vlogic vdd_logic 0 {vdd}
rmode mode_src mode_in 1k
xmode mode_in 0 0 vdd_logic vdd_logic mode sky130_fd_sc_hd__inv_1
xcomparator 0 vref1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc vref2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 100
vmode mode_src 0 {vdd*(1-active)}

* injections
iinj_pg 0 pg dc 0 ac 1
iinj_ng 0 ng dc 0 ac 0

.nodeset v(pg)={vdd-0.92} v(pc)={vdd-1.01} v(ng)=0.46 v(xvg1.dn)=0.46 v(xvg2.dn)=0.46

.control
op
let op_vref1 = v(vref1)
let op_vref2 = v(vref2)
let op_vr1 = v(rs)
let op_idd_na = -i(vsup)*1e9
echo "op_vref1 = $&op_vref1"
echo "op_vref2 = $&op_vref2"
echo "op_vr1 = $&op_vr1"
echo "op_idd_na = $&op_idd_na"
if op_vref1 > 0.1 and op_vref1 < 0.2 and op_vref2 > 0.1 and op_vref2 < 0.2 and op_vr1 > 0.02 and op_vr1 < 0.2
  ac dec 20 0.1 10meg
  let forward = v(ng)/v(pg)
  alter iinj_pg acmag=0
  alter iinj_ng acmag=1
  ac dec 20 0.1 10meg
  let back = v(pg)/v(ng)
  let loop_db = db({ac1.forward}*back)
  let peak = vecmax(loop_db)
  let dc_db = loop_db[0]
  echo "gain_dc_db = $&dc_db"
  echo "gain_peak_db = $&peak"
else
  echo "dead operating point, no figure"
end
.endc
.end
