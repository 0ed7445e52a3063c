#!/usr/bin/env python3
"""Trim bench: the tester rows on the macro, the trim procedure, then the trimmed macro over temperature."""

from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.trimbench_measure import (  # noqa: E402
    MeasureError,
    bow_pct,
    box_tc_ppm,
    centre_chord,
    check_running,
    read_wrdata,
    require_span,
    same_point,
    settling_change,
    slope_ppm,
    window_mean,
)
from benches import common  # noqa: E402
from iref import trim  # noqa: E402

ROOM_C = 27
UNTRIMMED = (trim.TC_UNTRIMMED, trim.MAG_UNTRIMMED)
SWEEP_C = (-40, 125, 5)
SWEEP_POINTS = 34
SLOPE_SWEEP_C = (17, 37, 5)
IOUT_HELD_V = 1.5

SETTLE_STEP = "100n"
SETTLE_STOP_S = 40e-6
SETTLE_WINDOW_S = 5e-6
SETTLED = 1e-3
SEED_AGREES = 2e-3
SAME_SAMPLE = 1e-6
NGSPICE_TIMEOUT_S = 600

# The default reltol leaves device currents loose by about 1e-4, which moved
# the slope figures by 0.5% from one run to the next.
DC_OPTIONS = "option reltol=1e-6 vntol=1e-9 abstol=1e-15"

TC_PINS = ("tc3", "tc2", "tc1", "tc0")
MAG_PINS = ("mag5", "mag4", "mag3", "mag2", "mag1", "mag0")

CODE_NETS = ("xdut.xtcdac.", "xdut.xmagdac.")

IOUT = "vout#branch"
NIN = "v(xdut.xcore.nin)"
SUPPLY = "v(vsup)"
SCALE = "temp-sweep"



class BenchError(RuntimeError):
    """A simulation that failed or gave a point that cannot be used."""


class TransientOperatingPoint(BenchError):
    """A run whose only fault is an operating point that ngspice found by its transient fallback."""


# Deck text

TITLE = "* trim bench: iref_macro with its trim pins driven by sources\n"

CIRCUIT = """\
.include {header}
.include {netlist}
{core}.include {root}/spice/iref_macro.spice

* supply with its source resistance, ramped in the settling run
vsupply vsup 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
rsupply vsup vdd 10

* enabled; trim pins at the untrimmed codes, each through 1 kohm
ren en vdd 1k
{pins}
* output held at {iout_v} V
vout iout 0 {iout_v}

xdut vdd 0 iout en {pin_nodes} iref_macro
"""


def pin_lines() -> str:
    lines = []
    for pin in TC_PINS + MAG_PINS:
        high = pin in ("tc3", "mag5")
        lines.append(f"v{pin} {pin}_drive 0 dc {'{vdd}' if high else '0'}")
        lines.append(f"r{pin} {pin}_drive {pin} 1k")
    return "\n".join(lines) + "\n"


def circuit_text(header: Path, netlist: Path) -> str:
    """The circuit part of every deck of one sample, the one template of this bench.

    Every run of a sample starts with exactly this text, in this order, because
    the kit draws mismatch in netlist order from the header's seed. A netlist
    that differed between the tester rows and the trimmed sweep would trim one
    part and measure another. Codes are therefore set with alter on the pin
    sources and temperatures by .dc temp, and the DC runs add only the settled
    state's .nodeset lines, which draw nothing.
    """
    # an extracted core comes in the netlist; the schematic core is included here
    core = "" if common.defines(Path(netlist).read_text(), "iref_core") \
        else f".include {ROOT}/spice/iref_core.spice\n"
    return TITLE + CIRCUIT.format(
        header=header, netlist=netlist, root=ROOT, core=core, pins=pin_lines(),
        iout_v=IOUT_HELD_V, pin_nodes=" ".join(TC_PINS + MAG_PINS))


def code_bits(tc_code: int, mag_code: int) -> dict[str, int]:
    if not (0 <= tc_code <= trim.TC_MAX and 0 <= mag_code <= trim.MAG_MAX):
        raise BenchError(f"codes ({tc_code}, {mag_code}) lie outside 0 to {trim.TC_MAX} and 0 to {trim.MAG_MAX}")
    bits = {pin: (tc_code >> (3 - index)) & 1 for index, pin in enumerate(TC_PINS)}
    bits.update({pin: (mag_code >> (5 - index)) & 1 for index, pin in enumerate(MAG_PINS)})
    return bits


