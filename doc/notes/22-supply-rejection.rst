Supply ripple reached the output through the mirror's diode node
================================================================

*Schematic of every block, before trim, codes TC 8 and MAG 32, IOUT held at
1.5 V, each corner at its own supply and temperature. The rejection figures
come from AC runs outside the project on an operating point reached by a
200 us power-up transient (the settle, .nodeset, .op and .ac sequence of the
stability bench), with the supply behind its 10 ohm as in the benches. A
50 mV transient sine at 100 kHz and 1 MHz at tt agreed with them within
0.1 dB. The rows come from ``signoff sim signoff/iref.toml
op|line|startup|stability|trim --corner C --schematic`` (trim also with
``--samples 30`` at tt). The figures before the change are from commit
dca29c6, and those of each attempt from that commit with the attempt's
edits. The kept attempt is the commit of this note. Runs of 2026-12-25, run
folders not kept. The extracted core was run at dca29c6
only, because its layout does not have the change yet.*

Relative rejection is the output's fractional change over the supply's
fractional change, (dI/I) / (dV/V). The aim was -40 dB or lower from DC to
1 MHz at the five corners.

**Seen.** At dca29c6 the output followed the supply from about 1 kHz up, at
20 dB a decade, the mark of a capacitance. The extracted core gave the same
picture (tt: -53.7, -50.0, -13.0 and -3.0 dB at the four frequencies below).
At 5.5 V even DC missed the aim.

.. list-table:: Relative rejection at dca29c6 (dB)
   :header-rows: 1

   * - Corner
     - 10 Hz
     - 1 kHz
     - 100 kHz
     - 1 MHz
   * - tt
     - -54.0
     - -50.5
     - -13.6
     - -4.4
   * - ss
     - -41.3
     - -40.2
     - -7.4
     - +1.5
   * - ff
     - -28.6
     - -28.6
     - -13.0
     - -2.8
   * - ss_lowres
     - -53.3
     - -49.8
     - -12.8
     - -8.1
   * - ff_highres
     - -30.1
     - -30.1
     - -16.7
     - +0.7

**Cause.** We first injected an AC current into single nodes and read the
output current. At tt a current into PG, the PMOS mirror's diode node,
reaches the output 24 times over up to 100 kHz (5.5 times at 1 MHz),
because four mirror units copy it into ND and the DAC multiplies ND by 6.4.
A current into c2, between M2's cascodes, counts the same, since the upper
cascode passes it on to PG. ND itself gives 6.4, NGT 4.4, NGF and VB1 2.7,
NIN 1.1 and NSUM 1.0. The aim at tt allows 31 nA of output per volt of
supply, so at 100 kHz a node that moves with VDD may hold only 2.2 fF to VSS
on PG or c2, 8 fF from VDD into ND and about 50 fF into NSUM. At 1 MHz the
figures are 0.9, 2.1 and 5 fF.

PG moves with VDD, and the drain junction of M2's upper cascode (W 40 um)
draws current from it. c2 follows VB2 at 0.65 of the supply, and both
junctions on c2 draw current as well. Their substrate currents at tt were
25 nA/V for the upper cascode and 5.6 nA/V for the lower one at 100 kHz.
Multiplied by the gains above, they alone give -15 and -28 dB, against
-13.6 dB in all. The minuend cascodes' drain junctions, the first suspect,
put 10.8 nA/V into ND (-33 dB at 100 kHz, -18 dB at 1 MHz), and the loop's
output cascodes put 10.5 nA/V into NIN (-49 dB). Shrinking M2's two
cascodes and the VB1 replica to W 4 um alone took 10 kHz from -33.0 to
-47.4 dB and 100 kHz from -13.6 to -29.0 dB at tt.

