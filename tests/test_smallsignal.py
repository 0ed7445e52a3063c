"""Tests for the small-signal bench, benches/smallsignal.py, its curves file and the kit's noise check."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import noise_kit_check, smallsignal, stability  # noqa: E402

SCRIPT = ROOT / "benches" / "smallsignal.py"
CASES = ROOT / "tests" / "cases" / "smallsignal"
Error = stability.StabilityError

# the network of tests/cases/smallsignal/known.sp
FEED_S = 1 / 33e6
ZERO_HZ = 1e3
OUTPUT_A = 10e-6 + 3.3 * FEED_S + 1.5 / 100e6
SUPPLY_V = 3.3
LOAD_OHM = 100e6
FEED_F = FEED_S / (2 * math.pi * ZERO_HZ)
POLE_HZ = 1 / (2 * math.pi * LOAD_OHM * FEED_F)
KNOWN_DB = 20 * math.log10(OUTPUT_A / (FEED_S * SUPPLY_V))
THERMAL_A = math.sqrt(4 * 1.380649e-23 * 300.15 / LOAD_OHM)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The known network's raw files, and two damaged copies of its short sweep."""
    folder = tmp_path_factory.mktemp("smallsignal")
    shutil.copy(CASES / "known.sp", folder)
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    reason = stability.failure(done.stdout + done.stderr, done.returncode)
    assert reason is None, f"ngspice failed on known.sp: {reason}"
    lines = (folder / "short.raw").read_text().split("\n")
    values = lines.index("Values:")
    garbled = lines.copy()
    garbled[values + 1] = garbled[values + 1].replace(",", ";")
    (folder / "short_garbled.raw").write_text("\n".join(garbled))
    (folder / "short_truncated.raw").write_text("\n".join(lines[:values + 9]) + "\n")
    return folder


def known_rejection(frequency):
    return KNOWN_DB - 10 * np.log10(1 + (np.asarray(frequency) / ZERO_HZ) ** 2)


# Supply rejection


def test_rejection_of_a_known_fraction():
    # output fraction a hundredth of the supply's, so 40 dB, falling 20 dB a decade past 1 kHz
    frequency = np.logspace(1, 7, 121)
    supply = np.exp(1j * frequency / 1e6)
    output = 1e-7 * (1 + 1j * frequency / ZERO_HZ) * supply
    rejection = smallsignal.rejection_db(supply, output, 1.0, 1e-5)
    assert rejection[0] == pytest.approx(40.0, abs=1e-3)
    assert smallsignal.at_frequency(frequency, rejection, 1e5) == pytest.approx(40 - 10 * math.log10(1 + 1e4), abs=1e-6)


def test_rejection_doubles_with_the_output_fraction():
    one = smallsignal.rejection_db([1.0], [1e-7], 3.3, 10e-6)[0]
    two = smallsignal.rejection_db([1.0], [2e-7], 3.3, 10e-6)[0]
    assert one - two == pytest.approx(20 * math.log10(2), rel=1e-9)
    assert one == pytest.approx(-20 * math.log10(1e-7 / 10e-6 * 3.3), rel=1e-9)


@pytest.mark.parametrize("supply, output, supply_dc, output_dc", [
    ([1.0], [0.0], 3.3, 1e-5),
    ([0.0], [1e-7], 3.3, 1e-5),
    ([1.0], [np.nan], 3.3, 1e-5),
    ([1.0], [1e-7], 3.3, -1e-5),
    ([1.0], [1e-7], 0.0, 1e-5),
    ([1.0, 1.0], [1e-7], 3.3, 1e-5),
])
def test_rejection_refuses_what_it_cannot_compute(supply, output, supply_dc, output_dc):
    with pytest.raises(Error):
        smallsignal.rejection_db(supply, output, supply_dc, output_dc)


@pytest.mark.parametrize("first, second", [(20.0, 10.0), (10.0, 20.0)])
def test_worst_of_two_dips_in_either_order(first, second):
    frequency = np.logspace(1, 7, 7)
    rejection = np.array([50.0, first, 50.0, second, 50.0, 45.0, -10.0])
    value, where = smallsignal.worst_rejection(frequency, rejection)
    assert value == min(first, second)
    assert where == pytest.approx(1e2 if first < second else 1e4)


