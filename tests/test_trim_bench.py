"""Tests for the trim bench's measurements and deck text."""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import trim as bench
from benches.trimbench_measure import (
    MeasureError,
    best_line_box,
    bow_pct,
    box_tc_ppm,
    centre_chord,
    check_running,
    read_wrdata,
    require_span,
    same_point,
    settling_change,
    slope_ppm,
    spread,
    window_mean,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_bench"
SWEEP = np.arange(-40.0, 126.0, 5.0)
COLUMNS = ("temp-sweep", "vout#branch", "v(xdut.xcore.nin)")


# Box TC


def test_box_tc_of_a_straight_line():
    current = 10.0 * (1 + 100e-6 * (SWEEP - 27))
    expected = 1e6 * (10.0 * 100e-6 * 165) / (10.0 * (1 + 100e-6 * (42.5 - 27)) * 165)
    assert len(SWEEP) == 34
    assert box_tc_ppm(SWEEP, current) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(99.845, abs=1e-3)


def test_box_tc_ignores_the_sign_of_the_slope():
    rising = 10.0 + 0.01 * (SWEEP - 42.5)
    assert box_tc_ppm(SWEEP, rising[::-1]) == pytest.approx(box_tc_ppm(SWEEP, rising), rel=1e-12)
    assert box_tc_ppm(SWEEP, rising) == pytest.approx(1e6 * 1.65 / (10.0 * 165), rel=1e-12)


@pytest.mark.parametrize("values", [[10.0, 10.3, 9.8, 10.0], [10.0, 9.8, 10.3, 10.0]],
                         ids=["high-first", "low-first"])
def test_box_tc_takes_both_extremes(values):
    temps = [-40.0, 0.0, 60.0, 125.0]
    assert box_tc_ppm(temps, values) == pytest.approx(1e6 * 0.5 / (np.mean(values) * 165), rel=1e-12)


def test_box_tc_uses_the_sweep_span():
    half = np.linspace(-40, 42.5, 34)
    current = 10.0 + np.linspace(0, 0.4, 34)
    assert box_tc_ppm(half, current) == pytest.approx(2 * box_tc_ppm(SWEEP, current), rel=1e-12)


def test_box_tc_of_a_flat_current_is_zero():
    assert box_tc_ppm(SWEEP, np.full(34, 10.0)) == 0.0


@pytest.mark.parametrize("temps, values", [
    ([], []),
    ([27.0], [10.0]),
    ([-40.0, 125.0], [10.0]),
    ([-40.0, 27.0, 125.0], [10.0, math.nan, 10.0]),
    ([-40.0, 27.0, 27.0], [10.0, 10.0, 10.0]),
    ([125.0, 27.0, -40.0], [10.0, 10.0, 10.0]),
    ([-40.0, 125.0], ["10", "ten"]),
    ([-40.0, 125.0], [-10.0, -10.0]),
], ids=["empty", "one-point", "lengths", "nan", "repeated", "falling", "text", "negative"])
def test_box_tc_refuses_bad_input(temps, values):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, values)


def test_require_span():
    require_span(SWEEP, -40, 125, 34)
    with pytest.raises(MeasureError, match="34"):
        require_span(SWEEP[::2], -40, 125, 34)
    with pytest.raises(MeasureError, match="not -40 to 125"):
        require_span(SWEEP[1:], -40, 125, 33)
    with pytest.raises(MeasureError, match="not -40 to 125"):
        require_span(SWEEP[:-1], -40, 125, 33)


# Bow after the best straight line


def test_bow_of_a_symmetric_parabola():
    # the vertex at 42.5 C falls between points, 2.5 C from the nearest
    curve = 10.0 - 1e-4 * (SWEEP - 42.5) ** 2
    box = 1e-4 * (82.5 ** 2 - 2.5 ** 2)
    assert best_line_box(SWEEP, curve) == pytest.approx((box, 0.0), abs=1e-12)
    assert bow_pct(SWEEP, curve) == pytest.approx(100 * box / np.mean(curve), rel=1e-12)
    assert bow_pct(SWEEP, curve) == pytest.approx(6.97, abs=0.01)


def test_bow_removes_any_slope():
    curve = 10.0 - 1e-4 * (SWEEP - 42.5) ** 2
    tilted = curve + 0.02 * (SWEEP - 42.5)
    box, slope = best_line_box(SWEEP, tilted)
    assert box == pytest.approx(1e-4 * (82.5 ** 2 - 2.5 ** 2), rel=1e-9)
    assert slope == pytest.approx(0.02, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1], ids=["convex", "concave"])
