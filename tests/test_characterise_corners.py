"""Tests for the corner separation's grouping, shifts and sums."""

from pathlib import Path

import pytest

from benches import characterise_corners as corners
from benches import common
from benches.characterise_corners import CornerError, Result, Run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise_corners"


def small():
    return (CASES / "small.spice").read_text()


def line_of(netlist, name):
    return next(line for line in netlist.splitlines() if line.split()[:1] == [name])


# Grouping


def test_groups_of_the_small_netlist():
    assert corners.grouped(small()) == {"m1": 1, "shutoff": 1, "m2": 1, "subtrahend": 1, "m7": 1,
                                        "nmos_other": 2, "pmos": 1}


def test_unit_off_every_named_size_falls_to_other():
    # W 1.5 on M1's gate net is no M1 unit
    assert corners.group_of(line_of(small(), "X8")) == "nmos_other"


def test_resistor_and_comment_are_in_no_group():
    assert corners.group_of(line_of(small(), "X7")) is None
    assert corners.group_of("* X0 NGF nin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1") is None


@pytest.mark.parametrize("case", ["no_bulk.spice", "no_width.spice"])
def test_garbled_mos_line_fails(case):
    with pytest.raises(CornerError):
        corners.grouped((CASES / case).read_text())


# Rewriting


def test_own_shift_lands_on_its_group_only():
    text = corners.shifted(small(), {"subtrahend": "own", "m1": "own"}, 0.045)
    assert line_of(text, "X3").endswith("w=5 l=8 swx_vth=0.045")
    assert line_of(text, "X0").endswith("w=1.2 l=8 swx_vth=0.045")
    assert text.count("swx_vth") == 2
    assert line_of(text, "X1") == line_of(small(), "X1")


def test_m1_shift_scales_by_size():
    # M1's unit moves 1.2134 times the corner's shift and M2's 1.2808 times, so M2 takes 0.947 of it
    text = corners.shifted(small(), {"m2": "m1", "m1": "m1"}, 0.045)
    assert line_of(text, "X0").endswith("swx_vth=0.045")
    assert line_of(text, "X2").endswith("swx_vth=0.0426301")
    assert corners.kit_scale(1.2, 8) == pytest.approx(1.21338, abs=1e-5)


def test_pmos_shift_is_not_written_on_instances():
    assert "swx_vth" not in corners.shifted(small(), {"pmos": "own"}, 0.08)


def test_unknown_shift_fails():
    with pytest.raises(CornerError):
        corners.shifted(small(), {"m2": "half"}, 0.045)


def test_shifting_twice_fails():
    once = corners.shifted(small(), {"m2": "own"}, 0.045)
    with pytest.raises(CornerError):
        corners.shifted(once, {"m2": "own"}, 0.045)


# Kit shifts and header


