#!/usr/bin/env python3
"""Trimmed macro over temperature, supply and code at the five corners, recorded in doc/tc_sweep.csv."""

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import common, mc  # noqa: E402
from benches import model as model_bench  # noqa: E402
from benches import trim as bench  # noqa: E402
from benches.trimbench_measure import (  # noqa: E402
    MeasureError,
    box_tc_ppm,
    check_running,
    read_wrdata,
    require_span,
    same_point,
    window_mean,
)
from iref import trim  # noqa: E402

LIMITS = ROOT / "signoff" / "iref.limits.toml"
RECORD = ROOT / "doc" / "tc_sweep.csv"
RUNS = ROOT / "build" / "tc_sweep"
EXTRACTED = ROOT / "build" / "extracted" / "iref_core.spice"
MAX_JOBS = 2

# exit status of a run that wrote its record with failed points in it, apart from a crash's 1
POINTS_FAILED = 3

TESTER_VDD = 3.3
SUPPLIES = (3.0, 3.3, 4.5, 5.5)
LINE_TEMPS_C = (-40, 27, 125)
ROOM_C = bench.ROOM_C
SWEEP_LOW_C, SWEEP_HIGH_C, SWEEP_STEP_C = bench.SWEEP_C
# up to 500 Newton iterations a point: at ss_lowres and 3.0 V the default 50 ran out near -40 C
SWEEP_OPTIONS = bench.DC_OPTIONS + " itl2=500"
SWEEP_TEMPS = bench.Analysis("trimmed_sweep", *bench.UNTRIMMED, *bench.SWEEP_C).temps

# 27 C is off the 5 C grid, so each supply's temperature rows add it from its own point
TEMPS = sorted(SWEEP_TEMPS + [ROOM_C])

KINDS = ("temp", "tc_code", "mag_code")
COLUMNS = ("corner", "kind", "temp_c", "vdd", "tc_code", "mag_code", "iout_ua", "status", "reason")
OK, FAILED = "ok", "failed"
NOT_RUN = "not run"

# every corner's runs: a settling run at each supply, the tester rows, and at each supply the
# 27 C points, a power-up at -40 C and the sweep from it; then the two code sweeps
RUNS_PER_CORNER = 4 * len(SUPPLIES) + 3


class SweepError(RuntimeError):
    """A record or a row that cannot be written or read."""


# Corners


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str = "nom"
    cap: str = "nom"


def read_corners(limits: Path = LIMITS) -> list[Corner]:
    with open(limits, "rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    if not entries:
        raise SweepError(f"{limits} names no corner")
    return [Corner(entry["name"], entry["process"], entry.get("res", "nom"), entry.get("cap", "nom"))
            for entry in entries]


def volts(vdd: float) -> str:
    return f"{vdd:.1f} V"


def supply_name(vdd: float) -> str:
    return f"vdd_{vdd:.1f}".replace(".", "v")


# Rows


def plain(text: str) -> str:
    """A reason on one line, with paths from the checkout so that the record carries no machine's folders."""
    return " ".join(str(text).split()).replace(f"{ROOT}/", "")


@dataclass
class Row:
    corner: str
    kind: str
    temp_c: float
    vdd: float
    tc_code: int | None
    mag_code: int | None
    iout_ua: float | None = None
    status: str = FAILED
    reason: str = NOT_RUN

    def passed(self, iout_ua: float) -> None:
        self.iout_ua, self.status, self.reason = iout_ua, OK, ""

    def failed(self, reason: str) -> None:
        self.iout_ua, self.status, self.reason = None, FAILED, plain(reason)

    @property
    def ok(self) -> bool:
        return self.status == OK


def planned_rows(corner: str) -> list[Row]:
    """Every point of one corner, each failed as not run until a run fills it in."""
    rows = [Row(corner, "temp", temp_c, vdd, None, None) for vdd in SUPPLIES for temp_c in TEMPS]
    rows += [Row(corner, "tc_code", ROOM_C, TESTER_VDD, code, None) for code in range(trim.TC_MAX + 1)]
    rows += [Row(corner, "mag_code", ROOM_C, TESTER_VDD, None, code) for code in range(trim.MAG_MAX + 1)]
    return rows


def _number(value: float | None, digits: int = 6) -> str:
    if value is None:
        return ""
    return f"{value:.{digits}g}" if isinstance(value, float) else str(value)


def write_record(path: Path, comments: list[str], rows: list[Row]) -> None:
    """The comment lines, then one line per row, none left out."""
    for row in rows:
        if row.kind not in KINDS:
            raise SweepError(f"row of kind {row.kind!r}, not one of {', '.join(KINDS)}")
        if row.ok and (row.iout_ua is None or not math.isfinite(row.iout_ua)):
            raise SweepError(f"{row.corner} {row.kind} row at {row.temp_c:g} C, {row.vdd:g} V passed with no current")
        if not row.ok and (row.status != FAILED or not row.reason):
            raise SweepError(f"{row.corner} {row.kind} row at {row.temp_c:g} C, {row.vdd:g} V "
                             f"has status {row.status!r} and no reason")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as stream:
        for line in comments:
            stream.write(f"# {line}\n" if line else "#\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.corner, row.kind, _number(float(row.temp_c)), _number(float(row.vdd)),
                             _number(row.tc_code), _number(row.mag_code), _number(row.iout_ua, 9),
                             row.status, plain(row.reason)])


