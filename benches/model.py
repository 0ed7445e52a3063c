#!/usr/bin/env python3
"""Model bench: the blocks alone, the Verilog-A model's fit, then the model against the macro."""

from __future__ import annotations

import shutil
from concurrent.futures import ThreadPoolExecutor
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402
from benches import trim as trimbench  # noqa: E402
from benches.trimbench_measure import (  # noqa: E402
    NIN_MIN_V,
    MeasureError,
    read_wrdata,
    same_point,
)
from iref import model_fit  # noqa: E402
from iref.model_fit import FitError  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "iref_macro.va"
SWEEP_C = (-40, 125, 5)
CODES = tuple((tc, mag) for tc in (0, 8, 15) for mag in (0, 32, 63))
OTHER_SUPPLY = {True: 5.5, False: 3.0}
GATE_STEP_V = 0.002
GATE_MARGIN_V = 0.03
OUTPUT_STEP_V = 0.05
OPENVAF_TIMEOUT_S = 120
# The macro's sweeps start from a power-up at -40 C with their own codes and step up by 5 C. At
# ss_lowres and 3.0 V, sweeps seeded at 27 C with other codes ran out of Newton iterations
# between -39 and -40 C, even in 1 C steps and at 500 iterations a point, and ngspice's
# fallbacks (gmin and source stepping, then a transient operating point) landed on a state with
# the loop off.
DC_OPTIONS = trimbench.DC_OPTIONS
MACRO_OPTIONS = trimbench.DC_OPTIONS + " itl2=500"
# With the tap fault the operating point at ss_lowres, 3.0 V, -40 C and MAG 0 did not converge
# even from its own power-up, and ngspice fell back on its transient operating point. Only such a
# run is repeated with a shunt of 1e12 ohm on every node (1 pA a volt, under 1e-6 of any branch),
# which converges there. Used on every run, the shunt let the sweep at ff_highres jump at 125 C to
# a state with NIN at 4.6 V and the output at 318 uA, so every sweep must also stay continuous.
FALLBACK_OPTIONS = MACRO_OPTIONS + " rshunt=1e12"
MACRO_STEP_MAX = 0.05
MACRO_JOBS = 2
MACRO_STEP_C = SWEEP_C[2]
SCALE = "temp-sweep"


class BenchError(RuntimeError):
    """A run, a fit or a comparison that failed."""


# The core's devices, found by their nets


