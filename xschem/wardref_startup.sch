v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kick capacitor from ON: about 120 nA into K on a 10 us supply ramp with EN high, and a step of K to about
VDD when a sharp EN rises after 2 us low with the supply steady, the second trigger} 0 -330 0 0 0.3 0.3 {}
T {kick on PG and PC: both must fall, or the cascodes stay off} 0 -270 0 0 0.3 0.3 {}
T {release: NG empties K once the core runs} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=PG}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=PC}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=NG}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=ON}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=OFF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ON}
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
T {power-down: with EN low, K empty, PG at VDD and NG at VSS, so no branch conducts and nothing holds a kick} 0 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MKO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=K}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=OFF}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=VSS}
T {1/0.15: a few kohm, holds K near VSS while ON falls over about 100 ns} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPU L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l20 lab=ON}
C {lab_pin.sym} 220 330 0 1 {name=l21 lab=PG}
C {lab_pin.sym} 220 300 0 1 {name=l22 lab=VDD}
T {1/0.25: PG to VDD turns every PMOS branch off; off with EN high, it leaks 0.6 pA at ff, 70 C against 15 nA} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNG L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=NG}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=OFF}
C {lab_pin.sym} 420 330 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=VSS}
T {1/1: NG to VSS turns the sinks and M11 off; off with EN high, it leaks under 1 pA at ff, 70 C} 440 320 0 0 0.2 0.2 {}