def read_record(path: Path) -> tuple[list[str], list[Row]]:
    """Comment lines and rows of a record; a line that does not read is refused."""
    comments, lines = [], []
    with open(path, newline="", encoding="utf-8") as stream:
        for line in stream:
            if line.startswith("#"):
                comments.append(line[1:].strip())
            elif line.strip():
                lines.append(line)
    table = list(csv.reader(lines))
    if not table or tuple(table[0]) != COLUMNS:
        raise SweepError(f"{path}: header is not {','.join(COLUMNS)}")

    def integer(text):
        return int(text) if text else None

    rows = []
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(COLUMNS):
            raise SweepError(f"{path}: table line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        values = dict(zip(COLUMNS, fields))
        try:
            row = Row(values["corner"], values["kind"], float(values["temp_c"]), float(values["vdd"]),
                      integer(values["tc_code"]), integer(values["mag_code"]),
                      float(values["iout_ua"]) if values["iout_ua"] else None,
                      values["status"], values["reason"])
        except ValueError:
            raise SweepError(f"{path}: table line {number} holds a field that is not a number") from None
        if row.kind not in KINDS or row.status not in (OK, FAILED) or (row.ok and row.iout_ua is None):
            raise SweepError(f"{path}: table line {number} is not a {'/'.join(KINDS)} row with a status")
        rows.append(row)
    return comments, rows


# Summary figures


@dataclass(frozen=True)
class Figure:
    value: float | None
    missing: str = ""

    def text(self, unit: str, digits: int = 4) -> str:
        if self.value is None:
            return f"not measured ({self.missing})"
        return f"{self.value:.{digits}g} {unit}"


def _same(first: float, second: float) -> bool:
    return abs(first - second) < 1e-9


def sweep_rows(rows: list[Row], corner: str, vdd: float) -> list[Row]:
    return sorted((row for row in rows if row.corner == corner and row.kind == "temp" and _same(row.vdd, vdd)),
                  key=lambda row: row.temp_c)


def on_grid(temp_c: float) -> bool:
    return any(_same(temp_c, grid) for grid in SWEEP_TEMPS)


def box_tc(rows: list[Row], corner: str, vdd: float) -> Figure:
    """Box TC of the trimmed output over the 34 points of -40 to 125 C at one supply, all of them run."""
    points = [row for row in sweep_rows(rows, corner, vdd) if on_grid(row.temp_c)]
    failed = [row for row in points if not row.ok]
    if not points or failed:
        return Figure(None, f"{len(failed)} of {len(points)} points failed")
    temps = [row.temp_c for row in points]
    try:
        require_span(temps, SWEEP_LOW_C, SWEEP_HIGH_C, bench.SWEEP_POINTS)
        return Figure(box_tc_ppm(temps, [row.iout_ua for row in points]))
    except MeasureError as error:
        return Figure(None, str(error))


def line_pct(rows: list[Row], corner: str, temp_c: float) -> Figure:
    """Output change over the supplies at one temperature, (max - min) / mean in %."""
    points = [row for row in rows if row.corner == corner and row.kind == "temp" and _same(row.temp_c, temp_c)]
    failed = [row for row in points if not row.ok]
    found = sorted(row.vdd for row in points)
    if failed or len(found) != len(SUPPLIES) or any(not _same(a, b) for a, b in zip(found, SUPPLIES)):
        return Figure(None, f"{len(failed)} of {len(points)} supplies failed" if failed
                      else f"points at {', '.join(map(volts, found)) or 'no supply'}")
    values = [row.iout_ua for row in points]
    mean = sum(values) / len(values)
    if mean <= 0:
        return Figure(None, f"mean output {mean:g} uA is not positive")
    return Figure(100.0 * (max(values) - min(values)) / mean)


def magnitude(rows: list[Row], corner: str) -> Figure:
    points = [row for row in sweep_rows(rows, corner, TESTER_VDD) if _same(row.temp_c, ROOM_C)]
    if len(points) != 1:
        return Figure(None, f"{len(points)} points at {ROOM_C} C, {volts(TESTER_VDD)}")
    if not points[0].ok:
        return Figure(None, "the point failed")
    return Figure(points[0].iout_ua)


def worst(figures: dict) -> tuple[object, Figure]:
    """The key and figure of the largest value; unmeasured if any figure is."""
    missing = [key for key, figure in figures.items() if figure.value is None]
    if missing:
        return None, Figure(None, f"{len(missing)} of {len(figures)} not measured")
    key = max(figures, key=lambda name: figures[name].value)
    return key, figures[key]


@dataclass
class Summary:
    corner: str
    box_tc: dict[float, Figure]
    line: dict[float, Figure]
    magnitude: Figure

    def lines(self) -> list[str]:
        tc_at, tc_worst = worst(self.box_tc)
        line_at, line_worst = worst(self.line)
        tc_text = ", ".join(f"{volts(vdd)} {figure.text('ppm/C')}" for vdd, figure in self.box_tc.items())
        line_text = ", ".join(f"{temp:g} C {figure.text('%', 3)}" for temp, figure in self.line.items())
        tc_tail = f"worst {tc_worst.text('ppm/C')}" + (f" at {volts(tc_at)}" if tc_at is not None else "")
        line_tail = f"worst {line_worst.text('%', 3)}" + (f" at {line_at:g} C" if line_at is not None else "")
        return [f"{self.corner} box TC after trim, -40 to 125 C: {tc_text}; {tc_tail}",
                f"{self.corner} line after trim, 3.0 to 5.5 V: {line_text}; {line_tail}",
                f"{self.corner} output after trim, {ROOM_C} C, {volts(TESTER_VDD)}: {self.magnitude.text('uA', 5)}"]


def summarize(rows: list[Row], corner: str) -> Summary:
    return Summary(corner,
                   {vdd: box_tc(rows, corner, vdd) for vdd in SUPPLIES},
                   {temp: line_pct(rows, corner, temp) for temp in LINE_TEMPS_C},
                   magnitude(rows, corner))


# Runs


def read_points(folder: Path, analysis: bench.Analysis, vdd: float) -> list[tuple[float, float | None, str]]:
    """(temp_c, iout_ua, reason) of every point of one analysis, a failed point with no current.

    A point fails on its own if the loop is not running there or the supply is not vdd, and
    every point fails if the file is missing, garbled or ran at other temperatures.
    """
    expected = analysis.temps
    try:
        data = read_wrdata(folder / f"{analysis.name}.txt", (bench.SCALE,) + analysis.columns)
    except MeasureError as error:
        return [(temp, None, f"{analysis.name}: {error}") for temp in expected]
    temps = list(data[bench.SCALE])
    if len(temps) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(temps, expected)):
        reason = f"{analysis.name}: ran at other temperatures than the {len(expected)} asked for"
        return [(temp, None, reason) for temp in expected]

    points = []
    for temp, current, gate, supply in zip(temps, data[bench.IOUT], data[bench.NIN], data[bench.SUPPLY]):
        iout_ua = -1e6 * float(current)
        if abs(supply - vdd) > 1e-6:
            points.append((temp, None, f"{analysis.name}: supply at {supply:g} V, not {vdd:g} V"))
            continue
        try:
            check_running([temp], [gate], [iout_ua], analysis.name)
        except MeasureError as error:
            points.append((temp, None, str(error)))
            continue
        points.append((temp, iout_ua, ""))
    return points


