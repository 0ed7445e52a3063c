Crossing runs outside CI
========================

*Schematic. Runs of 2026-12-25 of revision 2b with ``signoff sim`` on a
scratch configuration that adds the kit's sf and fs corners to
signoff/iref.toml (build/crossing, not kept): the op bench for the untrimmed
output (codes 8 and 32), the trim bench for the trimmed output (trimmed at
27 and 125 C at the supply named, then swept over -40 to 125 C), and the
start-up bench with a 1 us ramp.*

The corners of the specification pair the slow MOS corner with high
resistance and the fast one with low resistance. These runs take the other
pairings at their hard ends, and the two cross corners at 27 C.

.. list-table::
   :header-rows: 1

   * - Case
     - Untrimmed (uA)
     - After trim, -40 / 27 / 125 C (uA)
     - Drift after trim (ppm/C)
     - Start-up settling (us)
   * - ss, low resistance, -40 C, 3.0 V
     - 11.72
     - the trim bench refused the run (below)
     - not measured
     - 7.2 (ramped), 7.9 (forced)
   * - ss, low resistance, -40 C, 5.5 V
     - 11.75
     - 10.08 / 9.97 / 10.04
     - 97
     - 5.7, 6.4 (peak 47 uA)
   * - ff, high resistance, 125 C, 3.0 V
     - 9.43
     - 10.06 / 9.97 / 10.10
     - 98
     - 6.5, 7.4
   * - ff, high resistance, 125 C, 5.5 V
     - 9.47
     - 10.09 / 10.01 / 10.14
     - 100
     - not run
   * - ff, low resistance, 125 C, 3.0 V
     - not run
     - not run
     - not run
     - 5.2, 6.0
   * - sf, 27 C, 3.3 V
     - 12.58
     - 9.95 / 9.94 / 10.01
     - 61
     - not run
   * - fs, 27 C, 3.3 V
     - 7.66
     - 10.24 / 9.99 / 10.16
     - 185
     - not run

Every case that ran trims to within 1 % at 27 C and stays inside 250 ppm/C.
The fs corner is the weakest: its slope ratio is 1.81, under the factor of
two that the weighted subtraction is meant to have, the bow at code 8 is
2.8 %, and its TC code is 6.0 and its magnitude code 57, close to the top of
the DAC. The sf corner needs TC code 11.2 with 1.8 codes to spare.

**Failure.** At ss with low resistance and 3.0 V the trim bench refused its
run, because ngspice needed its transient operating point (after gmin and
source stepping failed) for one of the tester rows. The bench treats that as a
failed simulation, as it must. The trim rows of the specification run at
3.3 V, where the same corner converges, so no row is affected. It stays on
the pending list as an open item until the bench's DC runs converge there.

*Later.* The long sweep (``make tc-sweep`` at commit 12d107e, doc/tc_sweep.csv)
trims ss_lowres at 3.3 V and then runs it from -40 to 125 C at 3.0 V among the
other supplies. Powered up at -40 C and swept upward, every point converged:
98 ppm/C at 3.0 V, 9.945 uA at 27 C and 3.3 V. The trim bench's own tester rows
at 3.0 V were not rerun, so the item stays open.

*Later.* The analyses that failed were not tester rows. In the refused run
the eleven rows converged, and the three untrimmed record sweeps (TC codes 8,
4 and 12 at magnitude code 32, seeded from the 27 C settling run) needed the
transient fallback at their first point, -40 C. There it left the supply node
at 0 V and the loop off. The trim bench now takes a second way when its
one-deck run reports a transient operating point: every analysis of that run
is run again from a power-up by transient at its own codes and first
temperature, as the long sweep and the model bench do. A transient operating
point in one of these reruns still voids it. Where the one deck converges
nothing changes, and tt at 3.3 V gave the same figures before and after.

Run with ``signoff sim signoff/iref.toml trim --corner ss_lowres --schematic
--at vdd=3.0 --at temp=27 --samples 0`` at commit 0831b58 (schematic core, no
mismatch, tester rows and trimmed sweep at 3.0 V), the 16 power-ups and their
runs all converged, and the trimmed run converged in one deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Trim
   * - Output, 27 C, codes 8 and 32
     - 11.65 uA
     - before
   * - Slope ratio
     - 2.02
     - before
   * - Bow at code 8
     - 1.25 %
     - before
   * - Codes (TC, magnitude)
     - 10, 20 (unrounded 9.82, 20.40)
     - after
   * - Output, 27 C
     - 9.946 uA
     - after
   * - Box TC, -40 to 125 C
     - 98 ppm/C
     - after

The rows of the reruns agree with those of the refused run to within 3e-8.
The sweeps do not quite: the reruns lie 3.5e-5 above the refused run's
converged sweep points, and the one-deck sweep from 17 C sat 3.3e-5 below the
27 C row at 27 C, where the rerun meets it. That is far below any limit, but it
shows that a DC sweep seeded from another temperature can settle on a slightly
different point at this corner. The item is closed.

Revision 4
----------

*Extracted core with the other blocks from their schematics, commit 531c412,
runs of 2026-12-26 outside CI: ``signoff sim benches/crossings.toml
core_startup --corner ff_hot_3v0,ss_cold_5v5,sf_3v0,fs_5v5`` and ``signoff sim
benches/crossings_macro.toml BENCH --corner sf,fs`` for the op, line,
startup, stability and enable benches. Before trim. The trim bench itself runs
at the skewed corners in signoff/skewed.toml.*

Every row these benches carry held at every crossing. The core alone started
from its forced off state within 5.3 to 7.2 us with NGF at 0.46 V or more. At
sf and fs the untrimmed output was 10.11 and 9.79 uA, the line 0.12 to
0.17 %, start-up within 10.7 us with a peak of at most 1.24, the gain margin
10.3 to 10.8 dB with the loop gain at -0.62 to -0.74, and the EN toggles
settled within 11.4 us with at most 1.4 nA of supply current in standby. No
failure was found, so no item was added.
