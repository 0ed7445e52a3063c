* iref_out: common NMOS cascode from NSUM to IOUT
.subckt iref_out VSS NSUM NCAS IOUT

* twice M7's cascode at twice its current, so NSUM sits where M7's bottom drain sits
xmo1 IOUT NCAS NSUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
xmo2 IOUT NCAS NSUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
.ends iref_out
