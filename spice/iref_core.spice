* iref_core: loop, start-up and subtraction, the drawn part of the macro
.subckt iref_core VDD VSS PG PC NGF NGT ND NGD NCAS
xloop VDD VSS PG PC NGF NGT NIN iref_loop
xstartup VDD VSS PG NIN iref_startup
xsubtract VDD VSS PG PC NGF NGT ND NGD NCAS iref_subtract
.ends iref_core
