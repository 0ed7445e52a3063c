"""Tests for the model's fit, its comparison with the transistors, and the Verilog-A model itself."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from iref import model_fit as fit
from iref.model_fit import FitError, LoopRun

ROOT = Path(__file__).resolve().parents[1]
TEMPS = np.arange(-40.0, 126.0, 5.0)
EXACT = 1e-9

# Parameters of a made-up part, in the model's own terms
PART = {
    "r0": 42e3, "tc1": 4.8e-4, "tc2": 1.2e-6,
    "n": 2.2, "n_t1": -3e-4, "n_t2": -1.3e-6,
    "dv12": 2.4e-3, "dv12_t1": -6e-5, "dv12_t2": 1.5e-7, "dv12_t3": -2e-10, "dv12_v": 3e-6,
    "mirror": 4.001, "replica": 1.0002, "minuend": 4.0008, "mirror_v": 1.9e-3, "minuend_v": 9e-4, "vdd_ref": 3.3,
    "dv1s": 6.7e-3, "dv1s_t1": 5.7e-5, "dv1s_t2": -5e-8,
    "tc_w0": 1.004, "tc_w1": 2.005, "tc_w2": 4.006, "tc_w3": 8.002,
    "m7_units": 13.94, "mag_w0": 0.99, "mag_w1": 1.98, "mag_w2": 3.96, "mag_w3": 7.93, "mag_w4": 15.8, "mag_w5": 31.6,
    "va_out": 1.7e5, "vsat_out": 0.16, "idd_units": 14.0, "r_bias": 8.4e5,
}


def slope(p, temp_c):
    dt = np.asarray(temp_c) - 27
    return p["n"] * (1 + p["n_t1"] * dt + p["n_t2"] * dt * dt)


def forward(p, temp_c, vdd, tc_code=0, mag_code=0, vout=1.5):
    """The model's equations, written out again as the tests' oracle; currents in A."""
    temp_c = np.asarray(temp_c, dtype=float)
    dt = temp_c - 27
    ut = fit.BOLTZMANN_OVER_Q * (temp_c + fit.KELVIN)
    r = p["r0"] * (1 + p["tc1"] * dt + p["tc2"] * dt * dt)
    mirror = p["mirror"] * (1 + p["mirror_v"] * (vdd - p["vdd_ref"]))
    n = slope(p, temp_c)
    density = (mirror + p["replica"]) * fit.M2_SQUARES / fit.M1_SQUARES
    gate = (p["dv12"] + p["dv12_t1"] * dt + p["dv12_t2"] * dt ** 2 + p["dv12_t3"] * dt ** 3
            + p["dv12_v"] * (vdd - p["vdd_ref"]) + n * ut * np.log(density))
    i2 = gate / (fit.TAP / fit.SEGMENTS * mirror * r)
    j1 = (mirror + p["replica"]) * i2 / fit.M1_SQUARES
    offset = p["dv1s"] + p["dv1s_t1"] * dt + p["dv1s_t2"] * dt * dt
    js = j1 * np.exp(-(mirror * i2 * r - offset) / (n * ut))
    tc_units = sum(p[f"tc_w{bit}"] for bit in range(4) if tc_code >> bit & 1)
    mag_units = sum(p[f"mag_w{bit}"] for bit in range(6) if mag_code >> bit & 1)
    i_sub = (fit.SUB_UNITS + tc_units) * fit.SUB_W / fit.SUB_L * js
    i_min = p["minuend"] * (1 + p["minuend_v"] * (vdd - p["vdd_ref"])) * i2
    i_sum = (i_min - i_sub) * (fit.DAC_BASE + mag_units) / p["m7_units"]
    knee = math.tanh(vout / p["vsat_out"]) / math.tanh(fit.VOUT_REF / p["vsat_out"])
    return {"i2": i2, "r": r, "j1": j1, "js": js, "i_sub": i_sub, "i_min": i_min,
            "iout": i_sum * (1 + (vout - fit.VOUT_REF) / p["va_out"]) * knee}


def loop_of(p, vdd, temps=TEMPS):
    """A loop run that a core with the part's parameters would give."""
    f = forward(p, temps, vdd)
    mirror = p["mirror"] * (1 + p["mirror_v"] * (vdd - p["vdd_ref"]))
    ngf = 0.6 - 1e-3 * (np.asarray(temps) - 27)
    drop = mirror * f["i2"] * f["r"]
    density = (mirror + p["replica"]) * fit.M2_SQUARES / fit.M1_SQUARES
    ut = fit.thermal_voltage(temps)
    dt = np.asarray(temps) - 27
    gate = (p["dv12"] + p["dv12_t1"] * dt + p["dv12_t2"] * dt ** 2 + p["dv12_t3"] * dt ** 3
            + p["dv12_v"] * (vdd - p["vdd_ref"]) + slope(p, temps) * ut * np.log(density))
    nin = ngf + drop
    fixed = fit.SUB_SQUARES * f["js"]
    return LoopRun(vdd=vdd, temp_c=np.asarray(temps, dtype=float), nin=nin, ngf=ngf, ngt=nin - gate,
                   m1=(mirror + p["replica"]) * f["i2"], replica=p["replica"] * f["i2"], m2=f["i2"],
                   fixed=fixed, m7=p["minuend"] * (1 + p["minuend_v"] * (vdd - p["vdd_ref"])) * f["i2"] - fixed,
                   supply=p["idd_units"] * f["i2"] + vdd / p["r_bias"])


