#!/usr/bin/env python3
"""Trim bench figures of the skewed corners, split into the threshold shifts of device groups."""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import common, mc  # noqa: E402

RUNS = ROOT / "build" / "characterise_corners"
MAX_JOBS = 2
TEMP_C = 27
VDD = 3.3
TIMEOUT_S = 3600

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
PMOS_SHIFT = "sw_vth0_" + PMOS
GROUPS = ("m1", "shutoff", "m2", "subtrahend", "m7", "nmos_other", "pmos")

# gate net (last part of its name), W and L of each named NMOS group
NAMED = {
    ("nin", 1.2, 8.0): "nin",
    ("ngt", 10.0, 2.0): "m2",
    ("ngs", 5.0, 8.0): "subtrahend",      # up to revision 3
    ("ngs", 1.2, 4.0): "subtrahend",
    ("nd", 0.5, 20.0): "m7",
    ("ngd", 0.5, 20.0): "m7",
}

FIGURES = ("untrimmed_ua", "slope_ratio", "bow_pct", "minuend_slope_ppm", "subtrahend_slope_ppm",
           "tc_centre", "tc_ppm", "tc_code", "mag_code", "mag_unrounded")


class CornerError(RuntimeError):
    pass


# Grouping and rewriting


def joined_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def group_of(line: str) -> str | None:
    """The group of a kit MOS instance line, None for any other line."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    models = [index for index, word in enumerate(fields) if word.lower() in (NMOS, PMOS)]
    if not models:
        return None
    if models != [5]:
        raise CornerError(f"MOS line without drain, gate, source and bulk: {line.strip()!r}")
    values = {}
    for word in fields[6:]:
        name, found, value = word.partition("=")
        if found:
            values[name.lower()] = value
    try:
        width, length = float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise CornerError(f"MOS line without a numeric w and l: {line.strip()!r}") from None
    if "swx_vth" in values:
        raise CornerError(f"MOS line already carries a shift: {line.strip()!r}")
    if fields[5].lower() == PMOS:
        return "pmos"

    drain, gate, source = (net.lower() for net in fields[1:4])
    group = NAMED.get((re.split(r"[._]", gate)[-1], width, length), "nmos_other")
    if group == "nin":
        # the start-up shut-off shares M1's gate and unit; M1's drain is NGF
        return "m1" if "ngf" in (drain, source) else "shutoff"
    return group


def grouped(netlist: str) -> dict[str, int]:
    counts = dict.fromkeys(GROUPS, 0)
    for line in joined_lines(netlist):
        group = group_of(line)
        if group:
            counts[group] += 1
    return counts


def kit_scale(width: float, length: float) -> float:
    """How far an NMOS of this size moves for a unit corner shift, as the kit's model scales it."""
    return (0.8 / length + 0.9) * (0.315 / width + 0.955) * (1.0007 - 0.0392 / (length * width))


M1_SCALE = kit_scale(1.2, 8.0)


def size_of(line: str) -> tuple[float, float]:
    values = dict(word.split("=", 1) for word in line.split()[6:] if "=" in word)
    return float(values["w"]), float(values["l"])


def shifted(netlist: str, nmos: dict[str, str], shift: float) -> str:
    """The netlist with swx_vth written on every NMOS of the named groups.

    A group marked "own" moves as the corner moves it, one marked "m1" by M1's shift whatever
    its size.
    """
    lines = []
    for line in joined_lines(netlist):
        group = group_of(line)
        mode = nmos.get(group) if group != "pmos" else None
        if mode == "own":
            line = f"{line.rstrip()} swx_vth={shift:.6g}"
        elif mode == "m1":
            line = f"{line.rstrip()} swx_vth={shift * M1_SCALE / kit_scale(*size_of(line)):.6g}"
        elif mode is not None:
            raise CornerError(f"unknown shift {mode!r} for {group}")
        lines.append(line)
    return "\n".join(lines) + "\n"


# Corners and runs


NMOS_GROUPS = GROUPS[:-1]
EXCESS = ("m2", "subtrahend", "m7", "nmos_other", "pmos")


def kit_shifts(pdk_root: Path, process: str) -> tuple[float, float]:
    """NMOS and PMOS corner shifts of one process corner, from the kit's parameter file."""
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous" / f"parameters_fet_{process}.spice"
    if not path.is_file():
        raise CornerError(f"the kit has no {path}")
    text = path.read_text()
    found = []
    for model in (NMOS, PMOS):
        match = re.search(rf"\.param\s+sw_vth0_{model}\s*=\s*\{{0\.0\+corner_factor\*([-0-9.e]+)\}}", text)
        if not match:
            raise CornerError(f"{path} gives no threshold shift for {model}")
        found.append(float(match.group(1)))
    return found[0], found[1]