def fake_kit(tmp_path, nmos="0.045", pmos="0.08"):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in common.kit_files("fs", "nom", "nom") + common.kit_files("tt", "nom", "nom"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
    (folder / "continuous" / "parameters_fet_fs.spice").write_text(
        f".param sw_vth0_sky130_fd_pr__nfet_g5v0d10v5 = {{0.0+corner_factor*{nmos}}}\n"
        f".param sw_vth0_sky130_fd_pr__pfet_g5v0d10v5 = {{0.0+corner_factor*{pmos}}}\n")
    return tmp_path


def test_kit_shifts_read_both_devices(tmp_path):
    assert corners.kit_shifts(fake_kit(tmp_path, "0.045", "-0.08"), "fs") == (0.045, -0.08)


def test_kit_without_shift_fails(tmp_path):
    fake_kit(tmp_path)
    (tmp_path / "sky130A/libs.tech/combined/continuous/parameters_fet_fs.spice").write_text("* empty\n")
    with pytest.raises(CornerError):
        corners.kit_shifts(tmp_path, "fs")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(CornerError):
        corners.kit_shifts(tmp_path, "fs")


def test_pmos_shift_follows_the_kit_files(tmp_path):
    text = corners.header_text(fake_kit(tmp_path), Run("x", "tt", pmos_shift=0.08))
    lines = text.splitlines()
    assert lines[-1] == ".param sw_vth0_sky130_fd_pr__pfet_g5v0d10v5=0.08"
    assert max(index for index, line in enumerate(lines) if line.startswith(".include")) < len(lines) - 1


def test_corner_runs_move_one_part_each():
    runs = {run.name: run for run in corners.corner_runs("fs", 0.045, 0.08)}
    assert set(dict(runs["fs_common"].nmos).values()) == {"m1"} and runs["fs_common"].pmos_shift is None
    assert dict(runs["fs_common+subtrahend"].nmos)["subtrahend"] == "own"
    assert dict(runs["fs_all-subtrahend"].nmos)["subtrahend"] == "m1"
    assert runs["fs_all-pmos"].pmos_shift is None and runs["fs_all"].pmos_shift == 0.08
    assert runs["fs"].process == "fs" and not runs["fs"].nmos


# Figures and sums


def test_figures_read_from_bench_output():
    output = "untrimmed_ua = 7.5\nslope_ratio = 1.8\nnoise\nmag_lsb_pct = 1.1\n"
    assert corners.read_figures(output) == {"untrimmed_ua": 7.5, "slope_ratio": 1.8}


def fake_results(outputs):
    """Results of every fs run; outputs by run name, the ratio and bow following the output."""
    results = {}
    for run in [Run("tt", "tt")] + corners.corner_runs("fs", 0.045, 0.08):
        output = outputs.get(run.name, 10.0)
        results[run.name] = Result(run, {"untrimmed_ua": output, "slope_ratio": output / 5, "bow_pct": 1.0})
    return results


def test_parts_sum_and_interaction():
    results = fake_results({"fs_common": 9.0, "fs_common+subtrahend": 11.0, "fs_common+m2": 8.0,
                            "fs_common+m7": 9.0, "fs_common+nmos_other": 9.0, "fs_common+pmos": 9.0,
                            "fs_all": 8.5, "fs_all-subtrahend": 6.5, "fs": 8.4})
    rows = {name: (alone, removed) for name, alone, removed in corners.separation("fs", results)}
    assert rows["common NMOS"][0][0] == pytest.approx(-10.0)
    assert rows["subtrahend excess"][0] == pytest.approx([20.0, 0.4, 0.0])
    assert rows["subtrahend excess"][1][0] == pytest.approx(20.0)
    assert rows["m2 excess"][0][0] == pytest.approx(-10.0)
    assert rows["m7 excess"][1][0] == pytest.approx(-15.0)
    assert rows["sum of parts"][0][0] == pytest.approx(0.0)
    assert rows["all shifted"][0][0] == pytest.approx(-15.0)
    assert rows["interaction"][0][0] == pytest.approx(-15.0)
    assert rows["fs corner"][0][0] == pytest.approx(-16.0)


def test_failed_part_leaves_no_sum():
    results = fake_results({})
    results["fs_common+m2"] = Result(results["fs_common+m2"].run, failure="settling run failed")
    rows = {name: alone for name, alone, _ in corners.separation("fs", results)}
    assert rows["m2 excess"] == [None, None, None]
    assert rows["sum of parts"] == [None, None, None]
    assert "failed" in corners.separation_table("fs", results)


def test_resistor_factor_multiplies():
    outputs = {"tt": 10.0, "fs": 7.5, "tt_lowres": 12.0, "fs_lowres": 9.0, "tt_highres": 8.0, "fs_highres": 6.5}
    results = {name: Result(Run(name, "tt"), {"untrimmed_ua": value, "slope_ratio": 2.0, "bow_pct": 1.0})
               for name, value in outputs.items()}
    lines = {line.split()[0]: line.split() for line in corners.resistor_table(["fs"], results).splitlines()[2:]}
    assert [float(value) for value in lines["fs_lowres"][1:]] == pytest.approx([20.0, 0.0, 0.0, 0.0], abs=1e-9)
    # 0.75 times 0.8 is 0.6, and the run gave 0.65
    assert lines["fs_highres"][1] == "-13.33" and lines["fs_highres"][4] == "-5.00"
