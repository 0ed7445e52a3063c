* cells for the probe insertion tests
.subckt iref_out VSS NSUM NCAS IOUT
xmo1 IOUT NCAS NSUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
.ends iref_out

.subckt iref_loop VDD VSS PG PC NGF NGT NIN
xr1 NIN NGT VSS sky130_fd_pr__res_high_po w=1 l=15
xr2 NGT NGF VSS sky130_fd_pr__res_high_po w=1 l=4.5
xm1_000 NGF NIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=8 ad=0.6 as=0.6 pd=3.4 ps=3.4
xm1_001 NGF NIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=8 ad=0.6 as=0.6 pd=3.4 ps=3.4
xm2_000 d2 NGT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
xm2_001 d2 NGT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
xm2_002 d2 ngt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
xmc2a PG VB1 d2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
xmnb3 VB1 VB1 NGF VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
xmp1 PG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=21 ps=21
xmp2_000 NIN PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=21 ps=21
.ends iref_loop

.subckt iref_subtract VDD VSS PG PC NGF NGT ND NGD NCAS
xm2_000 ND NGF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=2.5 as=2.5 pd=11 ps=11
.ends iref_subtract
