"""Pieces shared by the benches: the ngspice log check, a window mean, and the kit header and
.spiceinit that the scripts running ngspice themselves write as signoff does."""

from __future__ import annotations

import re
from pathlib import Path

import numpy as np

# A line of an ngspice log that voids the run it belongs to. "transient op"
# marks an operating point that ngspice found only by its pseudo-transient
# fallback, after gmin and source stepping failed.
NGSPICE_FAILURE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix|simulation\(s\) aborted|"
    r"cannot recover|no such vector|undefined parameter|unable to open|transient op",
    re.IGNORECASE)


TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


def fallback_only(text: str) -> bool:
    """Whether a log's only failing lines are those of ngspice's transient operating point."""
    failing = [line for line in text.split("\n") if NGSPICE_FAILURE.search(line)]
    return bool(failing) and all(TRANSIENT_OP.search(line) for line in failing)


def log_failure(text: str) -> str | None:
    """The first line of an ngspice log that reports an error or an aborted analysis, or None."""
    for line in text.split("\n"):
        if NGSPICE_FAILURE.search(line):
            return line.strip()
    return None


def window_mean(time, values, start: float, stop: float, error=ValueError) -> float:
    """Time-weighted (trapezoidal) mean of a sampled signal over start to stop.

    The window must lie inside the run and the time must rise, or error is raised.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or len(time) < 2:
        raise error(f"{time.size} times against {values.size} values, at least 2 of each needed")
    if np.any(np.diff(time) <= 0):
        raise error("time does not rise from sample to sample")
    if not time[0] <= start < stop <= time[-1]:
        raise error(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def kit_files(process: str, res: str, cap: str) -> list[str]:
    """Model files of one corner under the kit's libs.tech/combined, in the order signoff writes them.

    res and cap are "nom" or "typical", "low" or "high".
    """
    res = "nom" if res in ("nom", "typical") else res
    cap = "nom" if cap in ("nom", "typical") else cap
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    return [f"continuous/parameters_fet_{process}.spice",
            f"continuous/parameters_res_{res}.spice",
            f"continuous/parameters_cap_{cap}.spice",
            "continuous/models_global.spice",
            "continuous/models_fet.spice",
            "continuous/models_bjt.spice",
            "continuous/models_diodes.spice",
            "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice",
            f"corners/{process}.spice",
            f"corners/{process}/specialized_cells.spice",
            f"rescap/{rescap}.spice",
            f"rescap/{rescap}__lin.spice"]


def kit_header(pdk_root, process: str, res: str, cap: str, *, title: str, seed: int | None,
               temp: float, vdd: float, missing=FileNotFoundError) -> str:
    """The header signoff writes for one corner, mismatch switched on for a seed.

    Every model file must be in the kit, or missing is raised naming it.
    """
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    lines = [title,
             f".param MC_MM_SWITCH={1 if seed else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for name in kit_files(process, res, cap):
        path = combined / name
        if not path.is_file():
            raise missing(f"the kit has no {path}")
        lines.append(f".include {path}")
    lines += [f".option seed={seed or 1}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


# The .spiceinit lines signoff gives every ngspice run. ngbehavior=hsa changes how the kit's
# mismatch expressions are drawn, so without it seed N would not be signoff's sample N.
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa"]


def defines(netlist, name):
    """Number of definitions of subcircuit name in a netlist's text."""
    return len(re.findall(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s", netlist))
