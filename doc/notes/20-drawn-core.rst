Drawing and extracting the core
===============================

*Extracted core (C only). DRC, LVS and extraction by ``signoff run
signoff/core.toml``; the crossings by ``signoff sim benches/crossings.toml
core_startup``; the figures of the whole macro from the CI run named in the
README. Runs of 2026-12-25; run folders not kept.*

The core is drawn by layout/iref_core.py in four blocks under one routing
channel. The common-centroid array holds M1, M2, the fixed subtrahend and
the start-up shut-off, all in rows of fingers centred on one x: M2 in the
middle row, an M1 row on either side of it, M1 and the subtrahend
interleaved around them and three shut-off rows at each edge. The sequence
of rows reads the same from either end, so the four groups share one centre
(the layout tests measure it on the drawn rows). Each row ends in a dummy on
VSS. A row with an odd unit count (M2's, and since revision 4 the outer and
inner subtrahend rows) leaves a drain at one end, so its right dummy stands
on a diffusion of its own. The small NMOS block beside the array holds M2's
cascodes, the bias pair, the subtraction cascodes, the start-up diode and
injector, and M7 in nine rows of at most two units (one row of fifteen
L = 20 um units would run 345 um). The resistor block holds the peaking
resistor as eight equal strips with a dummy at each end and the long bias
resistors as series strips. The PMOS block above the channel holds the
thirteen mirror units in one row in a symmetric order, each above its own
cascode, in one n-well inside an n-tap ring.

Each row's drains are collected by a metal 2 bus; its gates are joined by
their local interconnect strap, and only the gates under the metal 3 trunks
in the middle of the array reach metal 2. Extraction adds about 2.7 pF of
wiring capacitance. The largest shares are on NIN (1.09 pF, the gate straps
and poly of 280 fingers) and on the subtrahend's gate line behind the
damping resistor (0.62 pF). The schematic's estimated wire loads (15 to
30 fF a net) were far below that, and they are gone now that every bench
simulates the extraction.

What failed on the way, and the fix
-----------------------------------

**First test cell refused.** A cell of two NMOS fingers, one PMOS and two
resistors failed both DRC decks: mcon spacing is 0.19 um, not licon's
0.17 um, and a poly contact needs 0.235 um to P diffusion. The parts step
mcon at 0.36 um and keep the gate contact row 0.25 um off the diffusion.

**Contacts half a grid step apart.** A resistor end's contact column is
centred 2.5 nm off the 5 nm grid, and each cut was rounded on its own, so
two neighbours could land 0.185 um apart (mcon.2). The first cut is now put
on the grid and the others step from it at the exact pitch. That moved the
end contacts of the long taps to 0.06 um from the tap ends, under licon.7's
0.12 um, so tap contacts now start 0.12 um in.

**End contacts too near the strip end.** At some widths (10.86 and 2 um)
the contact column left the end cuts 0.075 um inside the local
interconnect, under li.5's 0.08 um. Every contact strip runs 0.02 um past
the diffusion at both ends.

**M2 away from M1.** M2 was first drawn in the small NMOS block, about
150 um from M1's centre, although by the plan's estimate the loop current
moves by 1.5 to 2 % for each mV between the two. It is now the middle row of the array. Its gates
come every 2.3 um, so a trunk's via landed beside a gate via on the same
bus and left a notch (met2.2); M2's buses are as tall as the via pads.

**Start-up node beside NIN.** With a metal 2 gate bus along every row, the
shut-off rows' drain bus (SU, the injector gate behind 2 Mohm) ran beside
NIN: 106 fF between them against 45 fF from SU to VSS, so a rising NIN
pushed the injector's gate up. Without the long gate buses SU to NIN is
57 fF.

