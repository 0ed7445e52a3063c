"""Tests for the figures of benches/characterise_loop.py."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("characterise_loop", ROOT / "benches" / "characterise_loop.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)

TEMPS = characterise.TEMPS


def test_best_weight_cancels_a_straight_slope():
    minuend = 1e-6 * (1 + 1000e-6 * (TEMPS - 27))
    tap = 1e-8 * (1 + 3000e-6 * (TEMPS - 27))
    weight, bow = characterise.best_weight(minuend, tap)
    output = minuend - weight * tap
    assert abs(characterise.line_slope_ppm(output)) < 1
    assert bow < 1e-4


def test_fractional_slope_of_an_exponential():
    values = np.exp(2500e-6 * TEMPS)
    assert characterise.fractional_slope(values) == pytest.approx(2500e-6, rel=1e-6)


@pytest.mark.parametrize("slopes, lsb", [([0, 250], 50), ([-300, 100], 50), ([-10, 10], 2)])
def test_lsb_reaches_five_codes_up_and_six_down(slopes, lsb):
    assert characterise.trim_lsb(slopes) == pytest.approx(lsb)


def test_sweep_with_a_dead_loop_is_refused(tmp_path):
    rows = [" ".join(["temp-sweep", "i_min", "i_tap", "v(nin)", "v(ngf)", "v(ngt)", "i1r"])]
    rows += [f"{t} 1e-6 1e-8 0.02 0.01 0.01 0.01" for t in TEMPS]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(characterise.CharacteriseError, match="loop is off"):
        characterise.read_sweep(path)


def test_sweep_with_missing_rows_is_refused(tmp_path):
    rows = [" ".join(["temp-sweep", "i_min", "i_tap", "v(nin)", "v(ngf)", "v(ngt)", "i1r"])]
    rows += [f"{t} 1e-6 1e-8 0.8 0.75 0.76 0.05" for t in TEMPS[:-3]]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(characterise.CharacteriseError, match="expected"):
        characterise.read_sweep(path)


def test_unknown_constant_is_refused():
    with pytest.raises(characterise.CharacteriseError, match="no constant"):
        characterise.loop_netlist(characterise.load_arrays(), {"M9_UNITS": 3})


def test_kit_files_follow_the_corner():
    from benches import common
    files = common.kit_files("ss", "low", "low")
    assert files[:3] == ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
                         "continuous/parameters_cap_low.spice"]
    assert files[-2:] == ["rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice"]
    typical = common.kit_files("tt", "nom", "typical")
    assert typical[2] == "continuous/parameters_cap_nom.spice"
    assert typical[-1] == "rescap/res_typical__cap_typical__lin.spice"
    assert len(files) == len(typical) == 13