# Fits with known answers


def test_polynomial_recovers_a_cubic_exactly():
    coefficients, residual = fit.polynomial(TEMPS, 1 + 2e-3 * (TEMPS - 27) - 3e-6 * (TEMPS - 27) ** 3, 3)
    assert coefficients == pytest.approx([1, 2e-3, 0, -3e-6], abs=1e-12)
    assert residual < 1e-12


def test_polynomial_refuses_too_few_points():
    with pytest.raises(FitError):
        fit.polynomial([0, 1, 2], [1, 2, 3], 3)


def test_resistor_fit_recovers_r0_tc1_and_tc2():
    result = fit.fit_resistor(loop_of(PART, 3.3))
    assert result["r0"] == pytest.approx(PART["r0"], rel=1e-9)
    assert result["tc1"] == pytest.approx(PART["tc1"], rel=1e-7)
    assert result["tc2"] == pytest.approx(PART["tc2"], rel=1e-6)


def test_slope_factor_is_read_at_the_operating_gate():
    gates = np.arange(0.40, 0.90, 0.002)
    n_true = slope(PART, TEMPS)
    ut = fit.thermal_voltage(TEMPS)
    grid = np.array([1e-9 * np.exp(gates / (n * u)) for n, u in zip(n_true, ut)])
    operating = 0.8 - 1.5e-3 * (TEMPS + 40)
    assert fit.slope_factor(gates, TEMPS, grid, operating) == pytest.approx(n_true, rel=1e-9)


def test_slope_factor_of_a_doubled_exponent_is_half():
    gates = np.arange(0.40, 0.90, 0.002)
    ut = fit.thermal_voltage(TEMPS)
    grid = np.array([1e-9 * np.exp(2 * gates / (2.2 * u)) for u in ut])
    assert fit.slope_factor(gates, TEMPS, grid, np.full(len(TEMPS), 0.6)) == pytest.approx(1.1, rel=1e-9)


@pytest.mark.parametrize("operating, grid_change, match", [
    (0.95, None, "outside the slope grid"),
    (0.6, "negative", "not positive"),
    (0.6, "falling", "does not rise"),
])
def test_slope_factor_refuses_a_grid_it_cannot_read(operating, grid_change, match):
    gates = np.arange(0.40, 0.90, 0.01)
    grid = np.array([1e-9 * np.exp(gates / 0.05) for _ in TEMPS])
    if grid_change == "negative":
        grid[3, 5] = -1e-12
    if grid_change == "falling":
        grid = grid[:, ::-1].copy()
    with pytest.raises(FitError, match=match):
        fit.slope_factor(gates, TEMPS, grid, np.full(len(TEMPS), operating))


