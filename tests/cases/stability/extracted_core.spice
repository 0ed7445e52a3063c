* an extracted core in the form the layout extraction writes: flat, renumbered, C only
.subckt iref_core VDD VSS PG PC NGF NGT ND NGD NCAS
X0 xloop_d2 NGT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X1 VSS NGT xloop_d2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X2 NGF NIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.174 pd=1.49 as=0.348 ps=2.98 w=1.2 l=8
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X4 NIN xloop_r1 VSS sky130_fd_pr__res_high_po w=1 l=15
X5 NGT NGT NGF VSS sky130_fd_pr__res_high_po w=1 l=15
X6 xloop_p2 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
C0 NGT VSS 12.5f
C1 NGT NGF 1.5f
.ends
