"""Tests for the exit status of make sim."""

import shutil
from pathlib import Path

import pytest

from benches import sim_status

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sim_status"


def run_folder(tmp_path, *cases):
    """A signoff sim output folder holding one op run log for each case."""
    for index, case in enumerate(cases):
        run = tmp_path / "spec" / "op" / f"ss_temp_-40.0_vdd_3.{index}"
        run.mkdir(parents=True)
        shutil.copy(CASES / case, run / "run.log")
    return tmp_path


def test_settled_run_gives_its_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, "settled.log")
    assert sim_status.read_figure(sim_status.find_log(folder)) == 26.1204
    assert sim_status.main([str(folder), "ss, -40 C, 3.0 V"]) == 0
    assert "IOUT = 26.1204 uA" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("not_started.log", "printed no iout_ua"),
    ("ringing.log", "printed no iout_ua"),
    ("failed.log", "op run failed"),
    ("garbled.log", "not a number"),
    ("not_finite.log", "not finite"),
    ("twice.log", "2 times"),
])
def test_failed_runs_exit_non_zero(tmp_path, capsys, case, message):
    folder = run_folder(tmp_path, case)
    with pytest.raises(sim_status.StatusError, match=message):
        sim_status.read_figure(sim_status.find_log(folder))
    assert sim_status.main([str(folder), "tt"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("make sim: tt: ") and message in error


def test_no_run_or_two_runs_fail(tmp_path):
    with pytest.raises(sim_status.StatusError, match="0 op run logs"):
        sim_status.find_log(tmp_path)
    assert sim_status.main([str(tmp_path / "absent"), "tt"]) == 1
    with pytest.raises(sim_status.StatusError, match="2 op run logs"):
        sim_status.find_log(run_folder(tmp_path / "two", "settled.log", "settled.log"))


def test_unreadable_log_fails(tmp_path):
    with pytest.raises(sim_status.StatusError, match="cannot read"):
        sim_status.read_figure(tmp_path / "run.log")


def test_usage():
    assert sim_status.main([]) == 2