def test_loop_fit_recovers_the_parts_parameters():
    result = fit.fit_loop(loop_of(PART, 3.3), slope(PART, TEMPS))
    for name in ("n", "n_t1", "n_t2", "mirror", "replica", "minuend", "dv12", "dv12_t1", "dv12_t2", "dv12_t3",
                 "dv1s", "dv1s_t1", "dv1s_t2"):
        assert result[name] == pytest.approx(PART[name], rel=1e-6, abs=1e-15), name
    assert result["dv12_residual"] < 1e-12
    assert result["dv1s_residual"] < 1e-12


def test_loop_fit_sees_a_larger_subtrahend_as_an_offset_of_n_ut_ln_ratio():
    part = {**PART, "n_t1": 0.0, "n_t2": 0.0}
    loop = loop_of(part, 3.3)
    larger = LoopRun(**{**loop.__dict__, "fixed": 1.2 * loop.fixed, "m7": loop.m7 - 0.2 * loop.fixed})
    base = fit.fit_loop(loop, slope(part, TEMPS))
    moved = fit.fit_loop(larger, slope(part, TEMPS))
    assert moved["dv1s"] - base["dv1s"] == pytest.approx(
        part["n"] * fit.thermal_voltage(27) * math.log(1.2), rel=1e-9)
    assert moved["dv1s_t1"] - base["dv1s_t1"] == pytest.approx(
        part["n"] * fit.BOLTZMANN_OVER_Q * math.log(1.2), rel=1e-6)


def test_supply_fit_recovers_the_per_volt_effects():
    loop = loop_of(PART, 3.3)
    params = fit.fit_loop(loop, slope(PART, TEMPS))
    result = fit.fit_supply(loop, loop_of(PART, 5.5), params)
    assert result["mirror_v"] == pytest.approx(PART["mirror_v"], rel=1e-6)
    assert result["minuend_v"] == pytest.approx(PART["minuend_v"], rel=1e-6)
    assert result["dv12_v"] == pytest.approx(PART["dv12_v"], rel=1e-6)


def test_supply_fit_refuses_runs_at_one_supply():
    loop = loop_of(PART, 3.3)
    with pytest.raises(FitError, match="too close"):
        fit.fit_supply(loop, loop, fit.fit_loop(loop, slope(PART, TEMPS)))


def test_leg_and_dac_weights_are_unit_counts():
    unit = 1.2e-8
    legs = fit.leg_weights([1.0 * unit, 2.01 * unit, 4.0 * unit, 7.98 * unit], unit)
    assert [legs[f"tc_w{bit}"] for bit in range(4)] == pytest.approx([1.0, 2.01, 4.0, 7.98])
    base = 58 * 1e-7
    bits = [base + weight * 1e-7 for weight in (0.99, 2, 4, 8, 16, 31.6)]
    dac = fit.dac_weights(base, bits, 14.1e-7)
    assert dac["m7_units"] == pytest.approx(14.1)
    assert [dac[f"mag_w{bit}"] for bit in range(6)] == pytest.approx([0.99, 2, 4, 8, 16, 31.6])


@pytest.mark.parametrize("call", [
    lambda: fit.leg_weights([1e-8, 0.0, 4e-8, 8e-8], 1e-8),
    lambda: fit.leg_weights([1e-8, 2e-8, 4e-8], 1e-8),
    lambda: fit.dac_weights(5.8e-6, [5.8e-6] * 6, 1.4e-6),
    lambda: fit.dac_weights(0.0, [1e-6] * 6, 1.4e-6),
    lambda: fit.dac_weights(5.8e-6, [6e-6] * 6, 0.0),
])
def test_weights_refuse_a_leg_that_adds_nothing(call):
    with pytest.raises(FitError):
        call()


def test_output_fit_recovers_the_early_voltage_and_the_knee():
    vout = np.arange(0.0, 3.3001, 0.05)
    current = 1e-5 * (1 + (vout - 1.5) / 2e4) * np.tanh(vout / 0.12) / math.tanh(1.5 / 0.12)
    result = fit.fit_output(vout, current, 3.3)
    assert result["va_out"] == pytest.approx(2e4, rel=1e-6)
    assert result["vsat_out"] == pytest.approx(0.12, rel=1e-3)


