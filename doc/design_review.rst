Design review
=============

The plan was reviewed twice before the first cut was built and once more on
the first cut itself. Each finding is kept here with the case that fails, its
severity, what was done about it and what covers it now. "Not covered" means
exactly that: no bench or test shows the fault yet.

Figures in the "fix" columns of the first two tables come from the CI run of
2026-12-25 on the schematic, before trim unless a row says otherwise; where a
row names the final CI run, that is the run of commit 2a9b75c with the
extracted core, named in the README. Figures
in the third table are those of the review's own simulations of the netlists
as they stood before the fixes it led to (R-5, R-9, R-10, R-12).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - DR-1
     - tt, 3.3 V: with every output device a copy of M1 the two slopes agree
       within a few percent, because every ratio depends on one quantity that
       barely moves with temperature. Forcing 2 : 1 swings the ratio threefold
       at the resistor corners.
     - blocking
     - The subtrahend device has a threshold 31 mV above M1's (W = 0.6 um,
       L = 0.8 um against W = 10 um, L = 0.5 um). Measured ratio 2.15 at tt.
       A plain channel-length offset was tried first and failed at the MOS
       corners (design note 1).
     - The trim bench prints minuend and subtrahend slopes and their ratio at
       every corner.
   * - DR-2
     - tt: slopes in a 1 : 2 ratio leave a bow of several percent, which the
       slope trim cannot remove.
     - major
     - Not fixed. The first cut bows by 7.1 % at tt (best straight line), so
       the drift row cannot be met. See R-2 below.
     - The trim bench prints the untrimmed bow; drift and drift_mismatch rows.
   * - DR-3
     - Untrimmed 13.0 uA and TC code 3: a plane fit over the four 27 C rows
       misses the product term and picks a magnitude code one step off.
     - major
     - The trim procedure uses the product form.
     - Known-answer tests at t = 3 and t = 11 and a plane-fit case in the trim
       procedure's tests.
   * - DR-4
     - A fixed chord target is wrong by 70 to 110 ppm/C at the resistor
       corners.
     - major
     - The TC code solves I_hot - (1 + tau) I_room = 0 with tau a straight
       line in the untrimmed room current, fitted over the five corners
       (worst residual 0.0037, see R-3). Only tt trims so far (R-1).
     - Trim procedure tests with tau not zero; tau fit tests; drift rows
       (failing, R-1 and R-2).
   * - DR-5
     - ff_highres needs more DAC range than the 60 to 119 units give.
     - blocking as budgeted
     - Loop in weak inversion. Untrimmed output at code (8,32) is 10.25 uA at
       tt and 8.18 to 12.96 uA over the five corners at 27 C and 3.3 V, a
       spread of 1.58 : 1.
     - mag_window rows; op bench function row.
   * - DR-6
     - Loop mismatch alone moves the TC by 2 to 5 codes with 50 um2 devices.
     - major
     - M1 and M2 are 160 um2 each. Mismatch still takes most of the TC window
       (R-7).
     - tc_window_mismatch row; `make mc`.
   * - DR-7
     - ff, 5.5 V: an NMOS cascode with 3.9 V across it loses about 1 % of its
       current to the substrate, and the mirror copies it into the loop.
     - major
     - M2 has two NMOS cascodes, the upper one on a VDD divider. NMOS devices
       in the current path see at most 2.16 V. One bias device saw 4 V (R-10).
     - line rows at every corner and three temperatures.
   * - DR-8
     - A loop probe in PG's diode connection measures the diode's own loop.
     - major
     - The stability bench breaks the loop in M2's gate leads with a Tian
       probe. Loop gain -1.47 to -1.65, phase margin 111.6 to 122.4 degrees.
     - falling_side and stability rows.
   * - DR-9
     - Good parts give tester currents outside a 5 to 20 uA check, and
       rounding can give code 16 or 64.
     - minor
     - The procedure accepts 4 to 25 uA and refuses codes outside 0 to 15 and
       0 to 63.
     - Refusal tests of the trim procedure.
   * - DR-10
     - The loop current's own error reaches the output multiplied by 5 to 13.
     - major
     - Both M2 cascodes, and a replica bias for the lower one so M2's drain
       follows M1's. Line is 0.09 to 0.21 % over the five corners and three
       temperatures.
     - line and line_stretch rows.
   * - DR-11
     - Tester rows at TC code 15 sit near 1 to 3 uA hot.
     - medium
     - The tester measures at codes 4 and 12.
     - Trim procedure tests.
   * - DR-12
     - M1 leaves saturation first at ff and 125 C.
     - medium
     - Resistor drop 0.21 V against a threshold of 0.68 V at ff, 125 C
       (review run).
     - Not covered by a printed figure yet.
   * - DR-13
     - A plain diode M7 sits far above the DAC drains and the ratio drifts.
     - medium
     - M7 is a cascoded diode whose bottom drain sits within 23 mV of NSUM
       (review run).
       Design note 3 records the case where NCAS was too low.
     - drift rows; magnitude rows.
   * - DR-14
     - At the extreme codes the output is small against the branch currents,
       so the model must be very accurate there.
     - low
     - The agreement figure is the error against the transistors' own
       output at the same code, temperature and corner, never rescaled.
       The worst case sits at magnitude code 63, not at the small outputs
       (model bench, design note 21).
     - agreement row.

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - C-1
     - The mismatch budgets ignore the gain from loop current to output, so
       an M2 offset that moves the loop by 2 % moves the TC by about
       450 ppm/C.
     - major
     - Mismatch samples are run in the first cut. Over 30 samples at tt the
       untrimmed TC code spans 4.8 to 10.5 and the untrimmed output has a
       sigma of 2.1 %, so the case holds in a milder form. Both windows keep
       more than 2 codes spare at tt (4.5 and 27.6); the corners are R-1.
     - tc_window_mismatch, mag_window_mismatch and drift_mismatch rows.
   * - C-2
     - A supply ramp can start the loop by displacement current even where
       the start-up would not, so ramp-only benches can pass a loop with a
       zero-current state.
     - major
     - PC's bias comes from a PG copy. The start-up bench also runs a copy of
       the macro at constant supply from a forced off state; it settles in
       2.2 to 4.0 us at every corner and both temperature ends.
     - startup_forced and startup_forced_current rows.
   * - C-3
     - A PMOS cascode cannot take the swing off M2's NMOS cascode, which then
       sees 3.5 to 4 V at 5.5 V.
     - major
     - Second NMOS cascode with its gate at a fixed share of VDD. The window
       this leaves at 3.0 V is narrow (R-5).
     - line rows.