@dataclass(frozen=True)
class Run:
    name: str
    process: str
    res: str = "nom"
    nmos: tuple[tuple[str, str], ...] = ()
    nmos_shift: float = 0.0
    pmos_shift: float | None = None


@dataclass
class Result:
    run: Run
    figures: dict[str, float] = field(default_factory=dict)
    failure: str = ""


def corner_runs(corner: str, nmos_shift: float, pmos_shift: float) -> list[Run]:
    """From tt to the corner: every NMOS by M1's shift, then each group's excess over it, added alone
    to that common shift and taken alone from the whole corner."""

    def run(name: str, own: tuple[str, ...], pmos: bool) -> Run:
        modes = tuple((group, "own" if group in own else "m1") for group in NMOS_GROUPS)
        return Run(f"{corner}_{name}", "tt", nmos=modes, nmos_shift=nmos_shift,
                   pmos_shift=pmos_shift if pmos else None)

    runs = [Run(corner, corner), run("common", (), False), run("all", NMOS_GROUPS, True)]
    for group in EXCESS:
        others = tuple(name for name in NMOS_GROUPS if name != group)
        runs.append(run(f"common+{group}", (group,), group == "pmos"))
        runs.append(run(f"all-{group}", others, group != "pmos"))
    return runs


def plan(corners: list[str], resistors: bool, pdk_root: Path) -> list[Run]:
    runs = [Run("tt", "tt")]
    for corner in corners:
        runs += corner_runs(corner, *kit_shifts(pdk_root, corner))
    if resistors:
        for res in ("low", "high"):
            runs += [Run(f"{process}_{res}res", process, res) for process in ["tt"] + corners]
    return runs


def header_text(pdk_root: Path, run: Run) -> str:
    text = common.kit_header(pdk_root, run.process, run.res, run.res, seed=None, temp=TEMP_C, vdd=VDD,
                             title=f"* {run.name} temp={TEMP_C} vdd={VDD:g}", missing=CornerError)
    if run.pmos_shift is not None:
        # a later .param overrides the corner file's value for every PMOS
        text += f".param {PMOS_SHIFT}={run.pmos_shift:g}\n"
    return text


def read_figures(output: str) -> dict[str, float]:
    figures = {}
    for line in output.splitlines():
        name, found, value = line.partition(" = ")
        if found and name.strip() in FIGURES:
            figures[name.strip()] = float(value)
    return figures


def simulate(run: Run, netlist: str, pdk_root: Path, folder: Path) -> Result:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(pdk_root, run))
    (folder / "cells.spice").write_text(shifted(netlist, dict(run.nmos), run.nmos_shift))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=f"{VDD:g}")
    try:
        process = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], env=environment,
                                 capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return Result(run, failure=f"trim bench ran past {TIMEOUT_S} s")
    (folder / "trim.out").write_text(process.stdout + process.stderr)
    figures = read_figures(process.stdout)
    if process.returncode or "untrimmed_ua" not in figures:
        last = (process.stderr.strip().splitlines() or ["no output"])[-1]
        return Result(run, figures, failure=last)
    return Result(run, figures)


# Separation


SHOWN = ("untrimmed_ua", "slope_ratio", "bow_pct")
HEADINGS = ("output %", "ratio", "bow %")


def change(result: Result, base: Result, tt: Result) -> list[float | None]:
    """Figures of result less those of base; the output in percent of tt's output."""
    out = []
    for name in SHOWN:
        if any(name not in run.figures for run in (result, base, tt)):
            out.append(None)
            continue
        delta = result.figures[name] - base.figures[name]
        out.append(100 * delta / tt.figures["untrimmed_ua"] if name == "untrimmed_ua" else delta)
    return out


def added(first: list, second: list) -> list:
    return [None if a is None or b is None else a + b for a, b in zip(first, second)]


def separation(corner: str, results: dict[str, Result]) -> list[tuple[str, list, list | None]]:
    """Rows of (part, change when added to the common shift, change when taken from the whole corner)."""
    tt = results["tt"]

    def get(name: str) -> Result:
        return results[f"{corner}_{name}"]

    rows = [("common NMOS", change(get("common"), tt, tt), None)]
    total = rows[0][1]
    for group in EXCESS:
        alone = change(get(f"common+{group}"), get("common"), tt)
        rows.append((f"{group} excess" if group != "pmos" else "pmos", alone,
                     change(get("all"), get(f"all-{group}"), tt)))
        total = added(total, alone)
    whole = change(get("all"), tt, tt)
    rest = [None if a is None or b is None else b - a for a, b in zip(total, whole)]
    return rows + [("sum of parts", total, None), ("all shifted", whole, None), ("interaction", rest, None),
                   (f"{corner} corner", change(results[corner], tt, tt), None)]