def test_output_fit_refuses_a_sweep_short_of_the_supply():
    vout = np.arange(0.0, 3.0, 0.05)
    with pytest.raises(FitError, match="not from under"):
        fit.fit_output(vout, 1e-5 * np.ones_like(vout), 3.3)


def test_supply_current_fit_recovers_its_two_parts():
    result = fit.fit_supply_current(loop_of(PART, 3.3), loop_of({**PART, "mirror_v": 0, "minuend_v": 0, "dv12_v": 0},
                                                                 5.5), 0.0, 0.0)
    assert result["r_bias"] == pytest.approx(PART["r_bias"], rel=1e-3)
    assert result["idd_units"] == pytest.approx(PART["idd_units"], rel=1e-3)


@pytest.mark.parametrize("change, match", [
    ({"m2": np.zeros(len(TEMPS))}, "not positive"),
    ({"nin": np.full(len(TEMPS), np.nan)}, "not finite"),
    ({"fixed": np.ones(3)}, "has 3 points"),
    ({"ngt": np.full(len(TEMPS), 5.0)}, "no drop"),
])
def test_loop_run_refuses_a_loop_that_is_off_or_garbled(change, match):
    loop = loop_of(PART, 3.3)
    with pytest.raises(FitError, match=match):
        LoopRun(**{**loop.__dict__, **change})


def test_bench_refuses_a_core_that_stayed_off():
    loop = loop_of(PART, 3.3)
    bench.check_loop(loop)
    off = LoopRun(**{**loop.__dict__, "nin": loop.nin - loop.ngf + 0.002, "ngf": np.full(len(TEMPS), 0.001),
                     "ngt": loop.ngt - loop.ngf + 0.001})
    with pytest.raises(bench.BenchError, match="loop not running at -40 C"):
        bench.check_loop(off)


# Comparison with the transistors


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_worst_error_takes_the_larger_of_unequal_errors_in_either_order(order):
    transistors = np.array([10.0, 10.0])
    errors = np.array([0.02, 0.05])[list(order)]
    model = transistors * (1 + errors * np.array([1, -1]))
    worst, index = fit.worst_error(model, transistors)
    assert worst == pytest.approx(5.0)
    assert index == int(np.argmax(errors))


def test_worst_error_is_a_share_of_the_transistors_own_output():
    worst, _ = fit.worst_error([5.5], [5.0])
    assert worst == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistors", [
    ([1.0, 2.0], [1.0]),
    ([], []),
    ([1.0], [float("nan")]),
    ([1.0], [0.0]),
])
def test_worst_error_refuses_points_it_cannot_compare(model, transistors):
    with pytest.raises(FitError):
        fit.worst_error(model, transistors)


def test_model_card_holds_every_parameter_and_refuses_a_gap():
    card = fit.model_card("iref_fit", PART)
    assert card.startswith(".model iref_fit iref_macro\n")
    assert set(re.findall(r"\+ (\w+)=", card)) == set(fit.MODEL_PARAMETERS)
    with pytest.raises(FitError, match="no value for tc2"):
        fit.model_card("iref_fit", {key: value for key, value in PART.items() if key != "tc2"})
    with pytest.raises(FitError, match="not finite"):
        fit.model_card("iref_fit", {**PART, "r0": float("inf")})


# Probes in the core


def schematic_core() -> str:
    return "\n".join((ROOT / "spice" / f"iref_{name}.spice").read_text()
                     for name in ("core", "loop", "startup", "subtract", "tcdac"))


def test_probes_of_the_schematic_core_follow_its_hierarchy():
    probes = bench.core_probes(schematic_core())
    assert len(probes.m1) == fit.M1_UNITS and len(probes.m2) == fit.M2_UNITS
    assert probes.m1[0] == "@m.xcore.xloop.xm1_000.msky130_fd_pr__nfet_g5v0d10v5[id]"
    assert probes.replica == ("@m.xcore.xloop.xmnb3.msky130_fd_pr__nfet_g5v0d10v5[id]",)
    assert probes.fixed == ("@m.xcore.xsubtract.xmsc.msky130_fd_pr__nfet_g5v0d10v5[id]",)
    assert probes.m7 == ("@m.xcore.xsubtract.xm7c.msky130_fd_pr__nfet_g5v0d10v5[id]",)


