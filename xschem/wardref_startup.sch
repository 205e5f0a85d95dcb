v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kick capacitor: about 120 nA into K on a 10 us ramp} 0 -300 0 0 0.3 0.3 {}
T {kick on PG and PC: both must fall, or the cascodes stay off} 0 -270 0 0 0.3 0.3 {}
T {release: NG empties K once the core runs} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=PG}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=PC}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=NG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=K}
T {20 x 20 um, about 0.8 pF} 30 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MK1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=PG}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=K}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=VSS}
T {1/1, sinks microamps while K is high} 240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MK2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=PC}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=K}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VSS}
T {1/1, as the PG kick} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=K}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=NG}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VSS}
T {4/1, eight times the density of M11, so K empties in microseconds} 640 20 0 0 0.2 0.2 {}
