# lic-nagata-iref

lic-nagata-iref is a trimmed 10 uA current reference hard macro for SKY130 sensor-interface chips.
It sinks its output into IOUT from a 3.0 to 5.5 V supply and is built from g5v0d10v5 MOS devices
and res_high_po resistors alone, with no bipolar device, no op-amp and no logic. The ten trim bits
are static pins, and an enable pin EN switches the whole macro off.

The current comes from a self-biased loop around an NMOS Nagata peaking mirror (after *Self-biasing
Reference Current Source with Two Nagata Current Mirrors Insensitive to Temperature and Supply
Voltage*, sections 2 and 3). M1 (160 units of W 1.2 um, L 8 um) is diode-connected through an
eight-segment resistor, and M2 (5 units of W 10 um, L 2 um) sits on a tap two segments above M1's
drain. The cascoded PMOS mirror closes the loop at a density ratio of 5, on the falling side of
the peaking curve. A diode across the peaking resistor, off at the resistor's 0.13 V, keeps the
loop out of a second, high-current state that it could otherwise hold at 5.5 V (design note 27).
Because V_GS of the L = 2 um device rises about 0.1 mV/K faster than M1's (the
loop sweep of the revision-2 plan, schematic), the tap current (the minuend, four PMOS copies into
ND) rises by only 1767 to 1928 ppm/C at the five corners. Subtrahend units (W 1.2 um, L 4 um) across
the whole resistor rise 2.20 to 2.28 times as fast, 2.24 times at tt. Those two figures are the
trim bench's, before trim, with the extracted core, from the run named under Results. Scaled so that the
slopes cancel, the subtrahend is taken from the minuend, and the difference flows into the
cascoded diode M7. A 4-bit leg array of subtrahend units (5, 10, 20 and 40 units) trims the
temperature coefficient and a 6-bit mirror DAC on M7 trims the magnitude. Two stacked NMOS cascodes deliver the result to IOUT.

M1 is narrow on purpose, and the subtrahend unit has its width at half its length. The kit's
corner models shift an NMOS threshold by an amount that grows as 1/L and 1/W. The subtrahend's
exponent holds M1's threshold less its own, less 4/3 of M1's less M2's, and with these sizes the
two differences cancel to about 1 mV at the kit's skewed corners, where the old W 5 um, L 8 um unit
left 13 mV (design notes 24 and 26, revision 4). The output, the slope ratio and the bow then
hardly move between the skewed corners, and a short subtrahend unit bows less at every corner.
The design's reasons are in doc/revision2_plan.rst and the design notes,
its review in doc/design_review.rst, and each design failure in doc/notes.

```
                      PG PC          NGF
  startup ──PG──► loop ──────► subtract ◄───── tcdac ◄── TC[3:0]
     ▲             │  NGT NGF    │ ND/NGD, NCAS
     └─────NIN─────┘             ▼
                               magdac ◄── MAG[5:0]
                                 │ NSUM
                                 ▼
  EN ──► enable ──PD, RUN──►    out ──► IOUT
         (to the core and the output's divider)
```

With EN low the enable block's two inverters set PD high and RUN low. PD pulls NIN, the start-up
node SU and the DAC's gate line NGD to VSS. With RUN low a long PMOS holds PG at VDD, and the
switches in the start-up resistor and in the two bias dividers open. No branch then conducts but leakage. When EN rises,
the start-up brings the loop back as it does after a supply ramp.

The core (loop, start-up and subtraction) is drawn by layout/iref_core.py and every bench
simulates its extraction. The trim arrays and the output stay schematic. model/iref_macro.va is
a Verilog-A model of the whole macro whose parameters are fitted per corner from the blocks run
alone, and doc/datasheet.md is the datasheet.

![Drawn core](doc/layout.png)

