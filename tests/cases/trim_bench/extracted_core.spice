* an extracted core in the form the layout extraction writes: flat, renumbered, either diffusion first
.subckt iref_core VDD VSS PG PC NGF NGT ND NGD NCAS PD RUN
X4 net_24_62_100_25 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
X7 ND PC net_24_62_100_25 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X9 net_30_62_100_25 PC ND VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X12 NIN PC xloop_p2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X20 xsubtract_ds NCAS ND VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=21.2 as=2.9 ps=21.2 w=10.86 l=1
X21 ND NCAS xsubtract_n7 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=21.2 as=2.9 ps=21.2 w=12.8 l=1
X22 xsubtract_n7 ND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.5 l=20
X23 xsubtract_ds xsubtract_ngs VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=8
C3 ND VSS 4.2f
.ends
.subckt iref_tcdac VDD VSS PG PC NGF NGT NCAS ND TC3 TC2 TC1 TC0
xmtsw3 ND TC3 st3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends iref_tcdac
