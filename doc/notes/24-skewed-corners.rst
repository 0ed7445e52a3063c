Skewed corners separated by device group
=========================================

*Extracted core with the enable block, trim arrays and output from their
schematics, 27 C, 3.3 V, no mismatch. Runs of 2026-12-25 at commit 6e55c22
(circuit as at 2351009) with ``python3 benches/characterise_corners.py
--resistors``, after ``python3 layout/iref_core.py build/gds/iref_core.gds``
and ``signoff extract signoff/core.toml iref_core``. Every run is the trim
bench on its own header and netlist. The resistor comparison was printed from
the same runs at commit b355d1f with ``--tables-only``. Figures are before trim
except the drift after trim. Run folders (build/characterise_corners) not
kept.*

The kit's library treats a g5v0d10v5 corner as a threshold shift scaled by each
device's W and L. The skewed corners fs and sf shift the NMOS by 45 mV and the
PMOS by 80 mV in opposite directions, about 4 to 4.5 sigma of the sigmas written
in the kit. They stand in for the kit's process Monte Carlo, which is off for
these devices.

The whole corners
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Output (uA)
     - Slope ratio
     - Bow (%)
     - Magnitude code, unrounded
     - Drift after trim (ppm/C)
   * - tt
     - 10.29
     - 2.23
     - 1.40
     - 28.2
     - 88
   * - fs
     - 7.65
     - 1.81
     - 2.67
     - 55.7
     - 157
   * - sf
     - 12.57
     - 2.67
     - 0.66
     - 14.5
     - 57
   * - tt, low R
     - 12.32
     - 2.24
     - 1.02
     - 14.3
     - 64
   * - fs, low R
     - 9.22
     - 1.82
     - 2.12
     - 36.4
     - 127
   * - sf, low R
     - 15.02
     - 2.68
     - 0.44
     - 3.1
     - 51
   * - tt, high R
     - 8.90
     - 2.22
     - 1.75
     - 42.4
     - 105
   * - fs, high R
     - 6.59
     - 1.81
     - 3.17
     - 77.1
     - no trim (code out of range)
   * - sf, high R
     - 10.90
     - 2.65
     - 0.88
     - 25.3
     - 76

The separation
--------------

The NMOS groups are M1 (160 units on NIN, W 1.2 L 8), the start-up shut-off
(120 units of the same size on NIN), M2 (5 units on NGT, W 10 L 2), the
subtrahend (the fixed 116 units and the 15 TC leg units, W 5 L 8), M7 and the
DAC units (W 0.5 L 20), and every other NMOS. The PMOS are one group. A run
starts from the tt header and writes ``swx_vth`` on the NMOS instance lines and
the kit's PMOS shift parameter after the header's includes. Everything shifted
reproduces the fs and sf corners' own figures to the bench's last digit.

Shifting one group alone by its full corner shift is no use here, because M1
and M2 shift by nearly the same amount and the loop sees only their difference.
In a first pass (commit 2512faf, not finished), M2 alone at fs sent the output
to zero (subtrahend above minuend) and M1 alone doubled it (21.04 uA). So we
first shift every NMOS by M1's share (54.6 mV at fs), then add each group's
excess over that share on its own. The kit's scaling gives M2
3.0 mV more than M1 at fs, the subtrahend 8.8 mV less, and M7 12.2 mV more.
Each excess is also taken out of the whole corner, which checks that the parts
hardly depend on the order.

Change from tt, output in % of tt's output:

.. list-table::
   :header-rows: 1

   * - Part
     - fs output
     - fs ratio
     - fs bow
     - sf output
     - sf ratio
     - sf bow
   * - every NMOS at M1's share
     - +0.25
     - 0.00
     - 0.00
     - -0.26
     - 0.00
     - -0.01
   * - M2's excess
     - -10.02
     - -0.17
     - +0.30
     - +9.99
     - +0.18
     - -0.25
   * - subtrahend's excess
     - -15.26
     - -0.25
     - +0.80
     - +13.07
     - +0.25
     - -0.53
   * - M7's and the DAC's excess
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - other NMOS excess
     - +0.03
     - 0.00
     - +0.01
     - -0.03
     - 0.00
     - -0.05
   * - PMOS
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - sum of the parts
     - -25.01
     - -0.42
     - +1.11
     - +22.77
     - +0.43
     - -0.85
   * - the whole corner
     - -25.64
     - -0.41
     - +1.27
     - +22.23
     - +0.44
     - -0.74

Taken out of the whole corner instead, M2's excess gives -10.65 % and the
subtrahend's -15.90 % at fs (+9.46 and +12.54 % at sf), with the same ratio
changes to 0.01. The rest of the whole corner (up to 0.64 % of output and 0.16
of bow) is the interaction of these two.

The resistor corner multiplies the output by a factor that does not depend on
the MOS corner. Against the same MOS corner at nominal resistance, low
resistance gives +19.4 to +20.5 % and high resistance -13.3 to -13.9 %, and
the product of the MOS and resistor factors misses each combined run by at most
0.53 % of tt's output. The resistor moves the slope ratio by 0.01 and the bow by
up to 0.55 (fs, low R).

What it says
------------

The PMOS shift, M7 and the DAC, the cascodes and switches, and any NMOS shift
that every unit shares leave the output within 0.3 %. The skewed corners act
only through the loop pair and the subtrahend taking different shares of the
NMOS shift than M1 does. The subtrahend's share is the larger part (about 60 %
of the output change and of the ratio change), as suspected. M2's share, only
3 mV away from M1's, is the other 40 %. It raises the minuend's slope from
1845 to 1921 ppm/C at fs, while the subtrahend's share lowers the subtrahend's
slope from 4105 to 3636 ppm/C. The loop pair is therefore not immune to the
corner even though M1 was made narrow to follow M2.

fs with high resistance cannot be trimmed because the two factors multiply
(0.744 from the MOS corner and 0.865 from the resistor), and nearly all of the
0.744 comes from those two share differences. By the kit's scaling alone
(not simulated), a subtrahend unit of M1's W and L would take exactly M1's
share, and M1 would match M2's share at a width of about 0.95 um.

The ss and ff corners
---------------------

This split holds for sf and fs because those corners shift only the
threshold. The kit's ss and ff corners also move the active and poly CD (wint
by 22.5 nm a side, lint by 5.5 nm) and the gate oxide (by 0.5 nm), which no
``swx_vth`` override reproduces. On attempt 1 of design note 26 (schematic, not committed) the
run tt with every NMOS shifted as at ss and every PMOS shifted as at ss gave
10.65 uA and a centring TC code of 8.3, where ss itself at nominal resistance
gives 11.48 uA and 12.9, and the PMOS shift alone moved nothing. Design note 26
sizes the revision-4 subtrahend from the eleven whole corners for that reason.
