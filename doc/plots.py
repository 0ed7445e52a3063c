#!/usr/bin/env python3
"""Plots of the long sweep's record, doc/tc_sweep.csv, into doc/plots."""

from __future__ import annotations

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.tc_sweep import (  # noqa: E402
    LINE_TEMPS_C,
    ROOM_C,
    TESTER_VDD,
    Row,
    SweepError,
    read_record,
)

RECORD = ROOT / "doc" / "tc_sweep.csv"
PLOTS = ROOT / "doc" / "plots"
SIZE_IN = (6.4, 4.2)
DPI = 100
CIRCUIT = "Extracted core with schematic trim arrays and output, no mismatch."


class PlotError(RuntimeError):
    """A record that cannot be plotted."""


def provenance(comments: list[str]) -> tuple[str, str]:
    """(run, date) from the record's comment lines, the run as a short commit and its tree state."""
    found = {}
    for line in comments:
        key, _, value = line.partition(":")
        if key in ("commit", "date"):
            found[key] = value.strip()
    if set(found) != {"commit", "date"}:
        raise PlotError("the record names no commit or no date in its comment lines")
    head, _, state = found["commit"].partition(" ")
    return f"{head[:7]} {state}".strip(), found["date"]


def same(first: float, second: float) -> bool:
    return abs(first - second) < 1e-9


class Record:
    def __init__(self, path: Path):
        try:
            comments, self.rows = read_record(path)
        except (OSError, SweepError) as error:
            raise PlotError(str(error)) from None
        if not self.rows:
            raise PlotError(f"{path} holds no row")
        self.run, self.date = provenance(comments)
        self.corners = list(dict.fromkeys(row.corner for row in self.rows))
        self.colours = {corner: f"C{index}" for index, corner in enumerate(self.corners)}

    def select(self, corner: str, kind: str, **fixed) -> list[Row]:
        return [row for row in self.rows if row.corner == corner and row.kind == kind
                and all(same(getattr(row, name), value) for name, value in fixed.items())]

    def caption(self, rows: list[Row]) -> str:
        failed = sum(not row.ok for row in rows)
        text = f"{CIRCUIT} Run {self.run}, {self.date}."
        if failed:
            text += f"\n{failed} of {len(rows)} points failed and are not drawn (reasons in doc/tc_sweep.csv)."
        return text


def figure():
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    return fig, axes


def finish(fig, record: Record, rows: list[Row], path: Path) -> None:
    fig.text(0.01, 0.01, record.caption(rows), fontsize=7, va="bottom")
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)

    # a palette of 64 colours keeps each file near 16 kB, a quarter of its full-colour size
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    info = PngInfo()
    info.add_text("Software", "doc/plots.py")
    info.add_text("Source", f"doc/tc_sweep.csv, run {record.run}")
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)


def label(corner: str, rows: list[Row]) -> str:
    return corner if any(row.ok for row in rows) else f"{corner} (no point ran)"


def temperature(record: Record, path: Path) -> None:
    fig, axes = figure()
    shown = []
    for corner in record.corners:
        rows = sorted(record.select(corner, "temp", vdd=TESTER_VDD), key=lambda row: row.temp_c)
        shown += rows
        good = [row for row in rows if row.ok]
        axes.plot([row.temp_c for row in good], [row.iout_ua for row in good], marker=".", markersize=4,
                  color=record.colours[corner], label=label(corner, rows))
    axes.set_title(f"Output after trim over temperature, {TESTER_VDD:g} V")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("IOUT (uA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    finish(fig, record, shown, path)


def line(record: Record, path: Path) -> None:
    fig, panels = plt.subplots(1, len(LINE_TEMPS_C), figsize=SIZE_IN, dpi=DPI, sharey=True)
    shown = []
    for panel, temp_c in zip(panels, LINE_TEMPS_C):
        for corner in record.corners:
            rows = sorted(record.select(corner, "temp", temp_c=temp_c), key=lambda row: row.vdd)
            shown += rows
            reference = [row for row in rows if row.ok and same(row.vdd, TESTER_VDD)]
            if not reference:
                continue
            good = [row for row in rows if row.ok]
            panel.plot([row.vdd for row in good],
                       [100 * (row.iout_ua / reference[0].iout_ua - 1) for row in good],
                       marker="o", markersize=3, color=record.colours[corner], label=corner)
        panel.set_title(f"{temp_c:g} C", fontsize=9)
        panel.set_xlabel("VDD (V)")
        panel.grid(alpha=0.3)
    panels[0].set_ylabel(f"Change from the output at {TESTER_VDD:g} V (%)")
    panels[-1].legend(fontsize=7)
    fig.suptitle("Output against supply after trim", fontsize=11)
    finish(fig, record, shown, path)


def codes(record: Record, kind: str, path: Path) -> None:
    other = "mag_code" if kind == "tc_code" else "tc_code"
    fig, (axes, steps) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True,
                                      gridspec_kw={"height_ratios": (2, 1)})
    shown = []
    for corner in record.corners:
        rows = sorted(record.select(corner, kind), key=lambda row: getattr(row, kind))
        shown += rows
        good = [row for row in rows if row.ok]
        held = {getattr(row, other) for row in rows}
        text = label(corner, rows)
        if len(held) == 1 and None not in held:
            text += f", {'magnitude' if other == 'mag_code' else 'TC'} code {held.pop()}"
        colour = record.colours[corner]
        axes.plot([getattr(row, kind) for row in good], [row.iout_ua for row in good], marker=".",
                  markersize=3, color=colour, label=text)

        # a step is drawn only between neighbouring codes that both ran
        pairs = [(low, high) for low, high in zip(good, good[1:]) if getattr(high, kind) - getattr(low, kind) == 1]
        steps.plot([getattr(low, kind) + 0.5 for low, _ in pairs],
                   [100 * (high.iout_ua / low.iout_ua - 1) for low, high in pairs],
                   marker=".", markersize=3, linestyle="none", color=colour)
    name = "TC" if kind == "tc_code" else "magnitude"
    held_name = "magnitude" if kind == "tc_code" else "TC"
    axes.set_title(f"Output against {name} code, {ROOM_C} C, {TESTER_VDD:g} V, {held_name} code as trimmed",
                   fontsize=10)
    axes.set_ylabel("IOUT (uA)")
    axes.legend(fontsize=7)
    steps.set_ylabel("Step (% of IOUT)", fontsize=8)
    steps.set_xlabel("TC code" if kind == "tc_code" else "Magnitude code")
    for panel in (axes, steps):
        panel.grid(alpha=0.3)
    finish(fig, record, shown, path)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Plot the long sweep's record.")
    parser.add_argument("record", nargs="?", type=Path, default=RECORD, help="the sweep's CSV")
    parser.add_argument("--out", type=Path, default=PLOTS, help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        record = Record(args.record)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    outputs = {"tc_sweep_temperature.png": lambda path: temperature(record, path),
               "tc_sweep_line.png": lambda path: line(record, path),
               "tc_sweep_tc_code.png": lambda path: codes(record, "tc_code", path),
               "tc_sweep_mag_code.png": lambda path: codes(record, "mag_code", path)}
    for name, draw in outputs.items():
        draw(args.out / name)
        print(f"wrote {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
