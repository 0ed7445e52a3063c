* iref_out: common NMOS cascode from NSUM to IOUT
.subckt iref_out VSS NSUM NCAS IOUT

* two of M7's 40 um x 1 um cascodes; at code 32 they carry 3.5 times its current, 1.7 times its density,
* so NSUM sits 19 mV under M7's bottom drain at tt, 27 C (0.318 V against 0.337 V); the gap moves with the code
xmo1 IOUT NCAS NSUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
xmo2 IOUT NCAS NSUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
.ends iref_out