def on_sweep_grid(points: list) -> list:
    """The points that lie on the 5 C grid, in its order; a grid temperature with no point fails."""
    picked = []
    for temp in SWEEP_TEMPS:
        found = [point for point in points if _same(point[0], temp)]
        picked.append(found[0] if found else (temp, None, f"no point at {temp:g} C in the trimmed sweep"))
    return picked


def run_points(folder: Path, name: str, text: str, analyses: list[bench.Analysis],
               vdd: float) -> dict[str, list[tuple[float, float | None, str]]]:
    """One ngspice run of several analyses; a failed run fails every point in it.

    A failed run's later files are not read, because wrdata after a failed analysis
    writes the vectors of the analysis before it.
    """
    try:
        bench.run_ngspice(folder, name, text + bench.control_text(analyses, vdd, (), SWEEP_OPTIONS))
    except bench.BenchError as error:
        return {analysis.name: [(temp, None, str(error)) for temp in analysis.temps] for analysis in analyses}
    return {analysis.name: read_points(folder, analysis, vdd) for analysis in analyses}


def reference_check(points: list, against: float, tolerance: float, what: str) -> str:
    """Why a run's untrimmed reference at 27 C does not vouch for it, or an empty string."""
    (_, reference_ua, reason), = points
    if reference_ua is None:
        return f"untrimmed reference point failed ({reason})"
    if not same_point(reference_ua, against, tolerance):
        return (f"untrimmed reference {reference_ua:.9g} uA against {against:.9g} uA {what}: "
                f"the runs did not simulate the same part")
    return ""