def test_worst_ignores_the_sweep_above_one_megahertz():
    frequency = np.logspace(1, 7, 61)
    rejection = known_rejection(frequency)
    value, where = smallsignal.worst_rejection(frequency, rejection)
    assert where == pytest.approx(1e6, rel=1e-6)
    assert value == pytest.approx(float(known_rejection(1e6)), abs=1e-6)


def test_worst_between_grid_points_takes_the_end_of_the_range():
    frequency = np.array([10.0, 1e5, 3e6])
    value, where = smallsignal.worst_rejection(frequency, np.array([40.0, 30.0, 10.0]))
    fraction = math.log(10) / math.log(30)
    assert where == 1e6
    assert value == pytest.approx(30 - 20 * fraction, rel=1e-9)


def test_worst_needs_the_sweep_to_reach_one_megahertz():
    with pytest.raises(Error, match="outside the sweep"):
        smallsignal.worst_rejection(np.logspace(1, 5, 5), np.full(5, 40.0))


@pytest.mark.parametrize("frequency, values", [
    (np.array([10.0, 100.0, 50.0]), np.ones(3)),
    (np.array([10.0, 100.0]), np.ones(3)),
    (np.array([0.0, 100.0]), np.ones(2)),
    (np.array([10.0, 100.0]), np.array([1.0, np.inf])),
    (np.array([10.0]), np.ones(1)),
])
def test_garbled_sweep_is_refused(frequency, values):
    with pytest.raises(Error):
        smallsignal.at_frequency(frequency, values, 20.0)


def test_interpolation_on_log_scales():
    frequency = np.array([10.0, 1e3])
    assert smallsignal.at_frequency(frequency, np.array([0.0, 2.0]), 100.0) == pytest.approx(1.0)
    assert smallsignal.at_frequency(frequency, np.array([1.0, 1e-2]), 100.0, logarithmic=True) == pytest.approx(0.1)
    # a decade that ngspice reaches by multiplication lands a few ulps off
    assert smallsignal.at_frequency(np.array([10.0, 999999.9999999]), np.array([1.0, 2.0]), 1e6) == 2.0


def test_impedance_of_one_volt():
    assert smallsignal.impedance_ohm(np.array([1e-9 + 1e-9j])) == pytest.approx([1e9 / math.sqrt(2)])
    with pytest.raises(Error):
        smallsignal.impedance_ohm(np.array([1e-9, 0.0]))


# Noise integration


def test_constant_density_integrates_to_its_bandwidth():
    frequency = np.logspace(-1, 7, 161)
    rms = smallsignal.integrate_noise(frequency, np.full(161, 2e-12), 10, 1e5)
    assert rms == pytest.approx(2e-12 * math.sqrt(1e5 - 10), rel=1e-9)


def test_flicker_density_integrates_to_its_log_span():
    # density squared 1e-20 / f: the same power in every decade, 1e-20 ln(10)
    frequency = np.logspace(-1, 7, 17)
    density = np.sqrt(1e-20 / frequency)
    rms = smallsignal.integrate_noise(frequency, density, 0.1, 10)
    assert rms == pytest.approx(math.sqrt(1e-20 * math.log(100)), rel=1e-9)
    between = smallsignal.integrate_noise(frequency, density, 0.2, 7e4)
    assert between == pytest.approx(math.sqrt(1e-20 * math.log(7e4 / 0.2)), rel=1e-9)


def test_falling_density_integrates_exactly():
    # density squared 1e-20 / f^2 over 10 to 1000 Hz: 1e-20 (1/10 - 1/1000)
    frequency = np.logspace(0, 4, 5)
    rms = smallsignal.integrate_noise(frequency, 1e-10 / frequency, 10, 1e3)
    assert rms == pytest.approx(math.sqrt(1e-20 * (0.1 - 0.001)), rel=1e-9)


@pytest.mark.parametrize("density, low, high", [
    (np.full(5, 1e-12), 0.01, 10),
    (np.full(5, 1e-12), 10, 1e5),
    (np.full(5, 1e-12), 100, 10),
    (np.array([1e-12, 0, 1e-12, 1e-12, 1e-12]), 1, 100),
    (np.array([1e-12, np.nan, 1e-12, 1e-12, 1e-12]), 1, 100),
])
def test_noise_integral_refuses_what_it_cannot_compute(density, low, high):
    with pytest.raises(Error):
        smallsignal.integrate_noise(np.logspace(0, 4, 5), density, low, high)


