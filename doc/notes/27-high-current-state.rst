The loop's high-current state
=============================

*Extracted core with the other blocks from their schematics, runs of
2026-12-26. The state was found by the model bench in the CI run of commit
43e694d. The perturbation runs are that bench's own deck at ff_highres, 5.5 V,
codes (8, 0), restarted by hand as a transient from the DC solution with one
node moved (run folders not kept). The clamp attempts are ``signoff sim
signoff/iref.toml latch --corner ff_highres`` on scratch copies of the
schematic, and the drawn core for the clamps that were drawn. Before trim.*

**Seen.** At ff_highres, 5.5 V, the model bench's DC sweep at TC code 8 left
its operating point between 123 and 124 C and landed on a state with NIN at
4.2 V and 261 uA out, 50 times the output. A power-up at 125 C finds the
right state (NIN 0.64 V, 5.01 uA), so the sweep had only lost its way. The
same state had shown up in revision 3 when every node was shunted (design
review R3-6).

**It is a second stable state.** A transient started from every node of that
DC solution moved to NIN 4.63 V and 306 uA and stayed there for 100 us. The DC
point itself is a saddle: moving NIN down by 50 mV or PG up by 20 mV sent the
loop back to its normal state, while NIN up by 70 mV or PG down by 40 mV sent
it to the high one. The specification's loop paragraph asks for one stable
nonzero point, so this is a fault of the loop, and no row had seen it because
every start-up and wake-up bench begins from zero current.

**Cause.** Once NIN is pulled far enough up at 5.5 V, M1 falls into triode and
NGF sits near 0 V, so the whole resistor drop appears on NIN. M2's tap then
follows a quarter of NIN instead of falling as M1's current rises, M2 turns
hard on, and the PMOS mirror (its cascode gate PC pulled to 0.25 V) feeds NIN
until it runs out of headroom near VDD. The high state needs the supply, the
fast NMOS and the hot end together, and it was not seen at 3.0 V.

**Row.** The latch bench starts a copy of the macro near the high state
(NIN at VDD - 0.87 V, PG at VDD - 2.1 V, PC at 0.25 V, the cascode and bias
nets where the high state put them) beside a plain power-up, and the
single_state row asks for the two outputs to agree within 1 % after 80 us, at
5.5 V and at -40 and 125 C; without the clamp no high state was found at
3.0 V. Without a fix it read 59.2 at ff_highres,
5.5 V, 125 C and 1.00 at that corner's three other points. The other corners
were not run without the clamp.

**Attempt 1.** Three diodes of W 1 um, L 2 um in series from NIN to VSS. The
loop still held 437 uA out: at the currents of the high state the stack's drop
reached the high state's own NIN. Three diodes of W 10 um, L 0.5 um did remove
it, but at the kit's shortest channel.

**Attempt 2.** Two diodes of W 4 um, L 1 um from NIN to VSS, drawn in the core
(commit 89003ce). The row read 1.00 everywhere, but the node between the two
diodes has no DC path but leakage. In the CI run of that commit the stability
and small-signal benches found it 2.77 mV away from the settled transient at
ss, -40 C, over their 2 mV check, and gave no figures there.

**Attempt 3.** One diode from NIN onto VB1, the lower M2 cascode's gate, which
sits about 0.7 V above NIN in the loop's own state. The clamp's current raised
VB1 and with it M2's cascode, and the loop latched at 5.5 V at both
temperature ends (1179 uA at -40 C, schematic).

**Attempt 4, kept.** One diode of W 2 um, L 2 um from NIN onto NGF, across the
peaking resistor (xmcl in iref_loop), drawn beside the power-down switches with
NGF brought over on its own track. In the loop's own state it sees only the
resistor's 0.13 V and carries no current that a row sees: the untrimmed output
at ff_highres, 125 C is unchanged to five digits on the schematic. In the high
state it holds the resistor's drop to about a diode, so M2's tap cannot follow
NIN up. The row reads 1.00 at the five corners at both supplies and both
temperature ends on the drawn core, the stability bench's operating point at
ss moved by 0.005 mV, and the trim bench at ff_highres and ss_lowres gave the
same figures as before the clamp. A planted fault that ties the clamp's gate to
NGF in the schematic and the drawn core (tests/faults/nin_clamp.patch) brings
the 59.2 back.

**Left.** The forced state is one point of the high state's basin, taken from
one corner. A disturbance that reaches the basin elsewhere, or a high state of
another shape, is not covered by the row.