def subcircuits(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    blocks, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            blocks[current] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            blocks[current][1].append([field.lower() for field in fields if "=" not in field])
    return blocks


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str

    @property
    def vector(self) -> str:
        return f"@m.{self.path}.m{self.model}[id]"

    def touches(self, net: str) -> bool:
        return net in (self.drain, self.source)

    def other(self, net: str) -> str:
        return self.source if self.drain == net else self.drain


def flatten(blocks, name: str, path: str, nets: dict[str, str]) -> list[Device]:
    """Kit devices under subcircuit name, their nets as seen from the top (ports) or by full path."""
    ports, instances = blocks[name]
    devices = []
    for fields in instances:
        instance, connections, target = fields[0], fields[1:-1], fields[-1]

        def net(local):
            return nets.get(local, f"{path}.{local}")

        if target in blocks:
            inner_ports = blocks[target][0]
            if len(inner_ports) != len(connections):
                raise BenchError(f"{instance} connects {len(connections)} nets to {target}'s {len(inner_ports)} ports")
            devices += flatten(blocks, target, f"{path}.{instance}",
                               {port: net(local) for port, local in zip(inner_ports, connections)})
        elif "fet" in target and len(connections) == 4:
            drain, gate, source, _ = (net(local) for local in connections)
            devices.append(Device(f"{path}.{instance}", target, drain, gate, source))
    return devices


@dataclass(frozen=True)
class CoreProbes:
    m1: tuple[str, ...]
    replica: tuple[str, ...]
    m2: tuple[str, ...]
    fixed: tuple[str, ...]
    m7: tuple[str, ...]

    @property
    def vectors(self) -> tuple[str, ...]:
        return self.m1 + self.replica + self.m2 + self.fixed + self.m7


def core_probes(netlist_text: str, path: str = "xcore") -> CoreProbes:
    """Drain-current vectors of the loop's and the subtraction's devices in a core at path.

    Top-level nets are the core's ports. M1 holds NGF with its gate on NIN, the VB1 replica is
    the diode standing on NGF (not the NIN clamp, whose gate is NIN), M2 has its gate on NGT, and the two NCAS cascodes on ND lead to
    the fixed subtrahend and to M7 (whose bottom units have their gates on ND, its diode).
    """
    blocks = subcircuits(netlist_text)
    if "iref_core" not in blocks:
        raise BenchError("the netlist defines no iref_core")
    ports = blocks["iref_core"][0]
    devices = [device for device in flatten(blocks, "iref_core", path, {port: port for port in ports})
               if "nfet" in device.model]
    nin = f"{path}.nin"
    m7_nets = {net for device in devices if device.gate == "nd" for net in (device.drain, device.source)}
    groups = {
        "m1": [d for d in devices if d.gate == nin and d.touches("ngf") and d.other("ngf") == "vss"],
        "replica": [d for d in devices if d.touches("ngf") and d.gate == d.other("ngf") and d.gate != nin],
        "m2": [d for d in devices if d.gate == "ngt"],
        "fixed": [d for d in devices if d.gate == "ncas" and d.touches("nd") and d.other("nd") not in m7_nets],
        "m7": [d for d in devices if d.gate == "ncas" and d.touches("nd") and d.other("nd") in m7_nets],
    }
    expected = {"m1": model_fit.M1_UNITS, "m2": model_fit.M2_UNITS}
    for key, found in groups.items():
        if not found or (key in expected and len(found) != expected[key]):
            raise BenchError(f"the core has {len(found)} {key} devices; the loop and subtraction cannot be probed")
    return CoreProbes(**{key: tuple(device.vector for device in found) for key, found in groups.items()})


# Running the tools


def run(folder: Path, name: str, deck: str) -> None:
    try:
        trimbench.run_ngspice(folder, name, deck)
    except trimbench.BenchError as error:
        raise BenchError(str(error)) from None


def compile_model(folder: Path) -> Path:
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on the path, so the model cannot be compiled")
    target = folder / "iref_macro.osdi"
    log = folder / "openvaf.log"
    try:
        with open(log, "w") as stream:
            process = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], cwd=folder,
                                     stdout=stream, stderr=subprocess.STDOUT, timeout=OPENVAF_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"openvaf took longer than {OPENVAF_TIMEOUT_S} s, see {log}") from None
    if process.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf could not compile {MODEL_SOURCE.name}, see {log}")
    return target


def read(folder: Path, name: str, columns) -> dict:
    try:
        return read_wrdata(folder / f"{name}.txt", columns)
    except MeasureError as error:
        raise BenchError(str(error)) from None


# Deck text


def includes(header: Path, netlist: Path) -> str:
    core = "" if common.defines(netlist.read_text(), "iref_core") else f".include {ROOT}/spice/iref_core.spice\n"
    return f".include {header}\n.include {netlist}\n{core}"


def control(lines: list[str], saved: list[str], options: str = DC_OPTIONS) -> str:
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", options,
                      "save " + " ".join(saved)] + lines + [".endc", ".end"]) + "\n"


def temperature_sweep() -> str:
    return f"dc temp {SWEEP_C[0]} {SWEEP_C[1]} {SWEEP_C[2]}"


LOOP_VOLTAGES = ("v(xcore.nin)", "v(ngf)", "v(ngt)", "v(nd)", "v(ngd)", "v(ncas)", "v(pg)", "v(pc)")
SUPPLY_CURRENT = "i(vsupply)"


