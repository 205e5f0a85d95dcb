v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {wardref.sym} 0 0 0 0 {name=xref}
C {devices/iopin.sym} 0 -100 3 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 100 1 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -100 -20 0 0 {name=p3 lab=REF_EN}
C {devices/ipin.sym} -100 20 0 0 {name=p4 lab=REF_MODE}
C {devices/opin.sym} 100 -20 0 0 {name=p5 lab=VREF_CMP}
C {devices/opin.sym} 100 20 0 0 {name=p6 lab=VREF_ADC}