def fill(rows: list[Row], points, reason: str = "") -> None:
    """Put a run's points into its rows, each failing with reason if that is given."""
    if len(points) != len(rows):
        raise SweepError(f"{len(points)} points for {len(rows)} rows")
    for row, (temp_c, iout_ua, own) in zip(rows, points):
        if not _same(temp_c, row.temp_c):
            raise SweepError(f"point at {temp_c:g} C filled into a row at {row.temp_c:g} C")
        if own or reason:
            row.failed(own or reason)
        else:
            row.passed(iout_ua)


def settle(folder: Path, text: str, vdd: float) -> tuple[str, float]:
    """The bench's settling run, its settled output taken as the mean of the last window.

    The last sample can sit on the trapezoidal ringing of vout's branch current (ss at 3.0 V
    alternates between 8.27 and 8.46 uA from step to step about a DC point of 8.36 uA), so
    the DC reference is held against the window mean that the settling test itself uses.
    """
    seeded, _ = bench.settle(folder, text, vdd)
    try:
        data = read_wrdata(folder / "settle.txt", ("time", bench.IOUT))
        time, iout_ua = data["time"], -1e6 * data[bench.IOUT]
        return seeded, window_mean(time, iout_ua, time[-1] - bench.SETTLE_WINDOW_S, time[-1])
    except MeasureError as error:
        raise bench.BenchError(f"settling run: {error}") from None


@dataclass
class Tester:
    folder: Path
    text: str
    seeded: str
    settled_ua: float
    reference_ua: float