def loop_circuit(header: Path, netlist: Path, vdd: float) -> str:
    return (f"* model bench, loop alone: the core with nothing on its outputs\n{includes(header, netlist)}"
            f"vsupply vsup 0 dc {vdd:g}\nrsupply vsup vdd 10\n"
            "xcore vdd 0 pg pc ngf ngt nd ngd ncas 0 vdd iref_core\n")


def loop_start(folder: Path, header: Path, netlist: Path, vdd: float, name: str) -> str:
    """Power the core alone up from zero at the sweep's cold end; the name of the nodeset file it leaves.

    A plain operating point of the core alone needed ngspice's transient fallback once the
    power-down switches were in, and that fallback can land the loop in its zero-current state.
    """
    lines = [f"option temp={SWEEP_C[0]}",
             f"tran {trimbench.SETTLE_STEP} {trimbench.SETTLE_STOP_S * 1e6:g}u 0 {trimbench.SETTLE_STEP} uic",
             f"wrdata {name}.txt v(xcore.nin)", f"wrnodev {name}_state.txt"]
    run(folder, name, loop_circuit(header, netlist, vdd) + control(lines, ["v(xcore.nin)"], options=""))
    data = read(folder, name, ("time", "v(xcore.nin)"))
    if data["v(xcore.nin)"][-1] < NIN_MIN_V:
        raise BenchError(f"{name}: the core alone did not start at {SWEEP_C[0]} C and {vdd:g} V "
                         f"(NIN {data['v(xcore.nin)'][-1]:.4g} V)")
    state = folder / f"{name}_state.txt"
    if not state.is_file():
        raise BenchError(f"{name}: the power-up wrote no state")
    try:
        (folder / f"{name}_nodeset.spice").write_text(trimbench.nodeset_text(state.read_text(), macro=False))
    except trimbench.BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return f"{name}_nodeset.spice"


def loop_deck(header: Path, netlist: Path, vdd: float, probes: CoreProbes, seed: str, name: str,
              room: bool) -> str:
    """The core alone swept over temperature from its power-up's state, and at 27 C if room."""
    saved = list(LOOP_VOLTAGES) + [SUPPLY_CURRENT] + list(probes.vectors)
    lines = [temperature_sweep(), f"wrdata {name}.txt " + " ".join(saved)]
    if room:
        lines += [f"dc temp {model_fit.TNOM_C:g} {model_fit.TNOM_C:g} 1", "wrdata loop_room.txt " + " ".join(saved)]
    return loop_circuit(header, netlist, vdd) + f".include {seed}\n" + control(lines, saved)


def loop_run(folder: Path, vdd: float, name: str, probes: CoreProbes) -> tuple[model_fit.LoopRun, dict]:
    columns = (SCALE,) + LOOP_VOLTAGES + (SUPPLY_CURRENT,) + probes.vectors
    data = read(folder, name, columns)

    def total(vectors):
        return np.sum([np.abs(data[vector]) for vector in vectors], axis=0)

    try:
        loop = model_fit.LoopRun(
            vdd=vdd, temp_c=data[SCALE], nin=data["v(xcore.nin)"], ngf=data["v(ngf)"], ngt=data["v(ngt)"],
            m1=total(probes.m1), replica=total(probes.replica), m2=total(probes.m2),
            fixed=total(probes.fixed), m7=total(probes.m7), supply=-data[SUPPLY_CURRENT])
    except FitError as error:
        raise BenchError(str(error)) from None
    check_loop(loop)
    return loop, data


def check_loop(loop: model_fit.LoopRun) -> None:
    """Refuse a core that stayed off: its leakage would pass for a loop current in the fit."""
    if np.any(loop.nin < NIN_MIN_V):
        index = int(np.argmin(loop.nin))
        raise BenchError(f"loop run at {loop.vdd:g} V: loop not running at {loop.temp_c[index]:g} C "
                         f"(NIN {loop.nin[index]:.4g} V, needs above {NIN_MIN_V:g} V)")


