Cascode gate too low after the mirror unit shrank
=================================================

*Figures from the first cut's development simulations of the netlist as it then stood
(schematic, before trim); those runs were not kept.*

**Seen.** After the PMOS mirror went from 1:4 to 1:16, the output slope at
27 C was 1000 ppm/C steeper than that of the difference current it copies, and
the DAC-to-M7 ratio drifted with temperature. NSUM sat at 37 mV and M7's
bottom drain at 51 mV at -40 C.

**Cause.** NCAS is a diode over a resistor fed by mirror units. The unit
current fell from 1.7 uA to 0.53 uA, so the resistor drop fell to 0.15 V and
every protected drain went into triode.

**Fix.** NCAS and VB1 are fed by two mirror units each and the NCAS resistor
gives 0.3 V. Protected drains now sit between 0.21 V (-40 C) and 0.51 V
(125 C), and the output tracks the difference current.

**Later.** VB1 became a replica of M2's lower cascode, fed by one mirror unit
(design note 4).
