"""Figures of the forced high-current state from the transient that benches/latch.sp writes."""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402

WINDOW_S = 20e-6
DRIFT_LIMIT = 0.002
COLUMNS = ("time", "iout_ramped", "iout_high")


class LatchError(Exception):
    pass


def read(path: Path) -> dict:
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise LatchError(f"can't read {path}: {error.strerror}") from None
    names = lines[0].split()
    if names != list(COLUMNS):
        raise LatchError(f"{path}: columns {names}, expected {list(COLUMNS)}")
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError:
        raise LatchError(f"{path}: a row is not {len(COLUMNS)} numbers") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or len(data) < 3 or not np.isfinite(data).all():
        raise LatchError(f"{path}: {data.shape} values, expected rows of {len(COLUMNS)} finite numbers")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def figures(data: dict) -> dict:
    """Output of the forced copy over the plain power-up's, both as the mean of the last window."""
    time = data["time"]
    stop = float(time[-1])
    means = {}
    for name in ("iout_ramped", "iout_high"):
        last = common.window_mean(time, data[name], stop - WINDOW_S, stop, LatchError)
        before = common.window_mean(time, data[name], stop - 2 * WINDOW_S, stop - WINDOW_S, LatchError)
        # a copy still moving has no final value to compare
        if last != 0 and abs(last - before) / abs(last) > DRIFT_LIMIT:
            raise LatchError(f"{name} moves from {before:.6g} to {last:.6g} uA over the last two "
                             f"{WINDOW_S * 1e6:g} us windows, so it has not settled")
        means[name] = last
    if means["iout_ramped"] <= 0:
        raise LatchError(f"the plain power-up ends at {means['iout_ramped']:.4g} uA, so it gives no reference")
    return {"final_ua": means["iout_high"], "reference_ua": means["iout_ramped"],
            "high_ratio": means["iout_high"] / means["iout_ramped"]}


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("latch: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = figures(read(Path(folder) / "latch.txt"))
    except LatchError as error:
        print(f"latch: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
