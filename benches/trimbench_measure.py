"""Temperature and spread figures of the trim and mismatch benches."""

from __future__ import annotations

import math
from pathlib import Path
from typing import Sequence

import numpy as np

from benches import common

NIN_MIN_V = 0.4
IOUT_MIN_UA = 1.0


class MeasureError(ValueError):
    """Input that a figure cannot be taken from."""


def _curve(temps_c, values, least: int) -> tuple[np.ndarray, np.ndarray]:
    try:
        temps = np.asarray(temps_c, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("temperatures and values must be numbers") from None
    if temps.ndim != 1 or values.ndim != 1 or len(temps) != len(values):
        raise MeasureError(f"{temps.size} temperatures against {values.size} values")
    if len(temps) < least:
        raise MeasureError(f"{len(temps)} points, at least {least} needed")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise MeasureError("a temperature or a value is not finite")
    if np.any(np.diff(temps) <= 0):
        raise MeasureError("temperatures must rise from point to point")
    return temps, values


def require_span(temps_c, low_c: float, high_c: float, least: int) -> None:
    """Refuse a sweep that misses either end of low_c to high_c or has fewer than least points."""
    temps, _ = _curve(temps_c, temps_c, 2)
    if len(temps) < least:
        raise MeasureError(f"{len(temps)} temperature points, at least {least} needed")
    if abs(temps[0] - low_c) > 1e-6 or abs(temps[-1] - high_c) > 1e-6:
        raise MeasureError(f"sweep runs {temps[0]:g} to {temps[-1]:g} C, not {low_c:g} to {high_c:g} C")


def box_tc_ppm(temps_c, currents) -> float:
    """Box-method TC: 1e6 (max - min) / (mean x span), span being the sweep's own range."""
    temps, currents = _curve(temps_c, currents, 2)
    mean = float(np.mean(currents))
    if mean <= 0:
        raise MeasureError(f"mean current {mean:g} is not positive")
    span = temps[-1] - temps[0]
    return 1e6 * float(np.max(currents) - np.min(currents)) / (mean * span)


def best_line_box(temps_c, values) -> tuple[float, float]:
    """(box, slope) of values after the straight line that leaves the smallest box.

    The box of y - s T is a convex, piecewise-linear function of s whose minimum
    lies at the slope between two of the points, so every such slope is tried.
    """
    temps, values = _curve(temps_c, values, 2)
    first, second = np.triu_indices(len(temps), k=1)
    slopes = (values[second] - values[first]) / (temps[second] - temps[first])
    residuals = values[None, :] - slopes[:, None] * temps[None, :]
    boxes = residuals.max(axis=1) - residuals.min(axis=1)
    best = int(np.argmin(boxes))
    return float(boxes[best]), float(slopes[best])


def bow_pct(temps_c, currents) -> float:
    """Box left after the best straight-line correction, in % of the mean current."""
    temps, currents = _curve(temps_c, currents, 3)
    mean = float(np.mean(currents))
    if mean <= 0:
        raise MeasureError(f"mean current {mean:g} is not positive")
    box, _ = best_line_box(temps, currents)
    return 100.0 * box / mean


def slope_ppm(temps_c, values, at_c: float) -> float:
    """Fractional slope (1/I) dI/dT at at_c in ppm/C, from a quadratic through the points."""
    temps, values = _curve(temps_c, values, 3)
    if not temps[0] <= at_c <= temps[-1]:
        raise MeasureError(f"{at_c:g} C lies outside the points, {temps[0]:g} to {temps[-1]:g} C")
    coefficients = np.polyfit(temps - at_c, values, 2)
    level = coefficients[2]
    if level == 0:
        raise MeasureError(f"the value at {at_c:g} C is zero")
    return 1e6 * coefficients[1] / level


def centre_chord(temps_c, low_ua, high_ua, low_code: float, high_code: float,
                 room_c: float, hot_c: float, codes=(-40.0, 56.0)) -> tuple[float, float]:
    """(code, tau) of the continuous TC code whose output has the smallest box.

    The output is a straight line in the TC code at every temperature, so the
    curve at any code follows from the two sweeps. tau is the chord ratio
    I(hot) / I(room) - 1 at that code, the quantity the trim procedure aims at.
    """
    temps, low = _curve(temps_c, low_ua, 3)
    _, high = _curve(temps_c, high_ua, 3)
    if len(high) != len(low):
        raise MeasureError(f"{len(low)} points at code {low_code:g} against {len(high)} at {high_code:g}")
    if high_code == low_code:
        raise MeasureError("the two sweeps are at the same code")
    for at_c in (room_c, hot_c):
        if not temps[0] <= at_c <= temps[-1]:
            raise MeasureError(f"{at_c:g} C lies outside the sweep, {temps[0]:g} to {temps[-1]:g} C")
    per_code = (high - low) / (high_code - low_code)

    def box(code: float) -> float:
        curve = low + (code - low_code) * per_code
        if np.min(curve) <= 0:
            return math.inf
        return float((np.max(curve) - np.min(curve)) / np.mean(curve))

    grid = np.arange(codes[0], codes[1] + 1e-9, 0.01)
    boxes = np.array([box(code) for code in grid])
    if not np.any(np.isfinite(boxes)):
        raise MeasureError("the output is not positive at any code")
    best = int(np.argmin(boxes))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"smallest box at the end of the searched codes, {grid[best]:g}")
    code = float(grid[best])
    curve = low + (code - low_code) * per_code
    room = float(np.interp(room_c, temps, curve))
    hot = float(np.interp(hot_c, temps, curve))
    return code, hot / room - 1.0


