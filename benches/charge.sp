wardref charge: the charge that each range switch moves at a MODE edge, from the settled sleep state

.param active=0
.include ../spice/wardref.spice
.include harness.sp
.include live.sp

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 100

* MODE input: sleep, active from 20 us, sleep from 120 us (the inverter turns it over); the op takes the dc value
vmode mode_src 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.001u 0 120u 0 120.001u {vdd})
* EN high through its inverter
ven en_src 0 0

vedge_up edge_up 0 20u
vedge_down edge_down 0 120u

* a copy of one M12 extension on copies of its terminal voltages, loading nothing, because save can't reach the
* extensions themselves: their names carry brackets
ecopy_d copy_d 0 xdut.pg 0 1
ecopy_g copy_g 0 xdut.ng 0 1
ecopy_s copy_s 0 xdut.xcore.n12s 0 1
xcopy copy_d copy_g copy_s 0 sky130_fd_pr__nfet_01v8 L=4 W=14 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* gear, because trapezoidal integration leaves the closed switches' currents ringing step to step; the tighter
* reltol brings the operating points within a microvolt of the transient's levels
.options method=gear reltol=1e-4

.control
save v(edge_up) v(edge_down) v(vref1) v(vref2) v(xdut.act) v(xdut.actb)
save v(xdut.pg) v(xdut.pc) v(xdut.ng) v(xdut.rs) v(xdut.rt)
save v(xdut.xcore.pa) v(xdut.xcore.pb) v(xdut.xcore.pax) v(xdut.xcore.pbx) v(xdut.xcore.pcx) v(xdut.xcore.pcnx)
save v(xdut.xcore.n11x) v(xdut.xcore.n12s)
save v(xdut.xvg1.dn) v(xdut.xvg1.da) v(xdut.xvg1.dax) v(xdut.xvg1.dx) v(xdut.xvg1.fs) v(xdut.xvg1.sx)
save v(xdut.xvg2.dn) v(xdut.xvg2.da) v(xdut.xvg2.dax) v(xdut.xvg2.dx) v(xdut.xvg2.fs) v(xdut.xvg2.sx)
save @m.xdut.xcore.xspa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xspb.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xsb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsbn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xs11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xs12.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xrange.xmsh.msky130_fd_pr__nfet_01v8[id] @c.xdut.xcore.xcx.c1[i] @m.xcopy.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xvg1.xspd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xvg1.xsd.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xvg1.xsf.msky130_fd_pr__nfet_01v8[id] @m.xdut.xvg1.xss.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xvg2.xspd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xvg2.xsd.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xvg2.xsf.msky130_fd_pr__nfet_01v8[id] @m.xdut.xvg2.xss.msky130_fd_pr__nfet_01v8[id]

* each range's operating point, and the transient from the sleep one
op
write charge_sleep.raw
tran 1n 180u 0 5n
write charge.raw
alter vmode dc=0
op
write charge_active.raw
.endc
.end