@dataclass
class CornerRun:
    corner: Corner
    folder: Path
    netlist: str
    pdk_root: Path
    report: Callable[[str], None] = print
    rows: list[Row] = field(default_factory=list)
    result: trim.TrimResult | None = None
    trim_failure: str = ""
    runs: int = 0

    def deck(self, vdd: float) -> tuple[Path, str]:
        """Header and cells of one supply in its own folder, and the bench's circuit text on them."""
        folder = self.folder / supply_name(vdd)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        cells = folder / "cells.spice"
        corner = self.corner
        header.write_text(common.kit_header(
            self.pdk_root, corner.process, corner.res, corner.cap, seed=None, temp=ROOM_C, vdd=vdd,
            title=f"* {corner.name} temp={ROOM_C} vdd={vdd:g}", missing=bench.BenchError))
        cells.write_text(self.netlist)
        return folder, bench.circuit_text(header, cells)

    def progress(self, what: str, outcome: str) -> None:
        self.report(f"{self.corner.name} run {self.runs} of {RUNS_PER_CORNER}, {what}: {outcome}")

    def counted(self, what: str, step, *args):
        self.runs += 1
        try:
            value = step(*args)
        except (bench.BenchError, model_bench.BenchError) as error:
            self.progress(what, f"failed, {error}")
            raise
        self.progress(what, "done")
        return value

    def select(self, kind: str, vdd: float = TESTER_VDD) -> list[Row]:
        return [row for row in self.rows if row.kind == kind and _same(row.vdd, vdd)]

    def fail_open(self, reason: str) -> None:
        for row in self.rows:
            if row.reason == NOT_RUN:
                row.failed(reason)

    def tester(self) -> Tester | None:
        """Tester rows at 27 and 125 C, 3.3 V, then the trim procedure on their CSV."""
        try:
            folder, text = self.deck(TESTER_VDD)
            seeded, settled_ua = self.counted(f"settling at {volts(TESTER_VDD)}", settle,
                                              folder, text, TESTER_VDD)
            analyses = [analysis for analysis in bench.rows_analyses(())
                        if analysis.name == "rows_reference" or analysis.name.startswith("row_")]
            rows = self.counted("tester rows", bench.run_analyses, folder, "rows", seeded, analyses,
                                TESTER_VDD, ())
            reference_ua = float(rows["rows_reference"]["iout_ua"][0])
            bench.check_seed(settled_ua, reference_ua)
            measurements = [trim.Measurement(temp_c, tc_code, mag_code, float(rows[f"row_{index}"]["iout_ua"][0]))
                            for index, (temp_c, tc_code, mag_code) in enumerate(trim.TRIM_ROWS, 1)]
            table = folder / "tester_rows.csv"
            trim.write_csv(table, measurements)
            self.result = trim.trim_file(table)
        except (bench.BenchError, trim.TrimError) as error:
            self.trim_failure = plain(f"not trimmed: {error}")
            self.report(f"{self.corner.name}: {self.trim_failure}")
            return None

        for row in self.rows:
            if row.kind != "tc_code":
                row.tc_code = self.result.tc_code
            if row.kind != "mag_code":
                row.mag_code = self.result.mag_code
        return Tester(folder, text, seeded, settled_ua, reference_ua)

    def supply(self, vdd: float, tester: Tester) -> None:
        """The trimmed output over temperature at one supply, powered up at that supply."""
        rows = self.select("temp", vdd)
        if _same(vdd, TESTER_VDD):
            folder, text, seeded, settled_ua = tester.folder, tester.text, tester.seeded, tester.settled_ua
        else:
            try:
                folder, text = self.deck(vdd)
                seeded, settled_ua = self.counted(f"settling at {volts(vdd)}", settle, folder, text, vdd)
            except bench.BenchError as error:
                for row in rows:
                    row.failed(f"settling run at {volts(vdd)}: {error}")
                return

        self.runs += 1
        codes = (self.result.tc_code, self.result.mag_code)
        analyses = [bench.point("trimmed_reference", ROOM_C, *bench.UNTRIMMED), bench.point("trimmed_room", ROOM_C, *codes)]
        points = run_points(folder, "trimmed", seeded, analyses, vdd)
        reason = reference_check(points["trimmed_reference"], settled_ua, bench.SEED_AGREES,
                                 f"settled at {volts(vdd)}")
        if not reason and _same(vdd, TESTER_VDD):
            reason = reference_check(points["trimmed_reference"], tester.reference_ua, bench.SAME_SAMPLE,
                                     "in the tester rows")
        room = [row for row in rows if _same(row.temp_c, ROOM_C)]
        fill(room, points["trimmed_room"], reason)
        fill([row for row in rows if not _same(row.temp_c, ROOM_C)], self.cold_sweep(folder, text, codes, vdd), reason)
        self.progress(f"trimmed sweep at {volts(vdd)}",
                      f"{sum(not row.ok for row in rows)} of {len(rows)} points failed")

    def cold_sweep(self, folder: Path, text: str, codes: tuple[int, int], vdd: float) -> list:
        """The trimmed output on the 5 C grid, powered up at -40 C with its codes and swept up in 1 C steps.

        A sweep seeded at 27 C with other codes ran out of Newton iterations near -40 C at
        ss_lowres and 3.0 V, and ngspice's transient fallback landed on a state with the loop off.
        """
        self.runs += 1
        try:
            cold, started_ua = self.counted(f"power-up at {SWEEP_LOW_C} C, {volts(vdd)}", model_bench.cold_start,
                                            folder, text, "trimmed_sweep", *codes, vdd)
        except model_bench.BenchError as error:
            return [(temp, None, plain(str(error))) for temp in SWEEP_TEMPS]
        sweep = bench.Analysis("trimmed_sweep", *codes, SWEEP_LOW_C, SWEEP_HIGH_C, 1)
        points = run_points(folder, "trimmed_sweep", cold, [sweep], vdd)["trimmed_sweep"]
        if points and points[0][1] is not None and not same_point(points[0][1], started_ua, bench.SEED_AGREES):
            reason = (f"operating point {points[0][1]:.6g} uA and power-up {started_ua:.6g} uA disagree "
                      f"at {SWEEP_LOW_C} C")
            points = [(temp, None, reason) for temp, _, _ in points]
        return on_sweep_grid(points)

    def codes(self, tester: Tester) -> None:
        """Every TC code at the trimmed magnitude code and every magnitude code at the trimmed TC code."""
        sweeps = (("tc_code", [(code, self.result.mag_code) for code in range(trim.TC_MAX + 1)]),
                  ("mag_code", [(self.result.tc_code, code) for code in range(trim.MAG_MAX + 1)]))
        for kind, codes in sweeps:
            rows = self.select(kind)
            analyses = [bench.point(f"{kind}_reference", ROOM_C, *bench.UNTRIMMED)]
            analyses += [bench.point(f"{kind}_{tc:02d}_{mag:02d}", ROOM_C, tc, mag) for tc, mag in codes]
            self.runs += 1
            points = run_points(tester.folder, f"{kind}s", tester.seeded, analyses, TESTER_VDD)
            reason = reference_check(points[analyses[0].name], tester.reference_ua, bench.SAME_SAMPLE,
                                     "in the tester rows")
            for row, analysis in zip(rows, analyses[1:], strict=True):
                fill([row], points[analysis.name], reason)
            self.progress(f"{kind} sweep", f"{sum(not row.ok for row in rows)} of {len(rows)} points failed")

    def sweep(self) -> None:
        self.rows = planned_rows(self.corner.name)
        tester = self.tester()
        if tester is None:
            self.fail_open(self.trim_failure)
            return
        for vdd in SUPPLIES:
            self.supply(vdd, tester)
        self.codes(tester)


