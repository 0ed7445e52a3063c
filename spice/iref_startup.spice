* iref_startup: diode-and-resistor start-up with a shut-off device on NIN
.subckt iref_startup VDD VSS PG NIN

* bias resistor, about 2 Mohm: 1.2 uA at 3.3 V and 2.4 uA at 5.5 V after shut-off
xrs1 VDD s1 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs2 s1 s2 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs3 s2 s3 VSS sky130_fd_pr__res_high_po w=0.35 l=540
xrs4 s3 SU VSS sky130_fd_pr__res_high_po w=0.35 l=540

* diode sets the injector gate; 2 um x 4 um, a low W/L: SU at 1.0 V with the loop off (tt, 27 C, 3.3 V)
xms1 SU SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* injector, pulls PG down until the loop conducts; 1.5 um x 4 um, 0.75 times the diode's W/L
* Kept weak on purpose: a W 2 L 1 injector overshot the output to 18 times its final value.
xms2 PG SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.75 as=0.75 pd=4 ps=4

* shut-off, wide and short, so that at NIN it sinks several times the resistor current
xms3 SU NIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 ad=200 as=200 pd=801 ps=801
.ends iref_startup
