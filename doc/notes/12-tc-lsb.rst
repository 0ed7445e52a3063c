TC LSB of two units was over 60 ppm/C
=====================================

*Figures from the trim bench's untrimmed record (schematic, before trim,
27 C, 3.3 V): ``signoff sim signoff/iref.toml trim --corner C --samples 0``
for the corners and ``--samples 30 -j 2`` for mismatch. The slope per code is
taken from the bench's sweeps at TC codes 4 and 12.*

**Seen.** The untrimmed TC centre (tc_centre, the code that centres the box)
spread over 8.2 one-unit codes across the corners and thirty samples. An LSB
of two subtrahend units would have left more than three codes spare at each
end, but one code then moves the output slope by 45 to 55 ppm/C over the
27 to 125 C chord and by 51 to 62 ppm/C from -40 to 125 C, over 60 ppm/C at
ss and ss_lowres.

**Cause.** One subtrahend unit (11.7 nA at tt, 27 C) is 0.72 % of the
difference current, and the subtrahend's own slope is 3800 to 4400 ppm/C, so
one unit is already 23 to 31 ppm/C. The LSB can only be a whole unit, and a
smaller unit would change the corner tracking that the loop's sizes were
chosen for.

**Fix.** The LSB is one unit (legs of 1, 2, 4 and 8 units) and the fixed
group is 116 units, which puts tt at code 6.95 and centres the spread in
codes 2 to 13.

.. list-table::
   :header-rows: 1

   * - Corner
     - tc_centre, nominal
     - tc_centre, 30 samples
     - Slope per code, 27 to 125 C chord (ppm/C)
   * - tt
     - 6.95
     - 4.75 to 9.31
     - 25.0
   * - ss
     - 9.10
     - 7.09 to 11.35
     - 26.5
   * - ff
     - 5.36
     - 3.11 to 7.73
     - 23.2
   * - ss_lowres
     - 9.22
     - 7.38 to 11.23
     - 27.2
   * - ff_highres
     - 5.91
     - 3.34 to 8.66
     - 22.4

The spare codes beyond the samples are about 1.1 at the low end (ff) and 1.6
at the high end, 25 to 45 ppm/C. The trim procedure's TC root also depends on
its tau function. tau_centre follows the untrimmed 27 C current closely
within a corner (correlation -0.94 to -0.99 over the samples), but ss_lowres
lies off the line through the other corners by about 0.002, nearly one code.
