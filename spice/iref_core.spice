* iref_core: loop, start-up and subtraction, the drawn part of the macro
.subckt iref_core VDD VSS PG PC NGF NGT ND NGD NCAS PD RUN
xloop VDD VSS PG PC NGF NGT NIN PD RUN iref_loop
xstartup VDD VSS PG NIN PD RUN iref_startup
xsubtract VDD VSS PG PC NGF NGT ND NGD NCAS PD iref_subtract
.ends iref_core