def sweep_corner(corner: Corner, folder: Path, netlist: str, pdk_root: Path, report=print) -> CornerRun:
    """One corner's whole record; an unexpected error fails every point still open."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    run = CornerRun(corner, folder, netlist, pdk_root, report)
    try:
        run.sweep()
    except Exception as error:  # noqa: BLE001
        (folder / "crash.txt").write_text(traceback.format_exc())
        run.fail_open(f"sweep script error: {type(error).__name__}: {error}")
        report(f"{corner.name}: sweep script error, see {folder / 'crash.txt'}")
    return run


# Provenance


def _command(arguments: list[str]) -> str:
    try:
        return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, check=True,
                              timeout=60).stdout.strip()
    except (OSError, subprocess.SubprocessError) as error:
        return f"unknown ({' '.join(arguments)} failed: {error})"


def commit(outputs: tuple[Path, ...]) -> str:
    """HEAD and whether the tree differs from it, the record's own outputs aside."""
    head = _command(["git", "rev-parse", "HEAD"])
    if head.startswith("unknown"):
        return head
    excluded = [f":(exclude){path.relative_to(ROOT)}" for path in outputs if path.is_relative_to(ROOT)]
    status = _command(["git", "status", "--porcelain", "--", "."] + excluded)
    if status.startswith("unknown"):
        return f"{head} (tree state {status})"
    return f"{head} ({'dirty' if status else 'clean'})"


def ngspice_version() -> str:
    text = _command(["ngspice", "-v"])
    match = re.search(r"ngspice-\S+", text)
    return match.group(0) if match else f"unknown ({text.splitlines()[0] if text else 'no output'})"


def trim_line(run: CornerRun) -> str:
    if run.result is None:
        return f"{run.corner.name} trim: {run.trim_failure or NOT_RUN}"
    result = run.result
    return (f"{run.corner.name} trim: tc_code {result.tc_code}, mag_code {result.mag_code} "
            f"(unrounded {result.tc_unrounded:.3f} and {result.mag_unrounded:.3f}, untrimmed "
            f"{result.room_untrimmed_ua:.5g} uA at 27 C)")