def pin_sources(pins, prefix: str = "") -> str:
    return "".join(f"v{pin} {prefix}{pin}_drive 0 dc 0\nr{pin} {prefix}{pin}_drive {prefix}{pin} 1k\n" for pin in pins)


def set_pins(pins, code: int, vdd: float) -> list[str]:
    width = len(pins)
    return [f"alter v{pin} dc = {vdd * ((code >> (width - 1 - index)) & 1):g}" for index, pin in enumerate(pins)]


def subtraction_deck(header: Path, netlist: Path, vdd: float, bias: dict, gate_window) -> str:
    """The TC legs alone, their gate line, cascode gate and ND held at the loop's 27 C values."""
    low, high = gate_window
    lines = []
    lines += set_pins(trimbench.TC_PINS, 15, vdd)
    for index, temp in enumerate(range(SWEEP_C[0], SWEEP_C[1] + 1, SWEEP_C[2])):
        lines += [f"option temp={temp}", f"dc vngf {low:.4f} {high:.4f} {GATE_STEP_V}",
                  f"wrdata slope_{index:02d}.txt i(vnd)"]
    lines.append(f"option temp={model_fit.TNOM_C:g}")
    for bit in range(4):
        lines += set_pins(trimbench.TC_PINS, 1 << bit, vdd)
        lines += [f"dc vngf {bias['ngf']:.6f} {bias['ngf']:.6f} 1", f"wrdata leg_{bit}.txt i(vnd)"]
    sources = "".join(f"v{net} {net} 0 dc {bias[net]:.6f}\n" for net in ("pg", "pc", "ngt", "ngf", "ncas", "nd"))
    return (f"* model bench, subtraction alone: the TC legs on held gates\n{includes(header, netlist)}"
            f"vsupply vsup 0 dc {vdd:g}\nrsupply vsup vdd 10\n{sources}{pin_sources(trimbench.TC_PINS)}"
            "xtcdac vdd 0 pg pc ngf ngt ncas nd tc3 tc2 tc1 tc0 iref_tcdac\n"
            + control(lines, ["i(vnd)"]))


def dac_deck(header: Path, netlist: Path, vdd: float, bias: dict) -> str:
    """The DAC and the output alone, NGD and NCAS held at the loop's 27 C values."""
    lines = [f"option temp={model_fit.TNOM_C:g}"]
    for code in (0,) + model_fit.MAG_UNITS:
        lines += set_pins(trimbench.MAG_PINS, code, vdd)
        lines += [f"dc vngd {bias['ngd']:.6f} {bias['ngd']:.6f} 1", f"wrdata dac_{code:02d}.txt i(vout) i(vsupply)"]
    lines += set_pins(trimbench.MAG_PINS, trimbench.trim.MAG_UNTRIMMED, vdd)
    lines += [f"dc vout 0 {vdd:g} {OUTPUT_STEP_V}", "wrdata output.txt i(vout)"]
    return (f"* model bench, DAC and output alone on held gates\n{includes(header, netlist)}"
            f"vsupply vsup 0 dc {vdd:g}\nrsupply vsup vdd 10\n"
            f"vngd ngd 0 dc {bias['ngd']:.6f}\nvncas ncas 0 dc {bias['ncas']:.6f}\n"
            f"vout iout 0 dc {model_fit.VOUT_REF:g}\n{pin_sources(trimbench.MAG_PINS)}"
            "xmagdac 0 ngd nsum mag5 mag4 mag3 mag2 mag1 mag0 iref_magdac\n"
            "xout vdd 0 nsum ncas iout vdd iref_out\n"
            + control(lines, ["i(vout)", "i(vsupply)"]))


