Magnitude window too narrow with 15 units in M7
===============================================

*Figures from the trim bench's untrimmed record (schematic, before trim,
27 C, 3.3 V): ``signoff sim signoff/iref.toml trim --corner C --samples 0``
and ``--samples 30 -j 2``. The magnitude code needed is the one that gives
10.0 uA at the part's own TC centre, found from the bench's sweeps at TC codes
4 and 12.*

**Seen.** With 15 units in M7 and a base leg of 65, the highest ff sample
needed magnitude code 3.7 and the lowest ss sample code 60.9, which leaves
1.7 and 2.1 codes spare where 2 are required.

**Cause.** The parts need 68.7 to 125.9 DAC units for 10.0 uA (with M7 at
15 units), a ratio of 1.83. The resistor corner gives most of it, mismatch
adds about 7 % either way, and the TC code adds 1 to 3 %, because a high part
also needs a low TC code, which raises its output further. Codes 2 to 61 span
(N0 + 61) / (N0 + 2), which is 1.88 at N0 = 65 and leaves 2.5 % in all, too
little to centre in whole units.

**Fix.** M7 has 14 units and the base leg 58, a span of 1.98. The untrimmed
output at codes (8, 32) is 10.29 uA at tt. A base leg of 59 or 60 would
centre the window better but puts the typical untrimmed output at 10.41 or
10.52 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed output at (8, 32), nominal (uA)
     - Magnitude code needed, nominal
     - Magnitude code needed, 30 samples
   * - tt
     - 10.29
     - 28.7
     - 22.5 to 34.8
   * - ss
     - 8.37
     - 50.5
     - 41.6 to 59.5
   * - ff
     - 12.92
     - 10.5
     - 6.2 to 14.7
   * - ss_lowres
     - 11.66
     - 20.0
     - 14.1 to 26.0
   * - ff_highres
     - 9.38
     - 36.7
     - 30.1 to 42.7

The cost is the step at the low end. The highest part needs 64.2 units, so
one code there is 1.56 % of the output and half a code 0.78 %, which leaves
0.22 % for everything else in the magnitude row. A larger base leg makes the
step smaller but the window narrower. At N0 = 66 with 15 units in M7 the half
step would be 0.73 %, the spare codes 2.7 and 3.1 and the typical untrimmed
output 10.46 uA.