def alter_lines(tc_code: int, mag_code: int, vdd: float) -> list[str]:
    return [f"alter v{pin} dc = {bit * vdd:.6g}" for pin, bit in code_bits(tc_code, mag_code).items()]


def nodeset_text(state: str, macro: bool = True) -> str:
    """Turn the .ic lines that wrnodev writes into .nodeset lines on the macro's own nets.

    The inner nets of the two trim arrays are left out. They move with the
    codes, and seeding them from the untrimmed state sent nearly every point of
    a sweep at other codes into gmin stepping, five to ten times slower. With
    macro False every net is kept, for a block run alone.
    """
    lines = []
    pattern = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")
    for line in state.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = pattern.match(line.strip())
        if not match:
            raise BenchError(f"unreadable line in the settled state: {line!r}")
        node, value = match.groups()
        try:
            float(value)
        except ValueError:
            raise BenchError(f"settled state of {node} is not a number: {value!r}") from None
        if not macro or (node.startswith("xdut.") and not node.startswith(CODE_NETS)):
            lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise BenchError("the settled state holds no node of the macro")
    return "\n".join(lines) + "\n"


# Probed devices


@dataclass(frozen=True)
class Probes:
    minuend: tuple[str, ...]
    subtrahend: tuple[str, ...]
    reversed: frozenset[str] = frozenset()

    @property
    def vectors(self) -> tuple[str, ...]:
        return self.minuend + self.subtrahend

    def sign(self, vector: str) -> int:
        """-1 for a device written with source and drain swapped, whose drain current reads negated."""
        return -1 if vector in self.reversed else 1


def _device_vector(path: str, model: str) -> str:
    return f"@m.{path}.m{model}[id]"


def _extracted_probes(core: list[list[str]], legs: list[tuple[str, str]]) -> Probes:
    """Probes in a flat extracted core, found by their nets, since extraction renumbers devices.

    The minuend is read at its cascodes, the PMOS devices on PC with a side on ND (the units'
    own nets may lose their names where the units are interchangeable). The fixed subtrahend is
    read at its cascode, the NMOS device on NCAS from ND to a net that no M7 unit (gate ND)
    touches. Extraction may write either diffusion first, and such a device's drain current is
    counted with its sign turned.
    """
    m7_nets = {net.lower() for fields in core if fields[2].lower() == "nd" for net in (fields[1], fields[3])}
    minuend, fixed, reversed_ = [], [], set()
    for fields in core:
        name, drain, gate, source, model = (fields[0].lower(), fields[1].lower(), fields[2].lower(),
                                            fields[3].lower(), fields[5])
        if "nd" not in (drain, source):
            continue
        other = source if drain == "nd" else drain
        vector = _device_vector(f"xdut.xcore.{name}", model)
        if "pfet" in model and gate == "pc":
            minuend.append(vector)
        elif "nfet" in model and gate == "ncas" and other not in m7_nets:
            fixed.append(vector)
        else:
            continue
        if drain != "nd":
            reversed_.add(vector)
    if not minuend or len(fixed) != 1 or len(legs) != 1:
        raise BenchError(
            "the extracted core lacks the probed devices (PMOS cascodes on PC into ND, one NMOS cascode "
            "on NCAS from ND to the subtrahend) or iref_tcdac lacks xmtsw3, so the minuend and "
            "subtrahend slopes cannot be taken")
    return Probes(minuend=tuple(minuend),
                  subtrahend=(fixed[0], _device_vector(f"xdut.xtcdac.{legs[0][0]}", legs[0][1])),
                  reversed=frozenset(reversed_))


