v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 80 50 100 50 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PG dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PC dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=NG dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=ACT dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ACTB dir=in}
B 5 97.5 47.5 102.5 52.5 {name=OFF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=out}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 62 0 0 0.2 0.2 {hcenter=true}
T {PG} -75 -67 0 0 0.2 0.2 {}
T {PC} -75 -37 0 0 0.2 0.2 {}
T {NG} -75 -7 0 0 0.2 0.2 {}
T {ACT} -75 23 0 0 0.2 0.2 {}
T {ACTB} -75 53 0 0 0.2 0.2 {}
T {VREF} 75 -7 0 1 0.2 0.2 {}
T {OFF} 75 43 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
