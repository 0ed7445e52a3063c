Peaking loop settles on the rising side
=======================================

*Schematic, before trim. Stability bench at tt, 27 C, 3.3 V
(``signoff sim signoff/iref.toml stability --corner tt``), runs of 2026-12-25
with the loop sizes swapped in spice/arrays.py; the run folders were not kept.*

**Seen.** The stability bench printed a DC loop gain of +0.089 with the
starting sizes and +0.183 with the sizes taken from the pair
characterisation, so the falling_side row (gain at most 0) fails. The plan
expected -0.5 to -0.9.

.. list-table::
   :header-rows: 1

   * - Loop
     - Density ratio
     - loop_gain_dc
   * - M1 16 x W 10 L 8, M2 4 units, segments L 7.2 (starting)
     - 3
     - +0.089
   * - M1 107 x W 1.5 L 8, M2 3 units, segments L 14.4 (committed)
     - 2.24
     - +0.183
   * - as committed, segments L 28.8
     - 2.24
     - +0.185
   * - as committed, M2 4 units
     - 3
     - -0.098

**Cause.** The peak of a Nagata mirror lies where gm1 R = 1. M1 runs in
moderate inversion, where gm/I is well below 1/(n UT), so an I1 R of 50 to
60 mV leaves gm1 R under 1 at density ratios of 3 and below. A lower density
ratio, which the slope ratio asks for, moves the point further up the rising
side. A weaker current density did not help at a density ratio of 2.24.

**Fix.** Not made yet. At a density ratio of 3 the gain turns negative
(-0.098), which meets the row with little margin; the pair at that ratio had
a lower slope ratio (1.71 to 2.15 with the shorter resistor), so the pair
gate has to be rechecked there before the change.

That check was run (``python3 benches/characterise_loop.py --set M2_UNITS=4 --temp-step 5``,
5 C steps): ratio 1.89 to 2.36, so it misses the gate of 2 at ss (1.94) and
ss_lowres (1.89), bow at most 0.64 %, untrimmed slope -245 to +259 ppm/C
(LSB of 51.8 ppm/C needed), output 0.84 to 1.23 of tt. Neither density ratio
meets both the pair gate and the falling_side row.

Later: revision 2b runs at a density ratio of 5, with M2's gate two segments
above M1's drain so that the slope ratio stays at 2. The stability bench gives
a loop gain of -0.54 to -0.83 at the five corners (design note 6).