def test_bow_of_an_offset_parabola(sign):
    # y = T^2 over 0 to 1: the chord leaves a sag of exactly 1/4
    temps = np.linspace(0, 1, 101)
    box, slope = best_line_box(temps, 5.0 + sign * temps ** 2)
    assert box == pytest.approx(0.25, abs=1e-12)
    assert slope == pytest.approx(sign * 1.0, abs=1e-12)


def test_bow_of_a_line_is_zero():
    assert bow_pct(SWEEP, 10.0 + 0.003 * SWEEP) == pytest.approx(0.0, abs=1e-9)


def test_best_line_beats_every_other_slope():
    rng = np.random.default_rng(3)
    curve = 10.0 + 0.01 * SWEEP + rng.normal(0, 0.05, len(SWEEP))
    box, _ = best_line_box(SWEEP, curve)
    for slope in np.linspace(-0.01, 0.03, 4001):
        residual = curve - slope * SWEEP
        assert residual.max() - residual.min() >= box - 1e-12


def test_bow_refuses_bad_input():
    with pytest.raises(MeasureError):
        bow_pct([-40.0, 125.0], [10.0, 10.0])
    with pytest.raises(MeasureError):
        bow_pct(SWEEP, np.full(34, -1.0))
    with pytest.raises(MeasureError):
        bow_pct(SWEEP, np.full(33, 10.0))


# Slopes at 27 C


@pytest.mark.parametrize("slope", [3000e-6, -3000e-6], ids=["rising", "falling"])
def test_slope_of_a_line(slope):
    temps = [17.0, 22.0, 27.0, 32.0, 37.0]
    values = [5.0 * (1 + slope * (t - 27)) for t in temps]
    assert slope_ppm(temps, values, 27) == pytest.approx(1e6 * slope, rel=1e-9)


def test_slope_of_an_exponential():
    temps = np.arange(17.0, 38.0, 5.0)
    assert slope_ppm(temps, np.exp(0.002 * temps), 27) == pytest.approx(2000.0, abs=0.5)


def test_slope_is_taken_at_the_named_temperature():
    temps = np.arange(17.0, 38.0, 5.0)
    values = 1.0 + 1e-4 * (temps - 17) ** 2
    assert slope_ppm(temps, values, 27) == pytest.approx(1e6 * 2e-4 * 10 / 1.01, rel=1e-9)
    assert slope_ppm(temps, values, 17) == pytest.approx(0.0, abs=1e-6)


def test_slope_refuses_bad_input():
    with pytest.raises(MeasureError, match="outside"):
        slope_ppm([17.0, 22.0, 27.0], [1.0, 1.1, 1.2], 40)
    with pytest.raises(MeasureError, match="at least 3"):
        slope_ppm([17.0, 27.0], [1.0, 1.1], 27)
    with pytest.raises(MeasureError, match="zero"):
        slope_ppm([17.0, 27.0, 37.0], [-1.0, 0.0, 1.0], 27)


# Loop running


def test_running_loop_passes():
    check_running(SWEEP, np.full(34, 0.65), np.full(34, 10.0), "sweep")


@pytest.mark.parametrize("index", [0, 33], ids=["first", "last"])
def test_stopped_point_is_named(index):
    nin = np.full(34, 0.65)
    nin[index] = 0.05
    with pytest.raises(MeasureError, match=f"at {SWEEP[index]:g} C"):
        check_running(SWEEP, nin, np.full(34, 10.0), "sweep")


@pytest.mark.parametrize("index", [0, 33], ids=["first", "last"])
def test_low_output_is_named(index):
    iout = np.full(34, 10.0)
    iout[index] = 0.2
    with pytest.raises(MeasureError, match=f"at {SWEEP[index]:g} C"):
        check_running(SWEEP, np.full(34, 0.65), iout, "sweep")


@pytest.mark.parametrize("nin, iout", [
    ([math.nan], [10.0]),
    ([0.65], [math.nan]),
    ([0.4], [10.0]),
    ([0.65], [1.0]),
    ([0.65], [-10.0]),
], ids=["nin-nan", "iout-nan", "nin-at-limit", "iout-at-limit", "iout-negative"])
def test_running_refuses_doubtful_points(nin, iout):
    with pytest.raises(MeasureError, match="not running"):
        check_running([27.0], nin, iout, "point")


