Start-up injector overshot the output
=====================================

*Schematic, before trim. Start-up bench, 1 us ramp
(``signoff sim signoff/iref.toml startup --corner CORNER --at temp=T --at ramp_us=1``),
runs of 2026-12-25 with the committed loop; the run folders were not kept.*

**Seen.** With the first cut's W 2 L 1 injector the output peaked at 176 uA
(ramped) and 189 uA (forced) at ss_lowres and -40 C against 9.6 uA final,
although it settled in 2.1 us.

**Cause.** With the loop off the injector gate SU sits at the diode's level and
the injector, at four times the diode's W/L, pulls PG far below its operating
level before NIN has charged enough to turn the shut-off device on.

**Fix.** The injector is W 1.5 L 4, 0.75 times the diode's W/L. A weaker one
starts too slowly at ss_lowres and -40 C.

.. list-table::
   :header-rows: 1

   * - Injector
     - ss_lowres, -40 C: settle (us), peak (uA)
     - ff, 125 C: settle (us), peak (uA)
   * - W 2 L 1
     - 2.1, 176
     - not run
   * - W 2 L 4
     - 13.1, 34
     - 5.9, 66 (forced 92)
   * - W 1.5 L 4 (committed)
     - 17.4, 23 (forced 18.4, 25)
     - 8.1, 48 (forced 7.0, 69)
   * - W 1 L 4
     - 24.6, 11
     - not run
   * - W 1 L 8
     - 35.3, 9.7
     - 18.7, 12 (forced 18)

The peak stays above three times the final value at ff and 125 C (about
5 to 7 times) and at ff_highres and -40 C (39 uA ramped, 53 uA forced,
against 9.0 uA). A shut-off that acts before NIN reaches its final level would
be needed to go lower without slowing the cold start.

Later: with revision 2b the W 400 um shut-off released the injector far too
early and start-up took 27 us at ss, -40 C. The shut-off is now 120 of M1's
units and the subtrahend gate line is damped (design note 19). The peak is 2
to 4.2 times the final output at the corners' ends.

*Later.* With the drawn core (design note 20) the final CI run shows a peak
of up to 4.8 times the final output (ff_highres, -40 C, from the forced off
state).