# Sine fit


def record(frequency, amplitude, phase, periods, seed=1):
    random = np.random.default_rng(seed)
    time = np.sort(np.concatenate(([0.0, periods / frequency], random.uniform(0, periods / frequency, 400 * periods))))
    values = 2.5 + 0.01 * time * frequency + amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return time, values


@pytest.mark.parametrize("amplitude, phase", [(1e-3, 0.3), (4e-9, -2.0), (0.5, 3.0)])
def test_sine_fit_known_amplitude_and_phase(amplitude, phase):
    time, values = record(1e4, amplitude, phase, 4)
    found, found_phase = smallsignal.fit_sine(time, values, 1e4, 1e-4, 4e-4)
    assert found == pytest.approx(amplitude, rel=1e-3)
    assert math.remainder(found_phase - phase, 2 * math.pi) == pytest.approx(0, abs=2e-3)


@pytest.mark.parametrize("start, stop, says", [
    (1e-4, 3.5e-4, "not a whole number"),
    (-1e-4, 2e-4, "outside the record"),
    (1e-4, 5e-4, "outside the record"),
])
def test_sine_fit_refuses_a_bad_window(start, stop, says):
    time, values = record(1e4, 1e-3, 0.0, 4)
    with pytest.raises(Error, match=says):
        smallsignal.fit_sine(time, values, 1e4, start, stop)


def test_sine_fit_refuses_a_sparse_record():
    time = np.linspace(0, 4e-4, 20)
    with pytest.raises(Error, match="only"):
        smallsignal.fit_sine(time, np.sin(2 * np.pi * 1e4 * time), 1e4, 0, 4e-4)


def test_sine_rejection_and_its_halves():
    time = np.linspace(0, 4e-4, 4001)
    supply = 3.3 + 0.03 * np.sin(2 * np.pi * 1e4 * time)
    output = 1e-5 + 1e-9 * np.sin(2 * np.pi * 1e4 * time + 0.4)
    rejection, halves = smallsignal.sine_rejection(time, supply, output, 1e4, 2e-4, 4e-4, 3.3, 1e-5)
    assert rejection == pytest.approx(-20 * math.log10((1e-9 / 1e-5) / (0.03 / 3.3)), abs=1e-4)
    assert halves < 1e-4

    # a start that dies out within the window shows up between its halves
    settling = output + 2e-9 * np.exp(-time / 1e-4) * np.sin(2 * np.pi * 1e4 * time)
    _, halves = smallsignal.sine_rejection(time, supply, settling, 1e4, 2e-4, 4e-4, 3.3, 1e-5)
    assert halves > smallsignal.HALVES_MAX_DB
    with pytest.raises(Error, match="even number"):
        smallsignal.sine_rejection(time, supply, output, 1e4, 1e-4, 4e-4, 3.3, 1e-5)


# Raw files of the known network


def test_ac_raw_gives_the_known_rejection(cases):
    frequency, (supply, output) = smallsignal.read_sweep(cases, "psrr.raw", ["v(vdd)", "i(vout)"])
    rejection = smallsignal.rejection_db(supply, output, SUPPLY_V, OUTPUT_A)
    assert np.allclose(rejection, known_rejection(frequency), atol=1e-4)
    value, where = smallsignal.worst_rejection(frequency, rejection)
    assert where == pytest.approx(1e6, rel=1e-6) and value == pytest.approx(KNOWN_DB - 60, abs=1e-3)


def test_zout_raw_gives_the_known_impedance(cases):
    frequency, (current,) = smallsignal.read_sweep(cases, "zout.raw", ["i(vout)"])
    expected = LOAD_OHM / np.sqrt(1 + (frequency / POLE_HZ) ** 2)
    assert np.allclose(smallsignal.impedance_ohm(current), expected, rtol=1e-6)


