"""Tests for the loop-gain measurement of benches/stability.py."""

import cmath
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stability.py"
CASES = ROOT / "tests" / "cases" / "stability"

spec = importlib.util.spec_from_file_location("stability_bench", SCRIPT)
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

FREQUENCY = np.logspace(0, 10, 401)

# ngspice ASCII raw files, written out by the raw_cases fixture
RAW_TEXTS = {
    'ac.raw': 'Title: * raw samples\nDate: Fri Dec 25 04:49:47  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 3\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tv(b)\tvoltage\n\t2\ti(v1)\tcurrent\nValues:\n 0\t1.000000000000000e+01,0.000000000000000e+00\n\t9.960676824071726e-01,-6.258477827057168e-02\n\t-3.932317592827365e-06,-6.258477827057168e-05\n\n 1\t1.000000000000000e+02,0.000000000000000e+00\n\t7.169568003248977e-01,-4.504772433683887e-01\n\t-2.830431996751023e-04,-4.504772433683887e-04\n\n 2\t1.000000000000000e+03,0.000000000000000e+00\n\t2.470452303185763e-02,-1.552230961346476e-01\n\t-9.752954769681424e-04,-1.552230961346476e-04\n\n',
    'ac_garbled.raw': 'Title: * raw samples\nDate: Fri Dec 25 04:49:47  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 3\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tv(b)\tvoltage\n\t2\ti(v1)\tcurrent\nValues:\n 0\t1.000000000000000e+01,0.000000000000000e+00\n\t9.960676824071726e-01;-6.258477827057168e-02\n\t-3.932317592827365e-06,-6.258477827057168e-05\n\n 1\t1.000000000000000e+02,0.000000000000000e+00\n\t7.169568003248977e-01,-4.504772433683887e-01\n\t-2.830431996751023e-04,-4.504772433683887e-04\n\n 2\t1.000000000000000e+03,0.000000000000000e+00\n\t2.470452303185763e-02,-1.552230961346476e-01\n\t-9.752954769681424e-04,-1.552230961346476e-04\n\n',
    'ac_truncated.raw': 'Title: * raw samples\nDate: Fri Dec 25 04:49:47  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 3\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tv(b)\tvoltage\n\t2\ti(v1)\tcurrent\nValues:\n 0\t1.000000000000000e+01,0.000000000000000e+00\n\t9.960676824071726e-01,-6.258477827057168e-02\n\t-3.932317592827365e-06,-6.258477827057168e-05\n\n 1\t1.000000000000000e+02,0.000000000000000e+00\n\t7.169568003248977e-01,-4.504772433683887e-01\n\t-2.830431996751023e-04,-4.504772433683887e-04\n\n',
    'op.raw': 'Title: * raw samples\nDate: Fri Dec 25 04:49:47  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: Operating Point\nFlags: real\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\n\t2\ti(v1)\tcurrent\nValues:\n 0\t1.000000000000000e+00\n\t1.000000000000000e+00\n\t0.000000000000000e+00\n\n',
}


@pytest.fixture
def raw_cases(tmp_path):
    folder = tmp_path / "raw"
    folder.mkdir()
    for name, text in RAW_TEXTS.items():
        (folder / name).write_text(text)
    return folder


def subckt(text, name):
    lines = text.split("\n")
    start = next(n for n, line in enumerate(lines) if line.lower().startswith(f".subckt {name}"))
    end = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    return lines[start:end + 1]


# Probe insertion


def test_probe_moves_only_the_m2_gates():
    text, moved = stability.insert_probe((CASES / "cells.spice").read_text())
    loop = subckt(text, "iref_loop")
    assert moved == 3
    assert [line.split()[2] for line in loop if line.startswith("xm2_")] == ["ngt_m2"] * 3
    assert all(line.split()[1] == "NGF" for line in loop if line.startswith("xm1_"))
    assert "xmnb3 VB1 VB1 NGF VSS" in "\n".join(loop)
    assert "xr2 NGT NGF VSS" in "\n".join(loop)
    assert subckt(text, "iref_subtract")[1].split()[2] == "NGF"