Findings on the first cut
-------------------------

This review worked concrete cases through the netlists as built, by
simulation, before the corner work starts. The first two findings are
architectural and stay open for the next revision of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R-1
     - 27 C, 3.3 V, code 8: the untrimmed slope is -8 ppm/C at tt but +545
       at ss, -700 at ff, +691 at ss_lowres and -1036 at ff_highres. The MOS
       corner alone gives +613 and -878 ppm/C. The subtrahend-to-M1 current
       ratio moves by +6 % and -6 % although the two thresholds move together:
       the narrow device also widens with the active-area corner, and M1 at
       L = 0.5 um has three times the output conductance of the subtrahend
       device while NGF moves with the corner.
     - blocking
     - Fixed in revision 2b. The slope comes from channel length in the loop
       pair, and M1 is narrow enough that the kit's corner shift of its
       threshold matches M2's. The untrimmed TC code now spans 4.8 to 9.7
       over the five corners at an LSB of about 25 ppm/C (final CI run;
       RV-1, RV-4).
     - tc_window and tc_window_mismatch rows; the trim bench's tc_centre and
       slopes at every corner.
   * - R-2
     - tt: even with an ideal continuous subtrahend weight the best box is
       428 ppm/C, because the untrimmed output bows by 7.1 % with its vertex
       near 40 C. Moving the tap or offsetting the subtrahend gate does not
       null the curvature in this topology.
     - blocking
     - Reduced in revision 2b. The bow at code 8 is 0.9 to 2.1 %, and the
       drift after trim is 54 to 149 ppm/C over the five corners (RV2-2).
     - drift and drift_mismatch rows; the trim bench's printed bow.
   * - R-3
     - The chord function tau is not fitted (tau = 0), so the procedure asks
       for TC code -8 at tt and refuses the part.
     - major
     - Fixed: tau is fitted by the project's tau fit from the trim bench's
       five corner runs of 2026-12-25 (schematic, before trim), worst residual
       0.0037. The tt part now trims to TC code 8.
     - tau fit tests; magnitude and drift rows at tt.
   * - R-4
     - 5.5 V with IOUT above 4 V: the single output cascode loses current to
       impact ionisation, +12 to +17 % at IOUT = 5.5 V.
     - major
     - Fixed. Two stacked NMOS cascodes, the upper one on 0.83 VDD from a
       divider of its own, keep the output within about 0.1 % from IOUT =
       1.0 V to VDD once NCAS is right (design notes 14 and 15).
     - output_compliance row (project's own, 1 %) at 3.0 V and 5.5 V.
   * - R-5
     - ss_lowres, -40 C, 3.0 V: M2's lower cascode has only 0.10 V across it
       with VB2 at 5/8 of VDD; the output falls 0.25 % at 2.9 V.
     - medium
     - VB2 raised to 0.654 of VDD.
     - line rows at -40 C.
   * - R-6
     - ff_highres, 30 samples: the DAC needs 106.5 to 117.4 units against the
       117 that leave two codes spare.
     - medium
     - Fixed with R-1. The magnitude code needed runs from 6 to 60 over the
       corners and 30 samples, with a base leg of 58 units (design note 13).
     - mag_window and mag_window_mismatch rows.
   * - R-7
     - tt, 30 samples: the untrimmed slope has a sigma of 62 ppm/C and the best
       TC code spans 3.75 to 10.9. M1, the fixed subtrahend and M7 contribute
       about equally. M7 and the DAC run in weak inversion.
     - medium
     - Fixed. M7 and the DAC are W 0.5 um, L 20 um units at 0.24 to 0.45 V
       of overdrive, M1 is 160 units and the subtrahend 124 units at code 8.
       The 30 samples at tt span untrimmed TC codes 3.7 to 8.6 (final CI
       run).
     - tc_window_mismatch and drift_mismatch rows; `make mc`.
   * - R-8
     - tt, 30 samples: the mean output is 1.3 % under the nominal one, because
       each of the tiny subtrahend devices has an 11.8 mV threshold sigma in
       weak inversion.
     - minor
     - Fixed with R-1. The subtrahend units are W 5 um, L 8 um, so the
       mean of the 30 samples sits within 1 % of the nominal output.
     - `make mc` prints the mean against the nominal output.
   * - R-9
     - -40 C, 5.5 V: the shut-off device sinks only about the resistor
       current, so the injector leaks up to 0.6 nA into PG (+0.06 % output).
     - minor
     - Shut-off device widened to 400 um.
     - line rows at -40 C.
   * - R-10
     - 5.5 V: the PC pull-down sees 4.0 V, and the PMOS cascodes leak 0.4 to
       0.6 % by impact ionisation at ff, 125 C.
     - low
     - The PC pull-down gets a cascode on VB2. The PMOS leakage cancels
       between loop and minuend and is left.
     - line rows.
   * - R-11
     - Transient with the default trapezoidal method: the current of an ideal
       source holding IOUT rings by 30 % from step to step.
     - low
     - The start-up bench integrates with Gear; the op bench averages over
       20 us.
     - startup rows.
   * - R-12
     - tt, code 15: every TC leg cascode had the same width, so the unit
       currents of the legs differ by up to 3.4 % and the 7 to 8 step is
       0.905 LSB.
     - low
     - Leg cascodes scaled with their current.
     - Not covered by a figure yet (the long code sweep is not built).
   * - R-13
     - Two comments disagreed with the sizes beside them.
     - low
     - Corrected.
     - No test covers comments.
   * - R-14
     - A change review of the first cut against its starting commit: the op
       bench printed its output and supply current whatever the state of the
       loop, so a still-settling output could meet the function rows, and a
       dead macro could meet supply_current on its own.
     - low
     - The op bench prints its figures only when the output averages more
       than 1 uA over 180 to 200 us and moves by at most 0.01 % against
       140 to 160 us; otherwise the rows get no value and fail.
     - function_typical, function and supply_current rows.
   * - R-15
     - The same change review: the output cascode's comment claimed twice
       M7's current (it is 3.5 times at code 32), and the DAC units, switches,
       leg cascodes and start-up devices had no reason beside their sizes.
     - low
     - Comments corrected and reasons added with the operating figures of a
       tt, 27 C, 3.3 V transient of the schematic, run outside CI.
     - No test covers comments.

Sound cases on the first cut, from the same review simulations (schematic,
before trim, before the R-5, R-9 and R-10 fixes): every stack has headroom at 3.0 V, ss and
-40 C; M1 saturates at ff and 125 C with 0.47 V to spare; no gate sees more
than 5.26 V at 5.5 V; line is 0.09 to 0.27 %; start-up from ramps and from a
forced off state settles within 3.8 us everywhere; the loop has one DC
crossing, on the falling side, and a phase margin above 110 degrees; the
magnitude spread at code 8 is 1.58 : 1 at 27 C; supply current is 22.9 uA.

Revision 2
----------

The first cut's review led to revision 2 of the plan, which takes the slope
difference from channel length in the loop pair (M1 at L = 8 um, M2 at
L = 2 um). The plan's own second round found three faults in its first form.
Revision 2 as first built here (M1 and taps W 10 and W 3 um at L = 8 um, M2
W 10 um at L = 2 um, the tap one segment above M1's drain, density ratio 3)
was then reviewed by simulation on the same model files as the benches, which
found RV-1 to RV-8. That led to revision 2b (doc/revision2_plan.rst): a
narrow M1 of W 1.2 um whose corner shift matches M2's, a density ratio of 5,
M2's gate two segments above M1's drain and the subtrahend units W 5 um,
L 8 um across the whole resistor. Revision 2b had a review of its own,
RV2-1 to RV2-8.

Figures in this section come from `signoff sim` runs of the schematic on
2026-12-25, before trim unless a row says after, and from the loop
characterisation (design note 6), unless a row names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - DR2-1
     - Unlike short geometries in the loop pair drift apart over the corners
       (untrimmed slope +1651 and -2559 ppm/C at ss and ff).
     - blocking
     - Wide units at L = 8 um and L = 2 um (revision 2), then the matched
       narrow M1 of revision 2b (RV-1).
     - tc_window rows; trim bench tc_centre at every corner; design note 6.
   * - DR2-2
     - Bow of 3.9 to 8.9 % with the first form's pair.
     - blocking
     - Revision 2b bows by 0.9 to 2.1 % at code 8 (RV2-2).
     - drift and drift_mismatch rows; trim bench bow_pct.
   * - DR2-3
     - The MOS corner moved the untrimmed output by 0.83 to 1.18 of tt.
     - major
     - Revision 2b moves it by the resistor corner mostly: 8.4 to 12.9 uA
       at code (8, 32), 27 C, 3.3 V, all inside the DAC with 10 codes spare.
     - mag_window rows; op bench function row.
   * - RV-1
     - The benches' model files shift an NMOS threshold at a corner by
       20 mV x (0.8/L + 0.9)(0.315/W + 0.955) and its width by 45 nm, so the
       first build's L = 2 um M2 moved 6 mV against the L = 8 um M1. The
       loop current moved by 11 % and the difference current by 16 % over
       ss and ff. The plan's premise study had used the binned model
       library, where this gap moves by about 1 mV.
     - blocking
     - Revision 2b: M1 W 1.2 um (corner factor close to M2's), subtrahend
       units W 5 um, M1 near 0.16 uA a square, where the resistor corner
       leaves the untrimmed slope alone. Untrimmed slope at tt's weight -10
       to +50 ppm/C over the five corners (design note 6).
     - tc_window rows at every corner; characterisation script.
   * - RV-2
     - Magnitude window: the difference current spread 2.26 : 1 over the
       corners with the first build, beyond a base leg near 60.
     - blocking
     - Fixed with RV-1; base leg of 58 units with M7 of 14 units.
     - mag_window and mag_window_mismatch rows.
   * - RV-3
     - falling_side failed at 4 of 5 corners (loop gain +0.08 to +0.29),
       because the density ratio of 3 was too low with M1 in moderate
       inversion.
     - blocking
     - Density ratio 5. Loop gain -0.54 to -0.83 at the five corners.
     - falling_side row.
   * - RV-4
     - The first build's untrimmed TC codes ran from 7.0 to 21.4.
     - major
     - Fixed with RV-1; one subtrahend unit a code (about 25 ppm/C), 116
       fixed units, the trim bench's tc_centre 3.1 to 11.4 over corners and
       samples (design note 12).
     - tc_window and tc_window_mismatch rows.
   * - RV-5
     - NCAS and the cascodes it biases: M7's cascode and the fixed
       subtrahend's cascode had too little drain at some corners.
     - major
     - NCAS resistor and cascode densities resized (design note 11).
     - magnitude and drift rows; compliance row.
   * - RV-6
     - M2's lower cascode at 7 mV of drain at ss, -40 C, 3.0 V with the
       first build.
     - minor
     - With revision 2b it has 69 mV against 38 mV of saturation voltage
       (RV2 review run); line is met.
     - line rows at -40 C.
   * - RV-7
     - Half a magnitude step at the lowest usable code is 0.81 % with a base
       of 60.
     - minor
     - The trim uses measured bit weights. The highest part needs 64 units,
       0.78 % a half step; the magnitude rows are met at every corner and
       sample (9.95 to 10.05 uA after trim).
     - magnitude and magnitude_mismatch rows.
   * - RV-8
     - Netlist comments disagreed with the sizes.
     - minor
     - Rewritten with the netlists.
     - No test covers comments.
   * - RV2-1
     - Start-up at ss, -40 C, 3.0 V took 27 us after a 1 us ramp. The
       W 400 um shut-off turned the injector off at NIN = 0.71 V against
       0.91 V final. Behind it lay a near-oscillation: the loop turns in
       phase near 600 kHz with the 16 pF of subtrahend gates on NGF, and
       rang with a Q near 20. Its phase margin read 180 degrees because
       the loop gain never reaches 1; its gain margin was 0.8 dB.
     - blocking
     - The shut-off is 120 of M1's units, so it releases the injector near
       the loop's own current, and a 40 kohm resistor in the subtrahend
       gate line makes that capacitance lossy. Gain margin 8.8 to 13.4 dB,
       start-up within 11.3 us at the corners' ends (final CI run).
     - startup and startup_forced rows; stability_gain_margin row (project,
       6 dB).
   * - RV2-2
     - The box left at the trim's own weight is 1 to 2.2 %, not the 0.45 %
       best-line bow of the sweep.
     - major
     - Not fixed. Drift after trim is 55 to 149 ppm/C at the five corners
       and at most 106 ppm/C over 30 samples at tt, inside 250 ppm/C (final
       CI run). The 100 ppm/C stretch row is missed at ss.
     - drift, drift_mismatch and drift_stretch rows.
   * - RV2-3
     - The TC window was off-centre with 114 fixed units.
     - medium
     - 116 fixed units; codes 3.1 to 11.4 over corners and samples.
     - tc_window rows.
   * - RV2-4
     - At the sf and fs corners (not among the five) the slope ratio falls
       to 1.80 (fs) and the TC code rises to 15 (sf).
     - medium
     - Not fixed. In the trim bench fs trims to 185 ppm/C with a slope
       ratio of 1.81, and sf needs TC code 11.2 (design note 18).
     - Outside CI; design note 18.
   * - RV2-5
     - Start-up peak of 24 to 61 times the final output.
     - minor
     - The peak is now at most 4.8 times the final output at the corners'
       ends (ff_highres, -40 C, from the forced off state, final CI run;
       4.2 times on the schematic), above the three times aimed for. A weaker injector starts too slowly when cold (design note 8).
     - startup bench prints peak_ua; no row.
   * - RV2-6
     - Line stretch of 0.5 % missed by the loop alone at ss, -40 C.
     - minor
     - None; the 2 % row is met with a wide margin.
     - line and line_stretch rows.
   * - RV2-7
     - tau was still the first cut's fit.
     - minor
     - Refitted over the five corners (worst residual 0.0023).
     - tau fit tests; drift rows.
   * - RV2-8
     - Stale statements in the plan and netlists.
     - minor
     - Rewritten.
     - No test covers comments.

A change review of the revision 2 work read the diffs of the benches, the
trim procedure, the tests, the Makefile, the configuration and the output
stage, and skimmed the generated netlists. It ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - CR-1
     - A loop that keeps ringing has equal 20 us averages, so the op bench
       took it as settled and printed its figures.
     - major
     - The op bench also needs the peak-to-peak output over 180 to 200 us
       under 0.1 %. A CI run then found 3.5 % at ss, -40 C, 3.0 V: the
       trapezoidal rule's step-to-step ringing of the ideal source's current
       (as in R-11), not the circuit's, because with Gear integration the
       same run swings by 1e-7 %. The op and compliance benches now
       integrate with Gear.
     - function rows; `make sim` ringing case.
   * - CR-2
     - The compliance bench checked settling only before its sweep.
     - major
     - No figure when a level drifts by more than 0.01 % or any window
       swings by more than 0.1 % peak to peak.
     - output_compliance row.
   * - CR-3
     - For a DAC that steps back the unrounded magnitude code (28.4) could
       round to another code than the one issued (32).
     - major
     - The unrounded code is the issued code plus the target's place along
       its own step, held to half a code inside the DAC.
     - trim procedure test of a DAC that steps back.
   * - CR-4
     - The gain margin of a loop that is positive at DC jumped between 0.9
       and 161 dB with the sign of a tiny phase error.
     - medium
     - A loop positive at DC takes its DC gain as the margin.
     - gain margin test with both signs of the phase error.
   * - CR-5
     - The unknown-row case of a trim test had become a repeat of the new
       MAG5 tester row.
     - minor
     - The case uses a row that is not a tester row again.
     - trim procedure tests.
   * - CR-6
     - The loop characterisation script and the mismatch script each build
       a header and a .spiceinit of their own.
     - low
     - The kit's file list is shared now, and since the read of the drawn
       core (RD-3) the header and the .spiceinit lines too.
     - Not covered.

Drawn core
----------

The drawn core had a review of its own before the final CI run. A fresh
reviewer read the layout scripts, the core's configuration and bench, the
bench changes for the extracted netlist, both fault patches, the tests and
design note 20, and skimmed the plot script and the leaf netlists. It ran the
unit tests, DRC and LVS of the core, the stability bench at tt on the
extraction, the probe selection of the trim and stability benches on that
extraction, and the layout fault and a moved resistor tap through LVS. It
did not run the trim bench, the core's own bench, or either configuration
whole. The findings were on the layout as it stood then (M2 in the small
NMOS block).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - DC-1
     - `make mc` built its netlist from the [library] cells, which now list
       the core and no longer its three blocks, so every seed would have
       stopped on undefined subcircuits.
     - blocking
     - The mismatch script reads a drawn cell from its extraction
       (`make mc` draws and extracts first).
     - mismatch netlist test.
   * - DC-2
     - M2 sat in the small NMOS block, about 150 um from M1's centre, while
       by the plan's estimate the loop current moves by 1.5 to 2 % for each
       mV between them.
     - major
     - M2 is the middle row of the common-centroid array, between two M1
       rows, its units centred on the array's centre like M1, the
       subtrahend and the shut-off.
     - layout tests of the drawn centres and of M2's row; LVS.
   * - DC-3
     - The core's running row (supply current of at least 6 uA) was near
       the bias chains' own 4 to 5 uA at 5.5 V.
     - major
     - The row now holds NGF, M1's drain, at 0.3 V or more at the end of
       the run; it sits at 0 V while the loop is off and at 0.48 to 0.81 V
       while it runs at the five corners (final CI run; 0.46 to 0.84 V at
       the crossings of design note 20). The supply current stays printed.
     - core_conducting row.
   * - DC-4
     - The README still said the core was not drawn; design note 20 quoted
       runs that no committed configuration can repeat, and a DC claim
       from one corner.
     - major
     - README and note 20 rewritten from the final CI run; the crossings
       of the core alone are benches/crossings.toml.
     - Not covered (documents).
   * - DC-5
     - The shut-off rows' drain bus (SU, the injector gate behind 2 Mohm)
       ran 265 um beside the NIN gate bus: 106 fF between them, against
       45 fF from SU to VSS (the reviewer's extraction of the core at that
       commit).
     - minor
     - The rows' gates are joined by their local interconnect strap, and
       only the gates under the trunks reach metal 2. SU to NIN is now
       57 fF and NIN's wiring 1.09 pF, against 1.29 pF before (extractions
       by signoff run signoff/core.toml --only pex of the two layouts).
     - Not covered (extraction figures, no row).
   * - DC-6
     - The PMOS block sat at the left end, far from the blocks it feeds.
     - minor
     - It is centred over the row of blocks.
     - Not covered.
   * - DC-7
     - The tallest cascodes of the small NMOS block stand 13.8 um above
       their only tap.
     - minor
     - Left. Neither DRC deck checks latch-up spacing, and the block has
       no PMOS of its own.
     - Not covered.
   * - DC-8
     - Layout tests recomputed centres from constants, repeated the
       unit-count and port checks that LVS makes, and did not look at the
       PMOS order.
     - minor
     - The centres are measured on the drawn rows, the repeats are gone,
       and the PMOS copies are tested to centre on the diode unit.
     - layout tests.
   * - DC-9
     - Two comments claimed a metal 2 trunk (it is metal 3) and cascodes
       above their mirror units (they are below).
     - minor
     - Corrected.
     - Not covered.
   * - DC-10
     - Schematic runs of the core (make sim, make mc) had lost their
       estimated wire loads with the layout.
     - minor
     - make sim and make mc simulate the extraction. The loop
       characterisation script still runs the loop's schematic alone, as
       a design aid.
     - Not covered.
   * - DC-11
     - The subcircuit count was written twice (stability and trim
       benches); the layout fault was a long jumper rather than a slip.
     - minor
     - The count is in benches/common.py. The layout fault now moves one
       M1 drain onto M2's drain trunk, the wrong device named by the
       plan, over a short jog; its shape is still a deliberate one.
     - faults check of the core.

Read of the whole change before hand-in
---------------------------------------

Before hand-in the diffs of revision 2b and the drawn core were read once
more against the review checklist: every netlist (spice/), every bench and
its script (benches/), the trim procedure, the layout scripts, both
configurations, the CI script and the Makefile, both fault patches, the
tests' diffs, the README and design notes 19 and 20. It ran the core's own
bench at tt on the extraction, a copy of its deck with the dead-core branch
forced, and DRC and LVS of the core with the layout fault applied (LVS
fails, DRC passes, as design note 20 says). It did not rerun the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - RD-1
     - The damping resistors in the subtrahend gate lines had no reason for
       their size beside them in the netlists; it stood only in a comment
       of the generator.
     - minor
     - The generator writes the reason into both netlists (129 squares,
       about 40 kohm, lossy against the gates near the loop's ringing).
     - Not covered.
   * - RD-2
     - The core's own bench printed a settling time for a core that stayed
       off: a dead core settles at once, so the start-up row could pass
       on it and only the conducting row would fail.
     - minor
     - The bench withholds the settling time when NGF ends under 0.1 V.
     - core_startup row; the withheld branch ran on a copy of the deck
       with its threshold raised, not on a dead core.
   * - RD-3
     - The mismatch script and the loop characterisation script still
       wrote the kit header and the .spiceinit lines each on its own
       (CR-6).
     - low
     - Both call benches/common.py; their headers came out the same,
       line for line, before and after.
     - Not covered.
   * - RD-4
     - The README's description quoted slopes (1800 ppm/C, a ratio of 2.2,
       110 ppm/C untrimmed) that named no run.
     - minor
     - The figures now name the final CI run, or the revision-2 plan's
       loop sweep where they come from it.
     - Not covered (documents).

Model and long sweep
--------------------

The model, its bench, the trim reader and the long sweep were built after the
drawn core. No part of the circuit or the layout changed, so the plan had no
new review. These are the faults that the work itself turned up, with the
runs that showed them (``signoff sim signoff/iref.toml model --corner ...``
and ``make tc-sweep``, 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - MD-1
     - First fit at tt: 0.87 % against the 1 % row, with the same wavy
       error at every code. A 0.1 mV residual in dV12 came back through
       the subtrahend's exponential as 0.37 % of the output, and M7 is
       13.94 DAC units, not 14.
     - major
     - dV12 cubic, n read at the subtrahend unit's own gate, M7's count
       from the block runs (design note 21). Worst error 0.25 % at tt.
     - agreement row at five corners.
   * - MD-2
     - ss_lowres at 3.0 V: the macro's DC sweeps lost their operating point
       between -39 and -40 C when seeded at 27 C with other codes, in 5 C
       and in 1 C steps and with up to 500 Newton iterations a point.
       ngspice's transient fallback then landed on a state with NIN at
       1.7 mV and the output at -0.28 uA. The long sweep's trimmed run at
       that corner and supply failed the same way.
     - major
     - Each code pair is powered up at -40 C by a transient with its own
       codes and swept upward from that state. The operating point at
       -40 C must agree with the power-up's settled output within 0.2 %.
       The log check that voids a run with a transient operating point is
       kept.
     - agreement row at ss_lowres; the long sweep's record.
   * - MD-3
     - At ss_lowres, 3.0 V and 27 C the DC operating point of the untrimmed
       macro (11.636 uA) and the end of a 40 us power-up (11.650 uA) differ
       by 0.13 %, and two DC runs that reached 25 C by different paths gave
       11.639 and 11.653 uA. Both ends of each pair converged.
     - low
     - Not resolved. The difference sits at ND and NGD (0.26 mV) and at the
       TC3 leg's drain (0.6 mV). It is under a fifth of the agreement
       limit, and no row's figure at that corner is near its limit.
     - Not covered.
   * - MD-4
     - The trim bench takes the last sample of its settling run as the
       settled output. At ss and 3.0 V the held output's current rings
       between 8.27 and 8.46 uA from step to step under trapezoidal
       integration, so its check against the operating point (0.2 %) fails
       there.
     - low
     - The long sweep and the model bench take the last window's mean. The
       trim bench was first left as it was, because its rows run at 3.3 V,
       where the check holds. In revision 3 it takes the mean too (R3-3).
     - tests of the trim bench's settled output (a thrown last sample in
       both directions, a moving and a dead run).
   * - MD-5
     - The first tap fault took M2's gate one segment higher (5/8 of the
       drop). At ff and ff_highres, 5.5 V, the faulted core alone then sat
       with NIN at 5.0 V and NGF at 20 mV, where the subtrahend unit is off
       and its slope cannot be read. The model bench stopped there with no
       figure, so the fault gave no value at two corners and the CI run of
       30386f4 did not count it as caught.
     - major
     - The fault takes M2's gate one segment lower (7/8 of the drop), also
       a slip that keeps DRC and LVS clean. The model then misses the
       transistors by 102 to 184 % at the five corners (runs on a patched
       clone of 30386f4). The bench still refuses a fit it cannot make.
     - the tap fault in CI.

Revision 3: power-down and supply rejection
-------------------------------------------

Revision 3 adds the enable pin EN and works on the supply rejection. The
third round of the plan's review worked cases through the enable pin on
scratch copies of the netlists, at the five corners and both temperature
ends, with switch sizes of its own. Its three findings are below with what
covers each now, followed by the faults that the revision's own work turned
up. Figures are on the schematic core from ``signoff sim`` runs of
2026-12-25 unless a row names the CI run of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - DR3-1
     - EN through one inverter and a PG pull-up whose gate is EN itself:
       at ff, 5.5 V and 125 C, EN at 5.0 V cost 8.3 % of the output, and
       EN from 3.3 V logic on a 5.5 V supply drew 169 uA through the
       inverter.
     - major
     - EN drives two inverters of W 0.42 um, L 20 um (iref_enable), so
       every switch sees a rail; the PG pull-up is a W 0.42 um, L 20 um
       PMOS on RUN. The pin table gives EN's levels: high from VDD - 0.5 V,
       low up to 0.3 V. The inverters' threshold sits at 1.26 to 1.30 V on
       3.0 V and 2.15 to 2.24 V on 5.5 V, and with EN swept between the
       rails they draw at most 4.1 uA (ff, -40 C, 5.5 V).
     - enable_level row at every corner (EN at VDD - 0.5 V within 0.1 %);
       standby rows; the enable_input bench's threshold and current,
       reported.
   * - DR3-2
     - The drift stretch at ss: a bow of 2.1 % leaves at least 127 ppm/C
       whatever line the trim takes.
     - minor
     - Not a part of revision 3; revision 4 works on the bow. The smaller
       M2 cascodes of R3-4 moved the drift after trim at ss to 118 ppm/C
       on the schematic (design note 22), still over the stretch.
     - drift_stretch, printed; the trim bench's bow_pct at ss.
   * - DR3-3
     - After an EN rise the output peaked at 4.03 times its final value
       (ff_highres, -40 C), and at 4.8 times after a ramp from the forced
       off state.
     - minor
     - Three attempts (design note 23). Degenerating the injector by 100
       and 200 kohm left the EN rise at ss, 5.5 V at 2.04 to 2.18 and
       slowed the start at ss, -40 C to 19.1 us. Kept: the DAC's gate
       line behind about 250 kohm with M7's gates on ND, a low-pass that
       the output sees and the loop does not. Peaks 1.00 to 1.57 on the
       schematic.
     - startup_peak, startup_forced_peak, wake_peak and enable_ramp_peak
       rows (2, the project's own), beside the 20 us rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R3-1
     - With the power-down switches in, the model bench's run of the core
       alone, a plain DC sweep from zero at tt, needed ngspice's transient
       operating point. The VB2 divider's foot switch alone caused it;
       a PMOS at the divider's top and wider switches did the same.
     - major
     - The bench powers the core alone up by a transient at -40 C at each
       supply and sweeps from that state, as the long sweep does for the
       macro. The log check that voids a transient operating point stays.
     - agreement row at five corners, and the tap fault.
   * - R3-2
     - The trim bench at ss with low resistance and 3.0 V (the crossing
       item of design note 18): its three record sweeps, seeded at 27 C,
       needed the transient operating point at -40 C and left the loop off.
     - medium
     - When the one-deck run needs it, every analysis runs again from a
       transient power-up at its own codes and first temperature, and each
       rerun's first point must agree with its power-up. At the crossing:
       9.946 uA and 98.0 ppm/C after trim (design note 18). The normal path
       is unchanged.
     - tests of the fallback, its grouping and its agreement check; the
       crossing run, outside CI.
   * - R3-3
     - MD-4: the trim bench's settled output was its last sample.
     - low
     - The last window's mean.
     - tests of the trim bench's settled output.
   * - R3-4
     - Supply rejection (the project's own aim of 40 dB from DC to 1 MHz):
       -3.0 to 6.7 dB at the five corners before revision 3 (extracted
       core), the worst between 0.4 and 1 MHz.
     - major
     - Current injected into single nodes found PG and c2, M2's two
       cascode nodes, reaching the output 24 times over; the W 40 um
       cascodes' junctions carried VDD's ripple into them. Three attempts
       (design note 22): kept, the cascodes and the VB1 replica at W 4 um,
       VB2 at 0.70 of VDD and a narrower PC diode. With the DAC gate filter
       of DR3-3 too, tt reaches 17 dB at 1 MHz and 29 dB at 100 kHz on the
       schematic, and 9.5 and 19.3 dB on the extracted core (CI run of
       6d28c3b, worst corner 3.5 dB). The aim is out of reach inside the existing blocks: what
       is left enters through the trim pins' switches, the output cascode
       and the PMOS cascodes at 5.5 V. A pre-regulated internal rail would
       be a change of architecture and is not built.
     - supply_rejection row, on the pending list with its best figure.
   * - R3-5
     - The standby rows would pass on a part that never ran.
     - minor
     - The toggle bench prints no standby figure unless the output ran
       before EN fell.
     - standby rows; the standby divider fault (the VBO divider's switch on
       VDD) is caught by standby_supply.
   * - R3-6
     - The tap fault's model bench at ss_lowres: the macro's operating point
       at -40 C, MAG 0 and TC 15 needed ngspice's transient fallback even
       from its own power-up, so the fault gave no figure there and CI did
       not count it as caught (CI run of 47cb600). Shunting every node with
       1e12 ohm on every run let it converge but moved the sweep at
       ff_highres to another state at 125 C (NIN 4.6 V, 318 uA; CI run of
       5b9fcbe, agreement 98 %).
     - major
     - The shunt is used only to repeat a run that needed the transient
       fallback, and every macro sweep must stay continuous (no step over
       5 % between neighbouring points). The faulted core then misses by
       182 % at ss_lowres; the unfaulted ff_highres gives 0.30 %.
     - agreement row and the tap fault in CI; tests of the continuity
       check with the jump at either end of the sweep.

Revision 4: the compensation over the kit's whole corner space
--------------------------------------------------------------

Revision 4 changes the subtrahend unit from W 5 um, L 8 um to M1's width and
half its length (W 1.2 um, L 4 um), so that a threshold corner moves the
subtrahend's exponent as far as it moves the loop pair's drop (design note
26). The TC legs became 5, 10, 20 and 40 of the new units, the fixed group 260
units, M7 15 units, and the chord function was refitted. We took a device
size inside an existing block for no change of architecture, but the plan as
built at commit d1e63bf still had a fresh review, which worked cases through
it with single-corner runs of the schematic (trim at tt, ss, ss_lowres and
ff_highres, four mismatch samples at ff_highres, stability and start-up at ss
and ff_highres against the commit before revision 4, line at ss, and LVS).
It did not run the enable, small-signal, op, compliance or model benches, nor
any extraction. Its findings and our own are below. Figures are from
``signoff sim`` runs of 2026-12-26 unless a row names the CI run of the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - RV4-1
     - The drawn core was still revision 3 at d1e63bf: LVS found the old
       subtrahend (W 580 um in all against 312 um) and 14 M7 units.
     - blocking
     - The subtrahend rows redrawn as 33, 32, 32 and 33 units on each side
       of M2, their counts read from spice/arrays.py, and M7 as nine rows
       of 15 units on one centre (design note 20). signoff/core.toml ends
       SIGNOFF PASS.
     - LVS in signoff/core.toml; layout tests that every schematic unit is
       drawn with its nets and size.
   * - RV4-2
     - The unit test of the default chord fit still asked for tau0 > 0, and
       the refitted tau0 is negative, so pytest failed.
     - blocking
     - The test bounds the fit's size, not its sign.
     - tests/test_trim.py.
   * - RV4-3
     - The model's fit and the Verilog-A card still counted 116 subtrahend
       units of W 5 um, L 8 um, TC legs of 1 to 8 and 14 M7 units.
     - medium
     - Both take the revision-4 counts. Agreement 0.24 % at tt on the
       schematic before the CI run.
     - agreement row at every corner.
   * - RV4-4
     - With about 5 pF of subtrahend gates behind the 40 kohm damping
       resistor instead of 16 pF, its loss near the loop's 1 MHz phase
       crossing fell and the gain margin at ss dropped from 10.3 to 7.3 dB
       on the schematic, and to 6.4 dB on the extracted core.
     - medium
     - 64 gates of W 5 um, L 8 um with drain and source on VSS behind the
       damping resistor, drawn as two rows at each edge of the array. Gain
       margin 10.0 to 13.4 dB at the five corners on the extracted core
       (CI run of 3355ec4).
       32 gates gave 9.9 dB on the schematic, 64 gave 11.0 dB, and the
       start-up peak at ss rose from 1.00 to 1.14 with 64.
     - stability_gain_margin row; the peak rows.
   * - RV4-5
     - The TC window at the CI corners' edges fell from 4.3 to about 2.5
       codes (ff_highres and ss_lowres). A part 3 sigma off at such a corner
       would keep about 1.5 codes, which no row sees because the samples run
       at tt only.
     - medium
     - Not fixed. The ss and ff corners move the centring code by about 4
       codes each way (R4-1), and the code range was spent on spanning them.
       A finer TC code would need a fifth bit. The part stays trimmable, as
       the window counts codes to the end of the range.
     - tc_window rows at the eleven corners; recorded here.
   * - RV4-6
     - The chord function was fitted with 14 M7 units, so the tester's room
       currents sat 6.7 % off the fit's, and the chord missed the best code
       by 0.19 code at ss_lowres.
     - low
     - Refitted with 15 units, then on the extracted core over the eleven
       corners (tau0 = -0.00746, tau1 = -0.00083 per uA, worst residual
       0.0008).
     - drift rows at the eleven corners.
   * - RV4-7
     - The README, the array comments and the size comments still spoke of
       the old unit, and no note recorded the M7 change.
     - low
     - Design note 26, the comments typed out by spice/arrays.py, the
       README and the datasheet.
     - none in CI.
   * - R4-1
     - The kit's ss and ff corners change more than the threshold: the
       active and poly CD (wint 22.5 nm a side, lint 5.5 nm) and the gate
       oxide (0.5 nm), which sf and fs leave alone. A split by threshold
       shifts alone (design note 24) reproduces fs and sf but not ss: with
       the new unit the run tt plus ss's two threshold shifts gave TC centre
       8.3 where ss itself gives 12.9.
     - minor
     - No fix needed in the circuit. The design notes now say which corners
       carry which changes, and the eleven-corner trim runs, not the split,
       sized the TC legs.
     - trim bench rows at the eleven corners.
   * - R4-2
     - The bow at ss was 2.07 % in the CI run of dca29c6 and 2.01 % in that
       of 6d28c3b, over the 2 % gate of revision 2, while the drift rows
       passed.
     - minor
     - Mended by the new unit: 0.77 % at ss and 0.48 to 1.02 % at the
       eleven corners on the extracted core (CI run of 3355ec4).
     - the trim bench's bow_pct, printed at every corner.
   * - R4-3
     - The start-up sense fault's patch no longer applied after the layout
       script's row table moved, so its CI run would have been a crash, not
       a catch.
     - minor
     - The patch was remade on the new script. On a patched copy the
       function row misses at four of the five corners (up to 47.7 uA).
     - the fault in signoff/iref.toml.
   * - R4-4
     - The smaller subtrahend moved the worst supply rejection from 3.5 to
       3.1 dB (ss, 1 MHz, extracted).
     - minor
     - None; the row was already out of reach (design note 22) and stays
       on the pending list with the new figure.
     - supply_rejection row, pending.
   * - R4-5
     - The circuit tap fault ran the model bench at every corner and at
       ss_lowres needed the shunted repeat, the longest job of CI.
     - minor
     - The tap fault is aimed at the typical output row (5.75 uA with the
       fault on revision 4), and a fault of its own on the model's tap
       keeps the agreement row covered. The shunted repeat of the model
       bench is now reached by no CI job, so R3-6's cover is its unit
       tests alone.
     - function_typical and agreement rows with their faults.
   * - R4-6
     - The loop had a second stable state at ff_highres, 5.5 V and 125 C:
       with NIN pulled past about 4.2 V, M1 falls into triode, M2's tap
       follows NIN and the PMOS mirror holds the output at 306 uA. The
       model bench's DC sweep fell into it from 123 to 124 C (CI run of
       43e694d, agreement not measured there), and a transient from that
       state stayed in it. It predates revision 4 (R3-6 saw it with every
       node shunted), and no bench started anywhere but at zero current.
     - major
     - A diode of W 2 um, L 2 um from NIN onto NGF, across the peaking
       resistor (design note 27, four attempts: a two-diode stack to VSS
       left a floating node that failed the small-signal benches' operating
       point check in the CI run of 89003ce). The model bench now sweeps a
       code pair downward from a power-up at 125 C where the upward sweep
       leaves its state, and the downward sweep must be continuous too.
     - single_state row (a forced high state against a plain power-up, at
       5.5 V, -40 and 125 C, every corner) and the NIN clamp
       fault, which brings the 59 times back; the model bench's continuity
       check.