def test_noise_raw_gives_the_load_resistor_thermal_noise(cases):
    frequency, (density,) = smallsignal.read_sweep(cases, "noise.raw", ["onoise_spectrum"])
    assert np.allclose(density.real, THERMAL_A, rtol=1e-5)
    rms = smallsignal.integrate_noise(frequency, density.real, 10, 1e5)
    assert rms == pytest.approx(THERMAL_A * math.sqrt(1e5 - 10), rel=1e-5)


@pytest.mark.parametrize("label, hz", [("10khz", 1e4), ("1mhz", 1e6)])
def test_sine_raw_gives_the_known_rejection(cases, label, hz):
    names, values = stability.read_raw(cases / f"sine_{label}.raw")
    time = stability.column(names, values, "time").real
    supply = stability.column(names, values, "v(vdd)").real
    output = -stability.column(names, values, "i(vout)").real
    periods = round(time[-1] * hz)
    rejection, halves = smallsignal.sine_rejection(time, supply, output, hz, (periods % 2) / hz, periods / hz,
                                                   SUPPLY_V, OUTPUT_A)
    assert rejection == pytest.approx(float(known_rejection(hz)), abs=0.01)
    assert halves < smallsignal.HALVES_MAX_DB


def sine_folder(cases, tmp_path):
    for label, *_ in smallsignal.SINES:
        shutil.copy(cases / f"sine_{label}.raw", tmp_path / f"sine_{label}.raw")
    return tmp_path


def test_sine_checks_pass_on_agreeing_runs(cases, tmp_path):
    frequency = np.logspace(1, 7, 121)
    results = smallsignal.sine_checks(sine_folder(cases, tmp_path), SUPPLY_V, OUTPUT_A, frequency, known_rejection(frequency))
    for label, hz in (("10khz", 1e4), ("1mhz", 1e6)):
        tran, ac = results[label]
        assert tran == pytest.approx(ac, abs=0.01) and ac == pytest.approx(float(known_rejection(hz)), abs=1e-3)


@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_sine_checks_fail_on_disagreeing_runs(cases, tmp_path, offset):
    frequency = np.logspace(1, 7, 121)
    with pytest.raises(Error, match="apart"):
        smallsignal.sine_checks(sine_folder(cases, tmp_path), SUPPLY_V, OUTPUT_A, frequency,
                                known_rejection(frequency) + offset)


def test_sine_checks_fail_off_the_operating_point(cases, tmp_path):
    frequency = np.logspace(1, 7, 121)
    with pytest.raises(Error, match="starts at"):
        smallsignal.sine_checks(sine_folder(cases, tmp_path), SUPPLY_V, 1.01 * OUTPUT_A, frequency, known_rejection(frequency))


def test_sine_checks_fail_without_a_record(tmp_path):
    with pytest.raises(Error, match="can't read"):
        smallsignal.sine_checks(tmp_path, SUPPLY_V, OUTPUT_A, np.logspace(1, 7, 7), np.full(7, 40.0))


@pytest.mark.parametrize("name, says", [
    ("short_garbled.raw", "garbled"),
    ("short_truncated.raw", "numbers for 3 points"),
    ("absent.raw", "can't read"),
])
def test_bad_raw_files_are_refused(cases, name, says):
    with pytest.raises(Error, match=says):
        smallsignal.read_sweep(cases, name, ["v(vdd)", "i(vout)"])


def test_missing_vector_is_refused(cases):
    with pytest.raises(Error, match="missing"):
        smallsignal.read_sweep(cases, "zout.raw", ["onoise_spectrum"])