def test_running_refuses_bad_shapes():
    with pytest.raises(MeasureError):
        check_running([], [], [], "empty")
    with pytest.raises(MeasureError):
        check_running([27.0, 125.0], [0.65], [10.0, 10.0], "short")
    with pytest.raises(MeasureError):
        check_running([27.0], ["high"], [10.0], "text")


# Settling


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-6, 11)
    assert window_mean(time, 2.0 * time / 1e-6, 2.5e-6, 7.5e-6) == pytest.approx(10.0, rel=1e-12)


def test_settling_change_of_a_ramp():
    time = np.linspace(0, 40e-6, 401)
    values = 10.0 + 0.01 * time / 1e-6
    # window means 10.325 (30 to 35 us) and 10.375 (35 to 40 us)
    assert settling_change(time, values, 5e-6) == pytest.approx(0.05 / 10.375, rel=1e-9)
    assert settling_change(time, values[::-1], 5e-6) == pytest.approx(0.05 / 10.025, rel=1e-9)
    assert settling_change(time, np.full(401, 10.0), 5e-6) == 0.0


def test_settling_refuses_bad_input():
    time = np.linspace(0, 8e-6, 9)
    with pytest.raises(MeasureError, match="outside"):
        settling_change(time, np.full(9, 10.0), 5e-6)
    with pytest.raises(MeasureError, match="zero"):
        settling_change(np.linspace(0, 40e-6, 41), np.zeros(41), 5e-6)
    with pytest.raises(MeasureError):
        settling_change(["a", "b"], [1.0, 1.0], 5e-6)


def write_settle(path, iout_ua, nin_v=0.8):
    time = np.linspace(0, 40e-6, len(iout_ua))
    rows = [f" time {bench.IOUT} {bench.NIN}"]
    rows += [f" {t:.10e} {-i * 1e-6:.10e} {nin_v:.10e}" for t, i in zip(time, iout_ua)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("last", [10.4, 9.6])
def test_settled_output_is_the_window_mean_not_a_ringing_last_sample(tmp_path, last):
    # 10.0 uA with the last sample thrown 4 % either way, as trapezoidal ringing does
    values = np.full(401, 10.0)
    values[-1] = last
    write_settle(tmp_path / "settle.txt", values)
    # the trapezoid gives the thrown sample half a step of the 50-step window
    assert bench.settled_output(tmp_path / "settle.txt") == pytest.approx(10.0 + (last - 10.0) / 100, rel=1e-6)


def test_settled_output_refuses_a_moving_or_dead_run(tmp_path):
    write_settle(tmp_path / "moving.txt", np.linspace(8.0, 10.0, 401))
    with pytest.raises(bench.BenchError, match="still moving"):
        bench.settled_output(tmp_path / "moving.txt")
    write_settle(tmp_path / "dead.txt", np.full(401, 10.0), nin_v=0.0)
    with pytest.raises(bench.BenchError):
        bench.settled_output(tmp_path / "dead.txt")
    (tmp_path / "garbled.txt").write_text(f" time {bench.IOUT} {bench.NIN}\n 0 x 1\n")
    with pytest.raises(bench.BenchError):
        bench.settled_output(tmp_path / "garbled.txt")
    with pytest.raises(bench.BenchError):
        bench.settled_output(tmp_path / "missing.txt")


# Spread of the mismatch samples


@pytest.mark.parametrize("values, extreme_pct, index", [
    ([10.0, 10.5, 9.2, 10.3], -8.0 / 1.0, 2),
    ([10.0, 9.5, 10.8, 9.7], 8.0 / 1.0, 2),
], ids=["low-extreme", "high-extreme"])
def test_spread_signs_the_extreme(values, extreme_pct, index):
    mean, sigma_pct, extreme, where = spread(values)
    assert mean == pytest.approx(10.0, abs=1e-12)
    assert sigma_pct == pytest.approx(100 * np.std(values, ddof=1) / 10.0, rel=1e-12)
    assert extreme == pytest.approx(extreme_pct, abs=1e-9)
    assert where == index


def test_spread_sigma_known_answer():
    mean, sigma_pct, _, _ = spread([9.0, 11.0])
    assert mean == 10.0
    assert sigma_pct == pytest.approx(100 * math.sqrt(2) / 10.0, rel=1e-12)


@pytest.mark.parametrize("values", [[], [10.0], [10.0, math.nan], [-1.0, -2.0], ["a", "b"]],
                         ids=["empty", "one", "nan", "negative", "text"])
def test_spread_refuses_bad_input(values):
    with pytest.raises(MeasureError):
        spread(values)


def test_same_point():
    assert same_point(10.0, 10.0 + 5e-6, 1e-6)
    assert not same_point(10.0, 10.0 + 2e-5, 1e-6)
    assert not same_point(10.0, math.nan, 1e-6)


# ngspice data files


def test_read_wrdata():
    data = read_wrdata(CASES / "sweep.txt", COLUMNS)
    assert list(data["temp-sweep"]) == [-40.0, 27.0, 125.0]
    assert data["vout#branch"][1] == pytest.approx(-1.02441599e-05, rel=1e-12)
    assert data["v(xdut.xcore.nin)"][2] == pytest.approx(0.516391845, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no points"),
    ("no_nin.txt", "no column"),
    ("ragged.txt", "do not match"),
    ("garbled.txt", "not a row of numbers"),
    ("not_finite.txt", "not finite"),
])
def test_read_wrdata_refuses(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, COLUMNS)


