"""Tests for the start-up figures of benches/startup.py."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "startup.py"
CASES = ROOT / "tests" / "cases" / "startup"

spec = importlib.util.spec_from_file_location("startup_bench", SCRIPT)
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

US = 1e-6


def dense(stop_us=101, step_us=0.01):
    return np.arange(0, stop_us * US + step_us * US / 2, step_us * US)


def run(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().split("\n"))}


# Window mean


def test_window_mean_of_constant():
    t = dense()
    assert startup.window_mean(t, np.full_like(t, 7.5), 20 * US, 40 * US) == pytest.approx(7.5, rel=1e-12)


def test_window_mean_of_ramp_is_its_midpoint_with_uneven_steps():
    t = np.sort(np.concatenate((dense(), [33.3333 * US, 33.3334 * US])))
    t = np.concatenate((t[t < 30 * US][::7], t[t >= 30 * US]))
    values = 2.0 + t / US
    assert startup.window_mean(t, values, 20 * US, 50 * US) == pytest.approx(2.0 + 35.0, rel=1e-9)


def test_window_mean_refuses_window_outside_run():
    t = dense(stop_us=50)
    with pytest.raises(startup.StartupError, match="outside the run"):
        startup.window_mean(t, np.ones_like(t), 40 * US, 60 * US)


# Settling time


def test_settle_of_exponential_rise():
    t = dense()
    start, tau, final = 1 * US, 2 * US, 10.0
    values = np.where(t > start, final * (1 - np.exp(-(t - start) / tau)), 0.0)
    assert startup.settle_time(t, values, final, start) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_settle_of_overshoot_from_above():
    t = dense()
    tau, final = 3 * US, 8.0
    values = final * (1 + 0.5 * np.exp(-t / tau))
    assert startup.settle_time(t, values, final, 0.0) == pytest.approx(tau * math.log(50), rel=2e-3)


@pytest.mark.parametrize("first, second", [(0.30, 0.02), (0.02, 0.30)])
def test_settle_takes_the_last_excursion_of_either_size(first, second):
    t = dense()
    final = 10.0
    values = np.full_like(t, final)
    values[(t > 5 * US) & (t < 6 * US)] += first * final
    values[(t > 12 * US) & (t < 13 * US)] -= second * final
    settle = startup.settle_time(t, values, final, 1 * US)
    assert settle == pytest.approx(12 * US, abs=0.02 * US)


def test_settle_ignores_what_comes_before_start():
    t = dense()
    values = np.full_like(t, 10.0)
    values[t < 0.9 * US] = 0.0
    assert startup.settle_time(t, values, 10.0, 1 * US) == 0.0


def test_settle_band_is_one_percent():
    t = dense()
    values = np.full_like(t, 10.0)
    values[(t > 4 * US) & (t < 5 * US)] = 10.09
    values[(t > 8 * US) & (t < 9 * US)] = 10.11
    assert startup.settle_time(t, values, 10.0, 0.0) == pytest.approx(9 * US, abs=0.02 * US)


# Figures and the stuck-output guard


def test_figures_of_settled_rise():
    t = dense()
    values = np.where(t > 1 * US, 9.5 * (1 - np.exp(-(t - 1 * US) / US)), 0.0)
    final, settle, drift = startup.startup_figures(t, values, 1 * US)
    assert final == pytest.approx(9.5, rel=1e-6)
    assert settle == pytest.approx(math.log(100) * US, rel=2e-3)
    assert drift < 1e-6


@pytest.mark.parametrize("slope", [+1, -1])
def test_moving_output_settles_never(slope):
    t = dense()
    values = 10.0 * (1 + slope * 0.0002 * t / US)
    final, settle, drift = startup.startup_figures(t, values, 1 * US)
    assert drift > startup.DRIFT_LIMIT
    assert settle == pytest.approx(100 * US, rel=1e-9)


def test_slow_drift_under_the_limit_is_accepted():
    t = dense()
    values = 10.0 * (1 + 0.00005 * t / US)
    final, settle, drift = startup.startup_figures(t, values, 1 * US)
    assert drift < startup.DRIFT_LIMIT
    assert settle < 100 * US


def test_dead_output_gives_zero_final():
    t = dense()
    final, settle, drift = startup.startup_figures(t, np.full_like(t, 2e-6), 1 * US)
    assert final == pytest.approx(2e-6)
    assert final < 5


def test_zero_output_settles_never():
    t = dense()
    final, settle, drift = startup.startup_figures(t, np.zeros_like(t), 1 * US)
    assert final == 0.0
    assert settle == pytest.approx(100 * US, rel=1e-9)


def test_output_outside_band_at_the_end_settles_never():
    t = dense()
    values = np.full_like(t, 10.0)
    values[-1] = 11.0
    assert startup.settle_time(t, values, 10.0, 1 * US) == pytest.approx(100 * US, rel=1e-9)


# The post script on files


def test_script_on_settled_case():
    done = run(CASES / "settled")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["final_ua"] == pytest.approx(10.0, rel=1e-6)
    assert found["settle_us"] == pytest.approx(math.log(100), rel=0.01)
    assert found["forced_final_ua"] == pytest.approx(8.0, rel=1e-6)
    assert found["forced_settle_us"] == pytest.approx(2 * math.log(50), rel=0.01)


def test_script_prints_the_peak_of_each_copy(tmp_path):
    lines = (CASES / "settled" / "startup.txt").read_text().split("\n")
    words = lines[60].split()
    lines[60] = f" {words[0]}  31.5  {words[2]}"
    (tmp_path / "startup.txt").write_text("\n".join(lines))
    (tmp_path / "startup_times.txt").write_text((CASES / "settled" / "startup_times.txt").read_text())
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["peak_ua"] == pytest.approx(31.5)
    assert found["forced_peak_ua"] == pytest.approx(12.0, rel=1e-6)
    assert found["peak_ratio"] == pytest.approx(3.15, rel=1e-3)
    assert found["forced_peak_ratio"] == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("case, says", [
    ("garbled", "not 3 numbers"),
    ("no_times", "startup_times.txt"),
    ("wrong_columns", "columns"),
    ("absent", "startup.txt"),
])
def test_script_fails_on_bad_input(case, says):
    done = run(CASES / case)
    assert done.returncode != 0
    assert says in done.stderr
    assert "settle_us" not in done.stdout


def test_script_fails_without_folder():
    done = run(None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_short_run_is_refused(tmp_path):
    lines = (CASES / "settled" / "startup.txt").read_text().split("\n")
    (tmp_path / "startup.txt").write_text("\n".join(lines[:150]) + "\n")
    (tmp_path / "startup_times.txt").write_text("ramp_end_s 1E-06\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "too soon" in done.stderr


@pytest.mark.parametrize("text", ["ramp_end_s\n", "ramp_end_s x\n", "ramp_end_s -1e-6\n", "ramp_start_s 1e-6\n"])
def test_bad_ramp_end_is_refused(tmp_path, text):
    path = tmp_path / "startup_times.txt"
    path.write_text(text)
    with pytest.raises(startup.StartupError):
        startup.read_ramp_end(path)


def test_non_finite_value_is_refused(tmp_path):
    lines = (CASES / "settled" / "startup.txt").read_text().split("\n")
    lines[40] = " 3.9e-06  nan  8.0"
    path = tmp_path / "startup.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(startup.StartupError, match="not finite"):
        startup.read_data(path)


def test_falling_time_is_refused(tmp_path):
    lines = (CASES / "settled" / "startup.txt").read_text().split("\n")
    lines[40], lines[41] = lines[41], lines[40]
    path = tmp_path / "startup.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(startup.StartupError, match="does not rise"):
        startup.read_data(path)
