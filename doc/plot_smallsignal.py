#!/usr/bin/env python3
"""Small-signal plots for the datasheet, from fresh runs of the smallsignal bench."""

from __future__ import annotations

import argparse
import io
import shutil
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
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.smallsignal import CURVE_NAMES, SmallSignalError, read_curves  # noqa: E402

CONFIG = "signoff/iref.toml"
# each of the other four corners bounds one of the three curves, so all five are drawn
CORNERS = ("tt", "ss", "ff", "ss_lowres", "ff_highres")
PLOTS = ROOT / "doc" / "plots"
WORK = ROOT / "build" / "plot_smallsignal"
SIZE_IN = (6.4, 4.2)
DPI = 100
REJECTION_LIMIT_DB = 40


class PlotError(RuntimeError):
    pass


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError("git cannot name the commit, so the plots could not name their run")
    return head.stdout.strip() + (" (dirty)" if dirty.stdout.strip() else " (clean)")


def run(corner: str) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    out = WORK / corner
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "smallsignal", "--corner", corner, "--out", str(out)]
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / f"{corner}.log").write_text(process.stdout + process.stderr)

    # signoff sim exits non-zero for a missed row too, so the bench's own curves file, written
    # only after every check of the bench passed, tells whether the run counts
    found = sorted(out.glob("spec/smallsignal/*/smallsignal.csv"))
    if len(found) != 1:
        raise PlotError(f"smallsignal run at {corner} gave {len(found)} curve files, see {WORK / f'{corner}.log'}")
    try:
        return read_curves(found[0])
    except SmallSignalError as error:
        raise PlotError(str(error)) from None


def save(fig, path: Path, revision: str) -> None:
    fig.text(0.01, 0.01, f"Before trim (codes 8, 32), IOUT at 1.5 V. Extracted core with schematic trim arrays "
                         f"and output;\nsmallsignal bench, signoff sim, run {revision}.", fontsize=7, va="bottom")
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    info = PngInfo()
    info.add_text("Software", "doc/plot_smallsignal.py")
    info.add_text("Source", f"smallsignal bench, run {revision}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)


def draw(data, curve: str, path: Path, revision: str) -> None:
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for index, (corner, curves) in enumerate(data.items()):
        frequency, values = curves[curve]
        axes.plot(frequency, values, color=f"C{index}", label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("Frequency (Hz)")
    axes.grid(alpha=0.3, which="both")
    if curve == "psrr_db":
        axes.axhline(REJECTION_LIMIT_DB, color="k", linestyle="--", linewidth=0.8, label="40 dB (project's limit)")
        axes.set_title("Relative supply rejection of the output")
        axes.set_ylabel("Rejection (dB), output over supply fraction")
    elif curve == "zout_mohm":
        axes.set_yscale("log")
        axes.set_title("Output impedance")
        axes.set_ylabel("|Zout| (Mohm)")
    else:
        axes.set_yscale("log")
        axes.set_title("Output current noise")
        axes.set_ylabel("Noise density (pA/rtHz)")
    axes.legend(fontsize=7)
    save(fig, path, revision)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Plot rejection, impedance and noise from the smallsignal bench.")
    parser.add_argument("--out", type=Path, default=PLOTS, help="folder for the PNG files")
    args = parser.parse_args(argv)
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        revision = commit()
        data = {corner: run(corner) for corner in CORNERS}
    except PlotError as error:
        print(f"plot_smallsignal: {error}", file=sys.stderr)
        return 1
    for curve, name in zip(CURVE_NAMES, ("psrr.png", "zout.png", "noise.png")):
        draw(data, curve, args.out / name, revision)
        print(f"wrote {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
