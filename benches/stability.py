"""Loop gain of the peaking loop, broken between NGT and M2's gates, by Tian's two injections."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402

LEVELS = [ROOT / "spice" / "iref_core.spice", ROOT / "spice" / "iref_macro.spice"]

PROBE_NET = "ngt_m2"
RETURN = "v(xdut.ngt)"
NIN_NODE = "xdut.xcore.nin"
OUTPUT_CURRENT = "i(vout)"

NIN_MIN_V = 0.4
SETTLE_DRIFT_MAX = 1e-3
OP_SHIFT_MAX_V = 2e-3
SWEEP = "dec 40 1 10g"
SETTLE_FROM_S, SETTLE_TO_S = 190e-6, 200e-6
SETTLE_SPAN_MIN_S = 5e-6
NGSPICE_TIMEOUT_S = 600


class StabilityError(Exception):
    pass


# Probe insertion


def loop_scope(netlist):
    """(subcircuit, instance path) that holds M2's gates: the schematic loop, or the extracted core."""
    if common.defines(netlist, "iref_loop"):
        return "iref_loop", "xdut.xcore.xloop"
    return "iref_core", "xdut.xcore"


def insert_probe(netlist):
    """(netlist, gates moved): the M2 gates moved onto a net of their own, fed from NGT through a Tian probe.

    In the schematic the gates are the loop's xm2_ instances. In an extracted core, whose devices
    are renumbered, they are the NMOS devices with their gate on NGT.
    """
    name, _ = loop_scope(netlist)
    lines = netlist.split("\n")
    starts = [n for n, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise StabilityError(f"the netlist holds {len(starts)} definitions of {name}, not one")
    start = starts[0]
    ends = [n for n in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[n])]
    if not ends:
        raise StabilityError(f"{name} has no .ends")
    end = ends[0]
    body = lines[start + 1:end]
    if any(re.search(rf"(?i)(?<![\w.]){PROBE_NET}(?![\w.])", line) for line in body):
        raise StabilityError(f"{name} already has a net named {PROBE_NET}")
    ports = lines[start].split()[2:]
    if "ngt" not in (port.lower() for port in ports):
        raise StabilityError(f"{name} has no port NGT")

    moved = 0
    for n, line in enumerate(body):
        words = line.split()
        if not words:
            continue
        if name == "iref_loop":
            if not words[0].lower().startswith("xm2_"):
                continue
            if len(words) < 6 or words[2].lower() != "ngt":
                raise StabilityError(f"the gate of {words[0]} is not NGT: {line.strip()}")
        elif not (words[0].lower().startswith("x") and len(words) >= 6 and words[2].lower() == "ngt"
                  and "nfet" in words[5].lower()):
            continue
        words[2] = PROBE_NET
        body[n] = " ".join(words)
        moved += 1
    if moved == 0:
        raise StabilityError(f"{name} has no M2 gates on NGT")

    probe = ["* loop-gain probe between NGT and the M2 gates",
             f"vprobe {PROBE_NET} NGT dc 0 ac 1",
             f"iprobe 0 {PROBE_NET} dc 0 ac 0"]
    return "\n".join(lines[:start + 1] + body + probe + lines[end:]), moved


# Raw files


