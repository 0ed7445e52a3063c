"""Supply rejection, output impedance and output noise of the untrimmed macro at its settled operating point."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import stability  # noqa: E402

SUPPLY_SOURCE = "vsupply"
OUTPUT_SOURCE = "vout"
SUPPLY_NODE = "v(vdd)"
NOISE_NODE = "nsense"

SWEEP = "dec 20 10 10meg"
NOISE_SWEEP = "dec 20 0.1 10meg"
DECADES_HZ = {"10hz": 10.0, "1khz": 1e3, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
WORST_UP_TO_HZ = 1e6
NOISE_POINTS_HZ = {"10hz": 10.0, "1khz": 1e3, "100khz": 1e5}
NOISE_BANDS_HZ = {"0p1hz_10hz": (0.1, 10.0), "10hz_100khz": (10.0, 1e5)}

# Each sine starts from the operating point. At tt its start has died out after a period at
# 10 kHz and after four at 1 MHz (later windows agree to 0.001 dB), so the fit skips that much and
# compares the two halves of what is left to show it.
SINE_AMPLITUDE_V = 0.03
SINES = (("10khz", 1e4, 3, 1), ("1mhz", 1e6, 10, 4))
STEPS_PER_PERIOD = 100
RESAMPLE_PER_PERIOD = 200
SINE_RELTOL = 1e-4
START_CURRENT_SHIFT_MAX = 1e-3
HALVES_MAX_DB = 0.1
# At the five corners the transient and the AC agree within 0.03 dB at both frequencies, and the
# sine's harmonics are orthogonal to the fit. Between corners the rejection at 10 kHz moves by up
# to 6 dB, so an AC taken at another operating point would show. 1.5 dB (19 % in amplitude) sits
# between the two.
TRAN_AC_MAX_DB = 1.5

CURVES = "smallsignal.csv"
CURVE_NAMES = ("psrr_db", "zout_mohm", "noise_pa_rthz")


class SmallSignalError(stability.StabilityError):
    pass


# Sweeps


def check_sweep(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or values.shape != frequency.shape or len(frequency) < 2:
        raise SmallSignalError(f"{frequency.size} frequencies against {values.size} values, at least 2 of each needed")
    if not np.isfinite(frequency).all() or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SmallSignalError("the frequencies are not positive and rising")
    if not np.isfinite(values).all():
        raise SmallSignalError("a value of the sweep is not finite")
    return frequency, values


def at_frequency(frequency, values, target, logarithmic=False):
    """values at target, interpolated on log frequency; with logarithmic, on the log of the values too."""
    frequency, values = check_sweep(frequency, values)
    values = np.asarray(values, dtype=float)
    # ngspice steps a decade sweep by multiplication, so its decades miss by a few ulps
    span = (frequency[0] * (1 - 1e-9), frequency[-1] * (1 + 1e-9))
    if not span[0] <= target <= span[1]:
        raise SmallSignalError(f"{target:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    target = min(max(target, frequency[0]), frequency[-1])
    if logarithmic:
        if np.any(values <= 0):
            raise SmallSignalError("a value to be interpolated on a log scale is not positive")
        return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(values))))
    return float(np.interp(np.log(target), np.log(frequency), values))


# Supply rejection and output impedance


def rejection_db(supply_ac, output_ac, supply_dc, output_dc):
    """Relative supply rejection, -20 log10 of the output's fraction over the supply's, attenuation positive."""
    supply_ac, output_ac = np.asarray(supply_ac, dtype=complex), np.asarray(output_ac, dtype=complex)
    if supply_ac.shape != output_ac.shape:
        raise SmallSignalError(f"{supply_ac.size} supply points against {output_ac.size} output points")
    if not (supply_dc > 0 and output_dc > 0 and math.isfinite(supply_dc) and math.isfinite(output_dc)):
        raise SmallSignalError(f"the supply ({supply_dc:g} V) and the output ({output_dc:g} A) must be positive")
    if not (np.isfinite(supply_ac).all() and np.isfinite(output_ac).all()):
        raise SmallSignalError("the AC supply or output is not finite")
    if np.any(supply_ac == 0) or np.any(output_ac == 0):
        raise SmallSignalError("the AC supply or output is zero somewhere in the sweep")
    fraction = (np.abs(output_ac) / output_dc) / (np.abs(supply_ac) / supply_dc)
    return -20 * np.log10(fraction)


def worst_rejection(frequency, rejection, up_to=WORST_UP_TO_HZ):
    """(smallest rejection in dB, its frequency) from the lowest frequency of the sweep to up_to."""
    frequency, rejection = check_sweep(frequency, rejection)
    end = at_frequency(frequency, rejection, up_to)
    inside = frequency <= up_to * (1 + 1e-9)
    candidates = list(zip(rejection[inside], frequency[inside])) + [(end, up_to)]
    value, where = min(candidates)
    return float(value), float(where)


def impedance_ohm(current_ac, drive_v=1.0):
    current_ac = np.asarray(current_ac, dtype=complex)
    if not np.isfinite(current_ac).all() or np.any(current_ac == 0):
        raise SmallSignalError("the output's AC current is zero or not finite somewhere in the sweep")
    return drive_v / np.abs(current_ac)


# Noise


def integrate_noise(frequency, density, low, high):
    """rms over low to high of a density sampled on a rising grid, each interval taken as a power law.

    Constant and 1/f shapes come out exactly. The band must lie inside the sweep.
    """
    frequency, density = check_sweep(frequency, density)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise SmallSignalError("a noise density is zero or negative")
    if not 0 < low < high:
        raise SmallSignalError(f"the band {low:g} to {high:g} Hz is empty")
    edges = [at_frequency(frequency, density, edge, logarithmic=True) for edge in (low, high)]
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([edges[0]], density[inside], [edges[1]])) ** 2

    span = np.log(grid[1:] / grid[:-1])
    slope = np.log(power[1:] / power[:-1]) / span
    exponent = (slope + 1) * span
    # (exp(x) - 1) / x, which is 1 where the power falls as 1/f
    growth = np.where(np.abs(exponent) < 1e-12, 1.0, np.expm1(exponent) / np.where(exponent == 0, 1, exponent))
    return float(math.sqrt(np.sum(power[:-1] * grid[:-1] * span * growth)))


# Sine fit


def fit_sine(time, values, frequency, start, stop):
    """(amplitude, phase in radians) of the fundamental, values ~ amplitude cos(2 pi f t + phase).

    The window must hold a whole number of periods inside the record. The record is resampled
    evenly and fitted by least squares together with an offset and a straight drift.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or len(time) < 4:
        raise SmallSignalError(f"{time.size} times against {values.size} values, at least 4 of each needed")
    if not (np.isfinite(time).all() and np.isfinite(values).all()) or np.any(np.diff(time) <= 0):
        raise SmallSignalError("the record's time does not rise, or a value is not finite")
    if not (frequency > 0 and time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise SmallSignalError(f"window {start:g} to {stop:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise SmallSignalError(f"the window holds {periods:.4g} periods, not a whole number")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 8 * round(periods):
        raise SmallSignalError(f"the window holds only {inside} points for {round(periods)} periods")

    count = RESAMPLE_PER_PERIOD * round(periods)
    grid = start + (stop - start) * np.arange(count) / count
    level = np.interp(grid, time, values)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.ones(count), grid - grid.mean(), np.cos(angle), np.sin(angle)))
    (_, _, in_phase, quadrature), *_ = np.linalg.lstsq(basis, level, rcond=None)
    return float(math.hypot(in_phase, quadrature)), float(math.atan2(-quadrature, in_phase))


