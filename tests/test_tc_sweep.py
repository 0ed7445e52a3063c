"""Tests for the long sweep's record and its summary figures."""

import math
from pathlib import Path

import pytest

from benches import tc_sweep as sweep
from benches import trim as bench
from benches.tc_sweep import Figure, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tc_sweep"
SHORT_C = [-40, -20, 0]


def named(name):
    """The short sweep, -40 to 0 C in 20 C steps, read from the case file NAME.txt."""
    return bench.Analysis(name, 7, 29, -40, 0, 20)


def temperature_rows(current, corner="tt", supplies=sweep.SUPPLIES):
    """Temperature rows of one corner, current(temp_c, vdd) giving each output."""
    rows = []
    for vdd in supplies:
        for temp_c in sweep.TEMPS:
            row = Row(corner, "temp", temp_c, vdd, 7, 29)
            row.passed(current(temp_c, vdd))
            rows.append(row)
    return rows


# Box TC


def test_flat_output_gives_zero_tc():
    rows = temperature_rows(lambda temp_c, vdd: 10.0)
    assert sweep.box_tc(rows, "tt", 3.3) == Figure(0.0)


def test_straight_line_gives_its_box_tc():
    # 0.01 uA/C about 10 uA at the sweep's mid-point, 42.5 C: 1.65 uA over 165 C
    rows = temperature_rows(lambda temp_c, vdd: 10.0 + 0.01 * (temp_c - 42.5))
    assert len(sweep.sweep_rows(rows, "tt", 3.3)) == 35
    assert sweep.box_tc(rows, "tt", 3.3).value == pytest.approx(1000.0, rel=1e-12)


def test_box_tc_leaves_out_the_room_point():
    rows = temperature_rows(lambda temp_c, vdd: 20.0 if temp_c == 27 else 10.0)
    assert sweep.box_tc(rows, "tt", 3.3) == Figure(0.0)
    assert sweep.magnitude(rows, "tt") == Figure(20.0)


def test_failed_point_leaves_box_tc_unmeasured():
    rows = temperature_rows(lambda temp_c, vdd: 10.0)
    rows[5].failed("tc_sweep run failed (transient op)")
    figure = sweep.box_tc(rows, "tt", 3.0)
    assert figure.value is None
    assert "1 of 34 points failed" in figure.text("ppm/C")
    assert sweep.box_tc(rows, "tt", 3.3) == Figure(0.0)


def test_missing_sweep_is_not_a_zero():
    rows = temperature_rows(lambda temp_c, vdd: 10.0, supplies=(3.3,))
    assert sweep.box_tc(rows, "tt", 5.5).value is None
    assert sweep.line_pct(rows, "tt", 27).value is None


# Line and worst figures


def test_line_of_known_values():
    outputs = {3.0: 9.98, 3.3: 10.0, 4.5: 10.01, 5.5: 10.03}
    rows = temperature_rows(lambda temp_c, vdd: outputs[vdd])
    expected = 100 * 0.05 / (sum(outputs.values()) / 4)
    assert sweep.line_pct(rows, "tt", -40).value == pytest.approx(expected, rel=1e-12)
    assert sweep.line_pct(rows, "tt", 27).value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("steep", [3.0, 5.5], ids=["low-supply-worse", "high-supply-worse"])
def test_worst_box_tc_in_both_orders(steep):
    rows = temperature_rows(lambda temp_c, vdd: 10.0 + (0.02 if vdd == steep else 0.01) * (temp_c - 42.5))
    summary = sweep.summarize(rows, "tt")
    at, figure = sweep.worst(summary.box_tc)
    assert at == steep
    assert figure.value == pytest.approx(2000.0, rel=1e-12)


@pytest.mark.parametrize("values", [(5.0, 80.0), (80.0, 5.0)], ids=["second", "first"])
def test_worst_picks_the_largest(values):
    figures = {"a": Figure(values[0]), "b": Figure(values[1])}
    at, figure = sweep.worst(figures)
    assert figure.value == 80.0
    assert at == ("b" if values[1] == 80.0 else "a")


