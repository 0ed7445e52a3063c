#!/usr/bin/env python3
"""Minuend and tap currents of the schematic loop over temperature (no extraction, no wire loads), at the
CI corners, the skewed ones and over mismatch seeds. The extracted core is separated by benches/characterise_corners.py."""

from __future__ import annotations

import argparse
import importlib.util
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402

MAX_JOBS = 2
VDD = 3.3
TEMPS = np.arange(-40, 126, 1)
ROOM_C = 27
NIN_MIN_V = 0.4
SEEDS = range(1, 31)
NGSPICE_TIMEOUT_S = 900

# probe groups as iref_subtract has them at TC code 8: minuend units, and subtrahend units on the
# subtrahend gate net (NGF, the whole resistor)
MINUEND_UNITS = 4
TAP_UNITS = 124
TAP_GATE = "ngf"
ND_V = 1.1
TAP_DRAIN_V = 0.35

# process and passive corners of the signoff corners
CORNERS = {
    "tt": ("tt", "nom", "typical"),
    "ss": ("ss", "high", "high"),
    "ff": ("ff", "low", "low"),
    "ss_lowres": ("ss", "low", "low"),
    "ff_highres": ("ff", "high", "high"),
}

# one corner moved at a time, to split a spread into its MOS and resistor parts
SPLIT_CORNERS = {
    "ss_nomres": ("ss", "nom", "typical"),
    "ff_nomres": ("ff", "nom", "typical"),
    "tt_lowres": ("tt", "low", "low"),
    "tt_highres": ("tt", "high", "high"),
}

# the skewed MOS corners, alone and with the resistor corners
SKEWED_CORNERS = {
    "sf": ("sf", "nom", "typical"),
    "fs": ("fs", "nom", "typical"),
    "sf_lowres": ("sf", "low", "low"),
    "sf_highres": ("sf", "high", "high"),
    "fs_lowres": ("fs", "low", "low"),
    "fs_highres": ("fs", "high", "high"),
}


class CharacteriseError(Exception):
    pass


def load_arrays():
    spec = importlib.util.spec_from_file_location("arrays", ROOT / "spice" / "arrays.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_header(pdk_root: Path, corner: str, seed: int | None) -> str:
    """Kit files of one corner in signoff's order; mismatch on for a seed."""
    process, res, cap = {**CORNERS, **SPLIT_CORNERS, **SKEWED_CORNERS}[corner]
    return common.kit_header(pdk_root, process, res, cap,
                             title=f"* {corner} vdd={VDD:g}" + (f" sample {seed}" if seed else ""),
                             seed=seed, temp=ROOM_C, vdd=VDD, missing=CharacteriseError)


def spice_init() -> str:
    # as signoff sets it, so seed N draws what signoff's sample N does
    return "\n".join(common.SPICE_INIT) + "\n"


def loop_netlist(arrays, changes: dict[str, float]) -> str:
    for name, value in changes.items():
        if not hasattr(arrays, name):
            raise CharacteriseError(f"spice/arrays.py has no constant {name}")
        setattr(arrays, name, value)
    return "\n".join(arrays.loop()) + "\n"


def probe_deck(arrays, tap_w: float, tap_l: float) -> str:
    """Loop and start-up with minuend units into a held ND and tap units into a held drain."""
    lines = ["* characterise_loop: minuend and tap currents over temperature",
             '.include "header.spice"', '.include "iref_loop.spice"',
             f'.include "{ROOT / "spice" / "iref_startup.spice"}"',
             "vsupply vsup 0 {vdd}", "rsupply vsup vdd 10",
             "xloop vdd 0 pg pc ngf ngt nin 0 vdd iref_loop",
             "xstartup vdd 0 pg nin 0 vdd iref_startup", "",
             "* minuend units with their cascodes, ND held"]
    for index in range(MINUEND_UNITS):
        lines.append(arrays.pmos(f"mm_{index}", f"pm{index}", "pg", "vdd", arrays.P_W, arrays.P_L))
        lines.append(arrays.pmos(f"mmc_{index}", "nd", "pc", f"pm{index}", arrays.P_W, arrays.PC_L))
    lines += [f"vnd nd 0 {ND_V:g}", "", "* tap units, drains held at the subtrahend drain level"]
    for index in range(TAP_UNITS):
        lines.append(arrays.nmos(f"mt_{index}", "dt", TAP_GATE, "0", tap_w, tap_l))
    lines += [f"vdt dt 0 {TAP_DRAIN_V:g}", "",
              ".control",
              "set num_threads=1",
              f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} {TEMPS[1] - TEMPS[0]:g}",
              "let i_min = i(vnd)",
              "let i_tap = -i(vdt)",
              "let i1r = v(nin) - v(ngf)",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata sweep.txt i_min i_tap v(nin) v(ngf) v(ngt) i1r",
              ".endc", ".end"]
    return "\n".join(line.replace(" VSS ", " 0 ").replace(" VDD ", " vdd ") for line in lines) + "\n"