def test_probe_sits_inside_the_loop_from_ngt_to_the_gates():
    text, _ = stability.insert_probe((CASES / "cells.spice").read_text())
    loop = subckt(text, "iref_loop")
    assert loop[-1].lower().startswith(".ends")
    assert "vprobe ngt_m2 NGT dc 0 ac 1" in loop
    assert "iprobe 0 ngt_m2 dc 0 ac 0" in loop
    assert text.count("vprobe") == 1


def test_probe_insertion_ignores_case():
    text = (CASES / "cells.spice").read_text().replace(".subckt iref_loop", ".SUBCKT IREF_LOOP").replace(".ends iref_loop", ".ENDS")
    _, moved = stability.insert_probe(text)
    assert moved == 3


def test_probe_in_an_extracted_core_moves_the_nmos_gates_on_ngt():
    text = (CASES / "extracted_core.spice").read_text()
    assert stability.loop_scope(text) == ("iref_core", "xdut.xcore")
    probed, moved = stability.insert_probe(text)
    core = subckt(probed, "iref_core")
    assert moved == 2
    assert [line.split()[2] for line in core if line.split()[0] in ("X0", "X1")] == ["ngt_m2"] * 2
    assert "X5 NGT NGT NGF VSS" in probed
    assert "C0 NGT VSS 12.5f" in probed
    assert "vprobe ngt_m2 NGT dc 0 ac 1" in core


def test_levels_defined_by_the_cells_are_not_included_again(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "extracted_core.spice").read_text())
    text = stability.includes("header.spice", cells)
    assert "iref_core.spice" not in text and "iref_macro.spice" in text
    cells.write_text((CASES / "cells.spice").read_text())
    assert "iref_core.spice" in stability.includes("header.spice", cells)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("iref_loop", "iref_ring"), "0 definitions"),
    (lambda text: text + "\n.subckt iref_loop VDD VSS PG PC NGF NGT NIN\n.ends\n", "2 definitions"),
    (lambda text: text.replace("xm2_001 d2 NGT", "xm2_001 d2 NIN"), "gate of xm2_001"),
    (lambda text: text.replace("xm2_0", "xm3_0", 3).replace("xm3_000 ND", "xm2_000 ND"), "no M2 gates"),
    (lambda text: text.replace(".ends iref_loop", "").replace(".ends iref_subtract", "").replace(".ends iref_out", ""), "no .ends"),
    (lambda text: text.replace("xmc2a PG VB1 d2", "xmc2a PG ngt_m2 d2"), "already has"),
    (lambda text: text.replace("PC NGF NGT NIN", "PC NGF NIN"), "no port NGT"),
])
def test_probe_insertion_refuses_unexpected_netlist(change, says):
    with pytest.raises(stability.StabilityError, match=says):
        stability.insert_probe(change((CASES / "cells.spice").read_text()))


# Raw files


def test_read_operating_point(raw_cases):
    names, values = stability.read_raw(raw_cases / "op.raw")
    assert names == ["v(a)", "v(b)", "i(v1)"]
    assert values.shape == (1, 3)
    assert stability.node_voltages(names, values[0]) == {"a": 1.0, "b": 1.0}


def test_read_ac_sweep_of_rc(raw_cases):
    names, values = stability.read_raw(raw_cases / "ac.raw")
    frequency = stability.column(names, values, "frequency").real
    response = stability.column(names, values, "v(b)")
    assert frequency == pytest.approx([10, 100, 1000])
    expected = 1 / (1 + 2j * math.pi * frequency * 1e3 * 1e-6)
    assert np.allclose(response, expected, rtol=1e-9)


@pytest.mark.parametrize("case, says", [
    ("ac_garbled.raw", "point 0 is garbled"),
    ("ac_truncated.raw", "numbers for 3 points"),
    ("absent.raw", "can't read"),
])
def test_bad_raw_file_is_refused(raw_cases, case, says):
    with pytest.raises(stability.StabilityError, match=says):
        stability.read_raw(raw_cases / case)


def test_missing_vector_is_refused(raw_cases):
    names, values = stability.read_raw(raw_cases / "ac.raw")
    with pytest.raises(stability.StabilityError, match="missing"):
        stability.column(names, values, "v(c)")


