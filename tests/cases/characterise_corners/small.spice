* small netlist for the corner separation's grouping
.subckt iref_core VDD VSS NGF NGT ND NCAS
X0 NGF nin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.174 pd=1.49 as=0.174 ps=1.49 w=1.2 l=8
X1 VSS nin xstartup_su VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.174 pd=1.49 as=0.174 ps=1.49 w=1.2 l=8
X2 m2d NGT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X3 VSS xsubtract_ngs xsubtract_ds VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29
+ w=5 l=8
X4 ND ND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=20
X5 xsubtract_ds NCAS ND VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3.1 pd=22 as=3.1 ps=22 w=10.86 l=1
X6 ND PC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X7 NGF NGT VSS sky130_fd_pr__res_high_po w=1 l=15
X8 VSS nin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.174 pd=1.49 as=0.174 ps=1.49 w=1.5 l=8
.ends iref_core