def sine_rejection(time, supply, output, frequency, start, stop, supply_dc, output_dc):
    """(rejection in dB over the window, difference in dB between the window's two halves)."""
    periods = round((stop - start) * frequency)
    if periods < 2 or periods % 2:
        raise SmallSignalError(f"the window holds {periods} periods, not an even number of at least 2")

    def rejection(first, last):
        supply_amplitude, _ = fit_sine(time, supply, frequency, first, last)
        output_amplitude, _ = fit_sine(time, output, frequency, first, last)
        if supply_amplitude == 0 or output_amplitude == 0:
            raise SmallSignalError(f"no fundamental at {frequency:g} Hz in the supply or the output")
        return float(rejection_db([supply_amplitude], [output_amplitude], supply_dc, output_dc)[0])

    middle = start + periods / 2 / frequency
    return rejection(start, stop), abs(rejection(start, middle) - rejection(middle, stop))


# Decks


def sine_lines(label, frequency, periods):
    """The supply's sine and the transient for one check, as control lines."""
    step = 1 / frequency / STEPS_PER_PERIOD
    return [f"alter @{SUPPLY_SOURCE}[sin] = [ $supply_dc {SINE_AMPLITUDE_V:g} {frequency:g} 0 ]",
            f"tran {step:g} {periods / frequency:g} 0 {step:g}",
            f"write sine_{label}.raw {SUPPLY_NODE} {stability.OUTPUT_CURRENT}"]