At DC and 5.5 V the PMOS cascodes carry 4.2 to 4.4 V. Their drain-to-well
current (the kit's impact ionization and gate-induced drain leakage) was
15.9 nA in the loop's output cascodes at ff and rose by 36 nA/V. Lowering
PC alone, which eases those cascodes, moved ff at DC from -28.6 to
-37.7 dB.

Three further paths stand out once the first one is cut:

* The trim pins tied to VDD (TC3 and MAG5 at the untrimmed codes) couple
  through the gate capacitance of the series switches into ND and NSUM
  (57 fF for MAG5's switch). With only the pins moving, tt gives -37 dB at
  100 kHz and -14 dB at 1 MHz.
* The upper output cascode xmo3 is in triode with IOUT at 1.5 V and holds
  89 fF from VBO to IOUT.
* The loop rings near 600 kHz (design note 19), so whatever enters the loop
  between 0.3 and 2 MHz is amplified. At 1 MHz the budget on PG and c2 is
  under 1 fF, against 2 to 3 fF of junction even at W 4 um.

In the drawn core the wiring adds to these nodes. PG has 10.5 fF to VSS and
6 fF to VB2 in the extraction, c2 has 2 fF.

Attempts
--------

**Attempt 1 (kept).** Three changes in iref_loop, all in spice/arrays.py.

* M2's cascodes xmc2a and xmc2b and the VB1 replica xmnb3 went from
  W 40 um to W 4 um (L 1 um), which cuts the capacitance on PG and c2 by
  about ten.
* The smaller upper cascode needs about 0.09 V more of gate drive, which
  squeezes the lower one at 3.0 V, -40 C (ss), where it had only 69 mV of
  drain before. The VB2 divider went from 0.654 to 0.700 of VDD (upper
  strips 238 to 193 um), so xmc2a has 107 mV there. At 5.5 V the two
  cascodes carry 1.66 and 1.86 V (ff_highres).
* The PC diode xmpb2 went from W 1.5 um to W 0.5 um (L 8 um). PC sits 0.65 V
  below a mirror gate instead of 0.30 V (tt), which takes about 0.2 V of
  drain and 0.35 V of gate-to-drain voltage off every PMOS cascode. At ff
  the loop's output cascodes then leak 5.8 nA, rising by 16 nA/V.

**Attempt 2.** Attempt 1, and the TC and MAG switches moved from the drain
side of their legs to the source side (iref_tcdac and iref_magdac), where
the gate coupling lands on a node held by the switch itself. The pin path
disappeared (quiet pins and pins on VDD gave the same figures), and ff at
1 MHz went from -7.0 to -20.6 dB. But tt at 100 kHz fell from -29.2 to
-26.9 dB and ss at 1 MHz from -10.8 to -5.3 dB, because the pin path had
been cancelling part of the core's. The switched-off legs also leave their
inner nodes floating, and the stability bench refused the operating point
(255 mV between the settled transient and the .op at xtcdac.dt2). Dropped.

**Attempt 3.** Attempt 1 with W 2 um cascodes and VB2 at 0.72 of VDD (upper
strips 175 um). It helped ss and tt at 100 kHz and lost 1.2 dB at
ff_highres, with the line slightly worse, so attempt 1 was kept for its
headroom.

.. list-table:: Relative rejection of the attempts (dB), 10 Hz / 1 kHz / 100 kHz / 1 MHz
   :header-rows: 1

   * - Corner
     - Attempt 1 (kept)
     - Attempt 2
     - Attempt 3
   * - tt
     - -56.5 / -56.3 / -29.2 / -14.2
     - -55.6 / -55.3 / -26.9 / -14.1
     - -55.3 / -55.2 / -31.8 / -14.9
   * - ss
     - -46.2 / -46.1 / -21.9 / -10.8
     - -45.9 / -45.8 / -20.6 / -5.3
     - -46.1 / -46.0 / -24.3 / -12.4
   * - ff
     - -37.9 / -37.9 / -29.2 / -7.0
     - -37.8 / -37.8 / -29.3 / -20.6
     - -37.9 / -37.9 / -29.9 / -7.2
   * - ss_lowres
     - -53.4 / -53.1 / -25.2 / -15.9
     - -52.9 / -52.5 / -23.8 / -15.6
     - -51.4 / -51.3 / -26.8 / -16.6
   * - ff_highres
     - -34.0 / -34.0 / -21.9 / -9.1
     - -34.0 / -34.0 / -24.3 / -11.6
     - -34.0 / -34.0 / -20.7 / -9.6

.. list-table:: Rows checked (schematic, before trim unless stated)
   :header-rows: 1

   * - Row
     - dca29c6
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - Output, tt (uA)
     - 10.292
     - 10.290
     - 10.288
     - 10.290
   * - Supply current, tt (uA)
     - 14.63
     - 14.72
     - 14.72
     - 14.77
   * - Line at tt, 27 C (%)
     - 0.314
     - 0.146
     - 0.153
     - 0.156
   * - Line, worst of 15 (%)
     - 0.442
     - 0.189
     - 0.196
     - 0.203
   * - Start-up at ss, -40 C, 1 us ramp / forced (us)
     - 9.30 / 10.05
     - 9.30 / 9.93
     - 9.60 / 10.23
     - 9.30 / 9.93
   * - Gain margin, five corners (dB)
     - 9.57 to 13.32
     - 10.27 to 13.64
     - not measured
     - 10.29 to 13.65

The trim bench was run for the kept attempt only, against dca29c6. After
trim the drift fell at every corner, most at ss, and the untrimmed TC code
moved down by 1.0 to 1.4 codes.

.. list-table:: Trim bench, dca29c6 against attempt 1
   :header-rows: 1

   * - Figure
     - dca29c6
     - Attempt 1
   * - Drift after trim, five corners (ppm/C)
     - 54 to 149 (ss)
     - 46 to 118 (ss)
   * - Drift after trim, 30 samples at tt (ppm/C)
     - 80 to 105
     - 72 to 96
   * - Bow at tt and ss (%)
     - 1.45, 2.09
     - 1.27, 1.87
   * - TC code spare, five corners (LSB)
     - 4.78 to 6.62
     - 3.34 to 6.61
   * - TC code spare, 30 samples (LSB)
     - 3.72
     - 2.56
   * - Magnitude after trim, 30 samples (uA)
     - 9.948 to 10.047
     - 9.941 to 10.047

The W 40 um cascodes leaked 0.65 nA each into the substrate at 125 C (tt),
at PG and c2, where it is multiplied like the ripple (about 0.3 % of the
hot output). That is the likely reason for the smaller bow and the shift of
the TC code. The TC window now has 2.56 codes spare over the samples. One
fixed subtrahend unit fewer would move every code up by about one, but it
changes the common-centroid array and was not done.

Result
------

The aim is not reached. Over the five corners the worst relative rejection
went from -28.6 to -34.0 dB at DC, from -7.4 to -21.9 dB at 100 kHz and from
+1.5 to -7.0 dB at 1 MHz, on the schematic. With attempt 1's devices put
into the extracted netlist of dca29c6, tt gives only -16.5 dB at 100 kHz,
because of the wiring. PG's 10.5 fF to VSS accounts for 3 dB of that, and
the rest was not split, so the layout must keep PG and c2 short and over
the n-well.

No change inside the blocks gets there. What remains is a set of paths of
similar size whose phases partly cancel, so removing one can make the total
worse (attempt 2, and a VBO filter alone). We measured the plan below in a
scratch copy of attempt 1 with ideal parts, and did not build it.

.. list-table:: Scratch runs of the plan, worst of the five corners (dB)
   :header-rows: 1

   * - Configuration
     - 100 kHz
     - 1 MHz
   * - Loop, start-up and subtraction on an ideal quiet rail, pins quiet
     - -22.8
     - -7.3
   * - Same, with the VBO divider on the rail too, pins on VDD
     - -32.1
     - -8.6
   * - Same, pins quiet
     - no path left
     - no path left

With the core on the rail the VBO path gives a floor that is flat above
about 300 kHz. An ideal capacitor of 2, 5, 10 and 20 pF on VBO set it at
-23, -30, -36 and -42 dB (ff_highres, pins quiet), so it scales as xmo3's
gate capacitance over the divider's resistance times the filter
capacitance. The core at ss, -40 C keeps its output within 0.8 % down to a
2.5 V supply.

So the plan is a pre-regulated rail for the PMOS mirror's sources and wells,
the VB2 divider and the start-up resistor, with at least about 35 dB of its
own rejection to 1 MHz and no more than 0.5 V of dropout at 3.0 V, together
with about 20 pF on VBO (or a smaller xmo3 and less), and the trim switches
on the source side of their legs with the off legs' inner nodes held.