def run(folder: Path, header: str, loop: str, deck: str) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "iref_loop.spice").write_text(loop)
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    (folder / ".spiceinit").write_text(spice_init())
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=env, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{folder}: ngspice ran for over {NGSPICE_TIMEOUT_S} s") from None
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on the path") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    reason = common.log_failure(log) or (f"exit code {done.returncode}" if done.returncode else None)
    if reason:
        raise CharacteriseError(f"{folder}: ngspice failed: {reason}")
    return read_sweep(folder / "sweep.txt")


def read_sweep(path: Path) -> dict:
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise CharacteriseError(f"can't read {path}: {error.strerror}") from None
    names = lines[0].split()
    expected = ["temp-sweep", "i_min", "i_tap", "v(nin)", "v(ngf)", "v(ngt)", "i1r"]
    if names != expected:
        raise CharacteriseError(f"{path}: columns {names}, expected {expected}")
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError:
        raise CharacteriseError(f"{path}: a row is not {len(expected)} numbers") from None
    if data.shape != (len(TEMPS), len(expected)) or not np.isfinite(data).all():
        raise CharacteriseError(f"{path}: {data.shape} values, expected {len(TEMPS)} rows of {len(expected)}")
    if not np.allclose(data[:, 0], TEMPS):
        raise CharacteriseError(f"{path}: the temperatures are not {TEMPS[0]} to {TEMPS[-1]} C")
    sweep = {"temp": data[:, 0], "min": data[:, 1] / MINUEND_UNITS, "tap": data[:, 2] / TAP_UNITS,
             "nin": data[:, 3], "ngf": data[:, 4], "ngt": data[:, 5], "i1r": data[:, 6]}
    if sweep["nin"].min() < NIN_MIN_V:
        raise CharacteriseError(f"{path}: NIN falls to {sweep['nin'].min():.3f} V, the loop is off somewhere")
    if sweep["min"].min() <= 0 or sweep["tap"].min() <= 0:
        raise CharacteriseError(f"{path}: a minuend or tap current is not positive")
    return sweep


# Figures


def at_room(values):
    return float(np.interp(ROOM_C, TEMPS, values))


def fractional_slope(values):
    """d ln(values) / dT at 27 C, per kelvin, interpolated from the sweep's point-to-point gradient."""
    return float(np.interp(ROOM_C, TEMPS, np.gradient(np.log(values), TEMPS)))


def box(values):
    return float(np.ptp(values) / np.mean(values))


def best_weight(minuend, tap):
    """(weight, box): tap units per minuend unit that leave the smallest box of minuend - weight * tap."""
    low, high = 0.0, 0.999 * float(np.min(minuend / tap))
    for _ in range(4):
        weights = np.linspace(low, high, 401)
        boxes = [box(minuend - w * tap) for w in weights]
        k = int(np.argmin(boxes))
        step = weights[1] - weights[0]
        low, high = max(weights[k] - step, 0.0), weights[k] + step
    return float(weights[k]), float(boxes[k])


def line_slope_ppm(values):
    """Slope of the least-squares straight line over the sweep, against the value at 27 C."""
    slope = np.polyfit(TEMPS, values, 1)[0]
    return float(slope / at_room(values) * 1e6)


