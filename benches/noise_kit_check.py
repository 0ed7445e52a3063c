"""Noise checks of the kit outside CI, on the header and deck of one smallsignal run.

    signoff sim signoff/iref.toml smallsignal --corner tt --out build/smallsignal
    python3 benches/noise_kit_check.py build/smallsignal/spec/smallsignal/tt
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import smallsignal, stability  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
RESISTOR = "w=0.35 l=45"
SUMMARY_SWEEP = "dec 1 10 1meg"
RESISTOR_SWEEP = "dec 1 1k 100k"


class KitCheckError(stability.StabilityError):
    pass


def temperature_c(header):
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)", header)
    if len(found) != 1:
        raise KitCheckError(f"the header sets the temperature {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise KitCheckError(f"the header's temperature {found[0]} is not a number") from None


def thermal_ratio(density, resistance, temp_c):
    """Noise power of a resistor's short-circuit current over 4kT/R."""
    if not (resistance > 0 and temp_c > -KELVIN):
        raise KitCheckError(f"no thermal noise is defined for {resistance:g} ohm at {temp_c:g} C")
    return np.asarray(density, dtype=float) ** 2 * resistance / (4 * BOLTZMANN * (temp_c + KELVIN))


def leaves(names):
    """The per-device noise entries that no other entry refines (a device's own terms, not its sum)."""
    entries = [name for name in names if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"]
    lowered = [name.lower() for name in entries]
    return [name for name, low in zip(entries, lowered)
            if not any(other.startswith(low + ".") or other.startswith(low + "_") for other in lowered)]


def unaccounted_share(total, entries):
    """Share of the total output noise power left over after every finite entry, point by point.

    ngspice reports each entry as the root of its power, so a negative power comes out as nan.
    What the finite entries leave of the total is that negative power.
    """
    total = np.asarray(total, dtype=float)
    entries = np.asarray(entries, dtype=float)
    if entries.ndim != 2 or entries.shape[0] != total.size or total.size == 0:
        raise KitCheckError(f"{entries.shape} entries do not match {total.size} total points")
    if not np.isfinite(total).all() or np.any(total <= 0):
        raise KitCheckError("the total output noise is not finite and positive")
    finite = np.where(np.isfinite(entries), entries, 0.0)
    return (total ** 2 - np.sum(finite ** 2, axis=1)) / total ** 2


def resistor_deck(header):
    return f"""* noise_kit_check: a lone res_high_po against 4kT/R
.include "{header}"
xr a 0 0 sky130_fd_pr__res_high_po {RESISTOR}
va a 0 dc 1 ac 1
hsense ns 0 va 1
.control
set num_threads=1
option sparse
set filetype=ascii
op
write resistor_op.raw i(va)
noise v(ns) va {RESISTOR_SWEEP}
setplot previous
write resistor_noise.raw onoise_spectrum
.endc
.end
"""


def summary_deck(deck):
    """The smallsignal deck with its analyses replaced by a noise run that keeps every device's entry."""
    start, end = deck.find(".control"), deck.find(".endc")
    if start < 0 or end < start:
        raise KitCheckError("the smallsignal deck has no .control section")
    control = f""".control
set num_threads=1
option sparse
set filetype=ascii
noise v({smallsignal.NOISE_NODE}) {smallsignal.SUPPLY_SOURCE} {SUMMARY_SWEEP} 1
setplot previous
write summary.raw
"""
    return deck[:start] + control + deck[end:]


def check(folder):
    work = folder / "kit_check"
    work.mkdir(exist_ok=True)
    header = folder / "header.spice"
    try:
        header_text, deck = header.read_text(), (folder / "smallsignal.sp").read_text()
    except OSError as error:
        raise KitCheckError(f"can't read {error.filename}: {error.strerror}") from None
    temp_c = temperature_c(header_text)
    lines = [f"temperature_c = {temp_c:g}"]

    stability.ngspice(work, "resistor", resistor_deck(header.resolve()))
    smallsignal.check_solver(work, "resistor")
    names, values = stability.read_raw(work / "resistor_op.raw")
    resistance = 1 / abs(stability.column(names, values, "i(va)")[0].real)
    frequency, (density,) = smallsignal.read_sweep(work, "resistor_noise.raw", ["onoise_spectrum"])
    ratio = thermal_ratio(density.real, resistance, temp_c)
    lines += [f"resistor_kohm = {resistance / 1e3:.6g}",
              f"resistor_noise_over_4kt_r = {ratio.min():.7g} to {ratio.max():.7g}"]

    stability.ngspice(work, "summary", summary_deck(deck))
    smallsignal.check_solver(work, "summary")
    names, values = stability.read_raw(work / "summary.raw", finite=False)
    frequency = stability.column(names, values, "frequency").real
    total = stability.column(names, values, "onoise_spectrum").real
    found = leaves(names)
    entries = np.column_stack([stability.column(names, values, name).real for name in found])
    flagged = [name for name, entry in zip(found, entries.T) if not np.all(np.isfinite(entry) & (entry >= 0))]
    share = unaccounted_share(total, entries)
    lines.append(f"entries = {len(found)}")
    lines += [f"not_finite = {name}" for name in flagged]
    lines += [f"unaccounted_power_share_{hz:g}hz = {value:.3e}" for hz, value in zip(frequency, share)]
    # the output density with the flagged entries left out, and with their sign turned
    for label, factor in (("without", 1), ("turned", 2)):
        change = np.abs(np.sqrt(np.abs(1 - factor * share)) - 1)
        lines.append(f"density_change_pct_{label} = {100 * change.max():.3e}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 benches/noise_kit_check.py SMALLSIGNAL_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        lines = check(Path(argv[1]))
    except stability.StabilityError as error:
        print(f"noise_kit_check: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
