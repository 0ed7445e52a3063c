#!/usr/bin/env python3
"""Exit status of make sim, from the op bench's own iout_ua line in its run log."""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.common import log_failure  # noqa: E402

FIGURE = re.compile(r"^iout_ua = (\S+)\s*$")


class StatusError(RuntimeError):
    """A run that did not simulate a settled macro."""


def find_log(folder: Path) -> Path:
    logs = sorted(Path(folder).glob("spec/op/*/run.log"))
    if len(logs) != 1:
        raise StatusError(f"{len(logs)} op run logs under {folder}, one expected, so nothing was simulated")
    return logs[0]


def read_figure(log: Path) -> float:
    """The op bench's iout_ua from one ngspice log; refuses a failed, unsettled or garbled run."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise StatusError(f"cannot read {log}: {error.strerror or error}") from None

    failure = log_failure(text)
    if failure:
        raise StatusError(f"the op run failed ({failure}), see {log}")
    values = [match.group(1) for match in map(FIGURE.match, text.splitlines()) if match]
    if not values:
        raise StatusError(f"the op bench printed no iout_ua, so the macro did not start or settle, see {log}")
    if len(values) > 1:
        raise StatusError(f"the op bench printed iout_ua {len(values)} times, see {log}")
    try:
        value = float(values[0])
    except ValueError:
        raise StatusError(f"iout_ua = {values[0]!r} is not a number, see {log}") from None
    if not math.isfinite(value):
        raise StatusError(f"iout_ua = {values[0]} is not finite, see {log}")
    return value


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("usage: sim_status.py RUN_FOLDER WHERE", file=sys.stderr)
        return 2
    folder, where = arguments
    try:
        log = find_log(Path(folder))
        value = read_figure(log)
    except StatusError as error:
        print(f"make sim: {where}: {error}", file=sys.stderr)
        return 1
    print(f"make sim: {where}: settled, IOUT = {value:.6g} uA before trim, with the extracted core ({log})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
