* iref_macro: trimmed 10 uA current sink
.subckt iref_macro VDD VSS IOUT EN TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
xenable VDD VSS EN PD RUN iref_enable
xcore VDD VSS PG PC NGF NGT ND NGD NCAS PD RUN iref_core
xtcdac VDD VSS PG PC NGF NGT NCAS ND TC3 TC2 TC1 TC0 iref_tcdac
xmagdac VSS NGD NSUM MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 iref_magdac
xout VDD VSS NSUM NCAS IOUT RUN iref_out

* estimated wire loads on the nets between the blocks
cwngt NGT VSS 40f
cwncas NCAS VSS 40f
cwnd ND VSS 30f
cwngd NGD VSS 60f
cwnsum NSUM VSS 30f
cwiout IOUT VSS 20f
cwpd PD VSS 40f
cwrun RUN VSS 60f
.ends iref_macro
