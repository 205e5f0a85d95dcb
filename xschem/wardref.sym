v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path wardref.sym]]/../build/spice/wardref.bare.spice])"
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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=MODE dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VREF1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VREF2 dir=out}
T {@symname} -70 -110 0 0 0.3 0.3 {}
T {@name} 10 -110 0 0 0.3 0.3 {}
T {VDD} 0 -75 0 0 0.2 0.2 {}
T {VSS} 0 55 0 0 0.2 0.2 {}
T {EN} -75 -27.5 0 0 0.2 0.2 {}
T {MODE} -75 12.5 0 0 0.2 0.2 {}
T {VREF1} 75 -27.5 0 1 0.2 0.2 {}
T {VREF2} 75 12.5 0 1 0.2 0.2 {}