def model_deck(osdi: Path, card: str, vdd: float) -> str:
    pins = trimbench.TC_PINS + trimbench.MAG_PINS
    lines = [f"pre_osdi {osdi}"]
    for tc, mag in CODES:
        lines += trimbench.alter_lines(tc, mag, vdd)
        lines += [temperature_sweep(), f"wrdata model_tc{tc}_mag{mag}.txt i(vout)"]
    return ("* model bench, the Verilog-A model with the fitted parameters\n"
            f"{card}vsupply vsup 0 dc {vdd:g}\nrsupply vsup vdd 10\n{pin_sources(pins)}"
            f"vout iout 0 dc {model_fit.VOUT_REF:g}\nren en vdd 1k\n"
            f"nmacro vdd 0 iout en {' '.join(pins)} iref_fit\n"
            + control(lines, ["i(vout)", "i(vsupply)"]))


# The bench


def environment() -> tuple[Path, Path, Path, float]:
    try:
        return trimbench.environment()
    except trimbench.BenchError as error:
        raise BenchError(str(error)) from None


def at_room(data: dict, column: str) -> float:
    if len(data[SCALE]) != 1 or abs(data[SCALE][0] - model_fit.TNOM_C) > 1e-6:
        raise BenchError(f"the room run is not one point at {model_fit.TNOM_C:g} C")
    return float(data[column][0])


def fit(folder: Path, header: Path, netlist: Path, vdd: float) -> tuple[dict, list[str]]:
    probes = core_probes(netlist.read_text())
    other = OTHER_SUPPLY[vdd <= 3.3]

    # loop alone at the corner's supply and at the other end of the range
    run(folder, "loop", loop_deck(header, netlist, vdd, probes, loop_start(folder, header, netlist, vdd, "loop_start"),
                                  "loop_reference", room=True))
    run(folder, "loop_at_other", loop_deck(header, netlist, other, probes,
                                           loop_start(folder, header, netlist, other, "loop_other_start"),
                                           "loop_other", room=False))
    loop, _ = loop_run(folder, vdd, "loop_reference", probes)
    loop_other, _ = loop_run(folder, other, "loop_other", probes)
    room = read(folder, "loop_room", (SCALE,) + LOOP_VOLTAGES + probes.fixed + probes.m7)
    bias = {"pg": "v(pg)", "pc": "v(pc)", "ngt": "v(ngt)", "ngf": "v(ngf)", "ncas": "v(ncas)", "nd": "v(nd)",
            "ngd": "v(ngd)"}
    bias = {net: at_room(room, column) for net, column in bias.items()}

    # subtraction alone: the unit's slope factor and the TC legs
    window = (float(np.min(loop.ngf)) - GATE_MARGIN_V, float(np.max(loop.ngf)) + GATE_MARGIN_V)
    run(folder, "subtraction", subtraction_deck(header, netlist, vdd, bias, window))
    temps = np.arange(SWEEP_C[0], SWEEP_C[1] + 1, SWEEP_C[2], dtype=float)
    grid, gates = [], None
    for index in range(len(temps)):
        slope = read(folder, f"slope_{index:02d}", ("v-sweep", "i(vnd)"))
        gates = slope["v-sweep"] if gates is None else gates
        grid.append(np.abs(slope["i(vnd)"]))
    legs = [float(np.abs(read(folder, f"leg_{bit}", ("i(vnd)",))["i(vnd)"][0])) for bit in range(4)]

    # DAC and output alone
    run(folder, "dac", dac_deck(header, netlist, vdd, bias))
    dac = {code: read(folder, f"dac_{code:02d}", ("i(vout)", "i(vsupply)")) for code in (0,) + model_fit.MAG_UNITS}
    output = read(folder, "output", ("v-sweep", "i(vout)"))

    try:
        n_values = model_fit.slope_factor(gates, temps, np.array(grid), loop.ngf)
        params = {"vdd_ref": vdd}
        params.update(model_fit.fit_resistor(loop))
        params.update(model_fit.fit_loop(loop, n_values))
        params.update(model_fit.fit_supply(loop, loop_other, params))
        fixed_unit = sum(abs(at_room(room, vector)) for vector in probes.fixed) / model_fit.SUB_UNITS
        params.update(model_fit.leg_weights(legs, fixed_unit))
        m7 = sum(abs(at_room(room, vector)) for vector in probes.m7)
        params.update(model_fit.dac_weights(float(np.abs(dac[0]["i(vout)"][0])),
                                            [float(np.abs(dac[code]["i(vout)"][0])) for code in model_fit.MAG_UNITS],
                                            m7))
        params.update(model_fit.fit_output(output["v-sweep"], np.abs(output["i(vout)"]), vdd))
        divider = float(np.abs(dac[0]["i(vsupply)"][0]))
        params.update(model_fit.fit_supply_current(loop, loop_other, divider, divider * other / vdd))
    except FitError as error:
        raise BenchError(f"fit: {error}") from None

    record = [f"{name} = {params[name]:.6g}" for name in
              ("r0", "tc1", "tc2", "n", "n_t1", "n_t2", "dv12", "dv12_t1", "dv1s", "dv1s_t1", "mirror",
               "minuend", "mirror_v", "dv12_v", "m7_units", "va_out")]
    record.append(f"dv12_residual_mv = {1e3 * params['dv12_residual']:.4g}")
    record.append(f"dv1s_residual_mv = {1e3 * params['dv1s_residual']:.4g}")
    return params, record