def test_node_voltages_leave_out_currents_and_device_nodes():
    names = ["time", "v(xdut.pg)", "i(vout)", "v(xdut.xm1#dbody)", "v(XDUT.NGF)"]
    found = stability.node_voltages(names, np.array([1e-4, 2.0, 1e-5, 0.1, 0.3]))
    assert found == {"xdut.pg": 2.0, "xdut.ngf": 0.3}


# Operating point checks


def state(nin, **others):
    return {"xdut.xcore.nin": nin, **{f"node{n}": 1.0 + n for n in range(12)}, **others}


def test_matching_states_pass():
    shift = stability.check_operating_point(state(0.66), state(0.6601))
    assert shift == pytest.approx(1e-4, rel=1e-6)


@pytest.mark.parametrize("settled, solved, says", [
    (0.02, 0.66, "in the settled transient"),
    (0.66, 0.02, "in the operating point"),
])
def test_zero_current_state_is_refused(settled, solved, says):
    with pytest.raises(stability.StabilityError, match=f"zero-current state") as error:
        stability.check_operating_point(state(settled), state(solved))
    assert says in str(error.value)


@pytest.mark.parametrize("first, second", [(0.5e-3, 3e-3), (3e-3, 0.5e-3)])
def test_largest_shift_is_found_in_either_order(first, second):
    settled = state(0.66, node3=1.0, node7=2.0)
    solved = state(0.66, node3=1.0 + first, node7=2.0 + second)
    worst = "node7" if second > first else "node3"
    with pytest.raises(stability.StabilityError, match=f"3.00 mV .* at {worst}"):
        stability.check_operating_point(settled, solved)


def test_too_few_common_nodes_are_refused():
    with pytest.raises(stability.StabilityError, match="share only"):
        stability.check_operating_point({"xdut.xcore.nin": 0.7}, {"xdut.xcore.nin": 0.7})


def test_settle_drift_known_answer():
    time = np.sort(np.concatenate((np.linspace(190e-6, 200e-6, 101), [193.33e-6])))
    current = 1e-5 * (1 + 0.001 * (time - 190e-6) / 10e-6)
    assert stability.settle_drift(time, current) == pytest.approx(0.0005 / 1.00075, rel=1e-6)


def test_settle_drift_needs_a_long_enough_record():
    time = np.linspace(199e-6, 200e-6, 11)
    with pytest.raises(stability.StabilityError, match="records less than"):
        stability.settle_drift(time, np.ones_like(time))


# Tian's combination on known networks


def probe_runs(a, b, c, d):
    """Both injections on a two-port with admittances [[a, b], [c, d]] seen from the M2 gate (x) and NGT (y)."""
    # voltage run: v_x - v_y = 1 and no net current into the two sides
    matrix = np.array([[np.ones_like(a), -np.ones_like(a)], [a + c, b + d]]).transpose(2, 0, 1)
    forward_v, return_v = np.linalg.solve(matrix, np.array([np.ones_like(a), np.zeros_like(a)]).T[..., None])[..., 0].T
    # current run: one ampere into the joined node
    node = 1 / (a + b + c + d)
    return_i = (c + d) * node
    return forward_v, return_v, 1 - return_i, return_i


def unilateral(gain, load_c=2e-12, output_g=5e-6, output_c=1e-12, pole_hz=1e6):
    s = 2j * math.pi * FREQUENCY
    a = s * load_c
    c = gain * output_g / (1 + s / (2 * math.pi * pole_hz))
    d = output_g + s * output_c
    return a, np.zeros_like(a), c, d


def test_tian_recovers_unilateral_return_ratio():
    a, b, c, d = unilateral(1.6)
    ratio = stability.tian_return_ratio(*probe_runs(a, b, c, d))
    assert np.allclose(ratio, c / (a + d), rtol=1e-9)
    assert ratio[0].real == pytest.approx(1.6, rel=1e-6)


