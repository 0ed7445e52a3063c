* a MOS line whose width is not a number
.subckt iref_core VDD VSS NGF
X0 NGF nin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.174 pd=1.49 as=0.174 ps=1.49 w=1.2u l=8
.ends iref_core
