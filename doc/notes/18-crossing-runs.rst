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
