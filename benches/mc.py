#!/usr/bin/env python3
"""Fixed-seed mismatch run of the untrimmed output at tt, 27 C, 3.3 V."""

from __future__ import annotations

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402
from benches import trim as bench  # noqa: E402
from benches.trimbench_measure import MeasureError, spread  # noqa: E402

CONFIG = ROOT / "signoff" / "iref.toml"
SEEDS = range(1, 31)
MAX_JOBS = 2
TEMP_C = 27
VDD = 3.3


def kit_header(pdk_root: Path, seed: int) -> str:
    """The header that signoff writes for sample seed of a tt row, mismatch switched on."""
    return common.kit_header(pdk_root, "tt", "nom", "typical", title=f"* tt temp={TEMP_C} vdd={VDD:g} sample {seed}",
                             seed=seed, temp=TEMP_C, vdd=VDD, missing=SystemExit)


def read_config(config: Path = CONFIG) -> dict:
    with open(config, "rb") as stream:
        return tomllib.load(stream)


def spice_init(config: dict) -> str:
    """The .spiceinit that signoff gives every ngspice run, its [spice] init lines last."""
    lines = common.SPICE_INIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    lines += config.get("spice", {}).get("init", [])
    return "\n".join(lines) + "\n"


def leaf_netlist(config: dict, extracted: Path = ROOT / "build" / "extracted") -> str:
    """The configuration's cells in its [library] order; a drawn cell as its extraction.

    A cell with a layout key in a [[cell]] entry is read from extracted/CELL.spice, which
    `signoff extract signoff/core.toml CELL` writes, as signoff itself would simulate it.
    """
    library = config["library"]
    drawn = {entry["name"] for entry in config.get("cell", []) if entry.get("layout")}
    parts = ["* leaf blocks of the mismatch run"]
    for cell in library["cells"]:
        if cell in drawn:
            path = extracted / f"{cell}.spice"
            if not path.is_file():
                raise SystemExit(f"mc: {path} is missing; run make layout and "
                                 f"signoff extract signoff/core.toml {cell} first")
        else:
            path = ROOT / library["schematic"].format(cell=cell)
        parts.append(f"* {cell}\n" + path.read_text())
    return "\n".join(parts)


def run_seed(folder: Path, pdk_root: Path, netlist: str, seed: int) -> float:
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    header.write_text(kit_header(pdk_root, seed))
    cells.write_text(netlist)

    # same deck text and seeding as the trim bench, so seed N is its sample N
    text = bench.circuit_text(header, cells)
    seeded, settled_ua = bench.settle(folder, text, VDD)
    untrimmed = bench.point("untrimmed", TEMP_C, *bench.UNTRIMMED)
    results = bench.run_analyses(folder, "untrimmed", seeded, [untrimmed], VDD, ())
    value = float(results["untrimmed"]["iout_ua"][0])
    bench.check_seed(settled_ua, value)
    return value


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Untrimmed output over fixed mismatch seeds at tt, 27 C, 3.3 V.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mc", help="folder for decks and logs")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help=f"ngspice runs at a time, at most {MAX_JOBS}")
    args = parser.parse_args(argv)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("mc: PDK_ROOT is not set", file=sys.stderr)
        return 2
    config = read_config()
    netlist = leaf_netlist(config)
    init = args.out / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text(spice_init(config))
    os.environ["SPICE_USERINIT_DIR"] = str(init)

    def one(seed):
        try:
            return seed, run_seed(args.out / f"seed_{seed:02d}", Path(pdk), netlist, seed), None
        except bench.BenchError as error:
            return seed, None, str(error)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(one, SEEDS))

    failed = [(seed, error) for seed, _, error in outcomes if error]
    for seed, error in failed:
        print(f"mc: seed {seed}: {error}", file=sys.stderr)
    values = [value for _, value, error in outcomes if not error]
    try:
        mean, sigma_pct, extreme_pct, index = spread(values)
    except MeasureError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1

    print("seed  iout_ua    offset_pct")
    for seed, value, error in outcomes:
        if not error:
            print(f"{seed:4d}  {value:9.5f}  {100 * (value - mean) / mean:+7.3f}")
    passed = [seed for seed, _, error in outcomes if not error]
    print(f"samples = {len(values)}")
    print(f"mean_ua = {mean:.6g}")
    print(f"sigma_pct = {sigma_pct:.4g}")
    print(f"extreme_pct = {extreme_pct:.4g}")
    print(f"extreme_seed = {passed[index]}")
    if failed:
        print(f"mc: {len(failed)} of {len(SEEDS)} seeds failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
