* three fingers of one switch, one drawn the other way round, and a resistor
.subckt fingers VDD VSS A B G
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=4
+ ps=40 w=5 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=5 pd=50 as=6 ps=60 w=5 l=0.15
X3 A VDD sky130_fd_pr__res_generic_po w=10 l=31.1
C0 A VSS 1.5f
.ends