def find_probes(netlist_text: str) -> Probes:
    """Drain-current vectors of the minuend devices and of the subtrahend at TC code 8."""
    blocks: dict[str, list[list[str]]] = {}
    current = None
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            current = fields[1].lower()
            blocks[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x") and len(fields) > 5:
            blocks[current].append(fields)

    def devices(block: str, name: re.Pattern) -> list[tuple[str, str]]:
        return [(fields[0].lower(), fields[5]) for fields in blocks.get(block, []) if name.fullmatch(fields[0].lower())]

    legs = devices("iref_tcdac", re.compile(r"xmtsw3"))
    if "iref_subtract" not in blocks and "iref_core" in blocks:
        return _extracted_probes(blocks["iref_core"], legs)
    minuend = devices("iref_subtract", re.compile(r"xmm_\d+"))
    fixed = devices("iref_subtract", re.compile(r"xmsc"))
    if not minuend or len(fixed) != 1 or len(legs) != 1:
        raise BenchError(
            "the netlist lacks the probed devices (iref_subtract xmm_*, xmsc, iref_tcdac xmtsw3), "
            "so the minuend and subtrahend slopes cannot be taken")
    return Probes(
        minuend=tuple(_device_vector(f"xdut.xcore.xsubtract.{name}", model) for name, model in minuend),
        subtrahend=(_device_vector(f"xdut.xcore.xsubtract.{fixed[0][0]}", fixed[0][1]),
                    _device_vector(f"xdut.xtcdac.{legs[0][0]}", legs[0][1])))


# Control sections


@dataclass(frozen=True)
class Analysis:
    name: str
    tc_code: int
    mag_code: int
    start_c: float
    stop_c: float
    step_c: float
    probes: tuple[str, ...] = ()

    @property
    def temps(self) -> list[float]:
        count = int(round((self.stop_c - self.start_c) / self.step_c)) + 1
        return [self.start_c + index * self.step_c for index in range(count)]

    @property
    def columns(self) -> tuple[str, ...]:
        return (IOUT, NIN, SUPPLY) + self.probes


def point(name: str, temp_c: float, tc_code: int, mag_code: int) -> Analysis:
    return Analysis(name, tc_code, mag_code, temp_c, temp_c, 1)


def control_text(analyses: list[Analysis], vdd: float, probes: tuple[str, ...], options: str = DC_OPTIONS) -> str:
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", options,
             "save " + " ".join((IOUT, NIN, SUPPLY) + probes)]
    for analysis in analyses:
        lines += alter_lines(analysis.tc_code, analysis.mag_code, vdd)
        lines.append(f"dc temp {analysis.start_c:g} {analysis.stop_c:g} {analysis.step_c:g}")
        lines.append(f"wrdata {analysis.name}.txt " + " ".join(analysis.columns))
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def settle_control(vdd: float, codes: tuple[int, int] = UNTRIMMED, temp_c: float = ROOM_C,
                   data: str = "settle.txt", state: str = "settled_state.txt", from_zero: bool = False) -> str:
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save {IOUT} {NIN}"]
    lines += alter_lines(*codes, vdd)
    lines += [f"option temp={temp_c:g}",
              f"tran {SETTLE_STEP} {SETTLE_STOP_S * 1e6:g}u 0 {SETTLE_STEP}" + (" uic" if from_zero else ""),
              f"wrdata {data} {IOUT} {NIN}",
              f"wrnodev {state}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rows_analyses(probes: tuple[str, ...]) -> list[Analysis]:
    analyses = [point("rows_reference", ROOM_C, *UNTRIMMED)]
    for index, (temp_c, tc_code, mag_code) in enumerate(trim.TRIM_ROWS, 1):
        analyses.append(point(f"row_{index}", temp_c, tc_code, mag_code))
    analyses.append(point("record_mag63", ROOM_C, trim.TC_UNTRIMMED, trim.MAG_MAX))
    analyses.append(Analysis("untrimmed_sweep", *UNTRIMMED, *SWEEP_C))
    analyses.append(Analysis("tc_low_sweep", trim.TC_LOW, trim.MAG_UNTRIMMED, *SWEEP_C))
    analyses.append(Analysis("tc_high_sweep", trim.TC_HIGH, trim.MAG_UNTRIMMED, *SWEEP_C))
    analyses.append(Analysis("untrimmed_slopes", *UNTRIMMED, *SLOPE_SWEEP_C, probes=probes))
    return analyses


def trimmed_analyses(tc_code: int, mag_code: int) -> list[Analysis]:
    return [point("trimmed_reference", ROOM_C, *UNTRIMMED),
            Analysis("trimmed_sweep", tc_code, mag_code, *SWEEP_C),
            point("trimmed_room", ROOM_C, tc_code, mag_code)]


# Running ngspice


log_failure = common.log_failure


def run_ngspice(folder: Path, name: str, deck: str) -> None:
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as stream:
            process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                     stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} run took longer than {NGSPICE_TIMEOUT_S} s, see {log}") from None
    text = log.read_text(errors="replace")
    failure = log_failure(text)
    if failure and process.returncode == 0 and common.fallback_only(text):
        raise TransientOperatingPoint(f"{name} run needed ngspice's transient operating point ({failure}), "
                                      f"see {log}")
    if failure:
        raise BenchError(f"{name} run failed ({failure}), see {log}")
    if process.returncode != 0:
        raise BenchError(f"{name} run failed (exit status {process.returncode}), see {log}")