def window_mean(time_s, values, start_s: float, stop_s: float) -> float:
    """Time-weighted mean of a sampled waveform over start_s to stop_s."""
    time, values = _curve(time_s, values, 2)
    return common.window_mean(time, values, start_s, stop_s, MeasureError)


def settling_change(time_s, values, window_s: float) -> float:
    """Change between the means of the last two windows of a transient, relative to the last."""
    time, values = _curve(time_s, values, 2)
    stop = float(time[-1])
    last = window_mean(time, values, stop - window_s, stop)
    before = window_mean(time, values, stop - 2 * window_s, stop - window_s)
    if last == 0:
        raise MeasureError("the last window averages to zero")
    return abs(last - before) / abs(last)


def check_running(temps_c, nin_v, iout_ua, where: str) -> None:
    """Refuse any point at which the loop is not running (NIN or the output too low)."""
    try:
        temps = np.asarray(temps_c, dtype=float)
        nin = np.asarray(nin_v, dtype=float)
        iout = np.asarray(iout_ua, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: points are not numbers") from None
    if temps.ndim != 1 or not len(temps) or nin.shape != temps.shape or iout.shape != temps.shape:
        raise MeasureError(f"{where}: {temps.size} temperatures, {nin.size} NIN values, {iout.size} currents")
    for temp, gate, current in zip(temps, nin, iout):
        if not (gate > NIN_MIN_V and current > IOUT_MIN_UA):
            raise MeasureError(
                f"{where}: loop not running at {temp:g} C "
                f"(NIN {gate:.4g} V, output {current:.4g} uA; needs NIN above {NIN_MIN_V:g} V "
                f"and output above {IOUT_MIN_UA:g} uA)")


def spread(values) -> tuple[float, float, float, int]:
    """(mean, sigma in %, extreme in %, index of the extreme) of a set of samples.

    Sigma is the sample standard deviation, and the extreme is the sample
    farthest from the mean, signed, both in % of the mean.
    """
    try:
        samples = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("samples must be numbers") from None
    if samples.ndim != 1 or len(samples) < 2:
        raise MeasureError(f"{samples.size} samples, at least 2 needed")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    mean = float(np.mean(samples))
    if mean <= 0:
        raise MeasureError(f"mean {mean:g} is not positive")
    offsets = samples - mean
    index = int(np.argmax(np.abs(offsets)))
    sigma = float(np.std(samples, ddof=1))
    return mean, 100.0 * sigma / mean, 100.0 * float(offsets[index]) / mean, index


def read_wrdata(path, names: Sequence[str]) -> dict[str, np.ndarray]:
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if len(lines) < 2:
        raise MeasureError(f"{path} has a header and no points")
    if any(len(fields) != len(header) for fields in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    try:
        rows = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a point is not a row of numbers") from None
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: rows[:, header.index(name)] for name in names}


def same_point(first: float, second: float, tolerance: float) -> bool:
    """Whether two simulated values agree within a relative tolerance."""
    if not (math.isfinite(first) and math.isfinite(second)):
        return False
    return abs(first - second) <= tolerance * max(abs(first), abs(second))