def test_worst_of_an_unmeasured_set_is_unmeasured():
    at, figure = sweep.worst({3.0: Figure(None, "34 of 34 points failed"), 5.5: Figure(80.0)})
    assert at is None and figure.value is None


def test_line_worst_at_the_hot_end():
    rows = temperature_rows(lambda temp_c, vdd: 10.0 + (0.002 * vdd if temp_c == 125 else 0.001 * vdd))
    at, figure = sweep.worst(sweep.summarize(rows, "tt").line)
    assert at == 125
    assert figure.value == pytest.approx(100 * 0.005 / (10.0 + 0.002 * 4.075), rel=1e-12)


# The record


def test_record_keeps_a_failed_point_with_its_reason(tmp_path):
    rows = sweep.planned_rows("ss_lowres")
    rows[0].failed("trimmed run failed (Note: transient op started), see build/tc_sweep/trimmed.log")
    rows[1].passed(10.05)
    path = tmp_path / "record.csv"
    sweep.write_record(path, ["commit: 0123456 (clean)", "date: then"], rows)

    lines = path.read_text().splitlines()
    assert lines[:2] == ["# commit: 0123456 (clean)", "# date: then"]
    assert lines[2] == ",".join(sweep.COLUMNS)
    assert len(lines) == 3 + len(rows) == 3 + 4 * 35 + 16 + 64
    assert lines[3] == ('ss_lowres,temp,-40,3,,,,failed,'
                        '"trimmed run failed (Note: transient op started), see build/tc_sweep/trimmed.log"')
    assert lines[4] == "ss_lowres,temp,-35,3,,,10.05,ok,"
    assert lines[5].endswith(",failed,not run")

    comments, again = sweep.read_record(path)
    assert comments == ["commit: 0123456 (clean)", "date: then"]
    assert [(row.status, row.reason, row.iout_ua) for row in again] == \
        [(row.status, row.reason, row.iout_ua) for row in rows]


def test_reason_carries_no_machine_path():
    row = Row("tt", "temp", 27, 3.3, 7, 29)
    row.failed(f"run failed,\n see {ROOT}/build/tc_sweep/tt/vdd_3v3/trimmed.log")
    assert row.reason == "run failed, see build/tc_sweep/tt/vdd_3v3/trimmed.log"


@pytest.mark.parametrize("status, iout_ua, reason", [
    ("ok", None, ""),
    ("ok", math.nan, ""),
    ("failed", None, ""),
    ("pending", None, "not run"),
], ids=["ok-without-current", "ok-not-finite", "failed-without-reason", "unknown-status"])
def test_record_refuses_a_row_it_cannot_stand_for(tmp_path, status, iout_ua, reason):
    row = Row("tt", "temp", 27, 3.3, 7, 29, iout_ua, status, reason)
    with pytest.raises(sweep.SweepError):
        sweep.write_record(tmp_path / "record.csv", [], [row])