def read_raw(path, finite=True):
    """(names, values) of an ASCII raw file; values is points x variables, complex for an AC plot.

    With finite, a value that is not finite is refused.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StabilityError(f"can't read {path}: {error.strerror}") from None
    head, found, rest = text.partition("\nValues:\n")
    if not found:
        raise StabilityError(f"{path}: no Values section")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", head))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StabilityError(f"{path}: no variable or point count") from None
    complex_values = "complex" in fields.get("Flags", "")
    listed = head.split("\nVariables:\n", 1)[-1].strip().split("\n")
    names = [line.split()[1] for line in listed if len(line.split()) >= 3]
    if len(names) != count:
        raise StabilityError(f"{path}: {len(names)} variables listed, {count} announced")

    words = rest.split()
    if len(words) != points * (count + 1):
        raise StabilityError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    values = np.empty((points, count), dtype=complex if complex_values else float)
    try:
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ValueError
            for index, word in enumerate(row[1:]):
                if complex_values:
                    real, imaginary = word.split(",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(word)
    except ValueError:
        raise StabilityError(f"{path}: point {point} is garbled") from None
    if finite and not np.isfinite(values).all():
        raise StabilityError(f"{path}: a value is not finite")
    return names, values


def column(names, values, name):
    lowered = [entry.lower() for entry in names]
    if name.lower() not in lowered:
        raise StabilityError(f"{name} is missing from the results")
    return values[:, lowered.index(name.lower())]


def node_voltages(names, row):
    """{node: volts} of one point, leaving out device-internal nodes."""
    found = {}
    for name, value in zip(names, row):
        match = re.fullmatch(r"v\(([^()#]+)\)", name, re.I)
        if match:
            found[match[1].lower()] = float(value.real)
    return found


# Operating point


def window_mean(time, values, start, stop):
    return common.window_mean(time, values, start, stop, StabilityError)


def settle_drift(time, current):
    """Change of the mean between the two halves of the recorded end of the transient, relative."""
    if len(time) < 2 or time[-1] - time[0] < SETTLE_SPAN_MIN_S:
        raise StabilityError(f"the transient records less than {SETTLE_SPAN_MIN_S * 1e6:g} us")
    middle = (time[0] + time[-1]) / 2
    early = window_mean(time, current, time[0], middle)
    late = window_mean(time, current, middle, time[-1])
    if late == 0:
        return math.inf
    return abs(late - early) / abs(late)


def check_conducting(label, voltages):
    nin = voltages.get(NIN_NODE)
    if nin is None:
        raise StabilityError(f"{label} has no NIN")
    if nin < NIN_MIN_V:
        raise StabilityError(f"NIN is {nin:.3f} V in {label}, below {NIN_MIN_V} V: the loop is in its zero-current state")
    return nin


def check_operating_point(settled, solved):
    """Largest node shift in volts between the settled transient and the .op, after the checks that both conduct."""
    for label, voltages in (("the settled transient", settled), ("the operating point", solved)):
        check_conducting(label, voltages)
    common = settled.keys() & solved.keys()
    if len(common) < 10:
        raise StabilityError(f"the transient and the operating point share only {len(common)} nodes")
    shift, node = max((abs(settled[name] - solved[name]), name) for name in common)
    if shift > OP_SHIFT_MAX_V:
        raise StabilityError(f"the operating point moved {shift * 1e3:.2f} mV from the settled transient at {node}")
    return shift


# Loop gain


def tian_return_ratio(forward_v, return_v, forward_i, return_i):
    """Return ratio from a voltage injection (node voltages) and a current injection (currents into both sides)."""
    voltage_ratio = -return_v / forward_v
    current_ratio = return_i / forward_i
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_figures(frequency, ratio):
    """(phase margin in degrees, signed DC loop gain, crossover frequencies) of a return ratio.

    The phase is unwrapped from the lowest frequency, which is taken as DC. The margin is the
    smallest of 180 + phase over every frequency where |ratio| crosses 1, or 180 with no crossing.
    """
    frequency, ratio = np.asarray(frequency, float), np.asarray(ratio, complex)
    if len(frequency) < 3 or len(frequency) != len(ratio) or np.any(np.diff(frequency) <= 0):
        raise StabilityError("the sweep needs at least three rising frequencies, one ratio each")
    if not np.isfinite(ratio).all() or np.any(ratio == 0):
        raise StabilityError("the return ratio is zero or not finite somewhere in the sweep")
    gain_dc = float(-ratio[0].real)

    # a positive-feedback loop starts at -180 degrees, so it shows no margin
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * math.floor((phase[0] + 270) / 360)
    magnitude = np.log(np.abs(ratio))
    if np.all(magnitude > 0):
        raise StabilityError(f"the loop gain stays above 1 up to {frequency[-1]:g} Hz")

    margins, crossings = [], []
    for k in np.flatnonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:])):
        if magnitude[k] == 0:
            fraction = 0.0
        else:
            fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        crossings.append(float(np.exp(np.log(frequency[k]) + fraction * np.log(frequency[k + 1] / frequency[k]))))
        margins.append(float(180 + phase[k] + fraction * (phase[k + 1] - phase[k])))
    if not margins:
        return 180.0, gain_dc, []
    return min(margins), gain_dc, crossings


def gain_margin_db(frequency, ratio):
    """Gain margin in dB: the smallest -20 log |ratio| where the unwrapped phase crosses -180 degrees.

    A near-oscillation of the peaking loop shows here and not in the phase margin, because |ratio| may
    stay under 1 while its phase turns through -180 degrees. With no such crossing in the sweep the
    figure is the margin at the highest frequency, where the sweep ends.
    """
    frequency, ratio = np.asarray(frequency, float), np.asarray(ratio, complex)
    if len(frequency) < 3 or len(frequency) != len(ratio) or np.any(np.diff(frequency) <= 0):
        raise StabilityError("the sweep needs at least three rising frequencies, one ratio each")
    if not np.isfinite(ratio).all() or np.any(ratio == 0):
        raise StabilityError("the return ratio is zero or not finite somewhere in the sweep")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * math.floor((phase[0] + 270) / 360)
    decibels = 20 * np.log10(np.abs(ratio))
    # positive feedback at DC sits on -180 degrees from the start, whichever way the phase leans
    margins = [float(-decibels[0])] if ratio[0].real < 0 else []
    for level in range(-180, int(phase.min()) - 360, -360):
        offset = phase - level
        for k in np.flatnonzero(np.sign(offset[:-1]) != np.sign(offset[1:])):
            fraction = 0.0 if offset[k] == 0 else offset[k] / (offset[k] - offset[k + 1])
            margins.append(float(-(decibels[k] + fraction * (decibels[k + 1] - decibels[k]))))
    return min(margins) if margins else float(-decibels[-1])


# Decks


def bench_top(supply):
    return f"""{supply}
