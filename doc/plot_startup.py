#!/usr/bin/env python3
"""Start-up plot for the datasheet, from a fresh run of the start-up bench."""

from __future__ import annotations

import argparse
import io
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/iref.toml"
RUNS = (("tt", 27), ("ff_highres", -40))
RAMP_US = 1
OUT = ROOT / "doc" / "plots" / "startup.png"
WORK = ROOT / "build" / "plot_startup"


class PlotError(RuntimeError):
    pass


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError("git cannot name the commit, so the plot could not name its run")
    return head.stdout.strip() + (" (dirty)" if dirty.stdout.strip() else " (clean)")


def run(corner: str, temp: float) -> np.ndarray:
    out = WORK / f"{corner}_{temp:g}"
    command = ["signoff", "sim", CONFIG, "startup", "--corner", corner, "--at", f"temp={temp:g}",
               "--at", f"ramp_us={RAMP_US}", "--out", str(out)]
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = sorted(out.glob("spec/startup/*/startup.txt"))
    if process.returncode != 0 or len(found) != 1:
        raise PlotError(f"start-up run at {corner}, {temp:g} C gave {len(found)} records, see {out}")
    lines = found[0].read_text().split("\n")
    if lines[0].split() != ["time", "iout_ramped", "iout_forced"]:
        raise PlotError(f"{found[0]}: unexpected columns {lines[0].split()}")
    try:
        return np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise PlotError(f"{found[0]}: a point is not a row of numbers") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Plot the output at start-up from the start-up bench.")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        revision = commit()
        data = {key: run(*key) for key in RUNS}
    except PlotError as error:
        print(f"plot_startup: {error}", file=sys.stderr)
        return 1

    fig, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for index, ((corner, temp), points) in enumerate(data.items()):
        time_us = 1e6 * points[:, 0]
        axes.plot(time_us, points[:, 1], color=f"C{index}", label=f"{corner}, {temp:g} C, {RAMP_US} us ramp")
        axes.plot(time_us, points[:, 2], color=f"C{index}", linestyle="--",
                  label=f"{corner}, {temp:g} C, from off")
    axes.set_title("Output at start-up, before trim (codes 8, 32)")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("IOUT (uA)")
    axes.set_xlim(0, 30)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    fig.text(0.01, 0.01, f"Extracted core with schematic trim arrays and output; start-up bench, "
                         f"signoff sim, run {revision}.", fontsize=7, va="bottom")
    fig.tight_layout(rect=(0, 0.05, 1, 1))

    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)
    buffer.seek(0)
    info = PngInfo()
    info.add_text("Software", "doc/plot_startup.py")
    info.add_text("Source", f"start-up bench, run {revision}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(args.out, optimize=True, pnginfo=info)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
