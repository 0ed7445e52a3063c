# lic-nagata-iref datasheet

lic-nagata-iref is a 10 uA current sink for SKY130 sensor-interface chips that need a bias current
held within 250 ppm/C from -40 to 125 C on a 3.0 to 5.5 V supply. It is a hard macro built from
g5v0d10v5 MOS devices and res_high_po resistors, with no bipolar device, no op-amp and no logic.
Ten static pins trim it once at test: four set the temperature coefficient and six set the
magnitude. An enable pin EN powers the macro down to leakage between uses.

A self-biased loop around an NMOS Nagata peaking mirror (after *Self-biasing Reference Current
Source with Two Nagata Current Mirrors Insensitive to Temperature and Supply Voltage*, sections 2
and 3) makes two currents whose temperature slopes differ by a factor of about two. The flatter
one (the minuend, about twice the output) is mirrored into a cascoded diode, and the steeper one
is taken from it in a weight set by the TC pins. The difference is copied to the output by a
binary mirror DAC set by the MAG pins, through two stacked NMOS cascodes. The README explains the
design, and doc/notes its failures on the way.

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 5.5 V | |
| VSS | ground | 0 V | substrate and every NMOS body |
| IOUT | current sink | 1.0 V to VDD | 10.0 uA into the pin after trim |
| TC3..TC0 | static input | VSS or VDD | TC code, 0 to 15; each 1 adds subtrahend units (TC3 is the MSB) |
| MAG5..MAG0 | static input | VSS or VDD | magnitude code, 0 to 63; each 1 adds DAC units (MAG5 is the MSB) |
| EN | static input | VSS or VDD | high runs the macro, low powers it down |

The trim pins draw no DC current. They must sit at a rail, because a pin between the rails leaves
its leg half on. The untrimmed codes are TC 8 and MAG 32.

EN drives two long-channel inverters, so it draws no DC current either, and every switch inside
sees a rail whatever EN's level. EN must still be driven close to the rails. A PMOS of the first
inverter turns on once EN falls more than about a threshold below VDD, so EN from 3.3 V logic on a
5.5 V supply is not a valid high level. Drive it from logic on the macro's own supply.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, VDD | 3.0 | 3.3 | 5.5 | V |
| Temperature | -40 | 27 | 125 | C |
| Output voltage, IOUT to VSS | 1.0 | 1.5 | VDD | V |
| Supply ramp | | | 100 | us |
| EN high level | VDD - 0.5 | VDD | VDD | V |
| EN low level | 0 | 0 | 0.3 | V |

## Characteristics

Every figure is on transistors: the drawn core as extracted (capacitance only) with the enable
block, the trim arrays and the output from their schematics. "Corners" are the five of the
specification: tt at 3.3 V and 27 C; ss with high resistance at 3.0 V and -40 C; ff with low
resistance at 5.5 V and 125 C; ss with low resistance at 3.0 V and 125 C; ff with high resistance
at 5.5 V and -40 C. Rows at 27 C and 3.3 V are taken at each corner's process at that
temperature and supply. The runs are named under the table.