def small_signal_deck(header, cells, voltages):
    nodeset = "\n".join(f".nodeset v({node})={volts:.9g}" for node, volts in sorted(voltages.items()))
    supply = f"{SUPPLY_SOURCE} vsup 0 dc {{vdd}} ac 1 sin({{vdd}} 0 1k 0)"
    sines = [line for label, frequency, periods, _ in SINES for line in sine_lines(label, frequency, periods)]
    control = "\n".join(sines)
    return f"""* smallsignal: rejection, impedance and noise at the settled operating point
{stability.includes(header, cells)}
{stability.bench_top(supply)}
* one ohm from the output current, for the noise analysis
hsense {NOISE_NODE} 0 {OUTPUT_SOURCE} 1
{nodeset}
.control
set num_threads=1
option sparse
set filetype=ascii
op
write op.raw
ac {SWEEP}
write psrr.raw {SUPPLY_NODE} {stability.OUTPUT_CURRENT}
noise v({NOISE_NODE}) {SUPPLY_SOURCE} {NOISE_SWEEP}
setplot previous
write noise.raw onoise_spectrum
alter {SUPPLY_SOURCE} acmag = 0
alter {OUTPUT_SOURCE} acmag = 1
ac {SWEEP}
write zout.raw {stability.OUTPUT_CURRENT}
alter {OUTPUT_SOURCE} acmag = 0
* a variable, unlike a vector, outlives the plot it was made in
let level = @{SUPPLY_SOURCE}[dc]
set supply_dc = "$&level"
option reltol={SINE_RELTOL:g}
{control}
.endc
.end
"""


# Runs


def read_sweep(folder, name, vectors):
    names, values = stability.read_raw(folder / name)
    frequency = stability.column(names, values, "frequency").real
    return frequency, [stability.column(names, values, vector) for vector in vectors]


def check_solver(folder, name):
    log = (folder / f"{name}.log").read_text()
    if "Using KLU" in log:
        raise SmallSignalError(f"ngspice used KLU in {name}.log, which breaks its noise analysis")


def settle(folder, header, cells):
    stability.ngspice(folder, "settle", stability.settle_deck(header, cells, "smallsignal"))
    names, values = stability.read_raw(folder / "settle.raw")
    time = stability.column(names, values, "time").real
    settled = stability.node_voltages(names, values[-1])
    stability.check_conducting("the settled transient", settled)
    drift = stability.settle_drift(time, stability.column(names, values, stability.OUTPUT_CURRENT).real)
    if drift > stability.SETTLE_DRIFT_MAX:
        raise SmallSignalError(f"the output still moves by {drift * 100:.3f}% at the end of the power-up")
    return settled, drift


def sine_checks(folder, supply_dc, output_dc, frequency, rejection):
    results = {}
    for label, sine_hz, periods, skipped in SINES:
        names, values = stability.read_raw(folder / f"sine_{label}.raw")
        time = stability.column(names, values, "time").real
        output = -stability.column(names, values, stability.OUTPUT_CURRENT).real
        if abs(output[0] / output_dc - 1) > START_CURRENT_SHIFT_MAX:
            raise SmallSignalError(f"the {label} transient starts at {output[0] * 1e6:.4g} uA, not at the operating "
                                   f"point's {output_dc * 1e6:.4g} uA")
        supply = stability.column(names, values, SUPPLY_NODE).real
        tran_db, halves_db = sine_rejection(time, supply, output, sine_hz, skipped / sine_hz, periods / sine_hz,
                                            supply_dc, output_dc)
        if halves_db > HALVES_MAX_DB:
            raise SmallSignalError(f"the {label} sine's two halves differ by {halves_db:.3f} dB: its start has not died out")
        ac_db = at_frequency(frequency, rejection, sine_hz)
        if abs(tran_db - ac_db) > TRAN_AC_MAX_DB:
            raise SmallSignalError(f"at {label} the transient gives {tran_db:.2f} dB of rejection and the AC "
                                   f"{ac_db:.2f} dB, more than {TRAN_AC_MAX_DB} dB apart")
        results[label] = (tran_db, ac_db)
    return results


