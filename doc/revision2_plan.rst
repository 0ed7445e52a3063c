Revision 2 as planned
=====================

Revision 2 takes the slope difference from channel length in the loop pair.
M1 sits in the L = 8 um bin and M2 in the L = 2 um bin, so the loop settles
where the drop across part of the resistor equals n UT ln N + dV12(T), with
dV12 = V_GS(M1) - V_GS(M2) falling by about 0.1 mV/K. The design follows
*Self-biasing Reference Current Source with Two Nagata Current Mirrors
Insensitive to Temperature and Supply Voltage* (sections 2 and 3) for the
peaking loop itself.

The first form of this revision (M1 and tap units W 10 um and W 3 um at
L = 8 um, M2 W 10 um at L = 2 um, the tap one segment above M1's drain) was
reviewed on the kit's models as signoff simulates them, and failed (findings
RV-1 to RV-8 in the design review). Those models move the NMOS threshold at a
corner by 20 mV times (0.8/L + 0.9)(0.315/W + 0.955), and the drawn width by
45 nm. So an L = 2 um device moves 30 % more than an L = 8 um one, and a
narrow one loses more width. The loop current moved by 11 % and the untrimmed
slope by about 600 ppm/C over the corners, and the peaking loop sat on the
rising side (loop gain +0.09 at tt) because the density ratio of 3 was too low
for M1 in moderate inversion.

Revision 2b
-----------

Three changes follow from a sweep of the real loop (PMOS mirror, cascodes,
res_high_po, start-up) at the five corners over -40 to 125 C, with the same
model files as the benches. The sweep script and its table are kept in a
design note.

* M1 is narrow (W 1.2 um, L 8 um) so that its threshold corner shift comes
  close to M2's (W 10 um, L 2 um). The subtrahend units are wider (W 5 um,
  L 8 um), which moves them with the width corner the same way as the
  minuend. With these widths the MOS corners move the untrimmed slope by
  under 60 ppm/C.
* M1 runs near 0.16 uA a square. Below that the resistor corner moves the
  untrimmed slope one way and above it the other way (-50 and +110 ppm/C
  at a tenth and four times that density).
* The density ratio is 5 (four mirror outputs and the VB1 replica in M1), for
  a loop gain of -0.54 to -0.84 at every corner and temperature. To keep the
  slope ratio above 2 at that ratio, M2's gate sits two segments of eight
  above M1's drain (NGT), and the subtrahend units see the whole resistor
  (NGF). The full-resistor current is now the steeper one and M2's current,
  taken at the tap, is the minuend.

The loop sweep on these sizes gave a slope ratio of 2.01 (ss) to 2.43 (ff),
a bow of at most 0.45 % with the best weight, an untrimmed slope at tt's
weight of -10 to +50 ppm/C, a 27 C output from 0.81 to 1.26 of tt (the
resistor corner), and a loop gain estimate of -0.55 to -0.84.

Loop
----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Operating point (tt, 27 C, 3.3 V)
   * - M1
     - 160 units of W 1.2 um, L 8 um
     - 3.8 uA in all, 0.16 uA a square
   * - M2
     - 5 units of W 10 um, L 2 um, two NMOS cascodes, gate on NGT
     - 0.76 uA
   * - PMOS mirror
     - W 10 um, L 8 um units, cascodes L 4 um; input 1 unit, output 4 units
     - 0.76 uA a unit; the VB1 replica's unit returns through M1, so M1
       carries five units
   * - Resistor
     - 8 segments of W 1 um, L 15 um, res_high_po; NGT two segments above
       NGF
     - 128 mV across the whole resistor, 96 mV from NIN to NGT

Subtraction
-----------

The minuend is four PMOS mirror units (3.0 uA). The subtrahend units are
W 5 um, L 8 um on NGF at about 12 nA each: 116 fixed units and TC legs of 1,
2, 4 and 8 units, so one code is about 0.8 % of the subtrahend, 23 to
31 ppm/C. Their gates hang on NGF through a 40 kohm res_high_po resistor.
Without it the 16 pF of subtrahend gates left the loop ringing near 600 kHz
(gain margin 0.8 dB at ss). M7 is 14 units and the magnitude DAC a base leg of
58 units plus 1 to 32, all W 0.5 um, L 20 um in strong inversion (0.24 to
0.45 V of overdrive). The untrimmed output at code (8, 32) is 10.29 uA at tt.
NCAS gives every protected device about 0.3 V of drain at ss and -40 C.

Start-up
--------

The shut-off is 120 of M1's units on NIN, so it tracks the loop and releases
the injector only near the loop's own current. At 5.5 V, ff_highres and
-40 C it still sinks 1.5 times the start-up bias current, so the injector is
off at the operating point.

Output
------

Two stacked NMOS cascodes carry NSUM to IOUT, the lower on NCAS and the upper
on 0.83 VDD from a divider of its own. At IOUT = 5.5 V each sees about 2.6 V.

Trim procedure
--------------

The tester measures the output at 27 C and 125 C with TC codes 4 and 12
(magnitude code 32), and at 27 C at TC code 8 with magnitude code 0 and each
magnitude bit on its own, so the procedure uses measured bit weights. tau is
refitted over the five corners.