def test_log_failures():
    assert bench.log_failure((CASES / "clean_run.log").read_text()) is None
    assert bench.log_failure((CASES / "failed_run.log").read_text()) == "Error: no such vector nonexistent"
    assert "Timestep too small" in bench.log_failure((CASES / "aborted_run.log").read_text())


# Deck text


def test_code_bits():
    assert bench.code_bits(8, 32) == {"tc3": 1, "tc2": 0, "tc1": 0, "tc0": 0,
                                      "mag5": 1, "mag4": 0, "mag3": 0, "mag2": 0, "mag1": 0, "mag0": 0}
    bits = bench.code_bits(5, 38)
    assert [bits[pin] for pin in bench.TC_PINS] == [0, 1, 0, 1]
    assert [bits[pin] for pin in bench.MAG_PINS] == [1, 0, 0, 1, 1, 0]
    for tc_code, mag_code in [(16, 32), (-1, 32), (8, 64), (8, -1)]:
        with pytest.raises(bench.BenchError):
            bench.code_bits(tc_code, mag_code)


def test_alter_lines_drive_pins_to_the_supply():
    lines = bench.alter_lines(12, 1, 3.3)
    assert "alter vtc3 dc = 3.3" in lines and "alter vtc2 dc = 3.3" in lines
    assert "alter vtc1 dc = 0" in lines and "alter vmag0 dc = 3.3" in lines
    assert "alter vmag5 dc = 0" in lines
    assert len(lines) == 10


def test_untrimmed_pins_in_the_circuit():
    text = bench.pin_lines()
    assert "vtc3 tc3_drive 0 dc {vdd}" in text and "vmag5 mag5_drive 0 dc {vdd}" in text
    assert "vtc2 tc2_drive 0 dc 0" in text and "rmag0 mag0_drive mag0 1k" in text


def test_every_dc_run_shares_the_circuit_text(tmp_path):
    probes = ("@m.xdut.xtcdac.xmtsw3.msky130_fd_pr__nfet_g5v0d10v5[id]",)
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt iref_tcdac VDD\n.ends\n")
    text = bench.circuit_text(Path("/h/header.spice"), cells) + ".include nodeset.spice\n"
    rows = text + bench.control_text(bench.rows_analyses(probes), 3.3, probes)
    decks = [text + bench.control_text(bench.trimmed_analyses(tc, mag), 3.3, probes)
             for tc, mag in [(0, 0), (8, 32), (15, 63)]]
    circuit = rows[:rows.index(".control")]
    assert circuit == text
    assert all(deck[:deck.index(".control")] == circuit for deck in decks)
    assert decks[0] != decks[2]


