NCAS near 2.8 V in the revision 2 starting netlist
==================================================

*Figures from `signoff sim signoff/iref.toml compliance` at the five corners and
3.0 and 5.5 V, on revision 2's starting schematic before trim.*

**Seen.** The first compliance runs of the two-cascode output showed the lower
output cascode with a few millivolts across it at IOUT = 1.0 V, and the output
there 0.3 to 0.9 % under its value at 1.5 V. NSUM sat at 0.90 V (3.0 V supply)
to 1.46 V (5.5 V), M7's cascode was in triode (ND 2 mV over M7's bottom drain)
and NCAS was at 2.68 to 2.80 V at tt.

**Cause.** NCAS is a diode over a 280 kohm resistor fed by two loop mirror
units. The resistor was sized for the first cut's 0.55 uA a unit. Revision 2's
loop runs at about 2.8 uA a unit, so the resistor drops about 1.6 V instead of
0.3 V. It is not a fault of the output stage, which only shows it.

**Fix.** This belongs to the subtraction block and is not fixed here. With the
resistor cut to 150 um in a copy of the netlist (outside CI), NCAS fell to
1.17 V, NSUM to 0.24 V and M7's bottom drain to 0.26 V, and the output moved by
at most 0.12 % over the whole compliance sweep at every corner. The committed
compliance row was measured on the netlist as it stands.
