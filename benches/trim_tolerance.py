#!/usr/bin/env python3
"""Trim codes and drift after trim with the hot insertion off 125 C, and the reading error each code stands."""

from __future__ import annotations

import argparse
import functools
import itertools
import math
import os
import shlex
import sys
from pathlib import Path
from typing import Sequence

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import common, mc, tc_sweep  # noqa: E402
from benches import trim as bench  # noqa: E402
from benches.trimbench_measure import MeasureError, box_tc_ppm, require_span, same_point  # noqa: E402
from iref import trim  # noqa: E402

RUNS = ROOT / "build" / "trim_tolerance"
EXTRACTED = ROOT / "build" / "extracted" / "iref_core.spice"
TESTER_VDD = 3.3
HOT_OFFSETS_C = (-2, 0, 2)
HOT_ROWS = tuple(row for row in trim.TRIM_ROWS if row[0] == trim.HOT_C)

# rows each code reads; the magnitude code is judged with the TC code held, which sets the hot rows
READS = {"tc": tuple(row for row in trim.TRIM_ROWS if row[1] in (trim.TC_LOW, trim.TC_HIGH)),
         "mag": tuple(row for row in trim.TRIM_ROWS if row not in HOT_ROWS)}
CODES = ("tc", "mag")
HALF_CODE = 0.5

# reading-error search
DIFFERENCE_STEP = 1e-7
SCAN_POINTS = 20
BISECTIONS = 36
LARGEST_ERROR = 0.2


class ToleranceError(ValueError):
    """Rows or settings that no tolerance can be taken from."""


# Hot insertion off 125 C


def hot_case(exact: Sequence[trim.Measurement], hot_ua: dict[int, float]) -> list[trim.Measurement]:
    """The tester rows with each hot row's current replaced, still labelled 125 C.

    hot_ua maps the TC code of each hot row to the current read at the tester's real
    temperature.
    """
    codes = sorted(tc_code for _, tc_code, _ in HOT_ROWS)
    if sorted(hot_ua) != codes:
        raise ToleranceError(f"hot readings at TC codes {sorted(hot_ua)}, the hot rows have {codes}")
    rows = []
    for row in exact:
        if (row.temp_c, row.tc_code, row.mag_code) in HOT_ROWS:
            value = hot_ua[row.tc_code]
            if not math.isfinite(value):
                raise ToleranceError(f"hot reading at TC code {row.tc_code} is not a finite number")
            row = row._replace(iout_ua=float(value))
        rows.append(row)
    missing = [key for key in HOT_ROWS if key not in {(row.temp_c, row.tc_code, row.mag_code) for row in rows}]
    if missing:
        raise ToleranceError(f"the rows lack the hot row(s) {missing}")
    return rows


def tc_code_per_c(hot_c: Sequence[float], tc_unrounded: Sequence[float]) -> float:
    """Least-squares slope of the unrounded TC code against the real hot temperature."""
    try:
        temps = [float(value) for value in hot_c]
        codes = [float(value) for value in tc_unrounded]
    except (TypeError, ValueError):
        raise ToleranceError("hot temperatures and codes must be numbers") from None
    if len(temps) != len(codes) or len(temps) < 2:
        raise ToleranceError(f"{len(temps)} temperatures against {len(codes)} codes, at least 2 of each needed")
    if not all(math.isfinite(value) for value in temps + codes):
        raise ToleranceError("a hot temperature or a code is not finite")
    mean_t, mean_code = sum(temps) / len(temps), sum(codes) / len(codes)
    spread = sum((value - mean_t) ** 2 for value in temps)
    if spread == 0.0:
        raise ToleranceError("every hot reading is at the same temperature")
    return sum((t - mean_t) * (c - mean_code) for t, c in zip(temps, codes)) / spread


# Reading error


def _rows(rows) -> list[trim.Measurement]:
    rows = [trim.Measurement(*row) for row in rows]
    if not rows:
        raise ToleranceError("no rows")
    return rows


def _error(error: float) -> float:
    if not (math.isfinite(error) and 0.0 <= error < 1.0):
        raise ToleranceError(f"relative error {error!r} is not a number from 0 to below 1")
    return float(error)


def unrounded(rows, code: str, tau=None) -> float:
    """The procedure's unrounded TC or magnitude code; a code out of range keeps its unrounded value."""
    if code not in CODES:
        raise ToleranceError(f"code {code!r} is neither tc nor mag")
    try:
        result = trim.solve(rows, tau=tau)
    except trim.CodeRangeError as error:
        value = error.tc_unrounded if code == "tc" else error.mag_unrounded
        if value is None:
            raise
        return value
    return result.tc_unrounded if code == "tc" else result.mag_unrounded