def test_schematic_core_is_included_only_when_the_cells_lack_one(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt iref_tcdac VDD\n.ends\n")
    assert "spice/iref_core.spice" in bench.circuit_text(Path("/h/header.spice"), cells)
    cells.write_text("* extracted\n.subckt iref_core VDD VSS PG PC NGF NGT ND NGD NCAS\n.ends\n")
    text = bench.circuit_text(Path("/h/header.spice"), cells)
    assert "spice/iref_core.spice" not in text and "spice/iref_macro.spice" in text


def test_rows_cover_the_tester_table():
    analyses = bench.rows_analyses(())
    rows = [(a.start_c, a.tc_code, a.mag_code) for a in analyses if a.name.startswith("row_")]
    assert rows == list(bench.trim.TRIM_ROWS)
    assert len(rows) == 11
    assert [mag for temp, tc, mag in rows if (temp, tc) == (27, 8)] == [0, 1, 2, 4, 8, 16, 32]
    # code 63 is simulated for the record only, to check the bits' sum against it
    record = next(a for a in analyses if a.name == "record_mag63")
    assert (record.temps, record.tc_code, record.mag_code) == ([27], 8, 63)
    assert (27, 8, 63) not in rows
    sweep = next(a for a in analyses if a.name == "untrimmed_sweep")
    assert len(sweep.temps) == 34 and sweep.temps[0] == -40 and sweep.temps[-1] == 125
    slopes = next(a for a in analyses if a.name == "untrimmed_slopes")
    assert 27 in slopes.temps


def test_trimmed_sweep_points():
    sweep = bench.trimmed_analyses(9, 37)[1]
    assert (sweep.tc_code, sweep.mag_code) == (9, 37)
    assert len(sweep.temps) >= 34 and sweep.temps[0] == -40 and sweep.temps[-1] == 125


def test_nodeset_text():
    text = bench.nodeset_text((CASES / "settled_state.txt").read_text())
    assert text.splitlines() == [".nodeset v(xdut.xcore.nin)=0.65737", ".nodeset v(xdut.pg)=2.11423",
                                 ".nodeset v(xdut.xcore.xloop.xr1.rb)=0", ".nodeset v(xdut.nsum)=0.318719"]
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.nodeset_text((CASES / "garbled_state.txt").read_text())
    with pytest.raises(bench.BenchError, match="no node"):
        bench.nodeset_text((CASES / "top_only_state.txt").read_text())
    with pytest.raises(bench.BenchError, match="no node"):
        bench.nodeset_text("")


def leaf_text():
    cells = ["iref_loop", "iref_startup", "iref_subtract", "iref_tcdac", "iref_magdac", "iref_out"]
    return "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in cells)


def test_probes_of_the_leaf_netlist():
    # the minuend's unit count follows the subtraction block, one probe a unit
    text = leaf_text()
    units = [line for line in text.splitlines() if line.startswith("xmm_")]
    probes = bench.find_probes(text)
    assert len(units) >= 2
    assert len(probes.minuend) == len(units)
    assert probes.minuend[0] == "@m.xdut.xcore.xsubtract.xmm_000.msky130_fd_pr__pfet_g5v0d10v5[id]"
    assert probes.subtrahend == ("@m.xdut.xcore.xsubtract.xmsc.msky130_fd_pr__nfet_g5v0d10v5[id]",
                                 "@m.xdut.xtcdac.xmtsw3.msky130_fd_pr__nfet_g5v0d10v5[id]")


def test_probes_of_an_extracted_core_follow_the_nets():
    probes = bench.find_probes((ROOT / "tests" / "cases" / "trim_bench" / "extracted_core.spice").read_text())
    assert probes.minuend == ("@m.xdut.xcore.x7.msky130_fd_pr__pfet_g5v0d10v5[id]",
                              "@m.xdut.xcore.x9.msky130_fd_pr__pfet_g5v0d10v5[id]")
    assert probes.subtrahend == ("@m.xdut.xcore.x20.msky130_fd_pr__nfet_g5v0d10v5[id]",
                                 "@m.xdut.xtcdac.xmtsw3.msky130_fd_pr__nfet_g5v0d10v5[id]")
    assert [probes.sign(vector) for vector in probes.vectors] == [1, -1, -1, 1]


def test_probes_of_an_extracted_core_tell_the_subtrahend_cascode_from_m7s():
    text = (ROOT / "tests" / "cases" / "trim_bench" / "extracted_core.spice").read_text()
    probes = bench.find_probes(text.replace("xsubtract_ds", "net_9_1").replace("xsubtract_n7", "net_9_2"))
    assert probes.subtrahend[0] == "@m.xdut.xcore.x20.msky130_fd_pr__nfet_g5v0d10v5[id]"


def test_probes_of_an_extracted_core_refuse_a_missing_cascode():
    text = (ROOT / "tests" / "cases" / "trim_bench" / "extracted_core.spice").read_text()
    with pytest.raises(bench.BenchError, match="extracted core lacks"):
        bench.find_probes(text.replace("X20 xsubtract_ds NCAS ND", "X20 xsubtract_ds NCAS NGF"))


def test_probes_refuse_a_netlist_without_them():
    text = leaf_text()
    start = text.index(".subckt iref_tcdac")
    without = text[:start] + text[text.index(".ends iref_tcdac", start) + len(".ends iref_tcdac"):]
    with pytest.raises(bench.BenchError, match="lacks the probed devices"):
        bench.find_probes(without)
    with pytest.raises(bench.BenchError):
        bench.find_probes("")


# Box-centring chord


def centred_part(best_code, vertex_c=42.5):
    temps = np.arange(-40.0, 125.1, 5.0)
    hump = 10.0 - 1e-4 * (temps - vertex_c) ** 2
    per_code = 0.05 + 0.002 * (temps - vertex_c)

    def at(code):
        return hump + (code - best_code) * per_code

    expected_tau = (10.0 - 1e-4 * (125 - vertex_c) ** 2) / (10.0 - 1e-4 * (27 - vertex_c) ** 2) - 1
    return temps, at, expected_tau


@pytest.mark.parametrize("best_code", [3.0, 11.5, -6.2])
def test_centre_chord_known_answer(best_code):
    temps, at, expected_tau = centred_part(best_code)
    code, tau = centre_chord(temps, at(4), at(12), 4, 12, 27, 125)
    assert code == pytest.approx(best_code, abs=0.011)
    assert tau == pytest.approx(expected_tau, abs=1e-4)
    assert tau < -0.05


def test_centre_chord_either_order():
    temps, at, expected_tau = centred_part(9.0)
    forward = centre_chord(temps, at(4), at(12), 4, 12, 27, 125)
    backward = centre_chord(temps, at(12), at(4), 12, 4, 27, 125)
    assert forward == pytest.approx(backward, abs=1e-9)


def test_centre_chord_refuses_bad_input():
    temps, at, _ = centred_part(9.0)
    with pytest.raises(MeasureError):
        centre_chord(temps, at(4)[:-1], at(12), 4, 12, 27, 125)
    with pytest.raises(MeasureError):
        centre_chord(temps, at(4), at(12), 4, 4, 27, 125)
    with pytest.raises(MeasureError):
        centre_chord(temps[:10], at(4)[:10], at(12)[:10], 4, 12, 27, 125)
    with pytest.raises(MeasureError):
        centre_chord(temps, at(4), [math.nan] * len(temps), 4, 12, 27, 125)
    # a best code beyond the searched span is not a centre
    with pytest.raises(MeasureError):
        centre_chord(temps, *[centred_part(80.0)[1](code) for code in (4, 12)], 4, 12, 27, 125)


def test_mismatch_run_reads_a_drawn_cell_from_its_extraction(tmp_path):
    from benches import mc
    config = {"library": {"cells": ["iref_core", "iref_out"], "schematic": "spice/{cell}.spice"},
              "cell": [{"name": "iref_core", "layout": "build/gds/iref_core.gds"}]}
    (tmp_path / "iref_core.spice").write_text("* extracted\n.subckt iref_core VDD VSS\n.ends\n")
    text = mc.leaf_netlist(config, tmp_path)
    assert "* extracted" in text and ".subckt iref_out" in text
    with pytest.raises(SystemExit, match="iref_core.spice is missing"):
        mc.leaf_netlist(config, tmp_path / "none")


# Runs that needed ngspice's transient operating point


def test_a_transient_operating_point_alone_is_told_from_other_failures():
    fallback = (CASES / "transient_op_run.log").read_text()
    assert bench.log_failure(fallback) == "Note: Transient op started"
    assert bench.common.fallback_only(fallback)
    assert not bench.common.fallback_only(fallback + "Error: no such vector nonexistent\n")
    assert not bench.common.fallback_only("Error: no such vector nonexistent\n" + fallback)
    for name in ("clean_run.log", "failed_run.log", "aborted_run.log"):
        assert not bench.common.fallback_only((CASES / name).read_text())
    # gmin stepping that succeeds is no fault
    assert not bench.common.fallback_only("Note: Starting dynamic gmin stepping\n"
                                          "Note: Dynamic gmin stepping completed\n")


def fake_ngspice(monkeypatch, log_text, returncode=0):
    def run(arguments, cwd, stdout, stderr, timeout):
        stdout.write(log_text)
        return type("Done", (), {"returncode": returncode})()
    monkeypatch.setattr(bench.subprocess, "run", run)


def test_run_ngspice_raises_its_own_error_for_a_transient_operating_point(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, (CASES / "transient_op_run.log").read_text())
    with pytest.raises(bench.TransientOperatingPoint, match="rows run needed ngspice's transient operating point"):
        bench.run_ngspice(tmp_path, "rows", "* deck\n")


@pytest.mark.parametrize("log, returncode", [
    ("transient_op_run.log", 1),
    ("failed_run.log", 0),
    ("aborted_run.log", 0),
], ids=["fallback-and-exit-status", "error", "aborted"])
def test_run_ngspice_keeps_other_failures_fatal(tmp_path, monkeypatch, log, returncode):
    text = (CASES / log).read_text()
    fake_ngspice(monkeypatch, text, returncode)
    with pytest.raises(bench.BenchError) as caught:
        bench.run_ngspice(tmp_path, "rows", "* deck\n")
    assert not isinstance(caught.value, bench.TransientOperatingPoint)


def test_power_up_groups_of_the_tester_rows():
    analyses = bench.rows_analyses(())
    groups = bench.power_up_groups(analyses)
    starts = [(group[0].tc_code, group[0].mag_code, group[0].start_c) for group in groups]
    assert len(groups) == 16 and len(set(starts)) == 16
    assert sum(len(group) for group in groups) == len(analyses) == 17
    # the untrimmed row at 27 C shares the reference's power-up
    assert [a.name for a in groups[0]] == ["rows_reference", f"row_{bench.trim.TRIM_ROWS.index((27, 8, 32)) + 1}"]
    assert starts[-4:] == [(8, 32, -40), (4, 32, -40), (12, 32, -40), (8, 32, 17)]


@pytest.mark.parametrize("codes, count", [((8, 32), 2), ((10, 20), 3)])
def test_power_up_groups_of_the_trimmed_run(codes, count):
    assert len(bench.power_up_groups(bench.trimmed_analyses(*codes))) == count


def test_power_up_is_a_transient_from_zero_at_its_own_codes_and_temperature():
    deck = bench.settle_control(3.0, (4, 32), -40, "a_start.txt", "a_state.txt", from_zero=True)
    assert "option temp=-40\ntran 100n 40u 0 100n uic\n" in deck
    assert "alter vtc2 dc = 3" in deck and "alter vtc3 dc = 0" in deck
    assert "wrdata a_start.txt" in deck and "wrnodev a_state.txt" in deck
    settle = bench.settle_control(3.3)
    assert "option temp=27\ntran 100n 40u 0 100n\n" in settle and "uic" not in settle
    assert "wrdata settle.txt" in settle and "wrnodev settled_state.txt" in settle


def write_power_up(folder, name, iout_ua=10.0, state=True):
    write_settle(folder / f"{name}_start.txt", np.full(401, iout_ua))
    if state:
        (folder / f"{name}_state.txt").write_text((CASES / "settled_state.txt").read_text())


def test_power_up_seeds_the_deck_with_its_own_state(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, name, deck: decks.append((name, deck)))
    write_power_up(tmp_path, "rows_tc_low_sweep", 12.0)
    seeded, started_ua = bench.power_up(tmp_path, "* circuit\n", "rows_tc_low_sweep", 4, 32, -40, 3.0)
    assert started_ua == pytest.approx(12.0, rel=1e-9)
    assert seeded == "* circuit\n.include rows_tc_low_sweep_nodeset.spice\n"
    assert (tmp_path / "rows_tc_low_sweep_nodeset.spice").read_text().startswith(".nodeset v(xdut.xcore.nin)=0.65737")
    [(name, deck)] = decks
    assert name == "rows_tc_low_sweep_start" and deck.startswith("* circuit\n.control")
    assert "option temp=-40" in deck and " uic" in deck


def test_power_up_refuses_a_missing_or_garbled_result(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, name, deck: None)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.power_up(tmp_path, "", "none", 8, 32, 27, 3.0)
    write_power_up(tmp_path, "stateless", state=False)
    with pytest.raises(bench.BenchError, match="stateless: power-up at 125 C wrote no state"):
        bench.power_up(tmp_path, "", "stateless", 8, 32, 125, 3.0)
    write_power_up(tmp_path, "garbled")
    (tmp_path / "garbled_state.txt").write_text((CASES / "garbled_state.txt").read_text())
    with pytest.raises(bench.BenchError, match="garbled: power-up at 27 C: unreadable"):
        bench.power_up(tmp_path, "", "garbled", 8, 32, 27, 3.0)
    write_power_up(tmp_path, "dead", iout_ua=0.0)
    with pytest.raises(bench.BenchError, match="not running"):
        bench.power_up(tmp_path, "", "dead", 8, 32, 27, 3.0)


class FakeRuns:
    """run_analyses and power_up stand-ins: the one-deck run ends as told, every power-up settles at its own output."""

    def __init__(self, one_deck=None, started_ua=10.0, first_ua=10.0, rerun=None):
        self.one_deck, self.started_ua, self.first_ua, self.rerun = one_deck, started_ua, first_ua, rerun
        self.runs, self.power_ups = [], []

    def run_analyses(self, folder, name, text, analyses, vdd, probes):
        self.runs.append((name, text, [analysis.name for analysis in analyses]))
        failure = self.one_deck if len(self.runs) == 1 else self.rerun
        if failure:
            raise failure
        return {analysis.name: {"iout_ua": np.array([self.first_ua] * len(analysis.temps)), "text": text}
                for analysis in analyses}

    def power_up(self, folder, text, name, tc_code, mag_code, temp_c, vdd):
        self.power_ups.append((name, tc_code, mag_code, temp_c))
        return text + f".include {name}_nodeset.spice\n", self.started_ua


def run_settled(monkeypatch, tmp_path, fake, analyses=None):
    monkeypatch.setattr(bench, "run_analyses", fake.run_analyses)
    monkeypatch.setattr(bench, "power_up", fake.power_up)
    analyses = bench.rows_analyses(()) if analyses is None else analyses
    return bench.run_settled(tmp_path, "rows", "* circuit\n", "* circuit\n.include nodeset.spice\n", analyses, 3.0, ())


def test_a_converged_run_costs_one_deck(tmp_path, monkeypatch):
    fake = FakeRuns()
    results = run_settled(monkeypatch, tmp_path, fake)
    assert fake.power_ups == [] and len(fake.runs) == 1
    assert fake.runs[0][1] == "* circuit\n.include nodeset.spice\n"
    assert len(results) == 17


def test_a_transient_operating_point_reruns_every_analysis_from_its_own_power_up(tmp_path, monkeypatch):
    (tmp_path / "untrimmed_sweep.txt").write_text("left by the voided run\n")
    fake = FakeRuns(one_deck=bench.TransientOperatingPoint("rows run needed it"))
    results = run_settled(monkeypatch, tmp_path, fake)
    assert not (tmp_path / "untrimmed_sweep.txt").exists()
    assert len(fake.power_ups) == 16 and len(fake.runs) == 17
    assert ("rows_untrimmed_sweep", 8, 32, -40) in fake.power_ups
    assert ("rows_row_3", 4, 32, 125) in fake.power_ups
    assert ("rows_untrimmed_slopes", 8, 32, 17) in fake.power_ups
    assert set(results) == {analysis.name for analysis in bench.rows_analyses(())}
    # each analysis is read from the run seeded by its own power-up
    assert results["tc_high_sweep"]["text"] == "* circuit\n.include rows_tc_high_sweep_nodeset.spice\n"
    assert results["row_1"]["text"] == "* circuit\n.include rows_row_1_nodeset.spice\n"


@pytest.mark.parametrize("started_ua, first_ua", [(10.0, 10.03), (10.03, 10.0)], ids=["low-start", "high-start"])
def test_a_rerun_must_start_where_its_power_up_settled(tmp_path, monkeypatch, started_ua, first_ua):
    fake = FakeRuns(one_deck=bench.TransientOperatingPoint("rows"), started_ua=started_ua, first_ua=first_ua)
    with pytest.raises(bench.BenchError, match="rows_reference: at 27 C the operating point gives"):
        run_settled(monkeypatch, tmp_path, fake)


@pytest.mark.parametrize("started_ua, first_ua", [(10.0, 10.015), (10.015, 10.0)], ids=["low-start", "high-start"])
def test_a_rerun_within_the_seed_tolerance_passes(tmp_path, monkeypatch, started_ua, first_ua):
    fake = FakeRuns(one_deck=bench.TransientOperatingPoint("rows"), started_ua=started_ua, first_ua=first_ua)
    assert len(run_settled(monkeypatch, tmp_path, fake)) == 17


def test_a_rerun_that_needs_the_fallback_again_fails(tmp_path, monkeypatch):
    fake = FakeRuns(one_deck=bench.TransientOperatingPoint("rows"),
                    rerun=bench.TransientOperatingPoint("rows_rows_reference run needed it"))
    with pytest.raises(bench.TransientOperatingPoint, match="rows_rows_reference"):
        run_settled(monkeypatch, tmp_path, fake)


def test_other_failures_of_the_one_deck_run_are_not_rerun(tmp_path, monkeypatch):
    fake = FakeRuns(one_deck=bench.BenchError("rows run failed (Error: singular matrix)"))
    with pytest.raises(bench.BenchError, match="singular matrix"):
        run_settled(monkeypatch, tmp_path, fake)
    assert fake.power_ups == []


def test_run_settled_refuses_no_analyses(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="no analyses"):
        run_settled(monkeypatch, tmp_path, FakeRuns(), analyses=[])