**Benches that named schematic instances.** On the extracted core three
benches lost their footing. The stability bench looked for the loop's
``xm2_`` instances; it now moves the NMOS gates on NGT in whichever
subcircuit holds them. The trim bench read the minuend and subtrahend
currents at ``xmm_*`` and ``xmsc``; extraction renumbers devices, and the
four minuend units, being interchangeable, even lose their net names. It
now reads the minuend at its cascodes (PMOS on PC into ND) and the
subtrahend at its cascode (NMOS on NCAS from ND to a net that no M7 unit
touches), and turns the sign of a device written with source and drain
swapped. The forced start-up copy named NIN and SU inside the core in its
.ic line; under uic every node not listed starts at 0 V, so those two were
dropped. The mismatch script built its netlist from the configuration's
cells, which now name the core and not its three blocks; it reads the
extraction instead.

The whole macro on the extracted core
-------------------------------------

In the final CI run every row that ran is met with the extracted core, drift
and start-up included (the README holds the figures). The DC figures moved by
less than 0.2 % from the schematic's at every corner: the untrimmed output,
the slope ratio and the drift after trim came out as on the schematic. The
wiring slows the dynamics a little. The gain margin is 8.8 to 13.4 dB (9.7 to
13.5 dB on the schematic), the start-up from the forced off state takes up to
11.3 us (10.1 us), and its peak rises to 4.8 times the final output (4.2
times).

Crossings of the core alone
---------------------------

The core's own bench (start-up from a forced off state, M7's diode as the
load at ND, no trim arrays) was run outside CI at the crossings that the
ranges allow, at -40 and 125 C each: ff with low resistance at 3.0 V, ss
with high resistance at 5.5 V, sf at 3.0 V and fs at 5.5 V. Every run
settled within 8.6 us (at most 20 us), with NGF at 0.46 to 0.84 V at the
end; none stayed off.

The layout fault
----------------

The planted layout fault takes one drain of the M1 units (the two units that
share it, in the M1 row just above M2) to M2's drain trunk over a short
metal 2 jog instead of to M1's own drain bus. LVS refuses the faulty core
and DRC stays clean.

Power-down switches
-------------------

The power-down switches are drawn next to the nets they switch. The five
NMOS switches stand in the NMOS block's band, in the free stretch between
nb3 and the subtraction cascodes. The divider's foot switch and the
start-up series switch (L = 1 um) share a RUN gate strap, and the
pull-downs on SU, NIN and NGD (L = 2 um) share a PD strap. Their strips are
ordered so that the risers of v8, RUN, s4, PD and NIN stand at least a pin
pitch apart. The new SU and NGD risers meet the old ones on two more
metal 1 tracks at the top of the block, which grew 1.6 um downwards beside
the array. The PG pull-up (W 0.42 um, L 20 um) is placed past the right
dummy of the PMOS row inside a widened n-tap ring. Its drain sits on the PG
gate strap, which now runs on to it. In the resistor block the start-up
resistor's top leaves as s4, and the divider's foot, which went to the tap
before, rises on metal 2 beside the chain as v8. The channel carries four
more tracks (v8, s4, PD and RUN), with PD and RUN labelled like the other
ports, so the core grew from 50,102 to 51,236 um2.

The first DRC run failed on met3's minimum area (m3.6 in KLayout's deck,
met3.6 in Magic's). PD reaches only the NMOS block, so its channel track
was a single via stub 0.6 um long. Every track is now at least 0.9 um long.
LVS matched at the first attempt, with 59 devices and 33 nets on each side.

``signoff run signoff/core.toml`` on the layout of commit 664d447 ended
SIGNOFF PASS. DRC and LVS were clean, the extraction holds 2,838 fF of
wiring, and the layout fault was caught. From the forced off state the
extracted core settled within 4.8 to 10.0 us at the five corners at -40
and 125 C, before trim, with NGF at 0.48 to 0.81 V at the end. On the same
extraction, ``signoff sim signoff/iref.toml op --corner tt`` gives
10.29 uA before trim and 14.58 uA of supply current, as before the
switches. The power-down state was not simulated on the extraction.

DAC gate filter
---------------

The subtraction block now takes M7 as a diode at its cascode's drain ND and
feeds the DAC's gate line NGD from ND through 270 um of res_high_po
(w = 0.35 um), which forms a low-pass filter with the DAC's gates. In the
NMOS block the gate column of the M7 stack, which ran up beside nn as NGD,
now meets ND's riser from m7c's drain on a metal 1 track at the top of the
block. NGD keeps only the riser of its power-down pull-down, which goes on
to the pin.

