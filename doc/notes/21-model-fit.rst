Model missed the macro by up to 0.87 %
======================================

*Model against the extracted core, with the trim arrays and the output from
their schematics, before trim at codes (0, 8, 15) x (0, 32, 63). Model bench
at tt, 3.3 V (``signoff sim signoff/iref.toml model --corner tt``), runs of
2026-12-25 during its first cut. Run folders not kept.*

**Seen.** The first fit met the agreement row at tt, but only just: 0.87 %
at TC code 15, magnitude code 32 and 125 C. The error had the same wavy
shape over temperature at every code, from -0.2 % at -40 C through -0.56 %
near -10 C back to -0.2 % at 60 C and -0.8 % at 125 C, and sat about 0.4 %
low on average.

**Cause.** Two things, found by evaluating the model's equations on the
loop run's own data.

1. Fit residuals that the subtraction amplifies. dV12 was a quadratic in
   temperature and left 0.05 to 0.14 mV, which is 0.16 % of M2's current.
   The subtrahend sees the whole resistor drop, about 2.3 n UT, through an
   exponential, so that error came back as 0.37 % of the subtrahend and of
   the output. The subtrahend unit's slope factor, taken from a linear fit,
   added its own 0.1 mV.
2. M7 is not exactly 14 of the DAC's units. Its bottom drain and the DAC's
   drains sit at slightly different voltages, and the model had assumed the
   design's 14 : 58. The block runs give 13.94.

**Fix.** The slope factor n is read at the subtrahend unit's own gate voltage
at each temperature (the TC legs alone, their gate swept) and kept as a
quadratic. dV12 is a cubic, because the L = 2 um bin's threshold against the
L = 8 um bin's is curved over temperature (0.003 mV left). M7's count comes
from M7's current in the loop run against the DAC's output at the same gate
voltage in the DAC run. The worst error at tt fell to 0.25 %, and at magnitude
code 63 it is now the largest, from the DAC's legs.

The tap is not fitted. It stays the design's 6 of 8 segments, and dV12 is
read at the pair's own gates, so a tap moved in the layout shows as a model
that misses the transistors rather than as a different dV12.