def read_analysis(folder: Path, analysis: Analysis) -> dict:
    try:
        data = read_wrdata(folder / f"{analysis.name}.txt", (SCALE,) + analysis.columns)
    except MeasureError as error:
        raise BenchError(f"{analysis.name}: {error}") from None
    expected = analysis.temps
    temps = list(data[SCALE])
    if len(temps) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(temps, expected)):
        raise BenchError(f"{analysis.name}: ran at other temperatures than the {len(expected)} asked for")
    data["iout_ua"] = -1e6 * data[IOUT]
    try:
        check_running(data[SCALE], data[NIN], data["iout_ua"], analysis.name)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return data


def run_analyses(folder: Path, name: str, text: str, analyses: list[Analysis], vdd: float,
                 probes: tuple[str, ...]) -> dict[str, dict]:
    run_ngspice(folder, name, text + control_text(analyses, vdd, probes))
    results = {analysis.name: read_analysis(folder, analysis) for analysis in analyses}
    for analysis in analyses:
        supply = results[analysis.name][SUPPLY]
        if any(abs(value - vdd) > 1e-6 for value in supply):
            raise BenchError(f"{analysis.name}: supply at {supply[0]:g} V, the header's vdd is not {vdd:g} V")
    return results


# The bench


def environment() -> tuple[Path, Path, Path, float]:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff sim")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    folder, header, netlist = (Path(os.environ[name]).resolve() for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist, vdd


def settled_output(path: Path, where: str = "settling run") -> float:
    """Output of a power-up in uA: the mean of its last window, once the loop runs and has stopped moving.

    The mean, because the last sample can ride on trapezoidal ringing (ss, 3.0 V).
    """
    try:
        data = read_wrdata(path, ("time", IOUT, NIN))
        iout = -1e6 * data[IOUT]
        check_running(data["time"][-1:], data[NIN][-1:], iout[-1:], where)
        change = settling_change(data["time"], iout, SETTLE_WINDOW_S)
        stop = float(data["time"][-1])
        settled_ua = window_mean(data["time"], iout, stop - SETTLE_WINDOW_S, stop)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if change > SETTLED:
        raise BenchError(f"{where}: output still moving by {100 * change:.3g}% at {stop * 1e6:g} us")
    return settled_ua


def seeded_text(folder: Path, text: str, data: str, state: str, nodeset: str, where: str) -> tuple[str, float]:
    """The deck text seeded with a power-up's final state, and that power-up's settled output."""
    settled_ua = settled_output(folder / data, where)
    path = folder / state
    if not path.is_file():
        raise BenchError(f"{where} wrote no state")
    try:
        (folder / nodeset).write_text(nodeset_text(path.read_text()))
    except BenchError as error:
        raise BenchError(f"{where}: {error}") from None
    return text + f".include {nodeset}\n", settled_ua


def settle(folder: Path, text: str, vdd: float) -> tuple[str, float]:
    """Power the untrimmed macro up at 27 C, and return the deck text seeded with its final state."""
    run_ngspice(folder, "settle", text + settle_control(vdd))
    return seeded_text(folder, text, "settle.txt", "settled_state.txt", "nodeset.spice", "settling run")


def power_up(folder: Path, text: str, name: str, tc_code: int, mag_code: int, temp_c: float,
             vdd: float) -> tuple[str, float]:
    """Power the macro up from zero at temp_c with its codes; the deck text seeded with that state."""
    data, state = f"{name}_start.txt", f"{name}_state.txt"
    run_ngspice(folder, f"{name}_start",
                text + settle_control(vdd, (tc_code, mag_code), temp_c, data, state, from_zero=True))
    return seeded_text(folder, text, data, state, f"{name}_nodeset.spice", f"{name}: power-up at {temp_c:g} C")


