Upper output cascode took most of the swing
===========================================

*Figures from `signoff sim signoff/iref.toml compliance --at vdd=3.0,5.5` at the
five corners on revision 2's schematic before trim, rerun outside CI on copies of
the netlist with the NCAS resistor cut to 150 um (design note 15), at the
starting output of about 26 uA and with M7 at 68 units for about 10 uA; those
copies were not kept.*

**Seen.** With the upper cascode's gate at 0.714 VDD (14 equal segments, the tap
four from the top), the split at VDD = 5.5 V and IOUT = 5.5 V was 3.14 V across
the upper device and 2.12 V across the lower one. The upper device was then
well inside the range where impact ionisation grows fast.

**Cause.** We had taken the upper device's gate-source drop as about 0.9 V. With
its source near 2.4 V the body effect lifts its threshold, and at 26 uA in a
40 um x 2 um device the drop was 1.57 V, so OM sat 0.5 V lower than planned.

**Fix.** VBO moved to 0.833 VDD (18 equal segments, tap three from the top). At
5.5 V the two devices now take 2.46 to 2.63 V (upper) and 2.61 to 2.70 V
(lower) over the five corners, and the output rises by at most 0.12 % between
IOUT = 1.5 V and 5.5 V. Two devices over NSUM cannot both stay under 2.5 V at
IOUT = 5.5 V, since together they carry 5.5 V less NSUM.
