# lic-nagata-iref

lic-nagata-iref is a trimmed 10 uA current reference hard macro for SKY130 sensor-interface chips.
It sinks its output into IOUT from a 3.0 to 5.5 V supply and is built from g5v0d10v5 MOS devices
and res_high_po resistors alone, with no bipolar device, no op-amp and no logic. The ten trim bits
are static pins.

The current comes from a self-biased loop around an NMOS Nagata peaking mirror (after *Self-biasing
Reference Current Source with Two Nagata Current Mirrors Insensitive to Temperature and Supply
Voltage*, sections 2 and 3). The loop runs on the falling side of the peaking curve, in weak
inversion, so its current goes roughly as UT/R and rises by about 2900 ppm/C. Its full-resistor
output is copied by eight PMOS units into the difference node ND (the minuend). A tap one segment
below the top of the peaking resistor drives the subtrahend devices, whose threshold sits 31 mV
above M1's, which makes their current rise about twice as fast (6200 ppm/C). Scaled so that the
slopes cancel, the subtrahend is taken from the minuend, and the difference flows into the
cascoded diode M7. A 4-bit leg array on the subtrahend trims the temperature coefficient and a
6-bit mirror DAC on M7 trims the magnitude. A common NMOS cascode delivers the result to IOUT.

```
                      PG PC               NGT
  startup ──PG──► loop ──────► subtract ◄───── tcdac ◄── TC[3:0]
     ▲             │  NGT        │ ND/NGD, NCAS
     └─────NIN─────┘             ▼
                               magdac ◄── MAG[5:0]
                                 │ NSUM
                                 ▼
                                out ──► IOUT
```

The core (loop, start-up and subtraction) will be drawn and extracted. The trim arrays and the
output stay schematic.

## Pins

| Pin | Direction | Range | Meaning |
|---|---|---|---|
| VDD | supply | 3.0 to 5.5 V | |
| VSS | ground | | substrate and every NMOS body |
| IOUT | current sink | 1.0 to 3.0 V (1.5 V in every bench) | 10.0 uA after trim |
| TC3..TC0 | static input | VSS or VDD | subtrahend weight, 1 adds legs |
| MAG5..MAG0 | static input | VSS or VDD | output magnitude, 1 adds legs |

Untrimmed means TC code 8 and magnitude code 32. The output range ends at 3.0 V for now, because
the single output cascode gains up to 17 % by impact ionisation with IOUT at 5.5 V (design review
finding R-4).

## Results

All figures below come from one CI run of `.ci/run` on a clean clone on 2026-12-25, on the
schematic with estimated wire loads (its report stayed in that clone's build/signoff/iref and is not
committed). Nothing is
extracted yet, and no figure comes from a model. The verdict of that run was SIGNOFF OPEN: every
miss is on the pending list, and nothing is signed off.

| Row | Limit | Figure | Trim | Status |
|---|---|---|---|---|
| Output, typical | 9.5 to 10.5 uA | 10.25 uA | before | met |
| Output, each corner | 5 to 20 uA | 8.01 to 13.21 uA | before | met |
| Output, 27 C, 3.3 V | 9.9 to 10.1 uA | 10.02 uA at tt; no trimmed part elsewhere | after | open |
| Output, 30 samples | 9.9 to 10.1 uA | 9.89 to 10.11 uA | after | open |
| Box TC, -40 to 125 C | 250 ppm/C | 430 ppm/C at tt | after | open |
| Box TC, 30 samples | 250 ppm/C | 429 to 469 ppm/C | after | open |
| TC code spare | 2 LSB | 7.0 at tt, -8.2 to -16.9 at the other corners | before | open |
| TC code spare, 30 samples | 2 LSB | 4.5 | before | met |
| Magnitude code spare | 2 LSB | 29.8 at tt only | before | open |
| Magnitude code spare, 30 samples | 2 LSB | 27.6 | before | met |
| Line, 3.0 to 5.5 V | 2 % (stretch 0.5 %) | 0.09 to 0.21 % | before | met, stretch met |
| Start-up settling | 20 us | 3.4 us (ramps), 4.0 us (forced off) | before | met |
| Current after start-up | 5 uA | 6.61 uA | before | met |
| Loop gain at DC | below 0 | -1.47 to -1.65 | | met |
| Phase margin | 45 degrees | 111.6 degrees | | met |
| Supply current, tt | 120 uA | 23.0 uA | before | met |
| Model agreement | 1 % | no model yet | | open |

Four figures decide whether this architecture can meet its specification. The trim bench prints
them for the record at each corner (27 C, 3.3 V, before trim, schematic, same CI run).

| Corner | Slope ratio | Bow (%) | Untrimmed output (uA) | Untrimmed TC code |
|---|---|---|---|---|
| tt | 2.15 | 7.07 | 10.25 | 8.0 |
| ss | 2.02 | 5.65 | 9.55 | 26.6 |
| ff | 2.27 | 8.97 | 11.23 | -8.2 |
| ss_lowres | 2.01 | 5.29 | 12.96 | 31.9 |
| ff_highres | 2.29 | 9.94 | 8.18 | -13.0 |

The slope ratio is at least 2 everywhere and the untrimmed magnitude spread is 1.58 : 1, inside
the DAC's range. Two things fail. The bow (the box left after the best straight-line correction)
is 5 to 10 %, so no slope trim can reach 250 ppm/C. And the MOS corner moves the
subtrahend-to-minuend ratio by about 6 %, which moves the untrimmed TC by hundreds of ppm/C and puts
the TC code far outside 0 to 15 at four of the five corners. Over 30 mismatch samples at tt the
untrimmed output has a sigma of 2.1 % and the TC code spans 4.8 to 10.5. Both faults are open
findings of the design review (doc/design_review.rst) and need a revised architecture.

## Using it

The project needs ngspice 45, the sky130A PDK under $PDK_ROOT, Python 3 with numpy and pytest, and
`signoff`, the sign-off command that judges every figure against the specification's limits. Only
a run whose last line is SIGNOFF PASS is signed off.

```
make sim CORNER=ss TEMP=-40 VDD=3.0   # the untrimmed macro at one corner
make test                             # unit tests, then signoff run signoff/iref.toml
```

`make test` is the project's test command. It runs these two lines, which .ci/run also runs, in
this order:

```
python3 -m pytest -q tests
signoff run signoff/iref.toml
```

`make mc` runs the untrimmed output over 30 fixed mismatch seeds at tt, and
`make trim MEAS=file.csv` prints the TC and magnitude codes for the six tester rows in a file. The
layout, model and long-sweep targets are not built yet and fail with a message.

## Trim

The tester measures the output at 27 C and 125 C with TC codes 4 and 12 (magnitude code 32), and
at 27 C with magnitude codes 0 and 63 (TC code 8). The TC code is the root of
I_hot(t) - (1 + tau) I_room(t) = 0, where tau is a straight line in the untrimmed room current,
fitted once over the five corners by `python3 -m iref.tau_fit` from the trim bench's runs. The
magnitude code comes from the product form of the output, with the room current interpolated at
the chosen TC code. The procedure (iref/trim.py) refuses missing, repeated or garbled rows,
currents outside 4 to 25 uA, and codes outside the pins' range.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one subcircuit a block; arrays.py types out the four arrayed blocks |
| benches | ngspice decks and command benches with their measurement code |
| iref | the trim procedure and the tau fit |
| signoff | configuration, locked limits and the pending list |
| doc | design review and design notes |
| tests | pytest tests and their inputs in tests/cases |