def line_residual_pct(values):
    residual = values - np.polyval(np.polyfit(TEMPS, values, 1), TEMPS)
    return float(np.ptp(residual) / np.mean(values) * 100)


def corner_rows(sweeps: dict) -> list[dict]:
    weight_tt, _ = best_weight(sweeps["tt"]["min"], sweeps["tt"]["tap"])
    output_tt = at_room(sweeps["tt"]["min"] - weight_tt * sweeps["tt"]["tap"])
    rows = []
    for corner, sweep in sweeps.items():
        weight, bow = best_weight(sweep["min"], sweep["tap"])
        untrimmed = sweep["min"] - weight_tt * sweep["tap"]
        rows.append({
            "corner": corner,
            "min_ua": at_room(sweep["min"]) * 1e6,
            "tap_na": at_room(sweep["tap"]) * 1e9,
            "nin_v": at_room(sweep["nin"]),
            "ngt_v": at_room(sweep["ngt"]),
            "i1r_mv": at_room(sweep["i1r"]) * 1e3,
            "min_ppm": fractional_slope(sweep["min"]) * 1e6,
            "tap_ppm": fractional_slope(sweep["tap"]) * 1e6,
            "ratio": fractional_slope(sweep["tap"]) / fractional_slope(sweep["min"]),
            "weight": weight,
            "bow_pct": bow * 100,
            "residual_pct": line_residual_pct(sweep["min"] - weight * sweep["tap"]),
            "untrimmed_ppm": line_slope_ppm(untrimmed),
            "output_rel": at_room(untrimmed) / output_tt,
            "min_over_out": at_room(sweep["min"]) / at_room(untrimmed),
        })
    return rows


COLUMNS = [("corner", "corner", "{:<10}"), ("min_ua", "min_uA", "{:7.3f}"), ("tap_na", "tap_nA", "{:7.2f}"),
           ("nin_v", "NIN_V", "{:6.3f}"), ("i1r_mv", "I1R_mV", "{:6.1f}"), ("min_ppm", "min_ppm", "{:7.0f}"),
           ("tap_ppm", "tap_ppm", "{:7.0f}"), ("ratio", "ratio", "{:5.2f}"), ("weight", "w", "{:6.2f}"),
           ("bow_pct", "bow_%", "{:5.2f}"), ("residual_pct", "resid_%", "{:7.2f}"),
           ("untrimmed_ppm", "untrim_ppm", "{:10.0f}"), ("output_rel", "out/tt", "{:6.3f}"),
           ("min_over_out", "min/out", "{:7.2f}")]


def table(rows) -> str:
    head = " ".join(f"{title:>{len(fmt.format(rows[0][key]))}}" if key != "corner" else f"{title:<10}"
                    for key, title, fmt in COLUMNS)
    body = [" ".join(fmt.format(row[key]) for key, _, fmt in COLUMNS) for row in rows]
    return "\n".join([head, *body])


def trim_lsb(slopes):
    """Smallest LSB in ppm/C that reaches every untrimmed slope with 5 codes up and 6 down from code 8.

    A positive slope needs more subtracted weight, a higher code.
    """
    return max(max(slopes) / 5, -min(slopes) / 6, 0.0)


def mismatch_summary(sweeps: list[dict], weight_tt: float) -> list[str]:
    untrimmed = [line_slope_ppm(s["min"] - weight_tt * s["tap"]) for s in sweeps]
    ratios = [fractional_slope(s["tap"]) / fractional_slope(s["min"]) for s in sweeps]
    bows = [best_weight(s["min"], s["tap"])[1] * 100 for s in sweeps]
    outputs = [at_room(s["min"] - weight_tt * s["tap"]) for s in sweeps]
    minuends = [at_room(s["min"]) for s in sweeps]
    taps = [at_room(s["tap"]) for s in sweeps]
    return [f"samples = {len(sweeps)}",
            f"untrimmed_ppm_mean = {np.mean(untrimmed):.1f}",
            f"untrimmed_ppm_sigma = {np.std(untrimmed, ddof=1):.1f}",
            f"untrimmed_ppm_min = {min(untrimmed):.1f}",
            f"untrimmed_ppm_max = {max(untrimmed):.1f}",
            f"ratio_min = {min(ratios):.3f}",
            f"ratio_max = {max(ratios):.3f}",
            f"bow_pct_max = {max(bows):.3f}",
            f"min_unit_sigma_pct = {np.std(minuends, ddof=1) / np.mean(minuends) * 100:.3f}",
            f"tap_unit_sigma_pct = {np.std(taps, ddof=1) / np.mean(taps) * 100:.3f}",
            f"output_sigma_pct = {np.std(outputs, ddof=1) / np.mean(outputs) * 100:.3f}"]