def cell(value: float | None, digits: int = 2) -> str:
    return "failed" if value is None else f"{value:+.{digits}f}"


def separation_table(corner: str, results: dict[str, Result]) -> str:
    lines = [f"{corner}: change from tt (output in % of tt's); added to the common shift | taken from the whole",
             f"{'part':<18}" + "".join(f"{label:>10}" for label in HEADINGS * 2)]
    for name, alone, removed in separation(corner, results):
        line = f"{name:<18}" + "".join(f"{cell(value):>10}" for value in alone)
        if removed is not None:
            line += "".join(f"{cell(value):>10}" for value in removed)
        lines.append(line)
    return "\n".join(lines)


def resistor_table(corners: list[str], results: dict[str, Result]) -> str:
    """Each resistor corner against its own process at nominal resistance, and the output's
    product check: the process's and the resistor's factors from tt multiplied."""
    lines = ["resistor corners: change from the same process at nominal resistance",
             f"{'run':<14}" + "".join(f"{label:>10}" for label in HEADINGS) + f"{'product %':>11}"]
    tt = results["tt"]
    for res in ("low", "high"):
        for process in ["tt"] + corners:
            result, base = results[f"{process}_{res}res"], results[process]
            values = change(result, base, base)
            alone = change(results[f"tt_{res}res"], tt, tt)[0]
            whole = change(result, tt, tt)[0]
            product = None if None in (alone, whole, values[0]) else \
                100 * ((1 + change(base, tt, tt)[0] / 100) * (1 + alone / 100) - 1) - whole
            lines.append(f"{result.run.name:<14}" + "".join(f"{cell(value):>10}" for value in values)
                         + f"{cell(product):>11}")
    return "\n".join(lines)


def runs_table(results: list[Result]) -> str:
    shown = ("untrimmed_ua", "slope_ratio", "bow_pct", "minuend_slope_ppm", "subtrahend_slope_ppm",
             "tc_centre", "mag_unrounded", "tc_ppm")
    lines = [f"{'run':<22}" + "".join(f"{name[:12]:>13}" for name in shown)]
    for result in results:
        row = [f"{result.figures[name]:.4g}" if name in result.figures else "-" for name in shown]
        line = f"{result.run.name:<22}" + "".join(f"{value:>13}" for value in row)
        lines.append(line + (f"  failed: {result.failure}" if result.failure else ""))
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=("fs", "sf", "ss", "ff"),
                        help="skewed or plain corner to separate (default fs and sf)")
    parser.add_argument("--resistors", action="store_true", help="add the low and high resistor corners")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--out", type=Path, default=RUNS)
    parser.add_argument("--tables-only", action="store_true",
                        help="print the tables from the bench outputs already in --out, simulating nothing")
    args = parser.parse_args(argv)
    corners = args.corner or ["fs", "sf"]

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("characterise_corners: PDK_ROOT is not set", file=sys.stderr)
        return 2
    config = mc.read_config()
    netlist = mc.leaf_netlist(config)
    if not common.defines(netlist, "iref_core"):
        print("characterise_corners: the cell list holds no extracted iref_core", file=sys.stderr)
        return 2
    try:
        counts = grouped(netlist)
        runs = plan(corners, args.resistors, Path(pdk))
    except CornerError as error:
        print(f"characterise_corners: {error}", file=sys.stderr)
        return 1
    print("instances: " + ", ".join(f"{group} {count}" for group, count in counts.items()))

    init = args.out / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text(mc.spice_init(config))
    os.environ["SPICE_USERINIT_DIR"] = str(init)

    def one(run: Run) -> Result:
        if args.tables_only:
            path = args.out / run.name / "trim.out"
            figures = read_figures(path.read_text()) if path.is_file() else {}
            return Result(run, figures, failure="" if "untrimmed_ua" in figures else f"no figures in {path}")
        result = simulate(run, netlist, Path(pdk), args.out / run.name)
        print(f"characterise_corners: {run.name} {'failed: ' + result.failure if result.failure else 'done'}",
              file=sys.stderr, flush=True)
        return result

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, runs))
    by_name = {result.run.name: result for result in results}

    print(runs_table(results))
    for corner in corners:
        print()
        print(separation_table(corner, by_name))
    if args.resistors:
        print()
        print(resistor_table(corners, by_name))
    return 1 if any(result.failure and "untrimmed_ua" not in result.figures for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