The filter replaces the one-square diode link above the left half of the
peaking array. It is drawn as six strips of 45 um, as tall as the damping
resistor, between the NIN and NGT risers, with both ends at the top under
the ND and NGD pins. The block kept its size, so the core is still
51,236 um2. We kept the drawn length at 270 um instead of shortening the
strips for their five extra heads. By the kit's model the six strips come
to 274.8 kohm at tt against 270.0 kohm for one 270 um strip, so the
filter's pole moves down by 1.8 %. No DC current flows in the resistor,
so no DC figure changes.

The layout of the previous section failed LVS against the new netlist
(ND lacked one NMOS gate and NGD had one too many, the M7 units counted as
one device). It did not report that the link had grown from one square to
270 um. In the later divider change it did report a merged strip chain of
the wrong length, so a resistor's size is compared in some cases and not in
others. A layout test now checks the filter's drawn width and total length
against the schematic.
The new drawing was clean in DRC and LVS at the first attempt
(``signoff run signoff/core.toml --only drc,lvs`` on the layout of commit
03b5d1d, 59 devices and 33 nets on each side).

The whole ``signoff run signoff/core.toml`` on the same layout ended
SIGNOFF PASS, with 2,842 fF of wiring and the layout fault caught. From
the forced off state the extracted core settled within 4.8 to 10.0 us at
the five corners at -40 and 125 C, before trim, with NGF at 0.48 to
0.81 V at the end. On that extraction, ``signoff sim signoff/iref.toml op
--corner tt`` gives 10.29 uA before trim and 14.58 uA of supply current.
``signoff sim signoff/iref.toml startup --corner ss --at ramp_us=1`` gives
the figures below, before trim, with the extracted core and with the
schematic core (``--schematic``) for comparison.

==========  ===========  ====================  ====================  ==========
Start       Temperature  Settling, extracted   Settling, schematic   Peak ratio
==========  ===========  ====================  ====================  ==========
1 us ramp   -40 C        14.1 us               13.0 us               1.47
1 us ramp   125 C        10.1 us               8.6 us                1.14
forced off  -40 C        14.9 us               13.6 us               1.47
forced off  125 C        11.1 us               9.4 us                1.13
==========  ===========  ====================  ====================  ==========

The peak ratio is the extracted core's. Every settling time is within the
20 us limit. The other benches and corners were not run on this layout.

Smaller M2 cascodes
-------------------

The loop block now sizes M2's two cascodes and their VB1 replica mnb3 at
W 4 um (40 um before), the PC diode mpb2 at W 0.5 um (1.5 um) and the top
three segments of the VB2 divider at 193 um (238 um). In the NMOS block the
cascode pair, which was two groups of four W 10 um fingers with c2 on a
metal 1 bus, is now one stack of two W 4 um fingers (d2, VB1, c2, VB2 and
PG from the left), so c2 is a single shared diffusion with no wiring. mnb3
is one finger beside it. Each device is drawn as one finger of the
schematic's width, so the extraction lands in the same model bin as the
schematic. The power-down switches moved 8.8 um to the left into the room
this freed. The subtraction cascodes, the bias pair, the start-up pair, M7
and the common-centroid array did not move, and the block kept its size.

The narrow rows crowd their risers, and the pins at the top of the block
must stand 2 um apart. The stack therefore starts 1.2 um in from the M7
stack's edge, clear of the VSS riser, VB2's gate pad sits 0.1 um right of
its gate's centre, mnb3 stands 0.2 um further out than the usual row gap,
and mnb3's NGF source steps 0.75 um to the right on metal 2 before it
rises. mpb2 keeps its place below mpb1 in the PMOS block. The divider's
193 um segments are four strips of 48.25 um each. Strips of unequal length
meet only at their aligned tops, which needs an even strip count in the
193 um group. A layout test checks each divider segment's drawn width and
total length against the schematic.

