* iref_core: loop, start-up and subtraction, the drawn part of the macro
.subckt iref_core VDD VSS PG PC NGF NGT ND NGD NCAS
xloop VDD VSS PG PC NGF NGT NIN iref_loop
xstartup VDD VSS PG NIN iref_startup
xsubtract VDD VSS PG PC NGF NGT ND NGD NCAS iref_subtract

* estimated wire loads, dropped once the core is extracted
cwpg PG VSS 20f
cwpc PC VSS 20f
cwngf NGF VSS 15f
cwngt NGT VSS 30f
cwnin NIN VSS 15f
cwnd ND VSS 20f
cwngd NGD VSS 30f
cwncas NCAS VSS 30f
.ends iref_core
