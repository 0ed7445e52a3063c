Subtrahend unit for the whole corner space
==========================================

*Schematic core, trim arrays and output, 27 C, 3.3 V. The loop probes are
``python3 benches/characterise_loop.py --temp-step 5 --tap-w W --tap-l L``
(the loop alone, minuend and subtrahend units into held drains) at commit
2351009 with the skewed corners added to the script and ngspice's transient
operating point accepted in a scratch copy. The attempts are the trim bench,
``signoff sim CONFIG trim --corner CORNER --schematic --samples 0``, on
signoff/iref.toml for the five CI corners and on a scratch copy of
signoff/skewed.toml with the schematic core for the six skewed ones, and
``--corner tt`` with its 30 mismatch samples. Figures are before trim except
the drift and the output after trim. Run folders not kept.*

**Seen.** On revision 3 the skewed corners moved the untrimmed output by -26
and +22 %, the slope ratio fell to 1.81 at fs and the bow reached 3.2 % at fs
with high resistance, which could not be trimmed. The slow corner ss bowed by
2.07 %, over the 2 % gate of revision 2 and too much for the 100 ppm/C stretch.

**Cause.** The subtrahend's exponent holds (V_T1 - V_Ts) - (V_T1 - V_T2)/a,
where a = 0.75 is M2's tap on the resistor. The kit moves each NMOS by
s (0.8/L + 0.9)(0.315/W + 0.955), so M1 (W 1.2 L 8), M2 (W 10 L 2) and the
old subtrahend unit (W 5 L 8) move by 1.22 s, 1.28 s and 1.02 s. Both terms
raise the subtrahend on a slow NMOS, by 13 mV at fs. Design note 24 found
the same split by simulation (60 % the subtrahend's own share, 40 % M2's).
The terms cancel when the subtrahend's factor is (4/3) 1.28 - 1.22/3, about
1.30. A unit of M1's width and half its length gives 1.34, and shares M1's
width corner (wint +22.5 nm a side at ss) as well.

**Loop probes.** The subtrahend unit was swept with the loop unchanged.

==========  ==========  ==========  ===========  ===========
Unit        Ratio       Bow (%)     Out, fs/tt   Out, sf/tt
==========  ==========  ==========  ===========  ===========
W 5 L 8     1.80-2.65   0.73-2.00   0.744        1.222
W 1.2 L 8   1.95-2.29   1.40-2.32   0.895        1.105
W 0.9 L 8   1.83-2.10   1.70-3.61   0.961        1.040
W 5 L 4     1.86-2.47   0.37-0.78   0.830        1.159
W 2 L 4     1.96-2.30   0.45-0.61   0.904        1.095
W 1.2 L 4   2.18-2.25   0.48-0.90   0.982        1.016
==========  ==========  ==========  ===========  ===========

Ratio and bow are over tt, ss, fs and sf, with ff for W 5 L 8, W 2 L 4 and
W 1.2 L 4, and the resistor corners for W 1.2 L 4. The probe's box fit did not
settle at fs for W 5 L 8, so its bow there is left out. Moving M2 to L = 3 or 4 um to follow M1 instead took the
slope ratio to 1.4 and 1.15, because M2's short channel is what flattens the
minuend. A tap of 5/8 raised the ratio but left the spread. The shorter
subtrahend unit lowers the bow at every width. W 1.2 L 4 was taken.

**Attempt 1.** 266 fixed units of W 1.2 L 4, TC legs of 4, 8, 16 and 32
units, the chord fit of revision 3 (commit d1e63bf's parent with the counts
changed, not committed). Untrimmed output 8.66 (ff_highres) to 13.76 uA
(ss_lowres), slope ratio 2.205 to 2.28, bow 0.49 to 1.06 % at all eleven
corners. The centring TC code ran from 1.6 (ff_highres) to 14.1 (ss_lowres),
so ff, ff_highres and sf_highres fell below code 0. The old chord fit,
tau = +0.0105, no longer fits this curve (its tau is -0.0055 to -0.0101), so
the trimmed drift was 127 to 214 ppm/C. Over the 30 samples at tt the drift
after trim was 150 to 217 ppm/C and the TC window fell to 1.90 codes.

**Attempt 2.** TC legs of 5, 10, 20 and 40 units and 260 fixed units, about
55 ppm/C a code, so that the eleven corners span codes 2.5 to 12.5. The TC
centre then ran from 2.49 (ff_highres) to 12.50 (ss_lowres). With the old fit
the drift after trim was still 128 to 234 ppm/C. Not run over the samples.

**Attempt 3, kept.** The chord function refitted over the eleven corners with
``python3 -m iref.tau_fit`` (tau0 = -0.00789, tau1 = -0.00076 per uA, worst
residual 0.0008), and M7 of 15 units instead of 14, because the untrimmed tt
output had risen to 10.67 uA, over the 10.5 uA of the typical function row.

===========  ==========  =====  =======  ========  =========  ==========
Corner       Untrimmed   Ratio  Bow (%)  TC code   MAG code   Drift
             (uA)                                             (ppm/C)
===========  ==========  =====  =======  ========  =========  ==========
tt           9.96        2.24   0.76     6.94      31.0       47
ss           9.22        2.21   0.81     10.74     43.6       48
ff           11.13       2.28   0.73     3.58      18.1       64
ss_lowres    12.79       2.21   1.06     12.28     15.8       71
ff_highres   8.03        2.28   0.49     2.53      45.9       53
sf           10.12       2.27   0.71     5.12      27.2       48
fs           9.80        2.22   0.85     8.63      35.2       56
sf_lowres    12.13       2.26   0.84     5.97      14.0       50
sf_highres   8.74        2.27   0.60     4.63      40.6       49
fs_lowres    11.73       2.22   0.99     9.44      19.6       74
fs_highres   8.47        2.22   0.74     8.18      48.3       53
===========  ==========  =====  =======  ========  =========  ==========

Codes are unrounded. The output after trim is 9.963 to 10.054 uA. Over the 30
samples at tt (fit of attempt 2's runs, which differs from the kept one by
0.0005) the drift after trim is 43 to 66 ppm/C, the TC window at least 6.1
codes, the magnitude window at least 22.9 codes and the output after trim
9.940 to 10.053 uA. The magnitude LSB is 1.06 to 1.14 % of the output.

**Left.** The TC window is narrowest at ff_highres (2.5 codes), because the
ss and ff corners also change the oxide and the drawn widths, which move the
centring code by about 4 codes each way. The coarser TC code costs about
27 ppm/C of drift at half a code. The subtrahend's gate area fell from about
4960 to 1600 um2, so its mismatch is about 1.8 times larger, which the TC
trim takes up.