def write_curves(path, curves):
    lines = ["curve,frequency_hz,value"]
    for name, (frequency, values) in curves.items():
        lines += [f"{name},{hz:.9g},{value:.9g}" for hz, value in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")


def read_curves(path):
    """{curve: (frequencies, values)} from a curves file; every curve must be there."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise SmallSignalError(f"can't read {path}: {error.strerror}") from None
    if lines[0].strip() != "curve,frequency_hz,value":
        raise SmallSignalError(f"{path}: unexpected header {lines[0].strip() or 'none'}")
    points = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.strip().split(",")
        if len(fields) != 3:
            raise SmallSignalError(f"{path}, line {number}: {len(fields)} fields, not 3")
        try:
            points.setdefault(fields[0], []).append((float(fields[1]), float(fields[2])))
        except ValueError:
            raise SmallSignalError(f"{path}, line {number}: a field is not a number") from None
    missing = [name for name in CURVE_NAMES if name not in points]
    if missing:
        raise SmallSignalError(f"{path}: no {', '.join(missing)}")
    return {name: tuple(np.array(column) for column in zip(*sorted(points[name]))) for name in CURVE_NAMES}


def measure(folder, header, netlist):
    settled, drift = settle(folder, header, netlist)

    stability.ngspice(folder, "smallsignal", small_signal_deck(header, netlist, settled))
    check_solver(folder, "smallsignal")
    names, values = stability.read_raw(folder / "op.raw")
    solved = stability.node_voltages(names, values[0])
    shift = stability.check_operating_point(settled, solved)
    output_dc = -stability.column(names, values, stability.OUTPUT_CURRENT)[0].real
    supply_dc = stability.column(names, values, SUPPLY_NODE)[0].real

    frequency, (supply_ac, output_ac) = read_sweep(folder, "psrr.raw", [SUPPLY_NODE, stability.OUTPUT_CURRENT])
    rejection = rejection_db(supply_ac, output_ac, supply_dc, output_dc)
    worst, worst_hz = worst_rejection(frequency, rejection)

    impedance_frequency, (output_current,) = read_sweep(folder, "zout.raw", [stability.OUTPUT_CURRENT])
    impedance = impedance_ohm(output_current) / 1e6

    noise_frequency, (density,) = read_sweep(folder, "noise.raw", ["onoise_spectrum"])
    density = density.real * 1e12

    lines = [f"iout_ua = {output_dc * 1e6:.6g}", f"op_shift_mv = {shift * 1e3:.4g}",
             f"settle_drift_pct = {drift * 100:.4g}",
             f"psrr_db = {worst:.4g}", f"psrr_worst_hz = {worst_hz:.4g}"]
    lines += [f"psrr_db_{label} = {at_frequency(frequency, rejection, hz):.4g}" for label, hz in DECADES_HZ.items()]
    lines += [f"zout_mohm_{label} = {at_frequency(impedance_frequency, impedance, hz, logarithmic=True):.4g}"
              for label, hz in DECADES_HZ.items()]
    lines += [f"noise_pa_rthz_{label} = {at_frequency(noise_frequency, density, hz, logarithmic=True):.4g}"
              for label, hz in NOISE_POINTS_HZ.items()]
    lines += [f"noise_pa_rms_{label} = {integrate_noise(noise_frequency, density, low, high):.4g}"
              for label, (low, high) in NOISE_BANDS_HZ.items()]
    for label, (tran_db, ac_db) in sine_checks(folder, supply_dc, output_dc, frequency, rejection).items():
        lines += [f"psrr_tran_db_{label} = {tran_db:.4g}", f"psrr_ac_db_{label} = {ac_db:.4g}"]

    write_curves(folder / CURVES, {"psrr_db": (frequency, rejection), "zout_mohm": (impedance_frequency, impedance),
                                   "noise_pa_rthz": (noise_frequency, density)})
    return lines


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"smallsignal: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]):
            if not Path(path).is_file():
                raise SmallSignalError(f"can't read {path}")
        lines = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except stability.StabilityError as error:
        print(f"smallsignal: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