def held_tc(exact: Sequence[trim.Measurement], rows: Sequence[trim.Measurement],
            tau=None) -> list[trim.Measurement]:
    """rows with the hot rows moved so that the TC root stays where the exact rows put it.

    Each hot row is set to its exact gap above (1 + tau) times its room row, tau taken from the
    moved rows. Only the TC root reads the hot rows, so the magnitude code is then judged at the
    exact part's TC code rather than jumping with a TC code that the error has already moved.
    """
    exact_tau = _exact_tau(tuple(exact), _hashable(tau))
    moved_result = trim.solve(rows, tau=tau)
    exact_ua = {(row.temp_c, row.tc_code, row.mag_code): row.iout_ua for row in exact}
    moved_ua = {(row.temp_c, row.tc_code, row.mag_code): row.iout_ua for row in rows}
    held = []
    for row in rows:
        key = (row.temp_c, row.tc_code, row.mag_code)
        if key in HOT_ROWS:
            room = (trim.ROOM_C, row.tc_code, row.mag_code)
            gap = exact_ua[key] - (1 + exact_tau) * exact_ua[room]
            row = row._replace(iout_ua=gap + (1 + moved_result.tau) * moved_ua[room])
        held.append(row)
    return held


# The search solves the exact rows thousands of times, so their answers are kept.
@functools.lru_cache(maxsize=16)
def _exact_tau(exact: tuple, tau) -> float:
    return trim.solve(exact, tau=tau).tau


@functools.lru_cache(maxsize=16)
def _exact_code(exact: tuple, code: str, tau) -> float:
    return unrounded(exact, code, tau)


def _hashable(tau):
    return tuple(tau) if isinstance(tau, list) else tau


def perturbed(rows: Sequence[trim.Measurement], errors: Sequence[float]) -> list[trim.Measurement]:
    if len(errors) != len(rows):
        raise ToleranceError(f"{len(errors)} errors for {len(rows)} rows")
    return [row._replace(iout_ua=row.iout_ua * (1 + error)) for row, error in zip(rows, errors)]


def code_change(exact, errors: Sequence[float], code: str, tau=None) -> float:
    """Move of the unrounded code when each row reads off by its own relative error.

    An error that makes the procedure refuse the part counts as an infinite move.
    """
    exact = _rows(exact)
    start = _exact_code(tuple(exact), code, _hashable(tau))
    try:
        return abs(unrounded_at(exact, errors, code, tau) - start)
    except trim.TrimError:
        return math.inf


def sensitivities(exact, code: str, tau=None) -> list[float]:
    """Change of the unrounded code per unit relative error of each row, by central differences."""
    exact = _rows(exact)
    values = []
    for index in range(len(exact)):
        step = [0.0] * len(exact)
        step[index] = DIFFERENCE_STEP
        up = unrounded_at(exact, step, code, tau)
        step[index] = -DIFFERENCE_STEP
        down = unrounded_at(exact, step, code, tau)
        values.append((up - down) / (2 * DIFFERENCE_STEP))
    return values


def unrounded_at(exact, errors, code: str, tau=None) -> float:
    rows = perturbed(exact, errors)
    if code == "mag":
        rows = held_tc(exact, rows, tau)
    return unrounded(rows, code, tau)


def worst_change(exact, error: float, code: str, tau=None) -> tuple[float, tuple[int, ...]]:
    """Largest move of the unrounded code over every sign pattern of one relative error, and its signs.

    Rows that the code does not read are held exact, which leaves the answer as it is and the
    patterns few.
    """
    exact = _rows(exact)
    error = _error(error)
    if code not in CODES:
        raise ToleranceError(f"code {code!r} is neither tc nor mag")
    active = [index for index, row in enumerate(exact) if (row.temp_c, row.tc_code, row.mag_code) in READS[code]]
    worst, signs = -1.0, ()
    for pattern in itertools.product((1, -1), repeat=len(active)):
        errors = [0.0] * len(exact)
        for index, sign in zip(active, pattern):
            errors[index] = sign * error
        change = code_change(exact, errors, code, tau)
        if change > worst:
            worst = change
            signs = tuple(int(math.copysign(1, value)) if value else 0 for value in errors)
    return worst, signs


