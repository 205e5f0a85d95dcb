v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror unit copy, feeds the diode} -60 -450 0 0 0.2 0.2 {}
T {nine mirror extensions} 240 -450 0 0 0.2 0.2 {}
T {drain switch, l = 0.25 because minimum l
leaks nanoamps at ff 70 c} 540 -450 0 0 0.2 0.2 {}
T {cascode 4 x 10/1, sized for the
active current, not switched} 840 -450 0 0 0.2 0.2 {}
T {svt diode unit, w/l = 0.5} -60 -200 0 0 0.2 0.2 {}
T {nine diode extensions} 240 -200 0 0 0.2 0.2 {}
T {drain switch, minimum length} 540 -200 0 0 0.2 0.2 {}
T {lvt follower unit, w/l = 1.625
jd/jf = 3.25 splits the drift between the runs with and without r1 tc1} -60 50 0 0 0.2 0.2 {}
T {nine follower extensions} 240 50 0 0 0.2 0.2 {}
T {source switch 2/0.15: the drains stay on vdd, so the return to
sleep moves no charge into vref, and the closing source gives vref
about what the sink drain takes; 2 um keeps its drop at the
active current small, since the model does not carry it} 540 50 0 0 0.2 0.2 {}
T {sink, copy of m11} -60 300 0 0 0.2 0.2 {}
T {nine sink extensions} 240 300 0 0 0.2 0.2 {}
T {drain switch, minimum length} 540 300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -530 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -500 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -500 -470 0 0 {name=p4 lab=PC}
C {devices/ipin.sym} -500 -440 0 0 {name=p5 lab=NG}
C {devices/ipin.sym} -500 -410 0 0 {name=p6 lab=ACT}
C {devices/ipin.sym} -500 -380 0 0 {name=p7 lab=ACTB}
C {devices/ipin.sym} -500 -320 0 0 {name=p9 lab=OFF}
C {devices/opin.sym} -500 -350 0 0 {name=p8 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPD
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=DA}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MPD_EXT[8:0]
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 lab=PG}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l7 lab=DAX}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=SPD
W=3
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l9 lab=DAX}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l10 lab=ACTB}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l11 lab=DA}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MCD_F[3:0]
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l13 lab=DA}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l14 lab=PC}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l15 lab=DN}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MD
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l17 lab=DN}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l18 lab=DN}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MD_EXT[8:0]
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l21 lab=DX}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l22 lab=DN}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=SD
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l25 lab=DN}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l26 lab=ACT}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l27 lab=DX}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MF
W=3.25
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l30 lab=DN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l31 lab=VREF}
C {devices/lab_pin.sym} 20 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MF_EXT[8:0]
W=3.25
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=DN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l35 lab=FS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=SF
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l37 lab=FS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 lab=ACT}
C {devices/lab_pin.sym} 620 30 0 1 {name=l39 lab=VREF}
C {devices/lab_pin.sym} 620 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MS
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 0 1 {name=l41 lab=VREF}
C {devices/lab_pin.sym} -20 250 0 0 {name=l42 lab=NG}
C {devices/lab_pin.sym} 20 280 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MS_EXT[8:0]
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 220 0 1 {name=l45 lab=SX}
C {devices/lab_pin.sym} 280 250 0 0 {name=l46 lab=NG}
C {devices/lab_pin.sym} 320 280 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=SS
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 220 0 1 {name=l49 lab=VREF}
C {devices/lab_pin.sym} 580 250 0 0 {name=l50 lab=ACT}
C {devices/lab_pin.sym} 620 280 0 1 {name=l51 lab=SX}
C {devices/lab_pin.sym} 620 250 0 1 {name=l52 lab=VSS}
T {power-down: DN and VREF to VSS, so the follower is off and the output is defined} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MDO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l53 lab=DN}
C {devices/lab_pin.sym} -20 550 0 0 {name=l54 lab=OFF}
C {devices/lab_pin.sym} 20 580 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 20 550 0 1 {name=l56 lab=VSS}
T {1/1: under 1 pA at ff, 70 C with EN high, against D's 15 nA} 40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MVO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 520 0 1 {name=l57 lab=VREF}
C {devices/lab_pin.sym} 280 550 0 0 {name=l58 lab=OFF}
C {devices/lab_pin.sym} 320 580 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 320 550 0 1 {name=l60 lab=VSS}
T {1/1: a few kohm empties 14.5 pF in well under 100 us; 0.6 pA off at 0.13 V} 340 570 0 0 0.2 0.2 {}