rsupply vsup vdd 10
ren en vdd 1k
rtc3 tc3 vdd 1k
rtc2 tc2 0 1k
rtc1 tc1 0 1k
rtc0 tc0 0 1k
rmag5 mag5 vdd 1k
rmag4 mag4 0 1k
rmag3 mag3 0 1k
rmag2 mag2 0 1k
rmag1 mag1 0 1k
rmag0 mag0 0 1k
vout iout 0 1.5
xdut vdd 0 iout en tc3 tc2 tc1 tc0 mag5 mag4 mag3 mag2 mag1 mag0 iref_macro
"""


def includes(header, cells):
    """The kit, the cells, and each level above them that the cells do not already define (an extracted core)."""
    text = Path(cells).read_text()
    levels = [path for path in LEVELS if not common.defines(text, path.stem)]
    return "\n".join(f'.include "{path}"' for path in [header, cells, *levels])


def settle_deck(header, cells, bench="stability"):
    return f"""* {bench}: power-up to the loop's operating point
{includes(header, cells)}
{bench_top("vsupply vsup 0 pwl(0 0 10u {vdd})")}
.control
set num_threads=1
tran 100n {SETTLE_TO_S:g} {SETTLE_FROM_S:g} 100n
set filetype=ascii
write settle.raw
.endc
.end
"""


def probe_vectors(scope):
    """(forward voltage, probe current) vectors of the probe inside the given instance path."""
    return f"v({scope}.{PROBE_NET})", f"i(v.{scope}.vprobe)"


def ac_deck(header, cells, voltages, scope):
    nodeset = "\n".join(f".nodeset v({node})={volts:.9g}" for node, volts in sorted(voltages.items()))
    forward, probe_current = probe_vectors(scope)
    vectors = f"{forward} {RETURN} {probe_current}"
    return f"""* stability: loop gain at the settled operating point
{includes(header, cells)}
{bench_top("vsupply vsup 0 dc {vdd}")}
{nodeset}
.control
set num_threads=1
set filetype=ascii
op
write op.raw
ac {SWEEP}
write voltage.raw {vectors}
alter v.{scope}.vprobe acmag = 0
alter i.{scope}.iprobe acmag = 1
ac {SWEEP}
write current.raw {vectors}
.endc
.end
"""


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StabilityError(f"ngspice ran {deck.name} for over {NGSPICE_TIMEOUT_S} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    reason = failure(done.stdout + done.stderr, done.returncode)
    if reason:
        raise StabilityError(f"ngspice failed on {deck.name}: {reason}; see {name}.log")


def failure(log, returncode):
    """The first line of an ngspice log that voids the run, or None."""
    line = common.log_failure(log)
    if line:
        return line
    return f"exit code {returncode}" if returncode != 0 else None


def measure(folder, header, netlist):
    text = Path(netlist).read_text()
    probed, moved = insert_probe(text)
    _, scope = loop_scope(text)
    forward, probe_vector = probe_vectors(scope)
    cells = folder / "cells_probe.spice"
    cells.write_text(probed)

    ngspice(folder, "settle", settle_deck(header, cells))
    names, values = read_raw(folder / "settle.raw")
    time = column(names, values, "time").real
    settled = node_voltages(names, values[-1])
    check_conducting("the settled transient", settled)
    drift = settle_drift(time, column(names, values, OUTPUT_CURRENT).real)
    if drift > SETTLE_DRIFT_MAX:
        raise StabilityError(f"the output still moves by {drift * 100:.3f}% at the end of the power-up")

    ngspice(folder, "loop", ac_deck(header, cells, settled, scope))
    names, values = read_raw(folder / "op.raw")
    solved = node_voltages(names, values[0])
    shift = check_operating_point(settled, solved)
    output_ua = -column(names, values, OUTPUT_CURRENT)[0].real * 1e6

    voltage_names, voltage_run = read_raw(folder / "voltage.raw")
    current_names, current_run = read_raw(folder / "current.raw")
    frequency = column(voltage_names, voltage_run, "frequency").real
    if not np.array_equal(frequency, column(current_names, current_run, "frequency").real):
        raise StabilityError("the two AC runs have different frequencies")
    probe_current = column(current_names, current_run, probe_vector)
    ratio = tian_return_ratio(column(voltage_names, voltage_run, forward), column(voltage_names, voltage_run, RETURN),
                              1 - probe_current, probe_current)
    margin, gain_dc, crossings = loop_figures(frequency, ratio)
    gain_margin = gain_margin_db(frequency, ratio)

    lines = [f"probed_gates = {moved}", f"nin_v = {solved[NIN_NODE]:.6g}", f"iout_ua = {output_ua:.6g}",
             f"op_shift_mv = {shift * 1e3:.4g}", f"settle_drift_pct = {drift * 100:.4g}"]
    if crossings:
        lines.append(f"crossover_hz = {min(crossings):.6g}")
    return lines + [f"loop_gain_dc = {gain_dc:.6g}", f"phase_margin_deg = {margin:.6g}",
                    f"gain_margin_db = {gain_margin:.6g}"]


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"stability: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]):
            if not Path(path).is_file():
                raise StabilityError(f"can't read {path}")
        lines = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except StabilityError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
