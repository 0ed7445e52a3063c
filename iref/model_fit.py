"""Parameters of the Verilog-A model from the block runs of one corner."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
TNOM_C = 27.0

# design unit counts, as the netlists draw them
SEGMENTS, TAP = 8, 6
M1_UNITS, M1_W, M1_L = 160, 1.2, 8.0
M2_UNITS, M2_W, M2_L = 5, 10.0, 2.0
SUB_UNITS, SUB_W, SUB_L = 260, 1.2, 4.0
TC_UNITS = (5, 10, 20, 40)
M7_UNITS, DAC_BASE = 15, 58
MAG_UNITS = (1, 2, 4, 8, 16, 32)
VOUT_REF = 1.5

M1_SQUARES = M1_UNITS * M1_W / M1_L
M2_SQUARES = M2_UNITS * M2_W / M2_L
SUB_SQUARES = SUB_UNITS * SUB_W / SUB_L


class FitError(ValueError):
    """Block data that the model's parameters cannot be taken from."""


@dataclass(frozen=True)
class LoopRun:
    """The drawn core alone over temperature at one supply; currents in A, all positive."""

    vdd: float
    temp_c: np.ndarray
    nin: np.ndarray
    ngf: np.ndarray
    ngt: np.ndarray
    m1: np.ndarray
    replica: np.ndarray
    m2: np.ndarray
    fixed: np.ndarray
    m7: np.ndarray
    supply: np.ndarray

    def __post_init__(self):
        count = len(self.temp_c)
        for name in ("nin", "ngf", "ngt", "m1", "replica", "m2", "fixed", "m7", "supply"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (count,):
                raise FitError(f"loop run at {self.vdd:g} V: {name} has {values.size} points, not {count}")
            if not np.all(np.isfinite(values)):
                raise FitError(f"loop run at {self.vdd:g} V: {name} is not finite")
            object.__setattr__(self, name, values)
        temps = np.asarray(self.temp_c, dtype=float)
        if count < 5 or np.any(np.diff(temps) <= 0):
            raise FitError(f"loop run at {self.vdd:g} V: {count} temperatures, at least 5 rising ones needed")
        object.__setattr__(self, "temp_c", temps)
        for name in ("m1", "replica", "m2", "fixed", "m7"):
            if np.any(getattr(self, name) <= 0):
                raise FitError(f"loop run at {self.vdd:g} V: {name} current is not positive, the loop is off")
        if np.any(self.nin - self.ngf <= 0) or np.any(self.nin - self.ngt <= 0):
            raise FitError(f"loop run at {self.vdd:g} V: no drop across the resistor")

    @property
    def drop(self) -> np.ndarray:
        return self.nin - self.ngf

    @property
    def resistor(self) -> np.ndarray:
        # M1 carries the resistor's current and the VB1 replica's
        return self.m1 - self.replica

    @property
    def minuend(self) -> np.ndarray:
        # the minuend leaves ND only through the fixed subtrahend and M7
        return self.fixed + self.m7


def thermal_voltage(temp_c) -> np.ndarray:
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


def polynomial(temp_c, values, degree: int) -> tuple[np.ndarray, float]:
    """Least-squares coefficients in (T - 27 C), lowest first, and the largest residual."""
    dt = np.asarray(temp_c, dtype=float) - TNOM_C
    values = np.asarray(values, dtype=float)
    if len(dt) <= degree:
        raise FitError(f"{len(dt)} points for a degree-{degree} fit")
    basis = np.vstack([dt ** power for power in range(degree + 1)]).T
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients, float(np.max(np.abs(basis @ coefficients - values)))


def fit_resistor(loop: LoopRun) -> dict:
    """r0 (ohm at 27 C), tc1 and tc2 of the whole peaking resistor, from its drop and current."""
    coefficients, residual = polynomial(loop.temp_c, loop.drop / loop.resistor, 2)
    r0 = coefficients[0]
    if not r0 > 0:
        raise FitError(f"resistor fit gives {r0:g} ohm")
    return {"r0": r0, "tc1": coefficients[1] / r0, "tc2": coefficients[2] / r0, "r_residual": residual / r0}


def slope_factor(gate_v, temp_c, current, operating_v) -> np.ndarray:
    """n at each temperature: the subtrahend unit's inverse log slope at its own gate voltage.

    current[i, j] is the unit's current at gate_v[j] and temp_c[i]; operating_v[i] is the
    gate's voltage in the loop at temp_c[i]. The slope is taken from the two grid points
    either side of it.
    """
    gate_v = np.asarray(gate_v, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != (len(temp_c), len(gate_v)):
        raise FitError(f"slope grid is {current.shape}, not {len(temp_c)} x {len(gate_v)}")
    if np.any(np.diff(gate_v) <= 0):
        raise FitError("gate voltages of the slope grid must rise")
    if np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise FitError("slope grid holds a current that is not positive")
    slopes = []
    for row, temp, vg in zip(current, temp_c, operating_v):
        index = int(np.searchsorted(gate_v, vg))
        if index < 1 or index >= len(gate_v):
            raise FitError(f"gate at {vg:.4f} V at {temp:g} C lies outside the slope grid, "
                           f"{gate_v[0]:.4f} to {gate_v[-1]:.4f} V")
        step = math.log(row[index] / row[index - 1])
        if not step > 0:
            raise FitError(f"subtrahend current does not rise with its gate at {temp:g} C")
        slopes.append((gate_v[index] - gate_v[index - 1]) / step / thermal_voltage(temp))
    return np.array(slopes)


def fit_loop(loop: LoopRun, n_values) -> dict:
    """Mirror ratios, dV12 and the subtrahend unit's offset from the loop alone at its supply."""
    dt = loop.temp_c - TNOM_C
    n_coefficients, _ = polynomial(loop.temp_c, n_values, 2)
    n0 = n_coefficients[0]
    n_t1, n_t2 = n_coefficients[1] / n0, n_coefficients[2] / n0
    slope = n0 * (1 + n_t1 * dt + n_t2 * dt * dt)
    ut = thermal_voltage(loop.temp_c)

    mirror = loop.resistor / loop.m2
    replica = loop.replica / loop.m2
    minuend = loop.minuend / loop.m2

    density = (mirror + replica) * M2_SQUARES / M1_SQUARES
    # cubic: the L = 2 um bin's threshold against the L = 8 um bin's is curved over temperature
    dv12, dv12_residual = polynomial(loop.temp_c, (loop.nin - loop.ngt) - slope * ut * np.log(density), 3)

    j1 = loop.m1 / M1_SQUARES
    js = loop.fixed / SUB_SQUARES
    offset, offset_residual = polynomial(loop.temp_c, loop.drop - slope * ut * np.log(j1 / js), 2)

    return {
        "n": n0, "n_t1": n_t1, "n_t2": n_t2,
        "mirror": float(np.mean(mirror)), "replica": float(np.mean(replica)), "minuend": float(np.mean(minuend)),
        "dv12": dv12[0], "dv12_t1": dv12[1], "dv12_t2": dv12[2], "dv12_t3": dv12[3],
        "dv1s": offset[0], "dv1s_t1": offset[1], "dv1s_t2": offset[2],
        "dv12_residual": dv12_residual, "dv1s_residual": offset_residual,
        "mirror_spread": float(np.ptp(mirror) / np.mean(mirror)),
        "minuend_spread": float(np.ptp(minuend) / np.mean(minuend)),
    }


def fit_supply(reference: LoopRun, other: LoopRun, params: dict) -> dict:
    """Per-volt effect of the supply on the mirror ratios and on dV12, from a second loop run."""
    if not np.allclose(reference.temp_c, other.temp_c):
        raise FitError("the two loop runs were taken at other temperatures")
    step = other.vdd - reference.vdd
    if abs(step) < 0.1:
        raise FitError(f"loop runs at {reference.vdd:g} and {other.vdd:g} V are too close for a supply effect")
    dt = reference.temp_c - TNOM_C
    slope = params["n"] * (1 + params["n_t1"] * dt + params["n_t2"] * dt * dt)
    ut = thermal_voltage(reference.temp_c)

    def pair(run):
        mirror = run.resistor / run.m2
        density = (mirror + run.replica / run.m2) * M2_SQUARES / M1_SQUARES
        return mirror, run.minuend / run.m2, (run.nin - run.ngt) - slope * ut * np.log(density)

    mirror_a, minuend_a, dv12_a = pair(reference)
    mirror_b, minuend_b, dv12_b = pair(other)
    return {
        "mirror_v": float(np.mean(mirror_b / mirror_a - 1) / step),
        "minuend_v": float(np.mean(minuend_b / minuend_a - 1) / step),
        "dv12_v": float(np.mean(dv12_b - dv12_a) / step),
    }


def leg_weights(leg_currents, fixed_unit: float) -> dict:
    """Each TC leg in fixed-group units, from its current at the loop's gate and cascode voltages."""
    if len(leg_currents) != len(TC_UNITS):
        raise FitError(f"{len(leg_currents)} TC legs, not {len(TC_UNITS)}")
    if not fixed_unit > 0:
        raise FitError("the fixed group's unit current is not positive")
    weights = {}
    for bit, current in enumerate(leg_currents):
        if not current > 0:
            raise FitError(f"TC{bit} leg carries {current:g} A")
        weights[f"tc_w{bit}"] = current / fixed_unit
    return weights


def dac_weights(base_current: float, bit_currents, m7_current: float) -> dict:
    """M7 and each magnitude bit in DAC units, from the DAC's output at code 0 and at each bit alone.

    m7_current is M7's own current in the loop run at the gate voltage that the DAC was held at,
    so M7's count carries the difference between its drain and the DAC's.
    """
    if len(bit_currents) != len(MAG_UNITS):
        raise FitError(f"{len(bit_currents)} magnitude bits, not {len(MAG_UNITS)}")
    if not base_current > 0:
        raise FitError("the DAC's output at code 0 is not positive")
    if not m7_current > 0:
        raise FitError("M7 carries no current")
    weights = {"m7_units": DAC_BASE * m7_current / base_current}
    for bit, current in enumerate(bit_currents):
        added = current - base_current
        if not added > 0:
            raise FitError(f"MAG{bit} adds {added:g} A")
        weights[f"mag_w{bit}"] = DAC_BASE * added / base_current
    return weights


def fit_output(vout, current, vdd: float) -> dict:
    """Early voltage above the reference and the triode knee below it, from an output sweep."""
    vout = np.asarray(vout, dtype=float)
    current = np.asarray(current, dtype=float)
    if vout.shape != current.shape or len(vout) < 5 or np.any(np.diff(vout) <= 0):
        raise FitError("output sweep must hold at least 5 rising voltages with a current each")
    if not (vout[0] < 0.5 and vout[-1] >= vdd - 1e-6 and vout[0] < VOUT_REF < vout[-1]):
        raise FitError(f"output sweep runs {vout[0]:g} to {vout[-1]:g} V, not from under 0.5 V to {vdd:g} V")
    reference = float(np.interp(VOUT_REF, vout, current))
    if not reference > 0:
        raise FitError("output current at the reference voltage is not positive")
    ratio = current / reference
    top = float(ratio[-1])
    va = (vout[-1] - VOUT_REF) / (top - 1) if top > 1 + 1e-9 else 1e9

    knee = vout <= 1.0
    def error(vsat):
        model = (1 + (vout[knee] - VOUT_REF) / va) * np.tanh(vout[knee] / vsat) / math.tanh(VOUT_REF / vsat)
        return float(np.max(np.abs(model - ratio[knee])))
    low, high = 0.01, 1.0
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if error(first) < error(second):
            high = second
        else:
            low = first
    vsat = 0.5 * (low + high)
    return {"va_out": va, "vsat_out": vsat, "knee_residual": error(vsat)}


def fit_supply_current(reference: LoopRun, other: LoopRun, divider_a: float, divider_b: float) -> dict:
    """Supply current as units of M2's current plus a resistive part, at the sweep's point nearest 27 C."""
    index_a = int(np.argmin(np.abs(reference.temp_c - TNOM_C)))
    index_b = int(np.argmin(np.abs(other.temp_c - TNOM_C)))
    idd_a = reference.supply[index_a] + divider_a
    idd_b = other.supply[index_b] + divider_b
    conductance = (idd_b - idd_a) / (other.vdd - reference.vdd)
    if not conductance > 0:
        raise FitError("supply current does not rise with the supply")
    units = (idd_a - reference.vdd * conductance) / reference.m2[index_a]
    return {"idd_units": max(units, 0.0), "r_bias": 1 / conductance}


MODEL_PARAMETERS = (
    "r0", "tc1", "tc2", "n", "n_t1", "n_t2", "dv12", "dv12_t1", "dv12_t2", "dv12_t3", "dv12_v",
    "mirror", "replica", "minuend", "mirror_v", "minuend_v", "vdd_ref",
    "dv1s", "dv1s_t1", "dv1s_t2", "tc_w0", "tc_w1", "tc_w2", "tc_w3",
    "m7_units", "mag_w0", "mag_w1", "mag_w2", "mag_w3", "mag_w4", "mag_w5",
    "va_out", "vsat_out", "idd_units", "r_bias",
)


def model_card(name: str, params: dict) -> str:
    """A .model line for ngspice with every fitted parameter."""
    missing = [key for key in MODEL_PARAMETERS if key not in params]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    values = []
    for key in MODEL_PARAMETERS:
        value = float(params[key])
        if not math.isfinite(value):
            raise FitError(f"{key} is not finite")
        values.append(f"+ {key}={value:.10g}")
    return f".model {name} iref_macro\n" + "\n".join(values) + "\n"


def worst_error(model_ua, transistor_ua) -> tuple[float, int]:
    """Largest |model - transistors| in % of the transistors' own output, and its index."""
    model = np.asarray(model_ua, dtype=float)
    transistors = np.asarray(transistor_ua, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise FitError(f"{model.size} model points against {transistors.size} transistor points")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise FitError("a point is not finite")
    if np.any(transistors <= 0):
        raise FitError("a transistor output is not positive")
    errors = 100.0 * np.abs(model - transistors) / transistors
    index = int(np.argmax(errors))
    return float(errors[index]), index
