Revision 2 as planned
=====================

Revision 2 takes the slope difference from channel length in the loop pair.
M1 and every tap unit sit in the L = 8 um bin and M2 in the L = 2 um bin, so
the loop settles at I1 R = n UT ln N + dV12(T), where dV12 = V_GS(M1) -
V_GS(M2) falls by about 0.1 mV/K and moves by under 2 mV between the MOS
corners. The full-resistor current (the minuend) is then flatter than UT/R,
and the tap current, which carries exp(-k I1 R / (n UT)) with k = 7/8, is the
steeper one. The design follows *Self-biasing Reference Current Source with
Two Nagata Current Mirrors Insensitive to Temperature and Supply Voltage*
(sections 2 and 3) for the peaking loop itself.

The starting sizes below come from one transient of the untrimmed macro at
tt, 27 C, 3.3 V on the schematic (outside CI, not kept). They are the
starting point for the block work and are expected to move.

Loop
----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Operating point (tt, 27 C, 3.3 V)
   * - M1
     - 16 units of W 10 um, L 8 um (1280 um2)
     - 8.4 uA in all, 0.42 uA a square, V(NIN) 0.848 V
   * - M2
     - 4 units of W 10 um, L 2 um (80 um2), two NMOS cascodes
     - 2.8 uA, 0.14 uA a square (density ratio 3)
   * - PMOS mirror
     - W 10 um, L 8 um units, cascodes L 4 um; input 1 unit, output 2 units
     - 2.8 uA a unit; the VB1 replica's unit returns through M1, so M1
       carries three units
   * - Resistor
     - 8 segments of W 2 um, L 7.2 um, res_high_po; tap one segment above NGF
     - I1 R = 61 mV; NGF 0.787 V, NGT 0.794 V

The loop's DC gain at the density ratio of 3 is expected near -0.5 to -0.9,
against -1.5 in the first cut. Line, the single operating point, start-up
time and the phase margin are to be rechecked with the larger gate area:
M1 puts about 1300 um2 of thick-oxide gate on NIN and the tap units about
2600 um2 on NGT, roughly 4 pF and 8 pF.

Subtraction
-----------

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Current (tt, 27 C, 3.3 V)
   * - Minuend
     - 5 PMOS mirror units, cascoded into ND
     - 14.0 uA
   * - Tap unit
     - W 3 um, L 8 um on NGT, one device a unit
     - 59 nA
   * - Fixed subtrahend
     - 94 tap units, one common cascode
     - 5.5 uA
   * - TC legs
     - 2, 4, 8 and 16 tap units (LSB of 2 units, about 1.8 % of the
       subtrahend at code 8), each cascoded, each with a series switch
     - 0.12 uA a code
   * - Difference into M7
     - cascoded diode
     - about 7.5 uA at code 8

The TC LSB is planned near 45 ppm/C (1.8 % of the subtrahend at a slope
ratio of 2.2). It is fixed once the five corners and 30 samples have been
measured, so that the untrimmed spread fits in codes 2 to 13, at 60 ppm/C or
less. The fixed group is set so that tt lands near code 8.

M7 and the magnitude DAC move to strong inversion, with an overdrive of at
least 0.2 V at ss and -40 C, and stay one unit geometry so that a code is a
unit count. The base leg is near 60 units, so that the LSB at code 32 is
about 1.1 % of the output and the range at two codes spare is above 1.9 : 1.
M7's count is set so that the untrimmed output at code 32 is near 10.3 uA.

Output
------

Two stacked NMOS cascodes carry NSUM to IOUT. The lower one is on NCAS, the
upper one on a gate bias of its own derived from VDD, so that at 5.5 V
neither device sees much more than 2.5 V and the impact-ionisation current
stays near 0.1 % of the output. At IOUT = 1.0 V the upper device may leave
saturation, and the lower one then sets the output resistance.

Trim procedure
--------------

The tester measures the output at 27 C and 125 C with TC codes 4 and 12
(magnitude code 32), and at 27 C at TC code 8 with magnitude code 0 and each
magnitude bit on its own (codes 1, 2, 4, 8, 16 and 32), so the procedure uses
measured bit weights. The TC code is the root of I_hot(t) - (1 + tau)
I_room(t) = 0. The predicted output at (t, m) is I(t, 32) W(m) / W(32), where
W(m) is I(8, 0) plus the measured increments of the bits set in m. tau is
refitted over the five corners for revision 2.

Supply current
--------------

About 40 uA at tt is expected: loop 11 uA, the VB1 replica and PC bias
5.6 uA, minuend 14 uA, the NCAS bias two units, the VB2 divider and the
start-up bias about 3 uA, and the output cascode bias about 1 uA.
