v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MODE buffer, ACT high in the active range} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=MODE}
C {opin.sym} -300 -110 0 0 {name=p4 lab=ACT}
C {opin.sym} -300 -80 0 0 {name=p5 lab=ACTB}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=RS}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=RT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=MODE}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=ACTB}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=ACTB}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=MODE}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
T {minimum inverters, idle current is leakage only} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=ACTB}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=ACT}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=ACT}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=ACTB}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=VSS}
T {R1 shunt: leaves one tenth of R1 in the active range} 400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=RS}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=ACT}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=RT}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
T {2/0.15: a few kohm on, against 460 kohm} 440 20 0 0 0.2 0.2 {}