| Parameter | Conditions | Limit | Figure | Trim | Run |
|---|---|---|---|---|---|
| Output, typical | tt, 27 C, 3.3 V | 9.5 to 10.5 uA | 9.96 uA | before | A |
| Output, each corner | corner's own supply and temperature | 5 to 20 uA | 8.19 to 12.94 uA | before | A |
| Output | 27 C, 3.3 V, corners | 9.9 to 10.1 uA | 9.983 to 10.034 uA | after | A |
| Output | 27 C, 3.3 V, 30 mismatch samples at tt | 9.9 to 10.1 uA | 9.951 to 10.053 uA | after | A |
| Box TC | -40 to 125 C, 3.3 V, corners | 250 ppm/C (stretch 100) | 46 to 77 ppm/C | after | A |
| Box TC | -40 to 125 C, 3.3 V, 30 samples | 250 ppm/C | 42 to 68 ppm/C | after | A |
| Box TC | -40 to 125 C, 3.0 to 5.5 V, corners | | 45.9 to 76.9 ppm/C | after | C |
| Line | 3.0 to 5.5 V, at -40, 27 and 125 C, corners | 2 % (stretch 0.5 %) | 0.07 to 0.25 % | before | A |
| Line | 3.0 to 5.5 V, at -40, 27 and 125 C, corners | | 0.087 to 0.197 % | after | C |
| Spare TC codes | untrimmed part, nearer end of 0 to 15 | 2 LSB | 2.49 (6.3 over 30 samples) | before | A |
| Spare magnitude codes | untrimmed part, nearer end of 0 to 63 | 2 LSB | 16.8 (25.6 over 30 samples) | before | A |
| Magnitude step | 27 C, 3.3 V, magnitude code 0 to 1, against the output at code 32 | | 1.105 to 1.108 % | before | A |
| Start-up settling | 1 us and 100 us ramps, -40 and 125 C, to 1 % | 20 us after the ramp | 11.4 us at most | before | A |
| Start-up from a forced off state | -40 and 125 C, to 1 % | 20 us | 7.2 to 12.2 us | before | A |
| Output after start-up | same runs | 5 uA at least | 7.75 uA at least | before | A |
| Peak output during start-up | same runs | 2 (project's own) | 1.27 times the final output (1.22 from the forced state) | before | A |
| Output from a forced high-current state | against a plain power-up, 5.5 V, -40 and 125 C, corners | 0.99 to 1.01 (project's own) | 1.00 | before | A |
| Supply current, EN low | 3.0 and 5.5 V, -40 and 125 C, corners | 100 nA (project's own) | 0.23 to 1.03 nA | | A |
| Output current, EN low | same runs | 10 nA (project's own) | 0.10 to 3.0 nA | | A |
| Wake-up settling | each of two EN rises, same runs, to 1 % | 20 us (project's own) | 6.1 to 12.2 us | before | A |
| Output after wake-up | same runs | 5 uA at least | 7.74 uA at least | before | A |
| Peak output after an EN rise | same runs | 2 (project's own) | 1.30 times the final output | before | A |
| EN raised before and halfway up a 100 us ramp | settling after the ramp, -40 and 125 C | 20 us (project's own) | 0 us, peak 1.23 | before | A |
| Output with EN at VDD - 0.5 V | against EN at VDD, corners | 0.1 % (project's own) | 0 % to the bench's digits | before | A |
| EN threshold | inverters alone, 3.0 and 5.5 V, -40 and 125 C | | 1.26 to 1.30 V at 3.0 V, 2.15 to 2.24 V at 5.5 V | | A |
| EN input current | largest, EN swept from VSS to VDD, same runs | | 0.17 to 4.1 uA | | A |
| Loop gain at DC | operating point, corners | below 0 | -0.54 to -0.83 | | A |
| Gain margin of the loop | operating point, corners | 6 dB (project's own) | 10.0 to 13.4 dB | | A |
| Output compliance | IOUT from 1.0 V to VDD against 1.5 V, 3.0 and 5.5 V | 1 % (project's own) | 0.09 % at most | before | A |
| Supply current | tt, 27 C, 3.3 V | 120 uA | 14.7 uA | before | A |
| Model against transistors | -40 to 125 C, TC 0, 8, 15 by MAG 0, 32, 63, corners | 1 % of the output | 0.21 to 0.31 % | before | A |
| Core area | drawn core | | 49,662 um2 | | A |

Runs:

- A: `.ci/run` on a clean clone of commit 3355ec4, 2026-12-26, with an empty HOME. Later commits
  changed documents, and at 2472f59 the latch bench's settling check, which the stored runs of
  this run pass.
- C: `make tc-sweep` at commit 9950556, 2026-12-26, recorded in doc/tc_sweep.csv, on revision 4
  before the NIN clamp (design note 27). The part is trimmed at 27 and 125 C, 3.3 V, at each
  corner and then swept. All 1,100 points ran.

ss with low resistance sets the worst drift after trim, because the bow left by the subtraction
is largest there (1.02 %). No row above is missed, and the stretch TC of 100 ppm/C is met at
every corner and sample.

### Skewed corners

The kit's skewed corners sf and fs shift the NMOS and PMOS thresholds by 45 and 80 mV in
opposite directions, about 4 to 4.5 sigma of the sigmas written in the kit. The kit's process Monte
Carlo is switched off for these devices, so these corners stand in for it. signoff/skewed.toml
runs the trim bench at both, each with typical, low and high resistance, at 27 C and 3.3 V (run A,
extracted core, before trim unless marked). Its limits are the project's own, the
specification's trim rows taken over, with a slope ratio of at least 2.

| Corner | Untrimmed (uA) | Slope ratio | Bow (%) | TC code | Magnitude code | After trim (uA) | Drift after trim (ppm/C) |
|---|---|---|---|---|---|---|---|
| sf | 10.11 | 2.27 | 0.67 | 5.31 | 27.2 | 9.970 | 47.9 |
| fs | 9.79 | 2.22 | 0.82 | 8.81 | 35.2 | 9.977 | 49.9 |
| fs, low R | 11.73 | 2.22 | 0.96 | 9.64 | 20.7 | 10.039 | 67.5 |
| fs, high R | 8.47 | 2.22 | 0.70 | 8.36 | 48.4 | 9.960 | 52.4 |
| sf, low R | 12.13 | 2.26 | 0.81 | 6.18 | 14.0 | 9.997 | 49.9 |
| sf, high R | 8.74 | 2.27 | 0.56 | 4.82 | 40.6 | 10.032 | 42.8 |

## Power-down

With EN low the macro draws leakage only: at most 1.03 nA from the supply and 3.0 nA into IOUT
over the corners, at 3.0 and 5.5 V and at -40 and 125 C (run A, after the part had run). IOUT
then sinks leakage only, so whatever drives the node on IOUT must hold it.

EN high restarts the loop through its own start-up. The output is within 1 % of its final value
within 12.2 us of the EN edge at the slowest corner (ss, -40 C, 3.0 V) and never passes through a
zero-current state. Its peak on the way is at most 1.30 times its final value (ss, -40 C, 5.5 V).
EN may also be high before the supply ramps, or rise during the ramp: either way the output has
settled when a 100 us ramp ends.

EN's inverters switch at about 1.3 V on a 3.0 V supply and 2.2 V on 5.5 V. A level within 0.5 V of
VDD is a valid high and leaves the output unchanged to the bench's digits, and a level under
0.3 V is a valid low. As EN crosses between the rails the inverters draw up to 4.1 uA, and with
EN held at a rail nothing but leakage.

## Small-signal

These figures are taken on the untrimmed part (TC 8, MAG 32) with IOUT held at 1.5 V, at each
corner's own supply and temperature, on the extracted core with the enable block, the trim arrays
and the output from their schematics. They come from run A, whose smallsignal bench ran each
corner once. doc/plot_smallsignal.py drew the plots below from fresh runs of the same bench at
commit e92ca95, before the NIN clamp (design note 27). A corner takes about 20 s of CPU time.

The bench powers the part up, lets it settle and solves the operating point from the settled
state, because a plain operating point from zero can land in the loop's zero-current state. The
supply rejection is relative, the output's fractional change over the supply's, given as an
attenuation, -20 log10((|i_out| / IOUT) / (|v_dd| / VDD)) with i_out and v_dd the AC output
current and supply pin voltage. At 40 dB a 1 % supply ripple moves the output by 0.01 %. The
output impedance is seen at IOUT against VSS with the supply held, and the noise is that of the
output current into a held IOUT.

| Figure | tt | ss | ff | ss_lowres | ff_highres |
|---|---|---|---|---|---|
| Output (uA) | 9.96 | 9.05 | 10.78 | 12.94 | 8.19 |
| Rejection, worst from 10 Hz to 1 MHz (dB) | 9.7 | 3.1 | 5.1 | 13.2 | 4.3 |
| Where the worst lies (kHz) | 1000 | 1000 | 1000 | 1000 | 1000 |
| Rejection at 10 Hz (dB) | 57.4 | 47.5 | 35.2 | 53.5 | 31.9 |
| Rejection at 1 kHz (dB) | 54.4 | 46.9 | 35.2 | 52.2 | 31.9 |
| Rejection at 100 kHz (dB) | 19.9 | 18.6 | 15.6 | 20.4 | 31.1 |
| Rejection at 1 MHz (dB) | 9.7 | 3.1 | 5.1 | 13.2 | 4.3 |
| Rejection at 10 MHz (dB) | -4.3 | -3.8 | -9.3 | -0.7 | -10.9 |
| Rejection at 10 kHz, transient and AC (dB) | 37.38, 37.39 | 35.53, 35.56 | 31.50, 31.51 | 38.17, 38.17 | 31.84, 31.82 |
| Rejection at 1 MHz, transient and AC (dB) | 9.66, 9.67 | 3.09, 3.10 | 5.12, 5.12 | 13.18, 13.18 | 4.30, 4.31 |
| Output impedance at 10 Hz (Mohm) | 679 | 46,270 | 270 | 3,339 | 286 |
| Output impedance at 1 kHz (Mohm) | 462 | 2,264 | 222 | 1,096 | 229 |
| Output impedance at 100 kHz (Mohm) | 6.19 | 22.70 | 3.87 | 11.60 | 3.61 |
| Output impedance at 1 MHz (Mohm) | 0.638 | 2.090 | 0.458 | 1.137 | 0.424 |
| Output impedance at 10 MHz (Mohm) | 0.081 | 0.184 | 0.070 | 0.109 | 0.068 |
| Noise density at 10 Hz (pA/rtHz) | 260 | 204 | 330 | 332 | 206 |
| Noise density at 1 kHz (pA/rtHz) | 36.3 | 28.6 | 46.3 | 46.4 | 29.0 |
| Noise density at 100 kHz (pA/rtHz) | 11.3 | 8.8 | 14.8 | 14.7 | 9.1 |
| Noise, 0.1 to 10 Hz (pA rms) | 1,558 | 1,224 | 1,984 | 1,995 | 1,237 |
| Noise, 10 Hz to 100 kHz (pA rms) | 5,208 | 4,102 | 6,686 | 6,646 | 4,198 |

The rejection holds 47 to 57 dB at low frequency at the 3.0 and 3.3 V corners and 32 to 35 dB at
the 5.5 V corners, then falls by about 20 dB a decade from a few kHz on, and near 1 MHz only 3.1
to 13 dB are left. The project's own row, 40 dB from 10 Hz to 1 MHz, is therefore missed at every
corner and stands on the pending list. Before revision 3 the worst figures were -3.0 to 6.7 dB
(the same bench on the extracted core at commit ff4bfea), and revision 3 ended at 3.5 to 14.2 dB.
Design note 22 traces the ripple to M2's cascode nodes, whose diffusions were made smaller, and to
paths that remain through the trim pins' switches, the output cascode and the PMOS cascodes at
5.5 V. The DAC gate filter of design note 23 also takes a few dB off at 1 MHz, and revision 4's
smaller subtrahend about 0.4 dB at ss.

The bench checks its AC against a transient. The supply carries a 30 mV sine at 10 kHz and at
1 MHz from the operating point on, and the fundamental of the output and of the supply pin are
fitted by least squares over whole periods once the start has died out. The bench fails when the
two rejections differ by more than 1.5 dB. In run A they agree within 0.03 dB.

Below about 10 kHz the output noise is flicker noise. Two properties of the kit were checked
outside CI, by `python3 benches/noise_kit_check.py` (commit 420e072) on each corner's folder of
the same bench's runs at commit ff4bfea, before revision 3, and were not run again on revisions
3 and 4. A lone res_high_po of 45 kohm gives 4kT/R in ngspice's noise analysis, to 3e-7, at each
corner's temperature. The kit gives a fully-on nfet_g5v0d10v5 negative channel thermal noise,
which ngspice lists as nan, and here that is the MAG5 switch at four corners and the TC3 switch as
well at ff and ff_highres. With that term's sign turned, the output noise density moves by at
most 1.2e-5 % up to 100 kHz and 9.2e-4 % at 1 MHz (ff_highres), taken as the total noise power
less every finite device entry.

![Supply rejection](plots/psrr.png)

![Output impedance](plots/zout.png)

![Output noise](plots/noise.png)

## Trim procedure

The part is trimmed once at test with the output held at 1.5 V and VDD at 3.3 V. The tester
measures eleven rows:

| Temperature | TC code | Magnitude code |
|---|---|---|
| 27 C | 4 | 32 |
| 27 C | 12 | 32 |
| 125 C | 4 | 32 |
| 125 C | 12 | 32 |
| 27 C | 8 | 0 |
| 27 C | 8 | 1, 2, 4, 8, 16 and 32, one row each |

The rows go into a CSV file with the columns temp_c, tc_code, mag_code and iout_ua (in uA), one
row each, in any order. This example holds the tester rows that run C simulated for the tt part
(build/tc_sweep/tt/vdd_3v3/tester_rows.csv, rounded here to five digits):

```
temp_c,tc_code,mag_code,iout_ua
27,4,32,10.517
27,12,32,9.4016
125,4,32,10.606
125,12,32,9.0771
27,8,0,6.4406
27,8,1,6.5508
27,8,2,6.661
27,8,4,6.8814
27,8,8,7.322
27,8,16,8.2022
27,8,32,9.9593
```

`make trim MEAS=part.csv` (or `python3 -m iref.trim part.csv`) prints the codes to program. For
the file above:

```
tc_code = 7
mag_code = 31
tc_unrounded = 7.121816
mag_unrounded = 31.066520
tc_window_lsb = 7.121816
mag_window_lsb = 31.066520
```

The unrounded codes show where the part sits between codes and how far it is from either end of
the range. With the rows at full precision the TC code comes out at 7.125, the same code.

The TC code is where the hot and room lines (each straight in the TC code between 4 and 12) meet
after the room line is scaled by 1 + tau, a small correction fitted over the corners. The
magnitude code then brings the room current at that TC code to 10.0 uA with the measured bit
weights. The columns may come in any order and in any case, with blank lines, Windows line ends
or a UTF-8 byte-order mark. A file is refused with one line naming the file, the line and the
fault, and a non-zero exit, for: a repeated, missing or non-numeric row; a current outside 4 to
25 uA; a temperature other than 27 or 125 C; codes that are not a trim row's; an extra or
missing column; an empty file; a file that is not UTF-8 text. A part whose codes fall outside the
pins' range is refused with its unrounded codes.

The procedure tolerates the tester's own errors as follows (design note 25, extracted core, no
mismatch, `python3 benches/trim_tolerance.py` at commit 531c412):

| Error | tt | ss |
|---|---|---|
| Hot insertion at 123 or 127 C, read as 125 C | no code changes; box TC 46.9 ppm/C in all three cases | no code changes; 46.0 ppm/C in all three cases |
| Relative reading error of the four TC rows, worst signs, for half a TC code | 0.13 % | 0.13 % |
| Relative reading error of the magnitude rows, worst signs, for half a magnitude code | 0.07 % | 0.11 % |

The trimmed output is nearly flat at the hot end, so a hot row read a degree or two off reads
nearly the same current: the unrounded TC code moves by 0.003 code per degree at tt and 0.001 at
ss. The rows must instead be read to about 0.1 % of one another, and the magnitude rows at tt to
0.07 %. Only tt and ss were run.

## Model

model/iref_macro.va is a DC model of the macro in Verilog-A with the macro's pins in the same
order. OpenVAF compiles it and ngspice loads it:

```
openvaf model/iref_macro.va -o iref_macro.osdi

* in the deck
.include iref_fit.model
nref vdd 0 iout en tc3 tc2 tc1 tc0 mag5 mag4 mag3 mag2 mag1 mag0 iref_fit
.control
pre_osdi iref_macro.osdi
...
```

It computes the loop current from k I_R R = dV12 + n UT ln(J1/J2), with the tap k = 6/8 of the
resistor, the subtrahend units from the whole resistor drop, the difference into M7, and the
DAC's copy of it, with the output's Early slope and triode knee and the supply's effect on the
mirrors. Its parameters are physical: the resistor's value and tc1 and tc2, dV12 and its
temperature terms, the slope factor n, the mirror ratios, the TC legs and the DAC as unit counts.
`make model CORNER=tt` fits them from that corner's block runs (the drawn core alone, the TC legs
alone, and the DAC with the output alone) and compares the model with the macro on transistors.
The fitted card is left in build/model/spec/model/tt/iref_fit.model.

The model covers the DC output over temperature, codes, supply and output voltage, and EN, read
against half the supply like the trim pins. With EN low its output and supply current fall to
i_standby_out and i_standby, which are not fitted and default to 0. It does not
model start-up, the loop's dynamics, noise or mismatch, and its supply current is a two-term
estimate.

## Plots

After trim, from run C (extracted core, schematic trim arrays and output):

![Output after trim over temperature](plots/tc_sweep_temperature.png)

![Output against supply after trim](plots/tc_sweep_line.png)

![Output against TC code](plots/tc_sweep_tc_code.png)

![Output against magnitude code](plots/tc_sweep_mag_code.png)

Start-up before trim at tt, 27 C, and at ff_highres, -40 C (the largest peak), after a 1 us
ramp and from a forced off state: the start-up bench at commit e92ca95, before the NIN clamp,
through `signoff sim`.

![Start-up](plots/startup.png)

The drawn core (doc/layout.png, from layout/plot.py):

![Drawn core](layout.png)

The plots are made by `make plots` (doc/plots.py from the sweep's record, doc/plot_startup.py and
doc/plot_smallsignal.py from fresh runs of the start-up and small-signal benches, and
layout/plot.py).