def flat_core(m2_units=5) -> str:
    """A flat core as the extraction writes it, renumbered, some devices with source first."""
    lines = [".subckt iref_core VDD VSS PG PC NGF NGT ND NGD NCAS PD RUN"]
    count = 0

    def device(drain, gate, source, kind="n", w=1.2, l=8):
        nonlocal count
        first, second = (drain, source) if count % 2 else (source, drain)
        lines.append(f"X{count} {first} {gate} {second} VSS sky130_fd_pr__{kind}fet_g5v0d10v5 w={w} l={l}")
        count += 1

    for _ in range(fit.M1_UNITS):
        device("NGF", "nin", "VSS")
    for _ in range(120):
        device("xstartup_su", "nin", "VSS")
    for _ in range(m2_units):
        device("xloop_d2", "NGT", "VSS", w=10, l=2)
    for _ in range(4):
        device("xloop_vb1", "xloop_vb1", "NGF", w=10, l=1)
    device("ND", "NCAS", "xsubtract_ds", w=10.86, l=1)
    device("ND", "NCAS", "xsubtract_n7", w=12.8, l=1)
    device("xsubtract_n7", "ND", "VSS", w=0.5, l=20)
    device("xsubtract_ds", "xsubtract_ngs", "VSS", w=5, l=8)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_probes_of_a_flat_core_follow_the_nets_whichever_diffusion_comes_first():
    probes = bench.core_probes(flat_core())
    assert len(probes.m1) == fit.M1_UNITS
    assert len(probes.m2) == fit.M2_UNITS
    assert len(probes.replica) == 4
    assert probes.fixed == ("@m.xcore.x" + str(fit.M1_UNITS + 120 + 5 + 4) + ".msky130_fd_pr__nfet_g5v0d10v5[id]",)
    assert probes.m7 == ("@m.xcore.x" + str(fit.M1_UNITS + 120 + 5 + 5) + ".msky130_fd_pr__nfet_g5v0d10v5[id]",)


def test_probes_refuse_a_core_that_lacks_an_m2_unit():
    with pytest.raises(bench.BenchError, match="4 m2 devices"):
        bench.core_probes(flat_core(m2_units=4))


def test_probes_refuse_a_netlist_without_a_core():
    with pytest.raises(bench.BenchError, match="no iref_core"):
        bench.core_probes((ROOT / "spice" / "iref_tcdac.spice").read_text())


def test_garbled_block_output_fails_the_bench(tmp_path):
    (tmp_path / "loop_room.txt").write_text(" temp-sweep v(ngf)\n 27 zero\n")
    with pytest.raises(bench.BenchError, match="not a row of numbers"):
        bench.read(tmp_path, "loop_room", ("temp-sweep", "v(ngf)"))
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read(tmp_path, "missing", ("temp-sweep",))


# The Verilog-A model against its own equations


