* iref_out: two stacked NMOS cascodes from NSUM to IOUT
.subckt iref_out VDD VSS NSUM NCAS IOUT RUN

* lower cascode on NCAS
* 80 um x 1 um in all, 8 um per uA at code 32 as M7's cascode, so NSUM sits at M7's bottom drain
xmo1 om NCAS NSUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
xmo2 om NCAS NSUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81

* upper cascode on VBO
* 40 um x 2 um; L of 1 and 4 um moved the top of the compliance sweep by under 0.01 % (tt, 5.5 V).
* With its source near 2.9 V at 5.5 V the body effect puts OM about 1.7 V under VBO, so the two
* devices share the swing at about 2.6 V each.
* With IOUT under OM (about 1.2 V at 3.0 V, 2.9 V at 5.5 V) it is in triode and the lower pair
* holds the output.
xmo3 IOUT VBO om VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81

* VBO divider at 0.833 VDD
* 18 equal 250 um segments, 4.5 Mohm in all, 1.2 uA at 5.5 V
xrb01 VDD b01 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb02 b01 b02 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb03 b02 VBO VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb04 VBO b04 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb05 b04 b05 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb06 b05 b06 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb07 b06 b07 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb08 b07 b08 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb09 b08 b09 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb10 b09 b10 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb11 b10 b11 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb12 b11 b12 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb13 b12 b13 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb14 b13 b14 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb15 b14 b15 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb16 b15 b16 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb17 b16 b17 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xrb18 b17 b18 VSS sky130_fd_pr__res_high_po w=0.35 l=250
* foot switch opens the divider in power-down; a few kohm against 230 kohm segments
xmbsw b18 RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
.ends iref_out