The drawn core, from the left: the common-centroid array of M1, M2, the fixed subtrahend and the
start-up shut-off (M2 in the middle row between two M1 rows, every row centred on one x, the rows
reading the same from either end, a dummy at each row's ends) with two rows of damping-load gates
at each edge, the small NMOS block with M2's
cascodes, the bias and start-up devices and M7, and the resistor block with the peaking resistor
as eight equal strips and a dummy at each end. The PMOS mirror and the minuend copies sit above
the routing channel in one n-well inside an n-tap ring. Design note 20 tells how it was drawn and
what failed on the way.

## Pins

| Pin | Direction | Range | Meaning |
|---|---|---|---|
| VDD | supply | 3.0 to 5.5 V | |
| VSS | ground | | substrate and every NMOS body |
| IOUT | current sink | 1.0 V to VDD (1.5 V in the specification's rows) | 10.0 uA after trim |
| EN | static input | high VDD - 0.5 V to VDD, low VSS to 0.3 V | high runs the macro, low powers it down |
| TC3..TC0 | static input | VSS or VDD | subtrahend weight, 1 adds legs |
| MAG5..MAG0 | static input | VSS or VDD | output magnitude, 1 adds legs |

Untrimmed means TC code 8 and magnitude code 32.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 3355ec4 on
2026-12-26 with an empty HOME, which ended with exit status 0 after 32.1 minutes on 8 cores (801
tests passed; its reports stayed in that clone's build/signoff and are not committed). Later
commits changed documents, and at 2472f59 the latch bench gained a settling check, which the
latch runs of this run pass when read again. Every bench of that run simulated the extracted core (C only)
with the enable block, the trim arrays and the output from their schematics. signoff's own table
calls such a mixed run "schematic", and its netlists folder shows the core as Magic's extraction.
signoff/core.toml ended SIGNOFF PASS (DRC and LVS clean, the core's own rows met, the layout fault
caught). signoff/iref.toml ended SIGNOFF OPEN, with every row met but the supply rejection, which
stands on the pending list, and its five planted faults caught. signoff/skewed.toml ended SIGNOFF
PASS. The model's row compares the model with that same mixed circuit, and no other figure comes
from the model.

| Row | Limit | Figure | Trim | Status |
|---|---|---|---|---|
| Output, typical | 9.5 to 10.5 uA | 9.96 uA | before | met |
| Output, each corner | 5 to 20 uA | 8.19 to 12.94 uA | before | met |
| Output, 27 C, 3.3 V | 9.9 to 10.1 uA | 9.983 to 10.034 uA | after | met |
| Output, 30 samples | 9.9 to 10.1 uA | 9.951 to 10.053 uA | after | met |
| Box TC, -40 to 125 C | 250 ppm/C (stretch 100) | 46 to 77 ppm/C | after | met, stretch met |
| Box TC, 30 samples | 250 ppm/C | 42 to 68 ppm/C | after | met |
| TC code spare | 2 LSB | 2.49 | before | met |
| TC code spare, 30 samples | 2 LSB | 6.3 | before | met |
| Magnitude code spare | 2 LSB | 16.8 | before | met |
| Magnitude code spare, 30 samples | 2 LSB | 25.6 | before | met |
| Line, 3.0 to 5.5 V | 2 % (stretch 0.5 %) | 0.07 to 0.25 % | before | met, stretch met |
| Start-up settling after ramps, -40 and 125 C | 20 us | 0 to 11.4 us | before | met |
| Start-up settling from a forced off state, -40 and 125 C | 20 us | 7.2 to 12.2 us | before | met |
| Current after start-up | 5 uA | 7.75 uA | before | met |
| One nonzero state: output from a forced high-current state over a plain power-up, 5.5 V, -40 and 125 C (project row) | 0.99 to 1.01 | 1.00 | before | met |
| Loop gain at DC | below 0 | -0.54 to -0.83 | | met |
| Phase margin | 45 degrees | 180 degrees (the loop gain stays under 1) | | met |
| Gain margin (project row) | 6 dB | 10.0 to 13.4 dB | | met |
| Output compliance, IOUT 1.0 V to VDD (project row) | 1 % | 0.01 to 0.09 % | before | met |
| Supply current, tt | 120 uA | 14.7 uA | before | met |
| Model agreement, -40 to 125 C, TC 0, 8, 15 by MAG 0, 32, 63 | 1 % of the output | 0.21 to 0.31 % | before | met |
| Supply current, EN low, 3.0 and 5.5 V, -40 and 125 C (project row) | 100 nA | 0.23 to 1.03 nA | | met |
| Output current, EN low, same runs (project row) | 10 nA | 0.10 to 3.0 nA | | met |
| Settling after each EN rise, same runs (project row) | 20 us | 6.1 to 12.2 us | before | met |
| Current after each EN rise (project row) | 5 uA | 7.74 uA | before | met |
| Settling after a 100 us ramp, EN raised before it and halfway up it (project row) | 20 us | 0 us | before | met |
| Output with EN at VDD - 0.5 V against EN at VDD (project row) | 0.1 % | 0 % to the bench's digits | before | met |
| Peak output over final, after a ramp, from the forced off state, after an EN rise, EN during a ramp (project rows) | 2 | 1.27, 1.22, 1.30, 1.23 | before | met |
| Relative supply rejection, worst from 10 Hz to 1 MHz (project row) | 40 dB | 3.1 to 13.2 dB | before | missed, pending |
| EN threshold, inverters alone, 3.0 and 5.5 V (reported) | | 1.26 to 2.24 V | | measured |
| Largest inverter current as EN sweeps the rails (reported) | | 0.17 to 4.1 uA | | measured |
| Drawn core area | none | 49,662 um2 | | measured |

The core alone (signoff/core.toml, extracted, same run) starts from a forced off state within
3.98 to 8.75 us at the five corners at -40 and 125 C, with M1's drain NGF at 0.48 to 0.81 V at
the end. Its extraction adds 3,101 fF of wiring capacitance.

The trim bench also prints the figures that decide whether the architecture holds, before trim,
at 27 C and 3.3 V (same run).

| Corner | Slope ratio | Bow (%) | Untrimmed output (uA) | Untrimmed TC code | Codes after trim (TC, MAG) |
|---|---|---|---|---|---|
| tt | 2.24 | 0.73 | 9.96 | 7.1 | 7, 31 |
| ss | 2.21 | 0.77 | 9.22 | 10.9 | 11, 44 |
| ff | 2.28 | 0.70 | 11.13 | 3.8 | 4, 18 |
| ss_lowres | 2.20 | 1.02 | 12.79 | 12.5 | 13, 17 |
| ff_highres | 2.28 | 0.48 | 8.03 | 2.7 | 3, 46 |

The same bench at the kit's skewed corners (signoff/skewed.toml, same run) gave:

| Corner | Untrimmed (uA) | Slope ratio | Bow (%) | TC code | Magnitude code | After trim (uA) | Drift after trim (ppm/C) |
|---|---|---|---|---|---|---|---|
| sf | 10.11 | 2.27 | 0.67 | 5.31 | 27.2 | 9.970 | 47.9 |
| fs | 9.79 | 2.22 | 0.82 | 8.81 | 35.2 | 9.977 | 49.9 |
| fs, low R | 11.73 | 2.22 | 0.96 | 9.64 | 20.7 | 10.039 | 67.5 |
| fs, high R | 8.47 | 2.22 | 0.70 | 8.36 | 48.4 | 9.960 | 52.4 |
| sf, low R | 12.13 | 2.26 | 0.81 | 6.18 | 14.0 | 9.997 | 49.9 |
| sf, high R | 8.74 | 2.27 | 0.56 | 4.82 | 40.6 | 10.032 | 42.8 |

The skewed corners shift the thresholds by about 4 to 4.5 sigma of the sigmas written in the kit.
The kit's process Monte Carlo is switched off for these devices, so they stand in for it. On
revision 3 the same corners gave 6.59 to 15.02 uA untrimmed, a slope ratio down to 1.81 and a bow
up to 3.2 %, and fs with high resistance could not be trimmed (design note 24). Revision 4's
subtrahend unit is the subject of design note 26.

The model bench (same run, each corner, before trim) fits the model and then compares it with the
macro at the nine code pairs over -40 to 125 C in 5 C steps:

| Corner | Worst error (%) | Where (TC, MAG, temperature) | R (kohm, 27 C) | n (27 C) | M7 in DAC units |
|---|---|---|---|---|---|
| tt | 0.215 | 0, 63, -20 C | 42.02 | 2.225 | 14.93 |
| ss | 0.214 | 0, 63, -15 C | 47.29 | 2.237 | 14.93 |
| ff | 0.310 | 0, 63, 125 C | 36.26 | 2.212 | 14.92 |
| ss_lowres | 0.310 | 0, 63, 75 C | 35.48 | 2.217 | 14.89 |
| ff_highres | 0.300 | 0, 63, 125 C | 48.33 | 2.232 | 14.95 |

The worst error is at the largest output, from the DAC's legs, rather than at the small outputs
where the two branch currents nearly cancel. No macro sweep of that run needed the shunted repeat
(design review R3-6) or the downward repeat (design note 27).

The planted faults, each caught in the same run: the tap fault (tests/faults/tap_segment.patch,
M2's gate one segment lower) fails the typical output row, and its model-side twin
(tests/faults/model_tap.patch) the agreement row; the start-up fault fails the function row; the
NIN clamp fault (tests/faults/nin_clamp.patch) brings back the loop's high-current state, which
the single-state row reads as 59 times the output at ff_highres, 5.5 V and 125 C; the standby
divider fault leaves the divider drawing current with EN low, which standby_supply catches.

The output's peak at start-up and wake-up is the subject of design note 23, the supply rejection of
design note 22, and the loop's high-current state and its clamp of design note 27. The supply
rejection row is out of reach inside the present blocks: three recorded attempts (design note 22)
moved the worst corner from -3.0 to 3.5 dB, revision 4's smaller subtrahend took it to 3.1 dB, and
the rest enters through the trim pins' switches, the output cascode and the PMOS cascodes at
5.5 V. A pre-regulated internal rail would reach it and is a change of architecture, not built.

The long sweep (`make tc-sweep`, doc/tc_sweep.csv) was recorded at commit 9950556, on revision 4
before the NIN clamp of design note 27, which moved no trim figure. It trimmed each corner at
3.3 V and then held 45.9 to 76.9 ppm/C from -40 to 125 C at every supply of 3.0, 3.3, 4.5 and
5.5 V, with a line after trim of 0.087 to 0.197 % over 3.0 to 5.5 V. `make mc` was not run on
revision 4. The trim bench's 30 samples at tt in the run above give the untrimmed output's sigma.

Outside CI, on the extracted core at commit 531c412 (design note 18), the crossings of the
corners held every row of the op, line, start-up, stability and enable benches at sf and fs,
and the core alone started within 7.2 us at the four crossings of benches/crossings.toml (fast
and hot at 3.0 V, slow and cold at 5.5 V, sf at 3.0 V and fs at 5.5 V). The skewed corners' trim rows run in CI
(signoff/skewed.toml).

## Using it

The project needs ngspice 45, OpenVAF, Magic, Netgen and KLayout, the sky130A PDK under
$PDK_ROOT, Python 3, and `signoff`, the sign-off command that judges every figure against the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. The Python
packages (numpy, pytest, klayout, and matplotlib and pillow for the plots) are listed in
requirements.txt. `make sim`, `make test` and the other targets install them into the Python
that runs make (`PYTHON`, python3 by default) before they start, and .ci/run installs the same
list. A tool missing from the path stops make with one line that names it, for example
`make: ngspice is not on the path`. A Python whose packages are managed by the system refuses the
install, so use a virtual environment:

```
python3 -m venv venv && . venv/bin/activate
make sim && make test
```

That sequence was tried in a fresh virtual environment without numpy or klayout and with an empty
HOME, on a clean clone of commit 9e10ec3: `make sim` installed the packages and printed the
untrimmed output. With the tools left off the path, `make sim` and `make test` each stopped with
`make: ngspice is not on the path`. `make test` itself ran in .ci/run, as the Results name.

```
make sim CORNER=ss TEMP=-40 VDD=3.0   # the untrimmed macro at one corner
make layout && make drc lvs pex       # draw the core, check it, extract it and simulate its row
make trim MEAS=part.csv               # trim codes from a tester's file
make model CORNER=ss                  # fit the model at one corner and compare it with the macro
make tc-sweep                         # the long sweep at five corners, into doc/tc_sweep.csv
make test                             # unit tests, the drawn core, then the three sign-off runs
```

`make test` is the project's test command. It runs these five lines, which .ci/run also runs, in
this order:

```
python3 -m pytest -q tests
python3 layout/iref_core.py build/gds/iref_core.gds
signoff run signoff/core.toml
signoff run signoff/iref.toml
signoff run signoff/skewed.toml
```

signoff/core.toml judges the drawn core alone: DRC in KLayout's and Magic's rules, LVS, extraction
and one row of the project's own (start-up from a forced off state, with M7's diode as the load at
ND). signoff/iref.toml holds the specification's rows and simulates the whole macro with the
extracted core in place of its schematic. signoff/skewed.toml runs the trim bench on the same
circuit at the kit's skewed corners (sf and fs, each with typical, low and high resistance, all at
27 C and 3.3 V). Its rows take the specification's magnitude, drift and trim-window limits and add
a slope ratio of at least 2. These rows are the project's own, and what they miss stands on the
pending list. The kit's process Monte Carlo is switched off for these devices, so the skewed
corners, about 4 to 4.5 sigma of the sigmas written in the kit, stand in for it. `make
layout-png` redraws doc/layout.png from the GDS.

`make sim` exits 0 once the macro was simulated and its loop settled, whatever the rows say, and
prints the untrimmed output. `make mc` runs the untrimmed output over 30 fixed mismatch seeds at
tt, and `make trim MEAS=file.csv` prints the TC and magnitude codes for the eleven tester rows in a
file. `python3 benches/characterise_loop.py` prints the loop pair's slopes over the corners on the
schematic loop (design note 6), and `python3 benches/characterise_corners.py` splits the skewed
corners into the threshold shifts of the core's device groups on the extracted core (design note
24). `make trim-tolerance` runs the trim procedure with the hot rows taken at 123 and 127 C and
finds the reading error each code stands, at tt and ss (design note 25).

`make model CORNER=...` runs the model bench at one corner. It simulates the drawn core alone at
the corner's supply and at the other end of the range, the TC legs alone with their gate swept,
and the DAC with the output alone, fits the model's parameters from those runs, and compares the
model with the macro on transistors. The fitted card stays in build/model. `make tc-sweep` (about
15 minutes, outside CI) trims the part at each corner and records its output over -40 to 125 C at
3.0, 3.3, 4.5 and 5.5 V and at every TC and magnitude code, failures included, in
doc/tc_sweep.csv. `make plots` redraws the datasheet's plots.

`signoff sim signoff/iref.toml smallsignal --corner CORNER` prints the untrimmed part's relative
supply rejection, output impedance and output noise, and checks its AC against a transient sine
on the supply. The datasheet's Small-signal section gives its figures at the five corners.
`signoff sim signoff/iref.toml latch --corner CORNER` starts a copy of the part from a forced
high-current state beside a plain power-up (design note 27). Its deck names the extracted core's
inner nets, so it runs on the drawn core only.

## Trim

The tester measures the output at 27 C and 125 C with TC codes 4 and 12 (magnitude code 32), and
at 27 C with TC code 8 at magnitude code 0 and with each magnitude bit on its own (codes 1, 2, 4,
8, 16 and 32). The TC code is the root of I_hot(t) - (1 + tau) I_room(t) = 0, where tau is a
straight line in the untrimmed room current, fitted once over the five CI corners and the six
skewed ones by
`python3 -m iref.tau_fit` from the trim bench's runs. The magnitude code comes from the product
form of the output, with the measured bit weights and the room current interpolated at the chosen
TC code. The procedure (iref/trim.py) reads the tester's CSV with its columns in any order and
any case, blank lines, Windows line ends and a byte-order mark. It refuses, with one line naming
the file, the line and the fault, missing, repeated or non-numeric rows, currents outside 4 to
25 uA, temperatures other than 27 and 125 C, other columns, empty files and files that are not
text, and also bit weights that are not positive and codes outside the pins' range. The
datasheet gives the procedure for a tester.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one subcircuit a block; arrays.py types out the five arrayed blocks |
| benches | ngspice decks and command benches with their measurement code |
| iref | the trim procedure, the tau fit and the model's fit |
| model | the Verilog-A model |
| layout | the core's layout script (klayout.db), one file a block, and the plot script |
| signoff | configuration, locked limits and the pending list |
| doc | datasheet, design review, design notes, the long sweep's record and the plots with their scripts |
| tests | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
