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
the peaking curve. Because V_GS of the L = 2 um device rises about 0.1 mV/K faster than M1's (the
loop sweep of the revision-2 plan, schematic), the tap current (the minuend, four PMOS copies into
ND) rises by only MINSLOPE ppm/C at the five corners. Subtrahend units (W 1.2 um, L 4 um) across
the whole resistor rise RATIO times as fast, RATIOTT times at tt. Those two figures are the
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

The figures below come from one run of `.ci/run` on a clean clone of commit 6d28c3b on
2026-12-25 with an empty HOME, which ended with exit status 0 after 27.6 minutes on 8 cores (738
tests passed; its reports stayed in that clone's build/signoff and are not committed). Later
commits changed only documents. Every bench of that run simulated
the extracted core (C only) with the enable block, the trim arrays and the output from their
schematics. signoff's own table calls such a mixed run "schematic", and its netlists folder shows
the core as Magic's extraction. signoff/core.toml ended SIGNOFF PASS (DRC and LVS clean, the
core's own rows met, the layout fault caught). signoff/iref.toml ended SIGNOFF OPEN, with every
row met but the supply rejection, which stands on the pending list, and its three planted faults
caught. The model's row compares the model with that same mixed circuit, and no other figure
comes from the model.

| Row | Limit | Figure | Trim | Status |
|---|---|---|---|---|
| Output, typical | 9.5 to 10.5 uA | 10.29 uA | before | met |
| Output, each corner | 5 to 20 uA | 8.48 to 12.90 uA | before | met |
| Output, 27 C, 3.3 V | 9.9 to 10.1 uA | 9.97 to 10.03 uA | after | met |
| Output, 30 samples | 9.9 to 10.1 uA | 9.940 to 10.055 uA | after | met |
| Box TC, -40 to 125 C | 250 ppm/C (stretch 100) | 51 to 126 ppm/C | after | met, stretch missed at ss |
| Box TC, 30 samples | 250 ppm/C | 72 to 98 ppm/C | after | met |
| TC code spare | 2 LSB | 4.3 | before | met |
| TC code spare, 30 samples | 2 LSB | 4.7 | before | met |
| Magnitude code spare | 2 LSB | 10.2 | before | met |
| Magnitude code spare, 30 samples | 2 LSB | 22.9 | before | met |
| Line, 3.0 to 5.5 V | 2 % (stretch 0.5 %) | 0.10 to 0.19 % | before | met, stretch met |
| Start-up settling after ramps, -40 and 125 C | 20 us | 0 to 14.0 us | before | met |
| Start-up settling from a forced off state, -40 and 125 C | 20 us | 7.9 to 14.8 us | before | met |
| Current after start-up | 5 uA | 8.48 uA | before | met |
| Loop gain at DC | below 0 | -0.54 to -0.83 | | met |
| Phase margin | 45 degrees | 180 degrees (the loop gain stays under 1) | | met |
| Gain margin (project row) | 6 dB | 9.3 to 13.3 dB | | met |
| Output compliance, IOUT 1.0 V to VDD (project row) | 1 % | 0.01 to 0.09 % | before | met |
| Supply current, tt | 120 uA | 14.7 uA | before | met |
| Model agreement, -40 to 125 C, TC 0, 8, 15 by MAG 0, 32, 63 | 1 % of the output | 0.22 to 0.32 % | before | met |
| Supply current, EN low, 3.0 and 5.5 V, -40 and 125 C (project row) | 100 nA | 0.23 to 1.03 nA | | met |
| Output current, EN low, same runs (project row) | 10 nA | 0.12 to 3.0 nA | | met |
| Settling after each EN rise, same runs (project row) | 20 us | 6.1 to 14.6 us | before | met |
| Current after each EN rise (project row) | 5 uA | 8.48 uA | before | met |
| Settling after a 100 us ramp, EN raised before it and halfway up it (project row) | 20 us | 0 us | before | met |
| Output with EN at VDD - 0.5 V against EN at VDD (project row) | 0.1 % | 0 % to the bench's digits | before | met |
| Peak output over final, after a ramp, from the forced off state, after an EN rise, EN during a ramp (project rows) | 2 | 1.49, 1.47, 1.64, 1.49 | before | met |
| Relative supply rejection, worst from 10 Hz to 1 MHz (project row) | 40 dB | 3.5 to 14.2 dB | before | missed, pending |
| EN threshold, inverters alone, 3.0 and 5.5 V (reported) | | 1.26 to 2.24 V | | measured |
| Largest inverter current as EN sweeps the rails (reported) | | 0.17 to 4.1 uA | | measured |
| Drawn core area | none | 51,236 um2 | | measured |

The core alone (signoff/core.toml, extracted, same run) starts from a forced off state within
4.85 to 9.39 us at the five corners at -40 and 125 C, with M1's drain NGF at 0.48 to 0.81 V at
the end. Its extraction adds 2,825 fF of wiring capacitance.

The trim bench also prints the figures that decide whether the architecture holds, before trim,
at 27 C and 3.3 V (same run).

| Corner | Slope ratio | Bow (%) | Untrimmed output (uA) | Untrimmed TC code | Codes after trim (TC, MAG) |
|---|---|---|---|---|---|
| tt | 2.23 | 1.40 | 10.29 | 6.2 | 6, 28 |
| ss | 2.01 | 2.01 | 8.36 | 9.3 | 9, 51 |
| ff | 2.46 | 0.85 | 12.92 | 4.9 | 5, 10 |
| ss_lowres | 2.02 | 1.21 | 11.65 | 9.5 | 9, 20 |
| ff_highres | 2.44 | 1.50 | 9.37 | 4.3 | 4, 36 |

The model bench (same run, each corner, before trim) fits the model and then compares it with the
macro at the nine code pairs over -40 to 125 C in 5 C steps:

| Corner | Worst error (%) | Where (TC, MAG, temperature) | R (kohm, 27 C) | n (27 C) | M7 in DAC units |
|---|---|---|---|---|---|
| tt | 0.248 | 0, 63, -40 C | 42.02 | 2.196 | 13.94 |
| ss | 0.223 | 0, 63, -40 C | 47.29 | 2.198 | 13.95 |
| ff | 0.319 | 0, 63, 125 C | 36.26 | 2.193 | 13.93 |
| ss_lowres | 0.307 | 0, 63, -40 C | 35.48 | 2.182 | 13.93 |
| ff_highres | 0.303 | 0, 63, 125 C | 48.33 | 2.208 | 13.95 |

The worst error is at the largest output, from the DAC's legs, rather than at the small outputs
where the two branch currents nearly cancel. No macro sweep of that run needed the shunted repeat
(design review R3-6).

The tap fault (tests/faults/tap_segment.patch, M2's gate one segment lower) moves the model's
worst error to 102.9 to 184.9 % at the five corners (same run; at ss_lowres the faulted macro's
sweeps at TC 15 needed the shunted repeat). The standby divider fault
(tests/faults/standby_divider.patch, the VBO divider's foot switch gated from VDD) leaves the
divider drawing 0.53 to 1.53 uA with EN low, and standby_supply catches it at every corner. The
start-up fault still fails the function row.

The output's peak at start-up and wake-up is the subject of design note 23, and the supply
rejection of design note 22. The supply rejection row is out of reach inside the present blocks: three recorded attempts (design note 22) moved the
worst corner from -3.0 to 3.5 dB and tt from 3.0 to 9.5 dB, both at 1 MHz, and the rest enters
through the trim pins' switches, the output cascode and the PMOS cascodes at 5.5 V. A
pre-regulated internal rail would reach it and is a change of architecture, not built.

The long sweep (`make tc-sweep`, doc/tc_sweep.csv) was recorded at commit 12d107e, on revision 2b
before the power-down switches, the DAC gate filter and the smaller M2 cascodes, and was not run
again on revision 3. On that circuit it trimmed each corner at 3.3 V and then held 55 to
150 ppm/C from -40 to 125 C at every supply of 3.0, 3.3, 4.5 and 5.5 V, with a line of 0.21 to
0.47 % over 3.0 to 5.5 V. Over the 30 samples at tt the untrimmed output has a sigma of 3.5 %
(revision 2b, `make mc`, not run again).

Outside CI, on the schematic core at commit f2700c8 (design note 23), the skewed corners sf and
fs wake after an EN rise within 12.7 us and start within 12.1 us, with a peak of at most 1.80.
On revision 2b (design note 18) the sf and fs corners and the crossings of slow MOS with low
resistance and fast MOS with high resistance trimmed to within 1 % and 250 ppm/C, fs the weakest
at 185 ppm/C. The trim bench now runs its tester rows at ss with low resistance and 3.0 V too:
9.946 uA and 98 ppm/C after trim (schematic core, design note 18).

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
