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
    ("ngs", 5.0, 8.0): "subtrahend",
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


def shifted(netlist: str, shifts: dict[str, float]) -> str:
    """The netlist with swx_vth written on every NMOS of each shifted group."""
    lines = []
    for line in joined_lines(netlist):
        group = group_of(line)
        if group in shifts and group != "pmos":
            line = f"{line.rstrip()} swx_vth={shifts[group]:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# Corners and runs


def kit_shifts(pdk_root: Path, process: str) -> dict[str, float]:
    """Every group's threshold shift at one process corner, from the kit's parameter file."""
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous" / f"parameters_fet_{process}.spice"
    text = path.read_text()
    found = {}
    for model in (NMOS, PMOS):
        match = re.search(rf"\.param\s+sw_vth0_{model}\s*=\s*\{{0\.0\+corner_factor\*([-0-9.e]+)\}}", text)
        if not match:
            raise CornerError(f"{path} gives no threshold shift for {model}")
        found[model] = float(match.group(1))
    return {group: found[PMOS if group == "pmos" else NMOS] for group in GROUPS}


@dataclass(frozen=True)
class Run:
    name: str
    process: str
    res: str = "nom"
    shifts: tuple[tuple[str, float], ...] = ()


@dataclass
class Result:
    run: Run
    figures: dict[str, float] = field(default_factory=dict)
    failure: str = ""


def plan(corners: list[str], resistors: bool, pdk_root: Path) -> list[Run]:
    runs = [Run("tt", "tt")]
    for corner in corners:
        shifts = kit_shifts(pdk_root, corner)
        runs.append(Run(corner, corner))
        runs.append(Run(f"tt+{corner}_all", "tt", shifts=tuple(shifts.items())))
        runs += [Run(f"tt+{corner}_{group}", "tt", shifts=((group, shifts[group]),)) for group in GROUPS]
    if resistors:
        for res in ("low", "high"):
            runs += [Run(f"{process}_{res}res", process, res) for process in ["tt"] + corners]
    return runs


def header_text(pdk_root: Path, run: Run) -> str:
    text = common.kit_header(pdk_root, run.process, run.res, run.res, seed=None, temp=TEMP_C, vdd=VDD,
                             title=f"* {run.name} temp={TEMP_C} vdd={VDD:g}", missing=CornerError)
    pmos = dict(run.shifts).get("pmos")
    if pmos is not None:
        # a later .param overrides the corner file's value for every PMOS
        text += f".param {PMOS_SHIFT}={pmos:g}\n"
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
    (folder / "cells.spice").write_text(shifted(netlist, dict(run.shifts)))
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


DELTAS = (("untrimmed_ua", "output %", lambda value, base: 100 * (value / base - 1)),
          ("slope_ratio", "ratio", lambda value, base: value - base),
          ("bow_pct", "bow %", lambda value, base: value - base))


def deltas(result: Result, base: Result) -> list[float | None]:
    out = []
    for name, _, change in DELTAS:
        if result.failure or name not in result.figures or name not in base.figures:
            out.append(None)
        else:
            out.append(change(result.figures[name], base.figures[name]))
    return out


def separation(corner: str, results: dict[str, Result]) -> list[tuple[str, list[float | None]]]:
    """Change from tt of each group shifted alone, their sum, the whole shift and the corner itself."""
    base = results["tt"]
    rows = [(group, deltas(results[f"tt+{corner}_{group}"], base)) for group in GROUPS]
    parts = [values for _, values in rows]
    total = [None if any(part[index] is None for part in parts) else sum(part[index] for part in parts)
             for index in range(len(DELTAS))]
    whole = deltas(results[f"tt+{corner}_all"], base)
    rest = [None if a is None or b is None else b - a for a, b in zip(total, whole)]
    return rows + [("sum of groups", total), ("all groups", whole), ("interaction", rest),
                   (f"{corner} corner", deltas(results[corner], base))]


def cell(value: float | None, digits: int = 3) -> str:
    return "failed" if value is None else f"{value:+.{digits}f}"


def separation_table(corner: str, results: dict[str, Result]) -> str:
    lines = [f"{corner}: change from tt, each group shifted as at {corner}",
             f"{'group':<16}" + "".join(f"{label:>12}" for _, label, _ in DELTAS)]
    for name, values in separation(corner, results):
        lines.append(f"{name:<16}" + "".join(f"{cell(value):>12}" for value in values))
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
    return 1 if any(result.failure and "untrimmed_ua" not in result.figures for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
