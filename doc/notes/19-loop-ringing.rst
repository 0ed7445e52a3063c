Peaking loop rang after start-up
================================

*Schematic, before trim. Start-up bench at ss, -40 C, 3.0 V, 1 us ramp, and
the stability bench at ss (``signoff sim signoff/iref.toml startup|stability
--corner ss``), runs of 2026-12-25; an AC run of the settled macro with a
current injected at NGF, outside the project. Run folders not kept.*

**Seen.** Revision 2b took 27 us to settle after the ramp, against the 20 us
row. With a shut-off that tracks M1 the loop started in time, but the output
then rang at about 570 kHz and needed 24 us to stay within 1 %. The impedance
at NGF peaked at 27 times its DC value near 600 kHz. The stability bench
printed a phase margin of 180 degrees.

**Cause.** About 16 pF of subtrahend gates sit on NGF, M1's drain. Above a few
hundred kHz NGF no longer follows NIN, and M2's gate on the tap two segments
above NGF sees a share of NIN in phase. The loop gain never reaches 1, so the
phase margin says nothing, but it turns through -180 degrees at 0.90 of
unity: a gain margin of 0.8 dB. A 10 to 20 pF capacitor on PG or NIN only
moved the peak, and on PG it slowed the start to 55 us.

**Fix.** The subtrahend gates hang on NGF through a 40 kohm res_high_po
resistor (one for the fixed group, one for the TC legs), which makes their
capacitance lossy at the ringing frequency and carries no DC current. Gain
margin 9.7 to 13.5 dB at the five corners, start-up within 10.1 us at the
corners' ends. The stability bench now prints gain_margin_db, and a project
row holds it at 6 dB or more.

*Later.* With the drawn core (design note 20) the final CI run gives a gain
margin of 8.8 to 13.4 dB and start-up within 11.3 us at the corners' ends.