def test_garbled_record_is_refused(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text("# commit: 0123456 (clean)\n" + ",".join(sweep.COLUMNS) + "\ntt,temp,-40,3.3,7,29,ten,ok,\n")
    with pytest.raises(sweep.SweepError, match="not a number"):
        sweep.read_record(path)


# Reading ngspice output


def test_sweep_file_gives_every_point():
    points = sweep.read_points(CASES, named("sweep"), 3.3)
    assert [(temp, round(iout, 6), reason) for temp, iout, reason in points] == \
        [(-40.0, 10.121933, ""), (-20.0, 10.104, ""), (0.0, 10.072, "")]


@pytest.mark.parametrize("case, message", [
    ("garbled", "not a row of numbers"),
    ("truncated", "do not match"),
    ("header_only", "a header and no points"),
    ("other_temps", "other temperatures"),
    ("absent", "cannot read"),
])
def test_garbled_or_missing_output_fails_every_point(case, message):
    points = sweep.read_points(CASES, named(case), 3.3)
    rows = [Row("tt", "temp", temp_c, 3.3, 7, 29) for temp_c in SHORT_C]
    sweep.fill(rows, points)
    assert [row.temp_c for row in rows] == SHORT_C
    for row in rows:
        assert row.status == "failed" and row.iout_ua is None
        assert message in row.reason


@pytest.mark.parametrize("case, failing, message", [
    ("not_running", -20.0, "loop not running"),
    ("wrong_supply", 0.0, "supply at 3 V, not 3.3 V"),
])
def test_bad_point_fails_alone(case, failing, message):
    points = sweep.read_points(CASES, named(case), 3.3)
    for temp, iout, reason in points:
        if temp == failing:
            assert iout is None and message in reason
        else:
            assert iout > 10 and reason == ""


def test_failed_run_fails_every_point(tmp_path, monkeypatch):
    def refuse(folder, name, deck):
        raise bench.BenchError(f"{name} run failed (Note: transient op started), see {folder}/{name}.log")

    monkeypatch.setattr(bench, "run_ngspice", refuse)
    # a file left from an earlier run must not be read
    (tmp_path / "sweep.txt").write_text((CASES / "sweep.txt").read_text())
    analyses = [named("sweep"), bench.point("room", 27, 7, 29)]
    points = sweep.run_points(tmp_path, "trimmed", "* deck\n", analyses, 3.3)
    assert sorted(points) == ["room", "sweep"]
    for name in points:
        assert all(iout is None and "transient op" in reason for _, iout, reason in points[name])


def test_corner_that_cannot_trim_keeps_every_row(tmp_path, monkeypatch):
    def refuse(folder, text, vdd):
        raise bench.BenchError("settle run failed (Note: transient op started), see settle.log")

    monkeypatch.setattr(sweep.CornerRun, "deck", lambda self, vdd: (tmp_path, "* deck\n"))
    monkeypatch.setattr(bench, "settle", refuse)
    messages = []
    run = sweep.sweep_corner(sweep.Corner("ss_lowres", "ss", "low", "low"), tmp_path / "ss_lowres", "",
                             tmp_path, messages.append)
    assert len(run.rows) == 4 * 35 + 16 + 64
    assert run.runs == 1 and run.result is None
    assert all(row.status == "failed" and row.reason.startswith("not trimmed: settle run failed (Note: transient op")
               for row in run.rows)
    assert any("not trimmed" in message for message in messages)
    assert "not trimmed" in sweep.trim_line(run)


# Settled output


def write_settle(folder, currents_ua):
    lines = [" time vout#branch"]
    lines += [f"{index * 1e-7:.6e} {-1e-6 * current:.9e}" for index, current in enumerate(currents_ua)]
    (folder / "settle.txt").write_text("\n".join(lines) + "\n")


def test_settled_output_is_the_mean_of_a_ringing_tail(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "settle", lambda folder, text, vdd: (text + "* seeded\n", 8.27))
    write_settle(tmp_path, [8.27 if index % 2 else 8.46 for index in range(401)])
    seeded, settled_ua = sweep.settle(tmp_path, "* deck\n", 3.0)
    assert seeded == "* deck\n* seeded\n"
    assert settled_ua == pytest.approx(8.365, rel=1e-9)


def test_garbled_settling_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "settle", lambda folder, text, vdd: (text, 8.27))
    (tmp_path / "settle.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(bench.BenchError, match="settling run"):
        sweep.settle(tmp_path, "* deck\n", 3.0)


def test_sweep_grid_takes_every_fifth_degree_and_fails_a_missing_one():
    points = [(float(temp), 10.0 + temp / 1000, "") for temp in range(-40, 126) if temp != 60]
    picked = sweep.on_sweep_grid(points)
    assert [point[0] for point in picked] == list(sweep.SWEEP_TEMPS)
    assert picked[0] == (-40.0, 10.0 - 0.04, "")
    missing = [point for point in picked if point[1] is None]
    assert len(missing) == 1 and missing[0][0] == 60 and "no point at 60 C" in missing[0][2]
