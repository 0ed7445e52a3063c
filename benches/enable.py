"""Power-down and wake-up figures from the transients that benches/enable.sp and enable_ramp.sp write."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import common, startup  # noqa: E402

WINDOW_S = startup.WINDOW_S
RUNNING_MIN_UA = 1.0
TOGGLE = ("enable.txt", "enable_times.txt", ("time", "iout_ua", "idd_ua"), "en_edges_s", 4)
RAMP = ("enable_ramp.txt", "enable_ramp_times.txt", ("time", "iout_before", "iout_during"), "ramp_end_s", 1)


class EnableError(Exception):
    pass


def read_columns(path, columns):
    return startup.read_data(path, columns, EnableError)


def read_times(path, key, count):
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise EnableError(f"can't read {path}: {error.strerror}") from None
    if len(words) != count + 1 or words[0] != key:
        raise EnableError(f"{path}: expected '{key}' and {count} times")
    try:
        times = [float(word) for word in words[1:]]
    except ValueError:
        raise EnableError(f"{path}: a time is not a number") from None
    if not all(math.isfinite(t) and t > 0 for t in times) or sorted(times) != times:
        raise EnableError(f"{path}: times must be positive and rising")
    return times


def window_mean(time, values, start, stop):
    return common.window_mean(time, values, start, stop, EnableError)


def phase(time, values, start, stop):
    """The samples from start to stop, with both ends included by interpolation."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return t, np.interp(t, time, values)


def wake(time, values, start, stop):
    """(final, settle, peak ratio, drift) of the output from an EN rise at start to the next edge at stop.

    The final value is the mean over the last window before stop. An output still moving between
    the last two windows gets the whole phase as its settling time.
    """
    if stop - start < 3 * WINDOW_S:
        raise EnableError(f"the phase from {start:g} to {stop:g} s is too short for its windows")
    t, v = phase(time, values, start, stop)
    final = window_mean(t, v, stop - WINDOW_S, stop)
    before = window_mean(t, v, stop - 2 * WINDOW_S, stop - WINDOW_S)
    drift = abs(final - before) / abs(final) if final != 0 else math.inf
    if drift > startup.DRIFT_LIMIT:
        settle = stop - start
    else:
        settle = startup.settle_time(t, v, final, start)
    peak = float(np.max(v)) / final if final > 0 else math.inf
    return final, settle, peak, drift


def toggle_report(folder):
    name, times_name, columns, key, count = TOGGLE
    data = read_columns(folder / name, columns)
    low1, high1, low2, high2 = read_times(folder / times_name, key, count)
    time, iout, idd = data["time"], data["iout_ua"], data["idd_ua"]
    stop = float(time[-1])
    if stop < high2 + 3 * WINDOW_S:
        raise EnableError(f"the run ends at {stop:g} s, too soon after the last EN rise at {high2:g} s")

    # the part must run before it is switched off, or standby would pass on a dead part
    running = window_mean(time, iout, low1 - WINDOW_S, low1)
    lines = [f"running_ua = {running:.6g}"]
    if running < RUNNING_MIN_UA:
        raise EnableError(f"IOUT averages {running:.4g} uA before EN falls: the part never ran")

    standby_iout, standby_idd = [], []
    for off, on in ((low1, high1), (low2, high2)):
        standby_iout.append(window_mean(time, iout, on - WINDOW_S, on) * 1e3)
        standby_idd.append(window_mean(time, idd, on - WINDOW_S, on) * 1e3)
    wakes = [wake(time, iout, high1, low2), wake(time, iout, high2, stop)]
    for index, (final, settle, peak, drift) in enumerate(wakes, start=1):
        lines += [f"wake{index}_final_ua = {final:.6g}", f"wake{index}_settle_us = {settle * 1e6:.6g}",
                  f"wake{index}_peak_ratio = {peak:.6g}", f"wake{index}_drift_pct = {drift * 100:.6g}"]
    lines += [f"standby_iout_na = {max(standby_iout):.6g}", f"standby_idd_na = {max(standby_idd):.6g}",
              f"wake_final_ua = {min(w[0] for w in wakes):.6g}",
              f"wake_settle_us = {max(w[1] for w in wakes) * 1e6:.6g}",
              f"wake_peak_ratio = {max(w[2] for w in wakes):.6g}"]
    return lines


def ramp_report(folder):
    name, times_name, columns, key, count = RAMP
    data = read_columns(folder / name, columns)
    (ramp_end,) = read_times(folder / times_name, key, count)
    time = data["time"]
    stop = float(time[-1])
    results = []
    lines = []
    for label in ("before", "during"):
        # the peak is taken over the whole run, since EN may wake the part during the ramp
        final, settle, _, drift = wake(time, data[f"iout_{label}"], ramp_end, stop)
        peak = float(np.max(data[f"iout_{label}"])) / final if final > 0 else math.inf
        results.append((final, settle, peak))
        lines += [f"{label}_final_ua = {final:.6g}", f"{label}_settle_us = {settle * 1e6:.6g}",
                  f"{label}_peak_ratio = {peak:.6g}", f"{label}_drift_pct = {drift * 100:.6g}"]
    lines += [f"final_ua = {min(r[0] for r in results):.6g}", f"settle_us = {max(r[1] for r in results) * 1e6:.6g}",
              f"peak_ratio = {max(r[2] for r in results):.6g}"]
    return lines


def report(folder):
    """Figures of whichever of the two decks ran in folder; exactly one of them must have."""
    found = [kind for kind in (TOGGLE, RAMP) if (folder / kind[0]).exists()]
    if len(found) != 1:
        raise EnableError(f"{folder} holds {len(found)} of enable.txt and enable_ramp.txt, not one")
    return toggle_report(folder) if found[0] is TOGGLE else ramp_report(folder)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("enable: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = report(Path(folder))
    except EnableError as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
