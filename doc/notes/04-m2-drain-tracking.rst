M2's drain did not follow M1's
==============================

*Figures from the first cut's development simulations of the netlist as it then stood
(schematic, before trim); those runs were not kept.*

**Seen.** The loop current rose by 4400 to 4500 ppm/C at 27 C, against about
3200 ppm/C with M2's drain held at a fixed voltage in an ideal-closure study.
The slope ratio was stuck near 1.7 and the best straight-line box of the
untrimmed output was 700 to 850 ppm/C.

**Cause.** VB1 came from a diode over a resistor, so M2's drain and M1's drain
(NGF) moved apart over temperature. At L = 0.5 um the drain-induced barrier
lowering is large, so the effective peaking gain N changed with temperature
and added its own slope to the loop current.

**Fix.** VB1 is now a replica of M2's lower cascode standing on NGF and fed by
one mirror unit, so M2's drain follows NGF at every corner and temperature.
The loop slope fell to 2900 ppm/C, the ratio rose to 2.1 to 2.2 and the best
box fell to about 430 ppm/C.
