v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=PG dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=PC dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=NG dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=RS dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=RT dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ACT dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ACTB dir=in}
T {@symname} -70 -150 0 0 0.3 0.3 {}
T {@name} 10 -150 0 0 0.3 0.3 {}
T {VDD} 0 -115 0 0 0.2 0.2 {}
T {VSS} 0 95 0 0 0.2 0.2 {}
T {PG} 75 -87.5 0 1 0.2 0.2 {}
T {PC} 75 -47.5 0 1 0.2 0.2 {}
T {NG} 75 -7.5 0 1 0.2 0.2 {}
T {RS} 75 32.5 0 1 0.2 0.2 {}
T {RT} 75 72.5 0 1 0.2 0.2 {}
T {ACT} -75 -27.5 0 0 0.2 0.2 {}
T {ACTB} -75 12.5 0 0 0.2 0.2 {}