def test_a_klu_run_is_refused(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\nUsing KLU as Direct Linear Solver\n")
    with pytest.raises(Error, match="KLU"):
        smallsignal.check_solver(tmp_path, "run")
    (tmp_path / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    smallsignal.check_solver(tmp_path, "run")


def test_curves_file(tmp_path):
    smallsignal.write_curves(tmp_path / "curves.csv", {"psrr_db": ([10.0, 100.0], [40.0, 39.5]),
                                                       "noise_pa_rthz": ([0.1], [3.0])})
    lines = (tmp_path / "curves.csv").read_text().split("\n")
    assert lines[:4] == ["curve,frequency_hz,value", "psrr_db,10,40", "psrr_db,100,39.5", "noise_pa_rthz,0.1,3"]


def test_curves_file_reads_back_for_the_plots(tmp_path):
    curves = {"psrr_db": ([10.0, 100.0], [40.0, 39.5]), "zout_mohm": ([10.0], [600.0]),
              "noise_pa_rthz": ([0.1, 1.0], [300.0, 90.0])}
    smallsignal.write_curves(tmp_path / "curves.csv", curves)
    read = smallsignal.read_curves(tmp_path / "curves.csv")
    for name, (frequency, values) in curves.items():
        assert list(read[name][0]) == frequency and list(read[name][1]) == values


@pytest.mark.parametrize("text, says", [
    ("curve,frequency_hz,value\npsrr_db,10,40\nzout_mohm,10,600\n", "no noise_pa_rthz"),
    ("curve,frequency_hz,value\npsrr_db,10,forty\n", "not a number"),
    ("curve,frequency,value\n", "unexpected header"),
    ("", "unexpected header"),
])
def test_garbled_curves_file_is_refused(tmp_path, text, says):
    (tmp_path / "curves.csv").write_text(text)
    with pytest.raises(Error, match=says):
        smallsignal.read_curves(tmp_path / "curves.csv")


# Deck


def test_deck_takes_the_macro_from_the_stability_bench(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt iref_tcdac a\n.ends\n")
    monkeypatch.setattr(stability, "bench_top", lambda supply: f"{supply}\nxdut marker iref_macro\n")
    deck = smallsignal.small_signal_deck("header.spice", cells, {"xdut.xcore.nin": 0.8})
    assert "xdut marker iref_macro" in deck
    assert deck.startswith("* smallsignal")
    assert ".nodeset v(xdut.xcore.nin)=0.8" in deck
    assert "option sparse" in deck and "klu" not in deck.lower()
    assert deck.count("tran ") == len(smallsignal.SINES)


# Kit noise check


def test_leaves_are_the_entries_no_other_refines():
    names = ["frequency", "onoise_spectrum", "onoise.m.x1.mn", "onoise.m.x1.mn.id", "onoise.m.x1.mn.1overf",
             "onoise_r.x2.rbody", "onoise_r.x2.rbody_thermal", "onoise_rtc1", "onoise_rtc10", "inoise_spectrum"]
    assert noise_kit_check.leaves(names) == ["onoise.m.x1.mn.id", "onoise.m.x1.mn.1overf",
                                              "onoise_r.x2.rbody_thermal", "onoise_rtc1", "onoise_rtc10"]


def test_unaccounted_share_is_the_negative_entry():
    # powers 4 + 9 - 1 = 12: the entry of -1 shows as nan
    total = np.array([math.sqrt(12), math.sqrt(12)])
    entries = np.array([[2.0, 3.0, np.nan], [2.0, 3.0, np.nan]])
    assert noise_kit_check.unaccounted_share(total, entries) == pytest.approx([-1 / 12, -1 / 12])
    assert noise_kit_check.unaccounted_share(np.array([5.0]), np.array([[3.0, 4.0]])) == pytest.approx([0.0])
    with pytest.raises(Error):
        noise_kit_check.unaccounted_share(np.array([0.0]), np.array([[1.0]]))


def test_thermal_ratio_of_four_kt_over_r():
    density = math.sqrt(4 * 1.380649e-23 * 398.15 / 45e3)
    assert noise_kit_check.thermal_ratio(density, 45e3, 125) == pytest.approx(1.0, rel=1e-12)
    assert noise_kit_check.thermal_ratio(2 * density, 45e3, 125) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("header, expected", [(".temp 125\n", 125.0), ("* x\n.TEMP -40\n.param vdd=3\n", -40.0)])
def test_temperature_from_the_header(header, expected):
    assert noise_kit_check.temperature_c(header) == expected


@pytest.mark.parametrize("header", ["* no temperature\n", ".temp 27\n.temp 125\n", ".temp hot\n"])
def test_temperature_refuses_a_header_without_one(header):
    with pytest.raises(Error):
        noise_kit_check.temperature_c(header)


# Command


def run(**environment):
    base = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=base | environment, cwd=ROOT)


def test_command_fails_without_environment():
    done = run()
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr and done.stdout == ""


def test_command_fails_on_missing_files(tmp_path):
    done = run(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path))
    assert done.returncode == 1
    assert "can't read" in done.stderr and done.stdout == ""
