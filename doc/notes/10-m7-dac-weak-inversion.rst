M7 and the DAC ran in weak inversion
====================================

*Figures from operating points of the untrimmed macro (schematic, before trim,
settled by a transient and then solved at each corner's own temperature and
supply); those decks were not kept.*

**Seen.** With M7 and the DAC built of 26 and up to 121 units of W 2 um,
L 4 um, M7's units sat 12 to 17 mV under threshold at every corner
(about 60 nA a unit at tt, 27 C). A threshold draw then moves the DAC-to-M7
ratio by dVt / (n UT), about 8 % a unit sigma in the first cut, which is what
sent two of thirty samples out of the magnitude row there.

**Cause.** The unit was sized for area, not for current density. At the
difference current of revision 2b (1.3 to 2.1 uA over the corners) a
W 2 um, L 4 um unit needs far fewer units, or a much longer channel, to reach
strong inversion.

**Fix.** One unit of W 0.5 um, L 20 um for M7 and every DAC leg, 14 units in
M7, so each unit carries the difference current over 14 (94 nA at ss, -40 C,
144 nA at ff, 125 C). M7's overdrive (V_GS less the model's threshold) is
0.26 V at ss, -40 C and 0.32 V at tt, 27 C. A longer channel is not
available: the g5v0d10v5 NMOS model has no bin above L = 20.2 um for narrow
widths (W 1 um, L 30 um stops the netlist with "could not find a valid
modelname"). A wider unit at L = 20 um loses overdrive (W 1 um gives 0.16 V
at ss, -40 C and 80 nA), so the unit is narrow and the unit count is kept low.

The price is saturation voltage at the hot corners: 0.36 to 0.37 V at 125 C,
which NCAS must clear (design note 11).

The output over M7's current at codes (8, 32) is 6.428 to 6.432 at every
corner and temperature (90 over 14 is 6.4286). With the kit's mismatch at tt
(12 seeds, -40, 27 and 125 C, 3.3 V) it is 6.369 to 6.483, and it moves by
-12.7 to +18.4 ppm/C from -40 to 125 C. That change is nearly straight, so the
TC trim takes most of it. The bend that a 27 to 125 C chord leaves on the
-40 C side is at most 5.2 ppm/C of box in those samples.