def parse_changes(items):
    changes = {}
    for item in items:
        name, found, value = item.partition("=")
        if not found:
            raise CharacteriseError(f"--set {item}: expected NAME=VALUE")
        try:
            changes[name] = int(value) if value.lstrip("-").isdigit() else float(value)
        except ValueError:
            raise CharacteriseError(f"--set {item}: {value!r} is not a number") from None
    return changes


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "characterise_loop")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help=f"comma-separated, from {', '.join([*CORNERS, *SPLIT_CORNERS, *SKEWED_CORNERS])}")
    parser.add_argument("--samples", type=int, default=0, help="mismatch seeds at tt (at most 30)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="loop constant of spice/arrays.py changed for this run only")
    parser.add_argument("--temp-step", type=int, default=1, choices=(1, 5), help="sweep step, C")
    parser.add_argument("--tap-w", type=float, help="tap unit width, um (default: the subtrahend unit)")
    parser.add_argument("--tap-l", type=float, help="tap unit length, um (default: the subtrahend unit)")
    args = parser.parse_args(argv)
    global TEMPS
    TEMPS = np.arange(-40, 126, args.temp_step)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("characterise_loop: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        arrays = load_arrays()
        loop = loop_netlist(arrays, parse_changes(args.set))
        tap_w = args.tap_w or arrays.SUB_W
        tap_l = args.tap_l or arrays.SUB_L
        deck = probe_deck(arrays, tap_w, tap_l)
        corners = [name for name in args.corners.split(",") if name]
        known = {**CORNERS, **SPLIT_CORNERS, **SKEWED_CORNERS}
        unknown = [name for name in corners if name not in known]
        if unknown or "tt" not in corners:
            raise CharacteriseError(f"corners must include tt and come from {list(known)}")
        if not 0 <= args.samples <= len(SEEDS):
            raise CharacteriseError(f"--samples must lie in 0 to {len(SEEDS)}")
        jobs = [(corner, None) for corner in corners] + [("tt", seed) for seed in SEEDS[:args.samples]]

        def one(job):
            corner, seed = job
            folder = args.out / (f"{corner}_seed_{seed:02d}" if seed else corner)
            return job, run(folder, kit_header(Path(pdk), corner, seed), loop, deck)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(pool.map(one, jobs))
        sweeps = {corner: results[(corner, None)] for corner in corners}
        rows = corner_rows(sweeps)
    except CharacteriseError as error:
        print(f"characterise_loop: {error}", file=sys.stderr)
        return 1

    print(f"changes: {args.set or 'none'}; tap unit W {tap_w:g} L {tap_l:g}; "
          f"{MINUEND_UNITS} minuend units at ND {ND_V:g} V, {TAP_UNITS} tap units at {TAP_DRAIN_V:g} V; {VDD:g} V")
    print(table(rows))
    slopes = [row["untrimmed_ppm"] for row in rows]
    print(f"untrimmed_spread_ppm = {max(slopes) - min(slopes):.0f}")
    print(f"lsb_needed_ppm = {trim_lsb(slopes):.1f}")
    if args.samples:
        weight_tt = rows[0]["weight"] if rows[0]["corner"] == "tt" else best_weight(sweeps["tt"]["min"], sweeps["tt"]["tap"])[0]
        print("\n".join(mismatch_summary([results[("tt", seed)] for seed in SEEDS[:args.samples]], weight_tt)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