def reading_tolerance(exact, code: str, tau=None, limit: float = HALF_CODE) -> float:
    """Largest relative reading error, any sign on any row, that moves the unrounded code by less than limit.

    The search scans up from zero to the first error that reaches the limit, so a jump in the
    code is not stepped over, and bisects the last interval.
    """
    exact = _rows(exact)
    if not (math.isfinite(limit) and limit > 0):
        raise ToleranceError(f"limit {limit!r} is not a positive number")
    linear = sum(abs(value) for value in sensitivities(exact, code, tau))
    if linear == 0.0:
        raise ToleranceError(f"no row moves the {code} code")
    step = min(limit / linear, LARGEST_ERROR) / (SCAN_POINTS / 2)
    low, high = 0.0, None
    error = step
    while error < LARGEST_ERROR:
        if worst_change(exact, error, code, tau)[0] >= limit:
            high = error
            break
        low, error = error, error + step
    if high is None:
        raise ToleranceError(f"no error up to {LARGEST_ERROR:g} moves the {code} code by {limit:g}")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if worst_change(exact, middle, code, tau)[0] >= limit:
            high = middle
        else:
            low = middle
    return low


# Runs


def tester_analyses() -> list[bench.Analysis]:
    analyses = [bench.point("rows_reference", bench.ROOM_C, *bench.UNTRIMMED)]
    for index, (temp_c, tc_code, mag_code) in enumerate(trim.TRIM_ROWS, 1):
        analyses.append(bench.point(f"row_{index}", temp_c, tc_code, mag_code))
    for offset in HOT_OFFSETS_C:
        if offset:
            for temp_c, tc_code, mag_code in HOT_ROWS:
                analyses.append(bench.point(hot_name(offset, tc_code), temp_c + offset, tc_code, mag_code))
    return analyses


def hot_name(offset: int, tc_code: int) -> str:
    return f"hot_{trim.HOT_C + offset}_tc{tc_code}"


def header_text(corner: tc_sweep.Corner, pdk_root: Path) -> str:
    return common.kit_header(pdk_root, corner.process, corner.res, corner.cap, seed=None, temp=bench.ROOM_C,
                             vdd=TESTER_VDD, title=f"* {corner.name} temp={bench.ROOM_C} vdd={TESTER_VDD:g}",
                             missing=bench.BenchError)


def trimmed_tc(folder: Path, text: str, seeded: str, codes: tuple[int, int],
               reference_ua: float) -> tuple[float, float]:
    """(box TC in ppm/C from -40 to 125 C, output at 27 C) of the macro trimmed to codes."""
    name = f"trimmed_{codes[0]}_{codes[1]}"
    found = bench.run_settled(folder, name, text, seeded, bench.trimmed_analyses(*codes), TESTER_VDD, ())
    again_ua = float(found["trimmed_reference"]["iout_ua"][0])
    if not same_point(reference_ua, again_ua, bench.SAME_SAMPLE):
        raise bench.BenchError(f"{name}: untrimmed output {again_ua:.9g} uA against {reference_ua:.9g} uA "
                               f"in the tester rows, so the runs did not simulate the same part")
    sweep = found["trimmed_sweep"]
    try:
        require_span(sweep[bench.SCALE], *bench.SWEEP_C[:2], bench.SWEEP_POINTS)
        tc = box_tc_ppm(sweep[bench.SCALE], sweep["iout_ua"])
    except MeasureError as error:
        raise bench.BenchError(f"{name}: {error}") from None
    return tc, float(found["trimmed_room"]["iout_ua"][0])


