"""Start-up figures from the transient that benches/startup.sp writes."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402

BAND = 0.01
WINDOW_S = 20e-6
DRIFT_LIMIT = 0.002
COLUMNS = ("time", "iout_ramped", "iout_forced")


class StartupError(Exception):
    pass


def window_mean(time, values, start, stop):
    """Time-weighted mean of a sampled signal over [start, stop]."""
    return common.window_mean(time, values, start, stop, StartupError)


def settle_time(time, values, final, start, band=BAND):
    """Seconds after start at which the signal last leaves final +- band*final, 0 if it never does."""
    limit = band * abs(final)
    outside = np.abs(values - final) > limit
    outside &= time >= start
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        return float(time[-1] - start)

    # crossing into the band, between the last sample outside and the next
    error = abs(values[last] - final) - limit
    next_error = abs(values[last + 1] - final) - limit
    fraction = error / (error - next_error)
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing - start, 0.0))


def startup_figures(time, values, start):
    """(final, settle, drift): mean over the last window, settling after start, change between the last two windows.

    An output still moving between the last two windows gets the whole run after start as its settling time.
    """
    stop = float(time[-1])
    final = window_mean(time, values, stop - WINDOW_S, stop)
    before = window_mean(time, values, stop - 2 * WINDOW_S, stop - WINDOW_S)
    drift = abs(final - before) / abs(final) if final != 0 else math.inf
    if drift > DRIFT_LIMIT:
        return final, stop - start, drift
    return final, settle_time(time, values, final, start), drift


def read_data(path, columns=COLUMNS, error=StartupError):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name; error on a bad file."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as failure:
        raise error(f"can't read {path}: {failure.strerror}") from None
    names = lines[0].split()
    if tuple(names) != tuple(columns):
        raise error(f"{path}: columns {names}, expected {list(columns)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise error(f"{path}: a row is not {len(columns)} numbers") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or len(data) < 10:
        raise error(f"{path}: {len(rows)} rows of {len(columns)} numbers are needed, at least 10")
    if not np.isfinite(data).all():
        raise error(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise error(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_ramp_end(path):
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise StartupError(f"can't read {path}: {error.strerror}") from None
    if len(words) != 2 or words[0] != "ramp_end_s":
        raise StartupError(f"{path}: expected 'ramp_end_s SECONDS'")
    try:
        ramp_end = float(words[1])
    except ValueError:
        raise StartupError(f"{path}: ramp end {words[1]!r} is not a number") from None
    if not ramp_end > 0 or not math.isfinite(ramp_end):
        raise StartupError(f"{path}: ramp end {ramp_end} s must be positive")
    return ramp_end


def report(folder):
    data = read_data(folder / "startup.txt")
    ramp_end = read_ramp_end(folder / "startup_times.txt")
    time = data["time"]
    if ramp_end + 2 * WINDOW_S > time[-1]:
        raise StartupError(f"the run ends at {time[-1]:g} s, too soon after the ramp's end at {ramp_end:g} s")
    lines = []
    for prefix, column, start in (("", "iout_ramped", ramp_end), ("forced_", "iout_forced", 0.0)):
        final, settle, drift = startup_figures(time, data[column], start)
        peak = float(np.max(data[column]))
        lines += [f"{prefix}final_ua = {final:.6g}", f"{prefix}settle_us = {settle * 1e6:.6g}",
                  f"{prefix}drift_pct = {drift * 100:.6g}", f"{prefix}peak_ua = {peak:.6g}"]
        if final > 0:
            lines.append(f"{prefix}peak_ratio = {peak / final:.6g}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = report(Path(folder))
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
