* lines in the form that Magic extracts R1 and its dummies, for the netlist-copy tests
.subckt wardref VDD VSS MODE VREF1 VREF2
X0 R9 RS VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.3
X1 R8 R9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.3
X2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=62.3
X3 PG NG RS VSS sky130_fd_pr__nfet_01v8 ad=7.25 pd=29 as=7.25 ps=29 w=14 l=4
X4 xvg1_DN xvg1_DN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
C0 PG VSS 12.5f
.ends
