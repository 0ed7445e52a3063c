"""Design-time fit of the trim procedure's chord function tau(I) over the process corners."""

from __future__ import annotations

import argparse
import math
import re
import sys
from typing import Iterable, Sequence

import numpy as np

from iref.trim import TAU_FIT, TauFit, TrimError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ROOM_FIGURE = "untrimmed_ua"
TAU_FIGURE = "tau_centre"


def read_log(path) -> tuple[float, float]:
    """(untrimmed room current, centring tau) printed by one trim bench run."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise TrimError(f"{path} is not a text file: {error}") from None

    found: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in (ROOM_FIGURE, TAU_FIGURE):
            continue
        name, value = match.groups()
        if name in found:
            raise TrimError(f"{path}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise TrimError(f"{path}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise TrimError(f"{path}: {name} is not finite")
        found[name] = number
    for name in (ROOM_FIGURE, TAU_FIGURE):
        if name not in found:
            raise TrimError(f"{path}: no {name} line")
    return found[ROOM_FIGURE], found[TAU_FIGURE]


def fit(points: Iterable[tuple[float, float]], i_ref_ua: float = TAU_FIT.i_ref_ua) -> tuple[TauFit, float]:
    """Straight-line tau(I) through (room current, tau) points, and its worst residual."""
    points = list(points)
    if len(points) < 2:
        raise TrimError(f"{len(points)} corner(s), at least 2 needed for a line")
    currents = np.array([current for current, _ in points])
    taus = np.array([tau for _, tau in points])
    if np.ptp(currents) <= 1e-9 * np.max(np.abs(currents)):
        raise TrimError("every corner has the same room current, so tau cannot follow it")
    slope, level = np.polyfit(currents - i_ref_ua, taus, 1)
    result = TauFit(tau0=float(level), tau1=float(slope), i_ref_ua=i_ref_ua)
    worst = max(abs(tau - result(current)) for current, tau in points)
    return result, float(worst)


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m iref.tau_fit",
                                     description="Fit tau(I) from the trim bench's corner logs.")
    parser.add_argument("logs", nargs="+", help="command.log of the trim bench, one per corner")
    args = parser.parse_args(argv)
    try:
        points = [read_log(path) for path in args.logs]
        result, worst = fit(points)
    except TrimError as error:
        print(f"iref.tau_fit: error: {error}", file=sys.stderr)
        return 1
    for path, (current, tau) in zip(args.logs, points):
        print(f"{path}: untrimmed {current:.4f} uA, tau {tau:.5f}, fit {result(current):.5f}")
    print(f"tau0 = {result.tau0:.5f}")
    print(f"tau1 = {result.tau1:.5f}")
    print(f"i_ref_ua = {result.i_ref_ua:g}")
    print(f"worst_residual = {worst:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