The layout of the previous section failed LVS against the new netlist.
signoff named all five changes, the three MOS widths and the divider's
upper part (579 um in the schematic against 714 um in the layout, the
three series segments counted as one). The new drawing was clean in DRC
and LVS at the first attempt (``signoff run signoff/core.toml --only
drc,lvs`` on the layout of commit 39c8cbe, 59 devices and 33 nets on each
side).

The whole ``signoff run signoff/core.toml`` on that layout ended SIGNOFF
PASS, with 2,825 fF of wiring and the layout fault caught. The core is
still 51,236 um2. From the forced off state the extracted core settled
within 4.8 to 9.4 us at the five corners at -40 and 125 C, before trim,
with NGF at 0.48 to 0.81 V at the end. On that extraction, ``signoff sim
signoff/iref.toml op --corner tt`` gives 10.29 uA before trim and
14.67 uA of supply current (the shorter divider draws more).
``signoff sim signoff/iref.toml stability --corner ss`` gives a gain
margin of 9.3 dB, a loop gain at DC of -0.83 and a phase margin of
180 degrees. ``signoff sim signoff/iref.toml startup --corner ss --at
ramp_us=1`` gives the figures below, before trim, with the extracted core.

==========  ===========  ========  ==========
Start       Temperature  Settling  Peak ratio
==========  ===========  ========  ==========
1 us ramp   -40 C        14.0 us   1.47
1 us ramp   125 C        10.1 us   1.13
forced off  -40 C        14.8 us   1.47
forced off  125 C        10.8 us   1.12
==========  ===========  ========  ==========

Every settling time is within the 20 us limit. The other benches and
corners were not run on this layout.

Revision 4 subtraction block
----------------------------

Revision 4 made the fixed subtrahend 260 units of W 1.2 um, L 4 um (116
units of W 5 um, L 8 um before) and M7 15 units (14 before). Each side of M2
now holds subtrahend rows of 33, 32, 32 and 33 units from the edge inwards,
interleaved with the four M1 rows as before. The layout script reads the
unit counts and sizes from spice/arrays.py and spreads the subtrahend over
its rows, so a change of the count needs no edit of the layout. The new
rows are as tall as M1's, which took 30.4 um off the array's height. The
array is now 75.5 um tall against the resistor block's 74.1 um, and the
core shrank from 51,236 to 40,462 um2.

An odd M7 count does not fill rows of two. The stack holds three rows of
two units, three single units and three rows of two again, so it reads the
same from either end. Each single unit is centred under the middle drain of
the two-unit rows, so every M7 unit's centre lies on one x. Its drain meets
the n7 riser over a metal 1 jog across its own gate, and its right dummy
stands on a diffusion of its own. The two extra rows made the NMOS block
4 um taller, which the array still covers.

The first LVS run on the new drawing failed on the subtrahend cascode msc.
The netlist sizes it for the smaller fixed current at W 9.57 um, and the
layout still drew 10.86 um. Its width is now computed from the same
constants of spice/arrays.py. After that DRC and LVS were clean, with 59
devices and 33 nets on each side.

``signoff run -j 2 signoff/core.toml`` on the layout of commit c38c492
ended SIGNOFF PASS. DRC in KLayout's and Magic's rules and LVS were clean,
the extraction holds 2,803 fF of wiring (2,825 fF before), and the layout
fault was caught. Summed over every extracted capacitor on the net, NIN
carries 1.09 pF and the subtrahend's gate line ngs 0.57 pF. From the forced
off state the extracted core settled within 3.2 to 7.5 us at the five
corners at -40 and 125 C, before trim, with NGF at 0.48 to 0.81 V at the
end. The benches of the whole macro were not run on this layout.

The smaller subtrahend left about 5 pF of gates behind the damping resistor
where 16 pF had been, and the loop's gain margin at ss fell to 6.4 dB on the
extraction. Two rows of 16 gates of W 5 um, L 8 um at each edge of the array,
drain and source on VSS (64 in all, the kind "load"), restore the damping.
They draw no current and need no matching, so they sit outside the shut-off
rows. signoff/core.toml ended SIGNOFF PASS on that layout (commit ccf5855),
with a core area of 49,662 um2.
