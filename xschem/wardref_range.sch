v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=MODE}
C {opin.sym} -300 -80 0 0 {name=p5 lab=ON}
C {opin.sym} -300 -50 0 0 {name=p6 lab=OFF}
C {opin.sym} -300 -20 0 0 {name=p7 lab=ACT}
C {opin.sym} -300 10 0 0 {name=p8 lab=ACTB}
C {iopin.sym} -300 40 0 0 {name=p9 lab=RS}
C {iopin.sym} -300 70 0 0 {name=p10 lab=RT}
T {always-on buffers: each leaves one device off, so every pfet is 1/0.25 (0.6 pA off at ff, 70 C, 1.95 V; 1/0.15
leaks 30 nA there) and every nfet has l of at least 0.5 (1.7 pA at 0.5/0.5)} 0 -400 0 0 0.3 0.3 {}
T {EN buffer: OFF high and ON low in power-down} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPE1 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=OFF}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {first stage, the only load on the EN pin} 40 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNE1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=OFF}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
T {pulls OFF down first at a sharp EN rise, so K is released before ON kicks it} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPE2 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=OFF}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=ON}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VDD}
T {raises C0 in tens of ns: the second trigger} 340 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MNE2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=ON}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=OFF}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=VSS}
T {0.42/4: ON falls in about 100 ns, so C0 pulls K only millivolts below VSS through MKO} 340 -80 0 0 0.2 0.2 {}
T {MODE buffer gated by ON: ACT high in the active range, low in power-down whatever MODE does} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=MODE}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=ACTB}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP1E L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=ON}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=ACTB}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=VDD}
T {nand of MODE and ON} 240 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=ACTB}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=MODE}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=N1}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1E L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=ON}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP2 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l34 lab=ACTB}
C {lab_pin.sym} 420 130 0 1 {name=l35 lab=ACT}
C {lab_pin.sym} 420 100 0 1 {name=l36 lab=VDD}
T {ACT inverter} 440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=ACT}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=ACTB}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=VSS}
T {R1 shunt: leaves one tenth of R1 in the active range} 700 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MSH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l41 lab=RS}
C {lab_pin.sym} 680 0 0 0 {name=l42 lab=ACT}
C {lab_pin.sym} 720 30 0 1 {name=l43 lab=RT}
C {lab_pin.sym} 720 0 0 1 {name=l44 lab=VSS}
T {2/0.15: a few kohm on, against 460 kohm} 740 20 0 0 0.2 0.2 {}