def power_up_groups(analyses: list[Analysis]) -> list[list[Analysis]]:
    """The analyses gathered by codes and first temperature, in order of first appearance."""
    groups: dict[tuple[int, int, float], list[Analysis]] = {}
    for analysis in analyses:
        groups.setdefault((analysis.tc_code, analysis.mag_code, analysis.start_c), []).append(analysis)
    return list(groups.values())


def check_start(analysis: Analysis, data: dict, started_ua: float) -> None:
    first_ua = float(data["iout_ua"][0])
    if not same_point(first_ua, started_ua, SEED_AGREES):
        raise BenchError(f"{analysis.name}: at {analysis.start_c:g} C the operating point gives {first_ua:.6g} uA "
                         f"and its power-up {started_ua:.6g} uA")


def run_settled(folder: Path, name: str, text: str, seeded: str, analyses: list[Analysis], vdd: float,
                probes: tuple[str, ...]) -> dict[str, dict]:
    """The analyses in one run seeded by the settling run, or each from a power-up of its own.

    The second way is taken only when the one run needed ngspice's transient operating point,
    which voids that run (the fallback can land the loop in its zero-current state). Every
    analysis is then run again from a transient power-up at its own codes and first temperature,
    one power-up for the analyses that share both, as the long sweep does.
    """
    if not analyses:
        raise BenchError(f"{name}: no analyses to run")
    try:
        return run_analyses(folder, name, seeded, analyses, vdd, probes)
    except TransientOperatingPoint as error:
        print(f"trim bench: {error}; every analysis of it runs again from its own power-up",
              file=sys.stderr, flush=True)

    for analysis in analyses:
        (folder / f"{analysis.name}.txt").unlink(missing_ok=True)
    results = {}
    for group in power_up_groups(analyses):
        first = group[0]
        stem = f"{name}_{first.name}"
        own, started_ua = power_up(folder, text, stem, first.tc_code, first.mag_code, first.start_c, vdd)
        found = run_analyses(folder, stem, own, group, vdd, probes)
        for analysis in group:
            check_start(analysis, found[analysis.name], started_ua)
        results.update(found)
    return results


def check_seed(settled_ua: float, reference_ua: float) -> None:
    if not same_point(settled_ua, reference_ua, SEED_AGREES):
        raise BenchError(f"settled output {settled_ua:.6g} uA and the operating point {reference_ua:.6g} uA "
                         f"disagree at the untrimmed codes, 27 C")