def run_corner(corner: tc_sweep.Corner, folder: Path, pdk_root: Path, netlist: str) -> list[str]:
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    header.write_text(header_text(corner, pdk_root))
    cells.write_text(netlist)
    text = bench.circuit_text(header, cells)

    seeded, settled_ua = bench.settle(folder, text, TESTER_VDD)
    found = bench.run_settled(folder, "rows", text, seeded, tester_analyses(), TESTER_VDD, ())
    reference_ua = float(found["rows_reference"]["iout_ua"][0])
    bench.check_seed(settled_ua, reference_ua)
    exact = [trim.Measurement(temp_c, tc_code, mag_code, float(found[f"row_{index}"]["iout_ua"][0]))
             for index, (temp_c, tc_code, mag_code) in enumerate(trim.TRIM_ROWS, 1)]

    lines = [f"corner = {corner.name}", f"untrimmed_ua = {reference_ua:.6g}", "",
             "hot_c  tc_code  mag_code  tc_unrounded  mag_unrounded  tc_ppm  iout_ua"]
    drift: dict[tuple[int, int], tuple[float, float]] = {}
    cases = {}
    for offset in HOT_OFFSETS_C:
        if offset:
            hot_ua = {tc_code: float(found[hot_name(offset, tc_code)]["iout_ua"][0]) for _, tc_code, _ in HOT_ROWS}
        else:
            hot_ua = {row.tc_code: row.iout_ua for row in exact if row.temp_c == trim.HOT_C}
        try:
            result = trim.solve(hot_case(exact, hot_ua))
        except trim.TrimError as error:
            raise bench.BenchError(f"hot insertion at {trim.HOT_C + offset} C: the procedure refused "
                                   f"the part: {error}") from None
        codes = (result.tc_code, result.mag_code)
        if codes not in drift:
            drift[codes] = trimmed_tc(folder, text, seeded, codes, reference_ua)
        tc, room_ua = drift[codes]
        cases[offset] = (result, tc)
        lines.append(f"{trim.HOT_C + offset:5d}  {result.tc_code:7d}  {result.mag_code:8d}  "
                     f"{result.tc_unrounded:12.4f}  {result.mag_unrounded:13.4f}  {tc:6.1f}  {room_ua:7.4f}")

    exact_result, exact_tc = cases[0]
    for offset in HOT_OFFSETS_C:
        if offset:
            result, tc = cases[offset]
            tag = f"hot_{trim.HOT_C + offset}"
            lines += [f"{tag}_tc_shift = {result.tc_unrounded - exact_result.tc_unrounded:+.4f}",
                      f"{tag}_mag_shift = {result.mag_unrounded - exact_result.mag_unrounded:+.4f}",
                      f"{tag}_tc_ppm_change = {tc - exact_tc:+.2f}"]
    per_c = tc_code_per_c([trim.HOT_C + offset for offset in HOT_OFFSETS_C],
                          [cases[offset][0].tc_unrounded for offset in HOT_OFFSETS_C])
    lines += [f"hot_tc_code_per_c = {per_c:+.4f}",
              f"hot_c_per_half_tc_code = {HALF_CODE / abs(per_c):.3g}", "",
              "row (temp_c tc_code mag_code)  tc per % error  mag per % error"]

    slopes = {code: sensitivities(exact, code) for code in CODES}
    for row, tc_slope, mag_slope in zip(exact, slopes["tc"], slopes["mag"]):
        lines.append(f"{row.temp_c:g} {row.tc_code} {row.mag_code}".ljust(30)
                     + f"{tc_slope / 100:+14.3f}  {mag_slope / 100:+15.3f}")
    for code in CODES:
        lines.append(f"{code}_reading_tolerance_pct = {100 * reading_tolerance(exact, code):.4f}")
    return lines


def main(argv=None) -> int:
    corners = {corner.name: corner for corner in tc_sweep.read_corners()}
    parser = argparse.ArgumentParser(description="Trim codes and drift after trim with the hot insertion at "
                                     "123 and 127 C read as 125 C, and the reading error each code stands.")
    parser.add_argument("--corner", choices=list(corners), default="tt")
    parser.add_argument("--out", type=Path, help="folder for decks and logs (default build/trim_tolerance/CORNER)")
    args = parser.parse_args(argv)
    folder = args.out or RUNS / args.corner

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("trim-tolerance: PDK_ROOT is not set", file=sys.stderr)
        return 2
    if not EXTRACTED.is_file():
        print(f"trim-tolerance: {EXTRACTED.relative_to(ROOT)} is missing; run make layout and "
              f"signoff extract signoff/core.toml iref_core first", file=sys.stderr)
        return 2
    config = mc.read_config()
    netlist = mc.leaf_netlist(config)
    init = folder / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text(mc.spice_init(config))
    os.environ["SPICE_USERINIT_DIR"] = str(init)

    command = shlex.join(["python3", "benches/trim_tolerance.py"] + list(argv if argv is not None else sys.argv[1:]))
    print(f"command: {command}")
    print(f"commit: {tc_sweep.commit(())}")
    print(f"ngspice: {tc_sweep.ngspice_version()}")
    print(f"circuit: extracted iref_core, schematic trim arrays and output, {TESTER_VDD:g} V, no mismatch, "
          f"before trim for the rows")
    try:
        lines = run_corner(corners[args.corner], folder, Path(pdk), netlist)
    except (bench.BenchError, trim.TrimError, ToleranceError) as error:
        print(f"trim-tolerance: {args.corner}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
