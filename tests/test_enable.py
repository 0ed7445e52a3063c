"""Tests for the power-down and wake-up figures of benches/enable.py."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import enable

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "enable.py"
CASES = ROOT / "tests" / "cases" / "enable"

US = 1e-6
EDGES = (80 * US, 160 * US, 240 * US, 320 * US)
STOP = 400 * US
DELAY = 1 * US     # the part answers each EN edge this much later, as the inverters and the loop do


def grid(stop=STOP, step=0.02 * US):
    return np.arange(0, stop + step / 2, step)


def toggle_signals(t, taus=(2 * US, 2 * US), standby_ua=(0.002, 0.002), idd_standby_ua=(0.005, 0.005),
                   final_ua=10.0, bump=(0.0, 0.0)):
    """Output and supply current of a part switched off at EDGES[0] and EDGES[2] and on again after each.

    Each wake rises DELAY after its edge as final * (1 - exp(-t / tau)), plus a bump of bump * final
    that decays with tau / 2.
    """
    low1, high1, low2, high2 = EDGES
    iout = np.full_like(t, final_ua)
    idd = np.full_like(t, 14.0)
    for index, (off, on, after) in enumerate(((low1, high1, low2), (low2, high2, STOP + 1))):
        low = (t > off + DELAY) & (t <= on + DELAY)
        iout[low] = standby_ua[index]
        idd[low] = idd_standby_ua[index]
        rise = (t > on + DELAY) & (t <= after + DELAY)
        elapsed = t[rise] - on - DELAY
        tau = taus[index]
        iout[rise] = final_ua * (1 - np.exp(-elapsed / tau)) + bump[index] * final_ua * (
            np.exp(-elapsed / (tau / 2)) - np.exp(-elapsed / (tau / 8)))
    return iout, idd


def write_toggle(folder, t, iout, idd, edges=EDGES):
    folder.mkdir(parents=True, exist_ok=True)
    rows = [" time iout_ua idd_ua"] + [f" {a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, iout, idd)]
    (folder / "enable.txt").write_text("\n".join(rows) + "\n")
    (folder / "enable_times.txt").write_text("en_edges_s " + " ".join(f"{edge:g}" for edge in edges) + "\n")


def write_ramp(folder, t, before, during, ramp_end=100 * US):
    folder.mkdir(parents=True, exist_ok=True)
    rows = [" time iout_before iout_during"] + [f" {a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, before, during)]
    (folder / "enable_ramp.txt").write_text("\n".join(rows) + "\n")
    (folder / "enable_ramp_times.txt").write_text(f"ramp_end_s {ramp_end:g}\n")


def figures(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


# Toggles


def test_toggle_of_a_known_part(tmp_path):
    t = grid()
    write_toggle(tmp_path, t, *toggle_signals(t))
    found = figures(enable.report(tmp_path))
    assert found["running_ua"] == pytest.approx(10.0, rel=1e-9)
    assert found["standby_iout_na"] == pytest.approx(2.0, rel=1e-6)
    assert found["standby_idd_na"] == pytest.approx(5.0, rel=1e-6)
    assert found["wake_final_ua"] == pytest.approx(10.0, rel=1e-6)
    # an exponential rise enters the 1 % band after tau ln 100
    assert found["wake_settle_us"] == pytest.approx(1 + 2 * math.log(100), rel=2e-3)
    assert found["wake_peak_ratio"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("taus", [(2 * US, 4 * US), (4 * US, 2 * US)])
def test_toggle_takes_the_slower_wake_in_either_order(tmp_path, taus):
    t = grid()
    write_toggle(tmp_path, t, *toggle_signals(t, taus=taus))
    found = figures(enable.report(tmp_path))
    assert found["wake_settle_us"] == pytest.approx(1 + 4 * math.log(100), rel=2e-3)
    slow, fast = (1, 2) if taus[0] > taus[1] else (2, 1)
    assert found[f"wake{slow}_settle_us"] == pytest.approx(1 + 4 * math.log(100), rel=2e-3)
    assert found[f"wake{fast}_settle_us"] == pytest.approx(1 + 2 * math.log(100), rel=2e-3)


@pytest.mark.parametrize("standby", [(0.002, 0.007), (0.007, 0.002)])
def test_toggle_takes_the_larger_standby_current_in_either_order(tmp_path, standby):
    t = grid()
    write_toggle(tmp_path, t, *toggle_signals(t, standby_ua=standby, idd_standby_ua=standby[::-1]))
    found = figures(enable.report(tmp_path))
    assert found["standby_iout_na"] == pytest.approx(7.0, rel=1e-6)
    assert found["standby_idd_na"] == pytest.approx(7.0, rel=1e-6)


@pytest.mark.parametrize("bump", [(0.0, 3.0), (3.0, 0.0)])
def test_toggle_takes_the_larger_peak_in_either_order(tmp_path, bump):
    t = grid()
    iout, idd = toggle_signals(t, bump=bump)
    write_toggle(tmp_path, t, iout, idd)
    found = figures(enable.report(tmp_path))
    on = EDGES[1] if bump[0] else EDGES[3]
    phase = (t > on) & (t < on + 60 * US)
    assert found["wake_peak_ratio"] == pytest.approx(np.max(iout[phase]) / 10.0, rel=1e-6)
    assert found["wake_peak_ratio"] > 1.3


def test_toggle_refuses_a_part_that_never_ran(tmp_path):
    t = grid()
    iout, idd = toggle_signals(t, final_ua=0.0005)
    write_toggle(tmp_path, t, iout, idd)
    with pytest.raises(enable.EnableError, match="never ran"):
        enable.report(tmp_path)


def test_a_wake_still_moving_gets_the_whole_phase(tmp_path):
    t = grid()
    iout, idd = toggle_signals(t, taus=(2 * US, 30 * US))
    write_toggle(tmp_path, t, iout, idd)
    found = figures(enable.report(tmp_path))
    assert found["wake_settle_us"] == pytest.approx((STOP - EDGES[3]) / US, rel=1e-9)


# Ramps


def test_ramp_takes_the_peak_over_the_whole_run_and_the_slower_copy(tmp_path):
    t = grid(stop=180 * US)
    before = np.where(t < 50 * US, 0.0, 10.0)
    before[(t > 60 * US) & (t < 61 * US)] = 17.0
    during = np.where(t < 100 * US, 0.0, 9.0 * (1 - np.exp(-(t - 100 * US) / (3 * US))))
    write_ramp(tmp_path, t, before, during)
    found = figures(enable.report(tmp_path))
    assert found["before_peak_ratio"] == pytest.approx(1.7, rel=1e-6)
    assert found["before_settle_us"] == 0.0
    assert found["during_settle_us"] == pytest.approx(3 * math.log(100), rel=2e-3)
    assert found["settle_us"] == pytest.approx(3 * math.log(100), rel=2e-3)
    assert found["final_ua"] == pytest.approx(9.0, rel=1e-4)
    assert found["peak_ratio"] == pytest.approx(1.7, rel=1e-6)


# Files


def test_both_records_or_neither_are_refused(tmp_path):
    with pytest.raises(enable.EnableError, match="not one"):
        enable.report(tmp_path)
    t = grid()
    write_toggle(tmp_path, t, *toggle_signals(t))
    write_ramp(tmp_path, grid(stop=180 * US), np.ones(9001), np.ones(9001))
    with pytest.raises(enable.EnableError, match="not one"):
        enable.report(tmp_path)


@pytest.mark.parametrize("case, says", [
    ("garbled", "not 3 numbers"),
    ("wrong_columns", "columns"),
    ("bad_times", "expected 'en_edges_s'"),
    ("short_run", "too soon"),
])
def test_garbled_records_fail(case, says):
    with pytest.raises(enable.EnableError, match=says):
        enable.report(CASES / case)


def test_missing_times_fail(tmp_path):
    t = grid()
    write_toggle(tmp_path, t, *toggle_signals(t))
    (tmp_path / "enable_times.txt").unlink()
    with pytest.raises(enable.EnableError, match="can't read"):
        enable.report(tmp_path)


def test_script_prints_figures_and_fails_without_its_folder(tmp_path):
    t = grid()
    write_toggle(tmp_path, t, *toggle_signals(t))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "standby_idd_na = 5" in done.stdout
    environment.pop("SIGNOFF_DIR")
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode == 2 and "SIGNOFF_DIR" in done.stderr
    empty = tmp_path / "empty"
    empty.mkdir()
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env=dict(environment, SIGNOFF_DIR=str(empty)), cwd=ROOT)
    assert done.returncode == 1 and "not one" in done.stderr