def run_model(tmp_path, params, vdd, codes, vout=1.5, en=None, extra=None):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on the path, so the model cannot be compiled"
    osdi = tmp_path / "iref_macro.osdi"
    subprocess.run([openvaf, str(ROOT / "model" / "iref_macro.va"), "-o", str(osdi)], check=True,
                   capture_output=True, timeout=120)
    pins = ("tc3", "tc2", "tc1", "tc0", "mag5", "mag4", "mag3", "mag2", "mag1", "mag0")
    card = fit.model_card("part", params) + "".join(f"+ {key}={value}\n" for key, value in (extra or {}).items())
    lines = ["* model against its equations", card,
             f"vsupply vdd 0 dc {vdd}", f"vout iout 0 dc {vout}", f"ven en 0 dc {vdd if en is None else en}"]
    lines += [f"v{pin} {pin} 0 dc 0" for pin in pins]
    lines += [f"nmacro vdd 0 iout en {' '.join(pins)} part", ".control", f"pre_osdi {osdi}",
              "set wr_singlescale", "set wr_vecnames"]
    for index, (tc, mag) in enumerate(codes):
        bits = [(tc >> (3 - k)) & 1 for k in range(4)] + [(mag >> (5 - k)) & 1 for k in range(6)]
        lines += [f"alter v{pin} dc = {vdd * bit}" for pin, bit in zip(pins, bits)]
        lines += ["dc temp -40 125 55", f"wrdata out_{index}.txt i(vout) i(vsupply)"]
    lines += [".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    return [np.loadtxt(tmp_path / f"out_{index}.txt", skiprows=1) for index in range(len(codes))]


def test_verilog_a_model_computes_its_equations(tmp_path):
    codes = [(0, 0), (8, 32), (15, 63), (5, 10)]
    for vdd in (3.3, 5.5):
        for (tc, mag), data in zip(codes, run_model(tmp_path, PART, vdd, codes)):
            expected = forward(PART, data[:, 0], vdd, tc, mag)["iout"]
            # wrdata keeps nine digits, and constants.vams's k/q differs from CODATA's in the eighth
            assert -data[:, 1] == pytest.approx(expected, rel=1e-5), (vdd, tc, mag)


@pytest.mark.parametrize("vdd", [3.0, 5.5])
def test_model_with_en_low_leaves_only_its_leakage(tmp_path, vdd):
    # the standby leakage is no fitted parameter, so it is added to the card here
    leakage = {"i_standby": 2e-9, "i_standby_out": 3e-9}
    (low,) = run_model(tmp_path, PART, vdd, [(8, 32)], en=0, extra=leakage)
    assert -low[:, 1] == pytest.approx(3e-9 * math.tanh(1.5 / PART["vsat_out"]), rel=1e-4)
    assert -low[:, 2] == pytest.approx(2e-9, rel=1e-4)
    (high,) = run_model(tmp_path, PART, vdd, [(8, 32)], en=vdd - 0.5, extra=leakage)
    expected = forward(PART, high[:, 0], vdd, 8, 32)["iout"]
    assert -high[:, 1] == pytest.approx(expected, rel=1e-5)


def test_the_tap_is_a_design_count_that_no_fit_sets():
    # a moved tap must show as disagreement, so the card never carries the tap
    card = fit.model_card("iref_fit", PART)
    assert "tap=" not in card and "segments=" not in card
    source = (ROOT / "model" / "iref_macro.va").read_text()
    assert re.search(r"parameter integer tap = 6\b", source)
    assert re.search(r"parameter integer segments = 8\b", source)
    assert (fit.TAP, fit.SEGMENTS) == (6, 8)


@pytest.mark.parametrize("jump_at", [3, 30])
def test_a_sweep_that_jumps_is_refused_wherever_the_jump_is(jump_at):
    temps = np.arange(-40, 126, 5.0)
    iout = 10.0 + 0.01 * np.arange(len(temps))
    bench.check_continuous(temps, iout, (8, 0))
    iout[jump_at:] *= 1.06
    with pytest.raises(bench.BenchError, match="jumps by 6"):
        bench.check_continuous(temps, iout, (8, 0))
    bench.check_continuous(temps, np.where(np.arange(len(temps)) < jump_at, 10.0, 10.4), (8, 0))


def test_downward_sweep_is_put_in_rising_order_with_its_columns():
    data = {bench.SCALE: np.array([125.0, 120.0, 115.0]), "iout_ua": np.array([5.01, 5.02, 5.03]),
            "v(nin)": np.array([0.63, 0.64, 0.65])}
    rising = bench.ascending(data)
    assert list(rising[bench.SCALE]) == [115.0, 120.0, 125.0]
    assert list(rising["iout_ua"]) == [5.03, 5.02, 5.01]
    assert list(rising["v(nin)"]) == [0.65, 0.64, 0.63]
    again = bench.ascending(rising)
    assert list(again["iout_ua"]) == [5.03, 5.02, 5.01]
