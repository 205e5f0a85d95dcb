* operating-point guess on the live state; C0 is open at DC, so the zero-current state is a solution too, and
* the behavioural R1 has a false one with RS near -0.8 V and RT near 11 V (RT is a tenth of RS in sleep, and
* shunted to RS in the active range)
.nodeset v(xdut.pg)={vdd-0.92} v(xdut.pc)={vdd-1.01} v(xdut.ng)=0.46 v(xdut.rs)=0.07
.nodeset v(xdut.rt)={0.007+0.063*active}
.nodeset v(xdut.xvg1.dn)=0.46 v(xdut.xvg2.dn)=0.46
