Trim against an off-temperature hot insertion and reading error
================================================================

*Extracted core (Magic, capacitance only) with the trim arrays and the output
from their schematics, 3.3 V, IOUT at 1.5 V, no mismatch. Tester rows before
trim, box TC of the trimmed part from -40 to 125 C. Runs of 2026-12-26 on
revision 4 at commit 531c412 with ``python3 benches/trim_tolerance.py --corner
tt`` and ``--corner ss``, about 40 s each. ``make trim-tolerance`` runs both.
Run folders not kept.*

A tester's hot insertion is seldom at exactly 125 C. We simulated the two hot
rows (TC codes 4 and 12, magnitude code 32) at 123 and 127 C, handed them to
the trim procedure labelled 125 C with the other nine rows unchanged, and
measured the trimmed part over temperature. On revision 4 a degree of error
moves the unrounded TC code by only 0.003 code at tt and 0.001 at ss, so
neither corner changes either code between 123 and 127 C, and the box TC
after trim stays at 46.9 ppm/C at tt and 46.0 ppm/C at ss. Half a TC code
would take an error of about 160 C at tt. The reason is the small bow: the
trimmed output is nearly flat at the hot end, so a hot row read a little off
temperature reads nearly the same current. On revision 3 (commit 51d2dd3, bow
1.4 % at tt and 2 % at ss) the same runs moved the code by 0.22 and 0.27 code
a degree, and 127 C took both corners one TC code up.

The second figure is the reading error each code stands. Every row may read
off by up to a relative error e of its own value, with any sign on any row,
and we report the largest e for which the worst sign pattern moves the
unrounded code by less than half a code. The bench tries every sign pattern of
the rows a code reads and bisects on e. The magnitude code is judged at the
exact part's TC code, because otherwise it would jump with a TC code that the
same error has already moved. The TC root is the crossing of two nearly
parallel lines, so its four rows must be read to about 0.13 % of one another
(0.06 % on revision 3, whose TC code was half as coarse). The magnitude rows
must be read to about 0.07 % at tt and 0.11 % at ss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes, hot at 123 / 125 / 127 C (TC, MAG)
     - Unrounded TC code, hot at 123 / 125 / 127 C
     - Box TC after trim, hot at 123 / 125 / 127 C (ppm/C)
     - Hot error for half a TC code (C)
     - Reading error for half a TC code (%)
     - Reading error for half a magnitude code (%)
   * - tt
     - 7, 31 / 7, 31 / 7, 31
     - 7.133 / 7.125 / 7.120
     - 46.9 / 46.9 / 46.9
     - 161
     - 0.131
     - 0.073
   * - ss
     - 11, 44 / 11, 44 / 11, 44
     - 10.937 / 10.938 / 10.941
     - 46.0 / 46.0 / 46.0
     - 516
     - 0.129
     - 0.108

The hot error for half a TC code comes from a straight line through the three
unrounded TC codes, so at these slopes it says only that the hot insertion's
error is not what limits the trim. Neither the other corners nor mismatch
samples were run. The output at 27 C after trim is 9.986 uA at tt and 10.034
uA at ss in every case.