def power_up(folder: Path, text: str, name: str, tc: int, mag: int, temp_c: float, vdd: float) -> tuple[str, float]:
    """Power the macro up at one end of the sweep with its codes; the deck text seeded with that state."""
    try:
        return trimbench.power_up(folder, text, name, tc, mag, temp_c, vdd)
    except trimbench.BenchError as error:
        raise BenchError(str(error)) from None


def cold_start(folder: Path, text: str, name: str, tc: int, mag: int, vdd: float) -> tuple[str, float]:
    """Power the macro up at the sweep's cold end with its codes; the deck text seeded with that state."""
    return power_up(folder, text, name, tc, mag, SWEEP_C[0], vdd)


def check_continuous(temps, iout_ua, codes) -> None:
    """Refuse a sweep whose output jumps between neighbouring points: it left its operating point."""
    iout = np.asarray(iout_ua, dtype=float)
    if len(iout) < 2:
        raise BenchError(f"transistors: the sweep at codes {codes} has {len(iout)} point")
    steps = np.abs(np.diff(iout)) / np.maximum(np.abs(iout[:-1]), 1e-12)
    index = int(np.argmax(steps))
    if steps[index] > MACRO_STEP_MAX:
        raise BenchError(f"transistors: at codes {codes} the output jumps by {100 * steps[index]:.3g} % from "
                         f"{temps[index]:g} to {temps[index + 1]:g} C, so the sweep left its operating point")


def ascending(data: dict) -> dict:
    """A sweep's columns reordered by rising temperature."""
    order = np.argsort(data[SCALE], kind="stable")
    return {key: np.asarray(values)[order] for key, values in data.items()}


def swept(folder: Path, text: str, name: str, tc: int, mag: int, vdd: float, start: float, stop: float,
          step: float) -> dict:
    """One code pair powered up at start and swept to stop, by rising temperature."""
    seeded, started_ua = power_up(folder, text, name, tc, mag, start, vdd)
    sweep = trimbench.Analysis(name, tc, mag, start, stop, step)
    saved = [trimbench.IOUT, trimbench.NIN, trimbench.SUPPLY]
    lines = trimbench.alter_lines(tc, mag, vdd)
    lines += [f"dc temp {start:g} {stop:g} {step:g}", f"wrdata {name}.txt " + " ".join(sweep.columns)]
    try:
        trimbench.run_ngspice(folder, name, seeded + control(lines, saved, MACRO_OPTIONS))
    except trimbench.TransientOperatingPoint as error:
        print(f"model bench: {error}; run again with every node shunted", file=sys.stderr, flush=True)
        run(folder, name, seeded + control(lines, saved, FALLBACK_OPTIONS))
    except trimbench.BenchError as error:
        raise BenchError(str(error)) from None
    try:
        data = trimbench.read_analysis(folder, sweep)
    except trimbench.BenchError as error:
        raise BenchError(f"transistors: {error}") from None
    if np.any(np.abs(data[trimbench.SUPPLY] - vdd) > 1e-6):
        raise BenchError(f"transistors: supply at {data[trimbench.SUPPLY][0]:g} V at codes ({tc}, {mag}), "
                         f"not {vdd:g} V")
    if not same_point(float(data["iout_ua"][0]), started_ua, trimbench.SEED_AGREES):
        raise BenchError(f"transistors: at codes ({tc}, {mag}) and {start:g} C the operating point gives "
                         f"{data['iout_ua'][0]:.6g} uA and the power-up {started_ua:.6g} uA")
    return ascending(data)