def test_tian_sign_follows_the_feedback():
    a, b, c, d = unilateral(-1.6)
    ratio = stability.tian_return_ratio(*probe_runs(a, b, c, d))
    assert ratio[0].real == pytest.approx(-1.6, rel=1e-6)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_tian_matches_closed_form_on_bilateral_network(seed):
    # with Y = [[a, b], [c, d]] the combination reduces to (c - b) / (a + 2b + d)
    random = np.random.default_rng(seed)
    a, b, c, d = (random.normal(size=5) + 1j * random.normal(size=5) for _ in range(4))
    ratio = stability.tian_return_ratio(*probe_runs(a, b, c, d))
    assert np.allclose(ratio, (c - b) / (a + 2 * b + d), rtol=1e-9)


def test_tian_closed_loop_pole_gives_minus_one():
    # bilateral: the loop closes (sum of admittances zero) exactly where 1 + T is zero
    a, b, c, d = np.array([2 + 1j]), np.array([0.3 - 0.2j]), np.array([-1.1 + 0.4j]), np.array([0.0])
    d = -(a + b + c)
    ratio = stability.tian_return_ratio(*probe_runs(a, b, c, d + 1e-12))
    assert abs(1 + ratio[0]) < 1e-6


# Figures from a return ratio


def two_pole(gain, first_hz, second_hz):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def crossing(ratio_at, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(ratio_at(middle)) > 1 else (low, middle)
    return low


def test_two_pole_margin_known_answer():
    gain, first, second = 1.6, 3e5, 3e6
    margin, gain_dc, crossings = stability.loop_figures(FREQUENCY, two_pole(gain, first, second))
    cross = crossing(lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second)), 1, 1e10)
    expected = 180 - math.degrees(math.atan(cross / first) + math.atan(cross / second))
    assert margin == pytest.approx(expected, abs=0.1)
    assert crossings == [pytest.approx(cross, rel=0.01)]
    assert gain_dc == pytest.approx(-1.6, rel=1e-6)


def test_three_pole_loop_shows_negative_margin():
    s = 1j * FREQUENCY
    ratio = 20 / (1 + s / 1e6) ** 3
    margin, _, _ = stability.loop_figures(FREQUENCY, ratio)
    cross = crossing(lambda f: 20 / abs(1 + 1j * f / 1e6) ** 3, 1, 1e10)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(cross / 1e6)), abs=0.2)
    assert margin < -20


def test_positive_feedback_shows_no_margin():
    margin, gain_dc, _ = stability.loop_figures(FREQUENCY, two_pole(-1.6, 3e5, 3e6))
    assert gain_dc == pytest.approx(1.6, rel=1e-6)
    assert margin <= 0


def test_loop_below_one_gives_180():
    margin, gain_dc, crossings = stability.loop_figures(FREQUENCY, two_pole(0.8, 3e5, 3e6))
    assert margin == 180
    assert crossings == []
    assert gain_dc == pytest.approx(-0.8, rel=1e-6)


def test_loop_above_one_over_the_whole_sweep_is_refused():
    with pytest.raises(stability.StabilityError, match="stays above 1"):
        stability.loop_figures(FREQUENCY, np.full(len(FREQUENCY), 3.0 + 0j))


@pytest.mark.parametrize("phases", [(-60, -150), (-150, -60)])
def test_worst_of_two_crossings_in_either_order(phases):
    # |T| falls through 1, rises through 1 again, then falls for good
    frequency = np.array([1, 10, 100, 1e3, 1e4, 1e5, 1e6])
    magnitude = np.array([4, 2, 0.5, 0.5, 2, 0.5, 0.1])
    first, second = phases
    phase = np.array([0, first, first, second, second, second, second])
    ratio = magnitude * np.exp(1j * np.radians(phase))
    margin, _, crossings = stability.loop_figures(frequency, ratio)
    assert margin == pytest.approx(180 + min(phases), abs=1e-9)
    assert len(crossings) == 3


def test_three_pole_gain_margin_known_answer():
    # the phase reaches -180 degrees at sqrt(3) times the pole, where |ratio| is 0.8 / 8
    ratio = 0.8 / (1 + 1j * FREQUENCY / 1e6) ** 3
    assert stability.gain_margin_db(FREQUENCY, ratio) == pytest.approx(20.0, abs=0.05)


