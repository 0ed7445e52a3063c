Trim against an off-temperature hot insertion and reading error
================================================================

*Extracted core (Magic, capacitance only) with the trim arrays and the output
from their schematics, 3.3 V, IOUT at 1.5 V, no mismatch. Tester rows before
trim, box TC of the trimmed part from -40 to 125 C. Runs of 2026-12-25 at
commit 51d2dd3 with ``python3 benches/trim_tolerance.py --corner tt`` and
``--corner ss``, about 40 s each. ``make trim-tolerance`` runs both. Run
folders not kept.*

A tester's hot insertion is seldom at exactly 125 C. We simulated the two hot
rows (TC codes 4 and 12, magnitude code 32) at 123 and 127 C, handed them to
the trim procedure labelled 125 C with the other nine rows unchanged, and
measured the trimmed part over temperature. Each degree of error moves the
unrounded TC code by 0.22 code at tt and 0.27 at ss, so the TC code stays
within half a code of its exact value for a hot insertion within 2.3 C of
125 C at tt and 1.8 C at ss. At 123 C neither corner changes code. At 127 C
both take the next TC code up, and the magnitude code follows by one code
because it is chosen at the new TC code. The box TC at tt is then 87.7 against
88.1 ppm/C, since the exact root (6.23) sits near the middle of codes 6 and 7.
At ss it rises from 126.0 to 149.2 ppm/C, still inside 250 ppm/C. The
output at 27 C stays within 9.978 to 10.028 uA at every trim.

The second figure is the reading error each code stands. Every row may read
off by up to a relative error e of its own value, with any sign on any row,
and we report the largest e for which the worst sign pattern moves the
unrounded code by less than half a code. The bench tries every sign pattern of
the rows a code reads and bisects on e. The magnitude code is judged at the
exact part's TC code, because otherwise it would jump with a TC code that the
same error has already moved. The TC root is the crossing of two nearly
parallel lines, so its four rows must be read to about 0.06 % of one another.
At tt the two rows at TC code 4 weigh about three times as much as those at
code 12, and at ss the rows at code 12 weigh about 1.8 times as much as those
at code 4.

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
     - 6, 28 / 6, 28 / 7, 29
     - 5.794 / 6.234 / 6.676
     - 88.1 / 88.1 / 87.7
     - 2.27
     - 0.058
     - 0.088
   * - ss
     - 9, 51 / 9, 51 / 10, 52
     - 8.742 / 9.288 / 9.833
     - 126.0 / 126.0 / 149.2
     - 1.83
     - 0.065
     - 0.104

The hot error for half a TC code comes from a straight line through the three
unrounded TC codes. Neither the other corners nor mismatch samples were run.