def figure(name: str, value) -> str:
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def bench() -> list[str]:
    folder, header, netlist, vdd = environment()
    probes = find_probes(netlist.read_text())
    text = circuit_text(header, netlist)

    # seed for every operating point
    seeded, settled_ua = settle(folder, text, vdd)

    # tester rows and untrimmed record
    rows = run_settled(folder, "rows", text, seeded, rows_analyses(probes.vectors), vdd, probes.vectors)
    reference_ua = float(rows["rows_reference"]["iout_ua"][0])
    check_seed(settled_ua, reference_ua)

    measurements = [trim.Measurement(temp_c, tc_code, mag_code, float(rows[f"row_{index}"]["iout_ua"][0]))
                    for index, (temp_c, tc_code, mag_code) in enumerate(trim.TRIM_ROWS, 1)]
    measured = {(row.temp_c, row.tc_code, row.mag_code): row.iout_ua for row in measurements}
    mag0_ua = measured[(ROOM_C, trim.TC_UNTRIMMED, 0)]
    mag63_ua = float(rows["record_mag63"]["iout_ua"][0])
    bit_sum_ua = mag0_ua + sum(measured[(ROOM_C, trim.TC_UNTRIMMED, code)] - mag0_ua for code in trim.BIT_CODES)
    lsb_ua = measured[(ROOM_C, trim.TC_UNTRIMMED, 1)] - mag0_ua
    untrimmed = rows["untrimmed_sweep"]
    slopes = rows["untrimmed_slopes"]
    minuend = abs(sum(probes.sign(vector) * slopes[vector] for vector in probes.minuend))
    subtrahend = abs(sum(probes.sign(vector) * slopes[vector] for vector in probes.subtrahend))
    try:
        require_span(untrimmed[SCALE], SWEEP_C[0], SWEEP_C[1], SWEEP_POINTS)
        minuend_slope = slope_ppm(slopes[SCALE], minuend, ROOM_C)
        subtrahend_slope = slope_ppm(slopes[SCALE], subtrahend, ROOM_C)
        bow = bow_pct(untrimmed[SCALE], untrimmed["iout_ua"])
        low, high = rows["tc_low_sweep"], rows["tc_high_sweep"]
        require_span(low[SCALE], SWEEP_C[0], SWEEP_C[1], SWEEP_POINTS)
        require_span(high[SCALE], SWEEP_C[0], SWEEP_C[1], SWEEP_POINTS)
        centre_code, centre_tau = centre_chord(low[SCALE], low["iout_ua"], high["iout_ua"],
                                               trim.TC_LOW, trim.TC_HIGH, trim.ROOM_C, trim.HOT_C)
    except MeasureError as error:
        raise BenchError(f"untrimmed record: {error}") from None

    record = [
        figure("untrimmed_ua", reference_ua),
        figure("untrimmed_mag0_ua", mag0_ua),
        figure("untrimmed_mag63_ua", mag63_ua),
        figure("mag_lsb_pct", 100.0 * lsb_ua / reference_ua),
        figure("mag_bit_sum_pct", 100.0 * (bit_sum_ua - mag63_ua) / mag63_ua),
        figure("minuend_slope_ppm", minuend_slope),
        figure("subtrahend_slope_ppm", subtrahend_slope),
        figure("slope_ratio", subtrahend_slope / minuend_slope),
        figure("bow_pct", bow),
        figure("tc_centre", centre_code),
        figure("tau_centre", centre_tau),
    ]
    print("\n".join(record), flush=True)

    # the trim procedure, from the tester's file
    table = folder / "tester_rows.csv"
    try:
        trim.write_csv(table, measurements)
        result = trim.trim_file(table)
    except trim.CodeRangeError as error:
        # A part outside the code range has no trimmed output, but its
        # unrounded codes still give the trim-window figures.
        print(f"trim bench: no trimmed run, the procedure refused the part: {error}", file=sys.stderr)
        windows = [figure("tc_window_lsb", min(error.tc_unrounded, trim.TC_MAX - error.tc_unrounded)),
                   figure("tc_unrounded", error.tc_unrounded)]
        if error.mag_unrounded is not None:
            windows += [figure("mag_window_lsb", min(error.mag_unrounded, trim.MAG_MAX - error.mag_unrounded)),
                        figure("mag_unrounded", error.mag_unrounded)]
        return windows
    except trim.TrimError as error:
        raise BenchError(f"trim procedure refused the part: {error}") from None

    # trimmed macro
    trimmed = run_settled(folder, "trimmed", text, seeded, trimmed_analyses(result.tc_code, result.mag_code),
                          vdd, probes.vectors)
    again_ua = float(trimmed["trimmed_reference"]["iout_ua"][0])
    if not same_point(reference_ua, again_ua, SAME_SAMPLE):
        raise BenchError(f"untrimmed output {reference_ua:.9g} uA in the rows run and {again_ua:.9g} uA "
                         f"in the trimmed run: the two runs did not simulate the same part")
    sweep = trimmed["trimmed_sweep"]
    try:
        require_span(sweep[SCALE], SWEEP_C[0], SWEEP_C[1], SWEEP_POINTS)
        tc = box_tc_ppm(sweep[SCALE], sweep["iout_ua"])
    except MeasureError as error:
        raise BenchError(f"trimmed sweep: {error}") from None

    return [
        figure("iout_ua", float(trimmed["trimmed_room"]["iout_ua"][0])),
        figure("tc_ppm", tc),
        figure("tc_window_lsb", result.tc_window_lsb),
        figure("mag_window_lsb", result.mag_window_lsb),
        figure("tc_code", result.tc_code),
        figure("mag_code", result.mag_code),
        figure("tc_unrounded", result.tc_unrounded),
        figure("mag_unrounded", result.mag_unrounded),
    ]


def main() -> int:
    try:
        lines = bench()
    except BenchError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