def test_gain_margin_below_unity_loop_is_not_infinite():
    # a loop under 1 everywhere can still sit close to oscillation; here it is 0.9 in phase
    ratio = 7.2 / (1 + 1j * FREQUENCY / 1e6) ** 3
    assert stability.gain_margin_db(FREQUENCY, ratio) == pytest.approx(-20 * math.log10(0.9), abs=0.05)


@pytest.mark.parametrize("magnitudes", [(0.5, 0.25), (0.25, 0.5)])
def test_worst_of_two_phase_crossings_in_either_order(magnitudes):
    frequency = np.array([1, 10, 100, 1e3, 1e4, 1e5, 1e6])
    first, second = magnitudes
    magnitude = np.array([0.8, first, first, first, second, second, second])
    phase = np.array([0, -170, -190, -170, -170, -190, -200])
    ratio = magnitude * np.exp(1j * np.radians(phase))
    assert stability.gain_margin_db(frequency, ratio) == pytest.approx(-20 * math.log10(max(magnitudes)), abs=1e-9)


@pytest.mark.parametrize("lean", [1e-4, -1e-4])
def test_gain_margin_of_positive_feedback_at_dc(lean):
    # a loop gain of +0.9 at DC: the ratio starts on -180 degrees, leaning either way
    ratio = -0.9 * np.exp(1j * lean) / (1 + 1j * FREQUENCY / 1e6) ** 2
    assert stability.gain_margin_db(FREQUENCY, ratio) == pytest.approx(-20 * math.log10(0.9), abs=0.01)


def test_gain_margin_without_a_phase_crossing_is_the_bound_at_the_top():
    ratio = two_pole(0.8, 3e5, 3e6)
    assert stability.gain_margin_db(FREQUENCY, ratio) == pytest.approx(-20 * math.log10(abs(ratio[-1])), rel=1e-9)


@pytest.mark.parametrize("frequency, ratio", [
    (FREQUENCY[::-1], two_pole(1.6, 3e5, 3e6)),
    (FREQUENCY[:-1], two_pole(1.6, 3e5, 3e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, two_pole(1.6, 3e5, 3e6))),
])
def test_garbled_sweep_is_refused_by_the_gain_margin(frequency, ratio):
    with pytest.raises(stability.StabilityError):
        stability.gain_margin_db(frequency, ratio)


@pytest.mark.parametrize("frequency, ratio", [
    (FREQUENCY[::-1], two_pole(1.6, 3e5, 3e6)),
    (FREQUENCY[:-1], two_pole(1.6, 3e5, 3e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, two_pole(1.6, 3e5, 3e6))),
    (FREQUENCY[:2], two_pole(1.6, 3e5, 3e6)[:2]),
])
def test_garbled_sweep_is_refused(frequency, ratio):
    with pytest.raises(stability.StabilityError):
        stability.loop_figures(frequency, ratio)


# ngspice logs and the command


@pytest.mark.parametrize("log, returncode", [
    ("Circuit: x\nError: unknown subckt: xdut.xcore.xloop.xmp1\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", 0),
    ("Warning: singular matrix:  check node xdut.pg\n", 0),
    ("Note: Transient op started\n", 0),
    ("Circuit: x\n", 1),
])
def test_failed_ngspice_run_is_found(log, returncode):
    assert stability.failure(log, returncode)


def test_clean_ngspice_run_passes():
    assert stability.failure("Circuit: x\nDoing analysis at TEMP = 27\nNote: Simulation executed\n", 0) is None


def run(**environment):
    base = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=base | environment, cwd=ROOT)


def test_command_fails_without_environment():
    done = run()
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_command_fails_on_missing_netlist(tmp_path, raw_cases):
    done = run(SIGNOFF_HEADER=str(raw_cases / "op.raw"), SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_DIR=str(tmp_path))
    assert done.returncode != 0
    assert "can't read" in done.stderr
    assert "phase_margin_deg" not in done.stdout


def test_command_fails_on_netlist_without_loop(tmp_path, raw_cases):
    done = run(SIGNOFF_HEADER=str(raw_cases / "op.raw"), SIGNOFF_NETLIST=str(raw_cases / "ac.raw"), SIGNOFF_DIR=str(tmp_path))
    assert done.returncode != 0
    assert "0 definitions of iref_core" in done.stderr
