VB1 generator wired to a dead node
==================================

*Figures from the first cut's development simulations of the netlist as it then stood
(schematic, before trim); those runs were not kept.*

**Seen.** The first closed-loop run settled with VB1 at 0.16 V and M2 carrying
a tenth of its share, while M1 was held up by the start-up injector alone.

**Cause.** The PMOS feeding the VB1 diode still drove the node name used before
the diode was moved, so the diode had no current.

**Fix.** The feed was reconnected. The loop-only run that showed it is the
quickest look at a slip of this kind: M1 carried 15.5 uA where the 1:4 mirror
of that version gave 4.3 uA.
