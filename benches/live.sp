* operating-point guess on the live state; C0 is open at DC, so the zero-current state is a solution too
.nodeset v(xdut.pg)={vdd-0.92} v(xdut.pc)={vdd-1.01} v(xdut.ng)=0.46
.nodeset v(xdut.xvg1.dn)=0.46 v(xdut.xvg2.dn)=0.46