def record_comments(runs: list[CornerRun], summaries: list[Summary], command: str, revision: str,
                    date: str, version: str) -> list[str]:
    failed = sum(not row.ok for run in runs for row in run.rows)
    total = sum(len(run.rows) for run in runs)
    lines = [
        "Generated by benches/tc_sweep.py (make tc-sweep); do not edit.",
        f"command: {command}",
        f"commit: {revision}",
        f"date: {date}",
        f"ngspice: {version}",
        "circuit: extracted iref_core with schematic trim arrays and output, output held at 1.5 V, no mismatch",
        f"trim: tester rows at {ROOM_C} and {trim.HOT_C} C, {volts(TESTER_VDD)}, codes from iref.trim",
        f"temp rows: -40 to 125 C every 5 C (powered up at -40 C, swept up in 1 C steps) and {ROOM_C} C "
        f"at each supply, trimmed codes; "
        f"box TC (max - min) / (mean x 165 C) over the 34 steps",
        f"code rows: {ROOM_C} C, {volts(TESTER_VDD)}, each code with the other trim at its trimmed code",
        f"points: {total - failed} of {total} ok, {failed} failed",
    ]
    lines += [trim_line(run) for run in runs]
    for summary in summaries:
        lines += summary.lines()
    return lines


# Main


def main(argv=None) -> int:
    corners = read_corners()
    names = [corner.name for corner in corners]
    parser = argparse.ArgumentParser(description="Trimmed output over temperature, supply and code at each corner.")
    parser.add_argument("--corner", action="append", choices=names,
                        help="run this corner only (may be repeated); the record then goes to build/tc_sweep")
    parser.add_argument("--csv", type=Path, help=f"record file (default {RECORD.relative_to(ROOT)} for all corners)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help=f"corners at a time, at most {MAX_JOBS}")
    args = parser.parse_args(argv)
    chosen = [corner for corner in corners if not args.corner or corner.name in args.corner]
    output = args.csv or (RUNS / "tc_sweep.csv" if args.corner else RECORD)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("tc-sweep: PDK_ROOT is not set", file=sys.stderr)
        return 2
    if not EXTRACTED.is_file():
        print(f"tc-sweep: {EXTRACTED.relative_to(ROOT)} is missing; run make layout and "
              f"signoff extract signoff/core.toml iref_core first", file=sys.stderr)
        return 2
    config = mc.read_config()
    netlist = mc.leaf_netlist(config)
    if not common.defines(netlist, "iref_core"):
        print("tc-sweep: the cell list holds no extracted iref_core", file=sys.stderr)
        return 2
    init = RUNS / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text(mc.spice_init(config))
    os.environ["SPICE_USERINIT_DIR"] = str(init)

    command = shlex.join(["python3"] + [str(Path(sys.argv[0]).resolve().relative_to(ROOT))
                                        if Path(sys.argv[0]).resolve().is_relative_to(ROOT) else sys.argv[0]]
                         + list(argv if argv is not None else sys.argv[1:]))
    revision = commit((output, ROOT / "doc" / "plots"))
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    version = ngspice_version()

    lock = threading.Lock()

    def report(text: str) -> None:
        with lock:
            print(f"tc-sweep: {text}", file=sys.stderr, flush=True)

    def one(corner: Corner) -> CornerRun:
        report(f"{corner.name} started")
        run = sweep_corner(corner, RUNS / corner.name, netlist, Path(pdk), report)
        failed = sum(not row.ok for row in run.rows)
        report(f"{corner.name} ended after {run.runs} of {RUNS_PER_CORNER} runs, "
               f"{failed} of {len(run.rows)} points failed")
        return run

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(one, chosen))

    rows = [row for run in runs for row in run.rows]
    summaries = [summarize(rows, run.corner.name) for run in runs]
    write_record(output, record_comments(runs, summaries, command, revision, date, version), rows)

    print(f"record: {output}")
    for run, summary in zip(runs, summaries):
        print(trim_line(run))
        print("\n".join(summary.lines()))
    failures = [row for row in rows if not row.ok]
    if failures:
        reasons = sorted({(row.corner, row.reason) for row in failures})
        for corner, reason in reasons:
            count = sum(1 for row in failures if row.corner == corner and row.reason == reason)
            print(f"tc-sweep: {corner}: {count} points failed: {reason}", file=sys.stderr)
        return POINTS_FAILED
    return 0


if __name__ == "__main__":
    sys.exit(main())
