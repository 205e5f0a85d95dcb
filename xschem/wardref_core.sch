v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror, a side} -260 -1110 0 0 0.4 0.4 {}
T {mirror, b side} -260 -890 0 0 0.4 0.4 {}
T {pc bias} -260 -560 0 0 0.4 0.4 {}
T {m11} -260 -230 0 0 0.4 0.4 {}
T {m12} -260 -10 0 0 0.4 0.4 {}
T {r1} 1240 -1260 0 0 0.4 0.4 {}
T {extensions, nine units each
same w/l as the unit} 240 -1260 0 0 0.25 0.25 {}
T {drain switches, off in the sleep range
nfet 1/0.15, pfet 3/0.25 for low leakage} 540 -1260 0 0 0.25 0.25 {}
T {mirror unit 2/4
diode side, feeds m12} -20 -1050 0 0 0.25 0.25 {}
T {lv cascode 40/1 as four 10/1 fingers,
sized for the active current, not switched} 880 -1050 0 0 0.25 0.25 {}
T {mirror unit 2/4
cascode drain on ng, feeds m11} -20 -830 0 0 0.25 0.25 {}
T {lv cascode 4 x 10/1, as on the a side} 880 -830 0 0 0.25 0.25 {}
T {pc diode 1/16, 8x the mirror density
keeps about 4 vt of vsd on the mirror} -20 -610 0 0 0.25 0.25 {}
T {nfet, pc sits about 1 v below vdd} 580 -610 0 0 0.25 0.25 {}
T {pc sink, copy of m11} -20 -390 0 0 0.25 0.25 {}
T {diode unit 2/4, k11 = 0.5} -20 -170 0 0 0.25 0.25 {}
T {unit 14/4, k12/k11 = 7 gives
about 15 na a branch with r1} -20 50 0 0 0.25 0.25 {}
T {source switch 1/0.15: the drains stay on pg, so the
return to sleep dumps nothing into rs} 580 50 0 0 0.25 0.25 {}
T {ten equal xhigh_po_0p35 segments, l 62.3
4.6 mohm in all (weff 0.271), the device
that magic extracts
rt one segment above vss
for the active-range tap} 1420 -1120 0 0 0.25 0.25 {}
N 1300 -1070 1300 -1030 {lab=R9}
N 1300 -970 1300 -930 {lab=R8}
N 1300 -870 1300 -830 {lab=R7}
N 1300 -770 1300 -730 {lab=R6}
N 1300 -670 1300 -630 {lab=R5}
N 1300 -570 1300 -530 {lab=R4}
N 1300 -470 1300 -430 {lab=R3}
N 1300 -370 1300 -330 {lab=R2}
N 1300 -270 1300 -230 {lab=RT}
C {devices/iopin.sym} -600 -1100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -1060 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -1020 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} -600 -980 0 0 {name=p4 lab=PC}
C {devices/iopin.sym} -600 -940 0 0 {name=p5 lab=NG}
C {devices/iopin.sym} -600 -900 0 0 {name=p6 lab=RS}
C {devices/iopin.sym} -600 -860 0 0 {name=p7 lab=RT}
C {devices/ipin.sym} -600 -820 0 0 {name=p8 lab=ACT}
C {devices/ipin.sym} -600 -780 0 0 {name=p9 lab=ACTB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=MPA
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
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l3 lab=PA}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1100 0 0 {name=MPA_EXT[8:0]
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
C {devices/lab_pin.sym} 320 -1130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l6 lab=PG}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l7 lab=PAX}
C {devices/lab_pin.sym} 320 -1100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1100 0 0 {name=SPA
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
C {devices/lab_pin.sym} 620 -1130 0 1 {name=l9 lab=PAX}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l10 lab=ACTB}
C {devices/lab_pin.sym} 620 -1070 0 1 {name=l11 lab=PA}
C {devices/lab_pin.sym} 620 -1100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1100 0 0 {name=MCA_F[3:0]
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
C {devices/lab_pin.sym} 920 -1130 0 1 {name=l13 lab=PA}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l14 lab=PC}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=l15 lab=PG}
C {devices/lab_pin.sym} 920 -1100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -880 0 0 {name=MPB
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
C {devices/lab_pin.sym} 20 -910 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l18 lab=PG}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l19 lab=PB}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -880 0 0 {name=MPB_EXT[8:0]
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
C {devices/lab_pin.sym} 320 -910 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 280 -880 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l23 lab=PBX}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -880 0 0 {name=SPB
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
C {devices/lab_pin.sym} 620 -910 0 1 {name=l25 lab=PBX}
C {devices/lab_pin.sym} 580 -880 0 0 {name=l26 lab=ACTB}
C {devices/lab_pin.sym} 620 -850 0 1 {name=l27 lab=PB}
C {devices/lab_pin.sym} 620 -880 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -880 0 0 {name=MCB_F[3:0]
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
C {devices/lab_pin.sym} 920 -910 0 1 {name=l29 lab=PB}
C {devices/lab_pin.sym} 880 -880 0 0 {name=l30 lab=PC}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l31 lab=NG}
C {devices/lab_pin.sym} 920 -880 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M11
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
C {devices/lab_pin.sym} 20 -250 0 1 {name=l33 lab=NG}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l34 lab=NG}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=M11_EXT[8:0]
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
C {devices/lab_pin.sym} 320 -250 0 1 {name=l37 lab=N11X}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l38 lab=NG}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=S11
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
C {devices/lab_pin.sym} 620 -250 0 1 {name=l41 lab=NG}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l42 lab=ACT}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l43 lab=N11X}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M12
W=14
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l45 lab=PG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l46 lab=NG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l47 lab=RS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M12_EXT[8:0]
W=14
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l49 lab=PG}
C {devices/lab_pin.sym} 280 0 0 0 {name=l50 lab=NG}
C {devices/lab_pin.sym} 320 30 0 1 {name=l51 lab=N12S}
C {devices/lab_pin.sym} 320 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=S12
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l53 lab=N12S}
C {devices/lab_pin.sym} 580 0 0 0 {name=l54 lab=ACT}
C {devices/lab_pin.sym} 620 30 0 1 {name=l55 lab=RS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -1100 0 0 {name=R1A
L=62.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -1000 0 0 {name=R1B
L=62.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -900 0 0 {name=R1C
L=62.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -800 0 0 {name=R1D
L=62.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -700 0 0 {name=R1E
L=62.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -600 0 0 {name=R1F
L=62.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -500 0 0 {name=R1G
L=62.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -400 0 0 {name=R1H
L=62.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -300 0 0 {name=R1I
L=62.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -200 0 0 {name=R1J
L=62.3
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -1130 0 1 {name=l57 lab=RS}
C {devices/lab_pin.sym} 1300 -1070 0 1 {name=l58 lab=R9}
C {devices/lab_pin.sym} 1300 -970 0 1 {name=l59 lab=R8}
C {devices/lab_pin.sym} 1300 -870 0 1 {name=l60 lab=R7}
C {devices/lab_pin.sym} 1300 -770 0 1 {name=l61 lab=R6}
C {devices/lab_pin.sym} 1300 -670 0 1 {name=l62 lab=R5}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l63 lab=R4}
C {devices/lab_pin.sym} 1300 -470 0 1 {name=l64 lab=R3}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l65 lab=R2}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l66 lab=RT}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1280 -1100 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=MB
W=1
L=16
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
C {devices/lab_pin.sym} 20 -690 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l79 lab=PC}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l80 lab=PC}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -660 0 0 {name=MB_EXT[8:0]
W=1
L=16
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
C {devices/lab_pin.sym} 320 -690 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l83 lab=PC}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l84 lab=PCX}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -660 0 0 {name=SB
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
C {devices/lab_pin.sym} 620 -690 0 1 {name=l86 lab=PC}
C {devices/lab_pin.sym} 580 -660 0 0 {name=l87 lab=ACT}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l88 lab=PCX}
C {devices/lab_pin.sym} 620 -660 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MBN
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
C {devices/lab_pin.sym} 20 -470 0 1 {name=l90 lab=PC}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l91 lab=NG}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=MBN_EXT[8:0]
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
C {devices/lab_pin.sym} 320 -470 0 1 {name=l94 lab=PCNX}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l95 lab=NG}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -440 0 0 {name=SBN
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
C {devices/lab_pin.sym} 620 -470 0 1 {name=l98 lab=PC}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l99 lab=ACT}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l100 lab=PCNX}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CX model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l120 lab=PG}
C {devices/lab_pin.sym} 900 30 0 0 {name=l121 lab=ACTB}
T {3 x 3 um, about 20 fF: actb lifts pg as the m12 sources
open and lowers it as they close, against their charge} 930 0 0 0 0.25 0.25 {}
