* iref_enable: EN to the power-down rails PD and RUN through two inverters
.subckt iref_enable VDD VSS EN PD RUN

* first inverter, PD high in power-down
* W 0.42 L 20 both: an EN between the rails draws at most a few uA, and EN at VDD - 0.5 V leaves
* the PMOS off, so PD stays at VSS
xmi1n PD EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmi1p PD EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* second inverter, RUN high while running; its input already sits at a rail
xmi2n RUN PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmi2p RUN PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends iref_enable