def transistors(folder: Path, header: Path, netlist: Path, vdd: float) -> dict:
    """The macro at every code pair over the sweep, each pair powered up at -40 C and swept upward.

    A sweep that leaves its operating point on the way up (at ff_highres, 5.5 V the DC sweep at
    MAG 0 fell from 123 to 124 C onto a state with NIN at 4.6 V, though a power-up at 125 C finds
    the right one) is run again from a power-up at 125 C, downward, and must then be continuous.
    """
    low, high, step = SWEEP_C
    grid = np.arange(low, high + step / 2, step, dtype=float)
    text = trimbench.circuit_text(header, netlist)

    def pair(codes):
        tc, mag = codes
        name = f"macro_tc{tc}_mag{mag}"
        data = swept(folder, text, name, tc, mag, vdd, low, high, MACRO_STEP_C)
        try:
            check_continuous(data[SCALE], data["iout_ua"], (tc, mag))
        except BenchError as error:
            print(f"model bench: {error}; powered up at {high} C and swept downward instead",
                  file=sys.stderr, flush=True)
            data = swept(folder, text, f"{name}_down", tc, mag, vdd, high, low, -MACRO_STEP_C)
            check_continuous(data[SCALE], data["iout_ua"], (tc, mag))
        picked = [int(np.argmin(np.abs(data[SCALE] - temp))) for temp in grid]
        if np.any(np.abs(data[SCALE][picked] - grid) > 1e-6):
            raise BenchError(f"transistors: the sweep at codes ({tc}, {mag}) misses a point of the 5 C grid")
        return {SCALE: data[SCALE][picked], "iout_ua": data["iout_ua"][picked]}

    # each pair's files carry its codes in their names, so two pairs can run at once
    with ThreadPoolExecutor(max_workers=MACRO_JOBS) as pool:
        joined = dict(zip(CODES, pool.map(pair, CODES)))
    return joined


def bench() -> list[str]:
    folder, header, netlist, vdd = environment()
    params, record = fit(folder, header, netlist, vdd)
    osdi = compile_model(folder)
    card = model_fit.model_card("iref_fit", params)
    (folder / "iref_fit.model").write_text(card)
    run(folder, "model", model_deck(osdi, card, vdd))
    macro = transistors(folder, header, netlist, vdd)

    worst, where = -1.0, None
    for tc, mag in CODES:
        model = read(folder, f"model_tc{tc}_mag{mag}", (SCALE, "i(vout)"))
        measured = macro[(tc, mag)]
        if not np.allclose(model[SCALE], measured[SCALE]):
            raise BenchError(f"model and transistors ran at other temperatures at codes ({tc}, {mag})")
        try:
            error, index = model_fit.worst_error(-1e6 * model["i(vout)"], measured["iout_ua"])
        except FitError as failure:
            raise BenchError(f"codes ({tc}, {mag}): {failure}") from None
        record.append(f"error_tc{tc}_mag{mag}_pct = {error:.4g}")
        if error > worst:
            worst, where = error, (tc, mag, float(measured[SCALE][index]))
    print("\n".join(record), flush=True)
    return [f"error_pct = {worst:.4g}", f"worst_tc_code = {where[0]}", f"worst_mag_code = {where[1]}",
            f"worst_temp_c = {where[2]:g}"]


def main() -> int:
    try:
        lines = bench()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
