"""Tests for the trim code calculation."""

import gzip
import math
import os
import random
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from iref.trim import (
    HEADER,
    TAU_FIT,
    TRIM_ROWS,
    Measurement,
    TauFit,
    TrimError,
    format_result,
    parse_tau,
    read_csv,
    solve,
    trim_file,
    write_csv,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
EXACT = 1e-9

# The known-answer parts are built for a given tau; zero unless a test says otherwise.
ZERO_TAU = TauFit(tau0=0.0, tau1=0.0, i_ref_ua=10.3)


# Product model of the macro output


@dataclass(frozen=True)
class Part:
    n0: float
    n7: float
    a: float
    b0: float
    b: float
    i_min: dict
    i_sub: dict
    bits: tuple = (1, 2, 4, 8, 16, 32)

    def core(self, tc_code, temp_c):
        return self.a * self.i_min[temp_c] - (self.b0 + tc_code * self.b) * self.i_sub[temp_c]

    def units(self, mag_code):
        return sum(units for bit, units in enumerate(self.bits) if mag_code >> bit & 1)

    def iout(self, tc_code, mag_code, temp_c):
        return (self.n0 + self.units(mag_code)) / self.n7 * self.core(tc_code, temp_c)

    def rows(self):
        return [Measurement(temp_c, tc_code, mag_code, self.iout(tc_code, mag_code, temp_c))
                for temp_c, tc_code, mag_code in TRIM_ROWS]

    def tc_root(self, tau=ZERO_TAU):
        ratio = 1 + tau(self.iout(8, 32, 27))
        min_gap = self.i_min[125] - ratio * self.i_min[27]
        sub_gap = self.i_sub[125] - ratio * self.i_sub[27]
        return (self.a * min_gap / sub_gap - self.b0) / self.b

    def mag_root(self, tc_code):
        # unrounded code of an ideal binary DAC
        return 10.0 * self.n7 / self.core(tc_code, 27) - self.n0

    def best_code(self, tc_code):
        # an exact tie takes the higher code
        return min(range(64), key=lambda code: (abs(self.iout(tc_code, code, 27) - 10.0), -code))

    def crossing(self, tc_code):
        outputs = [self.iout(tc_code, code, 27) for code in range(64)]
        for low in range(63):
            if outputs[low] <= 10.0 <= outputs[low + 1]:
                return low + (10.0 - outputs[low]) / (outputs[low + 1] - outputs[low])
        raise AssertionError("the part never crosses 10 uA")

    def straight_line_code(self, tc_code):
        """Magnitude code from a straight line through codes 0 and 63 at TC code 8."""
        low, high = self.iout(8, 0, 27), self.iout(8, 63, 27)
        n0 = 63 * low / (high - low)
        return (n0 + 32) * 10.0 / self.iout(tc_code, 32, 27) - n0


def make_part(tc_root, mag_root=None, untrimmed_ua=None, tau=ZERO_TAU, n0=64.0, a=2.0, b0=1.0, b=0.05,
              i_min_room=10.0, i_sub_room=5.0, i_sub_hot=8.0, bits=Part.bits):
    """Part whose exact TC root is tc_root, with the magnitude root or the untrimmed current given.

    mag_root is the unrounded code that an ideal binary DAC would need.
    """
    part = Part(n0, 1.0, a, b0, b, {27: i_min_room, 125: math.nan}, {27: i_sub_room, 125: i_sub_hot}, bits)
    tc_code = math.floor(tc_root + 0.5)
    if mag_root is not None:
        n7 = (n0 + mag_root) * part.core(tc_code, 27) / 10.0
    else:
        n7 = (n0 + 32) * part.core(8, 27) / untrimmed_ua
    part = replace(part, n7=n7)

    # place the hot crossing at tc_root
    ratio = 1 + tau(part.iout(8, 32, 27))
    i_min_hot = ratio * i_min_room + (b0 + tc_root * b) * (i_sub_hot - ratio * i_sub_room) / a
    part = replace(part, i_min={27: i_min_room, 125: i_min_hot})

    currents = [row.iout_ua for row in part.rows()]
    assert 4.0 < min(currents) and max(currents) < 25.0, currents
    assert part.tc_root(tau) == pytest.approx(tc_root, abs=1e-12)
    return part


NOMINAL = make_part(3.2, 20.3)


def csv_text(rows, header=",".join(HEADER)):
    lines = [header] + [",".join(str(field) for field in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_text(path, text):
    path.write_text(text, encoding="utf-8")
    return path


def run_cli(*args):
    # parts here are built for a zero tau, so say so unless the test passes its own
    if not any(str(arg).startswith("--tau") for arg in args):
        args = (*args, "--tau=0,0,10.3")
    return subprocess.run([sys.executable, "-m", "iref.trim", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def parse_output(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = value
    return values


def check_result(result, tc_root, mag_root):
    assert result.tc_code == math.floor(tc_root + 0.5)
    assert result.mag_code == math.floor(mag_root + 0.5)
    assert result.tc_unrounded == pytest.approx(tc_root, abs=EXACT)
    assert result.mag_unrounded == pytest.approx(mag_root, abs=EXACT)


# Known answers


@pytest.mark.parametrize("i_sub_hot", [8.0, 3.0], ids=["hot-steeper", "hot-flatter"])
@pytest.mark.parametrize("tc_root, mag_root", [(3.2, 20.3), (11.3, 40.4)], ids=["tc3", "tc11"])
def test_known_answer(tc_root, mag_root, i_sub_hot):
    part = make_part(tc_root, mag_root, i_sub_hot=i_sub_hot)
    result = solve(part.rows(), tau=ZERO_TAU)

    check_result(result, tc_root, mag_root)
    assert result.tc_code in (3, 11)
    assert result.room_untrimmed_ua == pytest.approx(part.iout(8, 32, 27), abs=EXACT)
    unit = part.core(8, 27) / part.n7
    assert result.bit_weights_ua == pytest.approx([unit * (1 << bit) for bit in range(6)], abs=EXACT)

    # chosen codes are the best neighbours on the model itself
    def drift(tc_code):
        return abs(part.iout(tc_code, 32, 125) - part.iout(tc_code, 32, 27))

    def error(mag_code):
        return abs(part.iout(result.tc_code, mag_code, 27) - 10.0)

    assert drift(result.tc_code) < min(drift(result.tc_code - 1), drift(result.tc_code + 1))
    assert error(result.mag_code) < min(error(result.mag_code - 1), error(result.mag_code + 1))


# DAC bits off by unequal amounts: MSB 2.5 % heavy and LSB 15 % light, then the reverse
MSB_HEAVY = (0.85, 2, 4, 8, 16, 32.8)
MSB_LIGHT = (1.15, 2, 4, 8, 16, 31.2)


@pytest.mark.parametrize("bits, tc_root, mag_root, tc_code, mag_code, line_code", [
    (MSB_HEAVY, 5.2, 20.6, 5, 21, 20),
    (MSB_HEAVY, 10.7, 41.4, 11, 41, 40),
    (MSB_LIGHT, 5.2, 19.4, 5, 19, 20),
    (MSB_LIGHT, 10.7, 40.6, 11, 41, 42),
], ids=["msb-heavy-low", "msb-heavy-high", "msb-light-low", "msb-light-high"])
def test_bit_weights_beat_a_straight_line(bits, tc_root, mag_root, tc_code, mag_code, line_code):
    part = make_part(tc_root, mag_root, bits=bits)
    result = solve(part.rows(), tau=ZERO_TAU)

    assert (result.tc_code, result.mag_code) == (tc_code, mag_code)
    assert result.mag_code == part.best_code(tc_code)
    assert result.mag_unrounded == pytest.approx(part.crossing(tc_code), abs=EXACT)
    unit = part.core(8, 27) / part.n7
    assert result.bit_weights_ua == pytest.approx([unit * units for units in bits], abs=EXACT)

    # a line through codes 0 and 63 lands on the neighbour, which misses by more
    assert math.floor(part.straight_line_code(tc_code) + 0.5) == line_code
    assert abs(part.iout(tc_code, mag_code, 27) - 10.0) < abs(part.iout(tc_code, line_code, 27) - 10.0)


def test_unrounded_code_of_a_dac_that_steps_back():
    # MSB 11 % light: code 32 gives less than code 31. The nearest output is
    # code 32's, and the unrounded code must still round to it, although the
    # only crossing of 10 uA lies between codes 28 and 29.
    bits = (1, 2, 4, 8, 16, 28.5)
    part = make_part(6.0, untrimmed_ua=10.0, bits=bits)
    result = solve(part.rows(), tau=ZERO_TAU)
    outputs = [part.iout(result.tc_code, code, 27) for code in range(64)]
    assert outputs[31] > outputs[32]
    assert result.mag_code == part.best_code(result.tc_code) == 32
    assert math.floor(result.mag_unrounded + 0.5) == 32
    assert abs(result.mag_unrounded - 32) <= 0.5
    assert result.mag_window_lsb == pytest.approx(63 - result.mag_unrounded, abs=EXACT)


@pytest.mark.parametrize("tc_root, mag_root", [(3.4, 20.4), (3.6, 20.6), (6.45, 44.55), (9.55, 17.45)])
def test_rounds_to_nearest(tc_root, mag_root):
    check_result(solve(make_part(tc_root, mag_root).rows(), tau=ZERO_TAU), tc_root, mag_root)


def bit_rows(room_low, room_high, hot_low, hot_high, base, weights):
    """The tester rows of a part given by its four TC-line currents, code 0 and its bit weights."""
    rows = [(27, 4, 32, room_low), (27, 12, 32, room_high), (125, 4, 32, hot_low), (125, 12, 32, hot_high),
            (27, 8, 0, base)]
    return rows + [(27, 8, 1 << bit, base + weight) for bit, weight in enumerate(weights)]


def test_ties_round_up():
    # Currents are exact in binary and the room current at code 32 equals the
    # code-32 row, so both unrounded codes land exactly on a half.
    rows = bit_rows(13.125, 13.125, 15.625, 7.625, 5.125, [0.25 * (1 << bit) for bit in range(6)])
    result = solve(rows, tau=ZERO_TAU)
    assert (result.tc_unrounded, result.mag_unrounded) == (6.5, 19.5)
    assert (result.tc_code, result.mag_code) == (7, 20)


def test_magnitude_uses_rounded_tc_code():
    part = make_part(3.4, 20.4)
    result = solve(part.rows(), tau=ZERO_TAU)
    assert result.mag_unrounded == pytest.approx(part.mag_root(3), abs=EXACT)
    assert abs(part.mag_root(3.4) - part.mag_root(3)) > 0.2


def test_product_form_beats_plane_fit():
    part = make_part(3.2, untrimmed_ua=13.0, n0=20.0, b=0.1)
    rows = part.rows()
    result = solve(rows, tau=ZERO_TAU)

    assert part.iout(8, 32, 27) == pytest.approx(13.0, abs=1e-12)
    assert result.tc_code == 3
    assert result.mag_unrounded == pytest.approx(part.mag_root(3), abs=EXACT)
    assert result.mag_code == 13

    # plane fit over the 27 C rows
    room = [row for row in rows if row.temp_c == 27]
    basis = np.array([[1.0, row.tc_code - 8, row.mag_code - 32] for row in room])
    fit = np.linalg.lstsq(basis, np.array([row.iout_ua for row in room]), rcond=None)[0]
    plane_mag = 32 + (10.0 - (fit[0] + fit[1] * (3 - 8))) / fit[2]
    assert math.floor(plane_mag + 0.5) == 8
    assert abs(part.iout(3, 13, 27) - 10.0) < abs(part.iout(3, 8, 27) - 10.0)


def test_row_order_is_free():
    rows = NOMINAL.rows()
    expected = solve(rows, tau=ZERO_TAU)
    shuffled = rows[:]
    random.Random(7).shuffle(shuffled)
    assert solve(shuffled, tau=ZERO_TAU) == expected
    assert solve(rows[::-1], tau=ZERO_TAU) == expected


def test_mapping_rows():
    rows = [row._asdict() for row in NOMINAL.rows()]
    check_result(solve(rows, tau=ZERO_TAU), 3.2, 20.3)


# Trim windows


@pytest.mark.parametrize(
    "tc_root, mag_root, tc_window, mag_window",
    [
        (1.3, 60.2, 1.3, 2.8),
        (12.1, 1.6, 2.9, 1.6),
        (-0.3, 30.0, -0.3, 30.0),
        (15.3, 33.0, -0.3, 30.0),
        (7.0, -0.3, 7.0, -0.3),
        (8.0, 63.3, 7.0, -0.3),
    ],
    ids=["tc-low-mag-high", "tc-high-mag-low", "tc-below", "tc-above", "mag-below", "mag-above"],
)
def test_windows(tc_root, mag_root, tc_window, mag_window):
    result = solve(make_part(tc_root, mag_root).rows(), tau=ZERO_TAU)
    check_result(result, tc_root, mag_root)
    assert result.tc_window_lsb == pytest.approx(tc_window, abs=EXACT)
    assert result.mag_window_lsb == pytest.approx(mag_window, abs=EXACT)


# Tau fit


def test_default_tau_is_the_design_fit():
    assert TAU_FIT.i_ref_ua == 10.3
    # a chord ratio of a few per mille, of either sign
    assert 0.0 < abs(TAU_FIT.tau0) < 0.05
    part = make_part(7.4, 31.0, tau=TAU_FIT)
    assert solve(part.rows()) == solve(part.rows(), tau=TAU_FIT)
    check_result(solve(part.rows()), 7.4, 31.0)


@pytest.mark.parametrize("untrimmed_ua", [12.5, 8.5], ids=["above-iref", "below-iref"])
def test_tau_known_answer(untrimmed_ua):
    tau = TauFit(tau0=0.05, tau1=0.02, i_ref_ua=10.3)
    part = make_part(5.3, untrimmed_ua=untrimmed_ua, tau=tau)
    result = solve(part.rows(), tau=tau)

    assert result.tau == pytest.approx(0.05 + 0.02 * (untrimmed_ua - 10.3), abs=1e-12)
    check_result(result, 5.3, part.mag_root(5))
    assert solve(part.rows(), tau=(0.05, 0.02, 10.3)) == result

    untuned = solve(part.rows(), tau=ZERO_TAU)
    assert abs(untuned.tc_unrounded - 5.3) > 0.5
    assert untuned.tc_unrounded == pytest.approx(part.tc_root(ZERO_TAU), abs=EXACT)


def test_tau_uses_room_current_at_mag_32():
    tau = TauFit(tau0=0.0, tau1=0.2, i_ref_ua=10.0)
    part = make_part(9.2, untrimmed_ua=12.0, tau=tau, n0=20.0)
    result = solve(part.rows(), tau=tau)
    assert result.tc_unrounded == pytest.approx(9.2, abs=EXACT)

    # tau taken from the mean of the magnitude rows (mag 31.5) would miss
    wrong = tau(0.5 * (part.iout(8, 0, 27) + part.iout(8, 63, 27)))
    assert abs(wrong - result.tau) > 1e-3


def test_parse_tau():
    assert parse_tau("0.05,-0.02, 10.3") == TauFit(0.05, -0.02, 10.3)
    for text in ["0.05,0.02", "0.05,0.02,10.3,1", "a,b,c", "nan,0,10.3"]:
        with pytest.raises(TrimError, match="tau"):
            parse_tau(text)
    with pytest.raises(TrimError, match="tau"):
        solve(NOMINAL.rows(), tau=(0.0, 0.0))


# CSV files


def test_write_read_round_trip(tmp_path):
    rows = NOMINAL.rows()
    path = tmp_path / "part.csv"
    write_csv(path, rows[::-1])

    lines = path.read_text(encoding="utf-8").splitlines()
    assert lines[0] == "temp_c,tc_code,mag_code,iout_ua"
    assert [tuple(int(field) for field in line.split(",")[:3]) for line in lines[1:]] == list(TRIM_ROWS)
    assert sorted(read_csv(path)) == sorted(rows)
    assert trim_file(path, tau=ZERO_TAU) == solve(rows, tau=ZERO_TAU)


@pytest.mark.parametrize("change", ["missing", "repeated", "unknown", "nan"])
def test_write_refuses_bad_rows(tmp_path, change):
    rows = NOMINAL.rows()
    if change == "missing":
        rows = rows[1:]
    elif change == "repeated":
        rows = rows + rows[:1]
    elif change == "unknown":
        rows = rows + [Measurement(27, 8, 63, 14.0)]
    else:
        rows[0] = rows[0]._replace(iout_ua=math.nan)
    path = tmp_path / "part.csv"
    with pytest.raises(TrimError):
        write_csv(path, rows)
    assert not path.exists()


def test_checked_in_part_matches_model():
    rows = read_csv(CASES / "part_tc3.csv")
    expected = {(row.temp_c, row.tc_code, row.mag_code): row.iout_ua for row in NOMINAL.rows()}
    assert {(row.temp_c, row.tc_code, row.mag_code): row.iout_ua for row in rows} == pytest.approx(expected, rel=1e-12)


def test_read_accepts_spaces_and_integral_floats(tmp_path):
    rows = [(f" {row.temp_c}.0", f"{row.tc_code}.0 ", row.mag_code, f" {row.iout_ua!r} ") for row in NOMINAL.rows()]
    path = write_text(tmp_path / "part.csv", csv_text(rows, header="temp_c, tc_code, mag_code, iout_ua") + "\n\n")
    check_result(trim_file(path, tau=ZERO_TAU), 3.2, 20.3)


def test_current_limits_are_inclusive():
    rows = NOMINAL.rows()
    rows[4] = rows[4]._replace(iout_ua=4.0)
    rows[5] = rows[5]._replace(iout_ua=25.0)
    solve(rows, tau=ZERO_TAU)


# Command line


def test_cli_output():
    completed = run_cli(CASES / "part_tc3.csv")
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""

    lines = completed.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "tc_code", "mag_code", "tc_unrounded", "mag_unrounded", "tc_window_lsb", "mag_window_lsb"]
    values = parse_output(completed.stdout)
    assert values["tc_code"] == "3"
    assert values["mag_code"] == "20"
    assert float(values["tc_unrounded"]) == pytest.approx(3.2, abs=1e-6)
    assert float(values["mag_unrounded"]) == pytest.approx(20.3, abs=1e-6)
    assert float(values["tc_window_lsb"]) == pytest.approx(3.2, abs=1e-6)
    assert float(values["mag_window_lsb"]) == pytest.approx(20.3, abs=1e-6)
    assert completed.stdout == format_result(trim_file(CASES / "part_tc3.csv", tau=ZERO_TAU)) + "\n"


@pytest.mark.parametrize(
    "tau, arguments",
    [
        (TauFit(0.05, 0.02, 10.3), ["--tau", "0.05,0.02,10.3"]),
        # a negative tau0 needs the equals form, or it reads as an option
        (TauFit(-0.05, 0.02, 10.3), ["--tau=-0.05,0.02,10.3"]),
    ],
    ids=["separate", "equals"],
)
def test_cli_tau(tmp_path, tau, arguments):
    part = make_part(10.3, untrimmed_ua=9.0, tau=tau)
    path = tmp_path / "part.csv"
    write_csv(path, part.rows())

    completed = run_cli(path, *arguments)
    assert completed.returncode == 0, completed.stderr
    values = parse_output(completed.stdout)
    assert values["tc_code"] == "10"
    assert float(values["tc_unrounded"]) == pytest.approx(10.3, abs=1e-6)
    assert float(values["mag_unrounded"]) == pytest.approx(part.mag_root(10), abs=1e-6)

    plain = parse_output(run_cli(path).stdout)
    assert abs(float(plain["tc_unrounded"]) - 10.3) > 0.1


@pytest.mark.parametrize("text", ["0.05,0.02", "x,0,10.3", "inf,0,10.3"])
def test_cli_refuses_bad_tau(text):
    completed = run_cli(CASES / "part_tc3.csv", f"--tau={text}")
    assert completed.returncode != 0
    assert "tau" in completed.stderr
    assert completed.stdout == ""


# Refusals


def with_row(rows, key, value):
    return [(*key, value) if (row[0], row[1], row[2]) == key else tuple(row) for row in rows]


def row_cases():
    rows = [tuple(row) for row in NOMINAL.rows()]
    cases = {}
    for index, key in enumerate(TRIM_ROWS):
        cases[f"missing-{key[0]}-{key[1]}-{key[2]}"] = (rows[:index] + rows[index + 1:], "missing row")
    cases["repeated-same"] = (rows + [rows[2]], "repeats")
    cases["repeated-other"] = (rows + [(27, 4, 32, 11.0)], "repeats")
    cases["unknown-extra"] = (rows + [(27, 8, 63, 14.0)], "unknown row")
    cases["unknown-temp"] = ([(85, 4, 32, row[3]) if row[:3] == (125, 4, 32) else row for row in rows], "unknown row")
    cases["text-current"] = (with_row(rows, (27, 4, 32), "abc"), "not a number")
    cases["empty-current"] = (with_row(rows, (27, 4, 32), ""), "not a number")
    cases["text-code"] = ([("27", "four", "32", row[3]) if row[:3] == (27, 4, 32) else row for row in rows],
                          "not a number")
    cases["nan-current"] = (with_row(rows, (125, 12, 32), "nan"), "not a finite number")
    cases["inf-current"] = (with_row(rows, (27, 8, 32), "inf"), "not a finite number")
    cases["minus-inf-current"] = (with_row(rows, (27, 8, 0), "-inf"), "not a finite number")
    cases["nan-temp"] = ([("nan", *row[1:]) if row[:3] == (27, 12, 32) else row for row in rows],
                         "not a finite number")
    cases["current-low"] = (with_row(rows, (125, 12, 32), 3.99), "outside 4 to 25 uA")
    cases["current-high"] = (with_row(rows, (27, 8, 16), 25.01), "outside 4 to 25 uA")
    cases["parallel"] = (bit_rows(11.0, 10.0, 12.0, 11.0, 7.0, [0.1 * (1 << bit) for bit in range(6)]), "parallel")
    cases["tc-low"] = ([tuple(row) for row in make_part(-0.7, 30.0).rows()], "TC code -1 ")
    cases["tc-high"] = ([tuple(row) for row in make_part(15.7, 30.0).rows()], "TC code 16 ")
    cases["mag-low"] = ([tuple(row) for row in make_part(7.0, -0.7).rows()], "magnitude code -1 ")
    cases["mag-high"] = ([tuple(row) for row in make_part(7.0, 63.7).rows()], "magnitude code 64 ")
    cases["room-negative"] = (bit_rows(4.0, 24.0, 4.3, 24.9, 8.0, [0.125 * (1 << bit) for bit in range(6)]),
                              "room current extrapolates")

    # a bit row at or under code 0 has no weight, whichever bit it is
    base = NOMINAL.iout(8, 0, 27)
    cases["bit0-zero"] = (with_row(rows, (27, 8, 1), base), "MAG0 weighs 0 uA")
    cases["bit5-negative"] = (with_row(rows, (27, 8, 32), base - 0.5), "MAG5 weighs -0.5 uA")
    cases["base-above-bits"] = (with_row(rows, (27, 8, 0), NOMINAL.iout(8, 4, 27) + 0.01), "MAG0 weighs -")
    return cases


ROW_CASES = row_cases()


def file_cases():
    cases = {
        "missing-file": (lambda directory: directory / "absent.csv", "cannot read"),
        "directory": (lambda directory: directory, "cannot read"),
        "binary": (lambda directory: directory / "garbage.csv", "not a text CSV file"),
        "empty": (lambda directory: write_text(directory / "empty.csv", ""), "empty file"),
        "header-only": (lambda directory: write_text(directory / "header.csv", ",".join(HEADER) + "\n"), "missing row"),
        "extra-column": (
            lambda directory: write_text(directory / "wide.csv", csv_text(
                [(*row, 0) for row in NOMINAL.rows()], header=",".join(HEADER) + ",spare")),
            "wrong header"),
        "short-row": (
            lambda directory: write_text(directory / "short.csv", csv_text(
                [tuple(row) for row in NOMINAL.rows()][:5] + [(27, 8, 63)])),
            "expected 4 fields"),
    }
    for name, reason in [("semicolons", "wrong header"), ("truncated", "expected 4 fields"),
                         ("no_header", "missing header"), ("wrong_header", "wrong header")]:
        cases[name] = (lambda directory, name=name: CASES / f"{name}.csv", reason)
    for name, (rows, reason) in ROW_CASES.items():
        cases[name] = (lambda directory, rows=rows, name=name: write_text(directory / f"{name}.csv", csv_text(rows)),
                       reason)
    return cases


FILE_CASES = file_cases()


@pytest.fixture
def case_directory(tmp_path):
    (tmp_path / "garbage.csv").write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR\xff\xfe\x00\x10")
    return tmp_path


@pytest.mark.parametrize("name", ROW_CASES)
def test_solve_refuses(name):
    rows, reason = ROW_CASES[name]
    with pytest.raises(TrimError, match=reason):
        solve(rows, tau=ZERO_TAU)


@pytest.mark.parametrize("name", FILE_CASES)
def test_trim_file_refuses(name, case_directory):
    build, reason = FILE_CASES[name]
    with pytest.raises(TrimError, match=reason):
        trim_file(build(case_directory), tau=ZERO_TAU)


@pytest.mark.parametrize("name", FILE_CASES)
def test_cli_refuses(name, case_directory):
    build, reason = FILE_CASES[name]
    completed = run_cli(build(case_directory))
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert completed.stderr.startswith("iref.trim: error: ")
    assert reason in completed.stderr


# Tester files as testers write them


def plain_lines(rows=None):
    """Header and rows in trim-row order, so that trim row k is on line k + 2."""
    rows = NOMINAL.rows() if rows is None else rows
    return [",".join(HEADER)] + [f"{row.temp_c},{row.tc_code},{row.mag_code},{row.iout_ua!r}" for row in rows]


def line_of(key):
    return TRIM_ROWS.index(key) + 2


def joined(lines, end="\n"):
    return end.join(lines) + end


def write_bytes(path, data):
    path.write_bytes(data)
    return path


def reordered(order, rows=None, header=None):
    rows = NOMINAL.rows() if rows is None else rows
    names = header or ",".join(order)
    return [names] + [",".join(repr(row.iout_ua) if name == "iout_ua" else str(getattr(row, name)) for name in order)
                      for row in rows]


def number_forms(row):
    temp = {27: "27.0", 125: " 125 "}[row.temp_c]
    return f"{temp},{float(row.tc_code)},{row.mag_code} , {row.iout_ua!r}  "


def exponent_forms(row):
    temp = {27: "2.7e1", 125: "+1.25E2"}[row.temp_c]
    return f"{temp},{row.tc_code}e0,{float(row.mag_code):.1e},{row.iout_ua:.17e}"


def blank_lines():
    lines = plain_lines()
    return ["", "   "] + lines[:3] + ["", ",,,", " , ,\t, "] + lines[3:] + ["", "  ", ""]


def mixed():
    shuffled = NOMINAL.rows()
    random.Random(3).shuffle(shuffled)
    lines = reordered(["mag_code", "iout_ua", "temp_c", "tc_code"], shuffled,
                      header=" Mag_Code,IOUT_uA , TEMP_C,tc_code ")
    return ["", ",,,,"] + lines[:6] + ["   "] + lines[6:]


BOM = b"\xef\xbb\xbf"

ACCEPTED = {
    "reversed-columns": lambda: joined(reordered(list(reversed(HEADER)))).encode(),
    "current-first": lambda: joined(reordered(["iout_ua", "temp_c", "mag_code", "tc_code"])).encode(),
    "blank-lines": lambda: joined(blank_lines()).encode(),
    "crlf": lambda: joined(plain_lines(), "\r\n").encode(),
    "bom": lambda: BOM + joined(plain_lines()).encode(),
    "crlf-bom": lambda: BOM + joined(plain_lines(), "\r\n").encode(),
    "crlf-bom-blank-lines": lambda: BOM + joined(blank_lines(), "\r\n").encode(),
    "header-spaces": lambda: joined([" temp_c ,  tc_code,mag_code , iout_ua\t"] + plain_lines()[1:]).encode(),
    "header-case": lambda: joined(["Temp_C,TC_CODE,Mag_Code,IOUT_uA"] + plain_lines()[1:]).encode(),
    "number-forms": lambda: joined(plain_lines()[:1] + [number_forms(row) for row in NOMINAL.rows()]).encode(),
    "exponent-forms": lambda: joined(plain_lines()[:1] + [exponent_forms(row) for row in NOMINAL.rows()]).encode(),
    "quoted-fields": lambda: joined(['"temp_c","tc_code","mag_code","iout_ua"']
                                    + ['"' + line.replace(",", '","') + '"' for line in plain_lines()[1:]]).encode(),
    "no-final-line-end": lambda: "\n".join(plain_lines()).encode(),
    "all-at-once": lambda: BOM + joined(mixed(), "\r\n").encode(),
}


@pytest.fixture
def plain_file(tmp_path):
    return write_bytes(tmp_path / "plain.csv", joined(plain_lines()).encode())


def test_plain_file_is_the_known_part(plain_file):
    result = trim_file(plain_file, tau=ZERO_TAU)
    check_result(result, 3.2, 20.3)
    assert result == solve(NOMINAL.rows(), tau=ZERO_TAU)


@pytest.mark.parametrize("name", ACCEPTED)
def test_tester_layouts_give_the_plain_codes(name, tmp_path, plain_file):
    path = write_bytes(tmp_path / f"{name}.csv", ACCEPTED[name]())
    assert sorted(read_csv(path)) == sorted(read_csv(plain_file))
    result = trim_file(path, tau=ZERO_TAU)
    assert result == trim_file(plain_file, tau=ZERO_TAU)
    assert (result.tc_code, result.mag_code) == (3, 20)

    completed = run_cli(path)
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    assert completed.stdout == run_cli(plain_file).stdout


def test_crlf_bom_file_is_what_the_test_means(tmp_path):
    data = ACCEPTED["crlf-bom"]()
    assert data.startswith(BOM + b"temp_c,tc_code")
    assert data.count(b"\r\n") == len(TRIM_ROWS) + 1 == data.count(b"\n")


def test_checked_in_tester_layout():
    assert sorted(read_csv(CASES / "tester_layout.csv")) == sorted(read_csv(CASES / "part_tc3.csv"))
    assert trim_file(CASES / "tester_layout.csv") == trim_file(CASES / "part_tc3.csv")


def test_help_states_the_column_rule():
    completed = subprocess.run([sys.executable, "-m", "iref.trim", "--help"], cwd=ROOT, capture_output=True,
                               text=True, timeout=120, env={**os.environ, "COLUMNS": "80"})
    assert completed.returncode == 0
    assert "Columns go in any order, names in any case, and other columns are refused." in \
        completed.stdout.splitlines()


# Refusals of a tester file, each as its bytes, line and fault


def edited(changes, lines=None, end="\n"):
    """The plain file with lines replaced, by line number (1 is the header)."""
    lines = plain_lines() if lines is None else list(lines)
    for number, line in changes.items():
        lines[number - 1] = line
    return joined(lines, end).encode()


def with_current(key, text):
    return {line_of(key): f"{key[0]},{key[1]},{key[2]},{text}"}


def without(*keys):
    numbers = {line_of(key) for key in keys}
    return joined([line for number, line in enumerate(plain_lines(), 1) if number not in numbers]).encode()


def png_bytes():
    return b"\x89PNG\r\n\x1a\n" + b"\x00\x00\x00\rIHDR" + bytes(range(13)) + b"\x00\x00\x00\x00IEND\xaeB`\x82"


ROOM_LOW, ROOM_HIGH, HOT_LOW, HOT_HIGH = TRIM_ROWS[:4]
BASE = (27, 8, 0)
BIT = {code: (27, 8, code) for code in (1, 2, 4, 8, 16, 32)}
PLAIN = plain_lines()

REFUSED = {
    # rows
    "repeated-row": (joined(PLAIN + [PLAIN[3]]).encode(), 13, "repeats line 4 (temp_c=125 tc_code=4 mag_code=32)"),
    "repeated-row-new-current": (joined(PLAIN[:3] + ["27,4,32,11.0"] + PLAIN[3:]).encode(), 4, "repeats line 2"),
    "repeated-row-other-spelling": (joined(PLAIN + ["27.0, 8, 4.0, 7.4"]).encode(), 13, "repeats line 9"),
    "missing-row": (without(HOT_HIGH), None, "missing row(s): (125 C, tc 12, mag 32)"),
    "missing-two-rows": (without(BIT[16], HOT_LOW), None,
                         "missing row(s): (125 C, tc 4, mag 32), (27 C, tc 8, mag 16)"),
    "header-only": (joined(PLAIN[:1]).encode(), None, "missing row(s): (27 C, tc 4, mag 32), (27 C, tc 12, mag 32)"),

    # numbers
    "text-current": (edited(with_current(ROOM_HIGH, "abc")), 3, "iout_ua 'abc' is not a number"),
    "current-with-unit": (edited(with_current(BIT[2], "7.14uA")), 8, "iout_ua '7.14uA' is not a number"),
    "empty-current": (edited(with_current(BIT[4], " ")), 9, "iout_ua is empty, not a number"),
    "text-temperature": (edited({4: "hot,4,32,11.09"}), 4, "temp_c 'hot' is not a number"),
    "text-code": (edited({7: "27,8,one,7.03"}), 7, "mag_code 'one' is not a number"),
    "underscore-number": (edited({6: "27,8,0,6_9"}), 6, "iout_ua '6_9' is not a number"),
    "nan-current": (edited(with_current(BIT[8], "nan")), 10, "iout_ua 'nan' is not a finite number"),
    "inf-current": (edited(with_current(BIT[16], "inf")), 11, "iout_ua 'inf' is not a finite number"),
    "minus-infinity-current": (edited(with_current(BASE, "-Infinity")), 6,
                               "iout_ua '-Infinity' is not a finite number"),
    "overflowing-current": (edited(with_current(BIT[32], "1e999")), 12, "iout_ua '1e999' is not a finite number"),
    "nan-code": (edited({5: "125,NaN,32,8.5"}), 5, "tc_code 'NaN' is not a finite number"),

    # currents
    "current-low": (edited(with_current(HOT_HIGH, "3.99")), 5, "iout_ua 3.99 uA is outside 4 to 25 uA"),
    "current-high": (edited(with_current(BIT[16], "25.01")), 11, "iout_ua 25.01 uA is outside 4 to 25 uA"),
    "current-negative": (edited(with_current(ROOM_LOW, "-11.2")), 2, "iout_ua -11.2 uA is outside 4 to 25 uA"),
    "current-in-amperes": (edited(with_current(BIT[1], "7.034e-06")), 7, "iout_ua 7.034e-06 uA is outside 4 to 25 uA"),

    # temperatures and codes
    "temperature-85": (edited({5: "85,12,32,8.53"}), 5, "temp_c 85 is neither 27 nor 125 C"),
    "temperature-27.5": (edited({3: "27.5,12,32,9.59"}), 3, "temp_c 27.5 is neither 27 nor 125 C"),
    "temperature-minus-40": (edited({2: "-40,4,32,11.19"}), 2, "temp_c -40 is neither 27 nor 125 C"),
    "temperature-kelvin": (edited({6: "300.15,8,0,6.93"}), 6, "temp_c 300.15 is neither 27 nor 125 C"),
    "tc-code-5": (edited({3: "27,5,32,9.59"}), 3, "tc_code 5 is not a trim row's (4, 8 or 12)"),
    "tc-code-4.5": (edited({2: "27,4.5,32,11.19"}), 2, "tc_code 4.5 is not a trim row's (4, 8 or 12)"),
    "mag-code-63": (edited({12: "27,8,63,14.0"}), 12, "mag_code 63 is not a trim row's (0, 1, 2, 4, 8, 16 or 32)"),
    "mag-code-3": (edited({8: "27,8,3,7.25"}), 8, "mag_code 3 is not a trim row's"),
    "codes-of-no-row-room": (edited({6: "27,4,0,6.93"}), 6,
                             "unknown row temp_c=27 tc_code=4 mag_code=0, no trim row has these codes at 27 C"),
    "codes-of-no-row-hot": (edited({10: "125,8,8,7.79"}), 10, "unknown row temp_c=125 tc_code=8 mag_code=8"),

    # field counts
    "too-few-fields": (edited({9: "27,8,4"}), 9, "expected 4 fields, got 3"),
    "too-many-fields": (edited({9: PLAIN[8] + ",1"}), 9, "expected 4 fields, got 5"),
    "decimal-comma": (edited({9: "27,8,4,7,358847890782711"}), 9, "expected 4 fields, got 5"),
    "trailing-comma": (edited({11: PLAIN[10] + ","}), 11, "expected 4 fields, got 5"),
    "open-quote": (edited({10: '27,8,8,"7.79'}), 10, "unreadable CSV line (unexpected end of data)"),
    "semicolon-row": (edited({4: PLAIN[3].replace(",", ";")}), 4, "expected 4 fields, got 1"),

    # header
    "missing-header": (joined(PLAIN[1:]).encode(), 1, "missing header"),
    "header-missing-column": (edited({1: "temp_c,tc_code,iout_ua"}), 1, "wrong header, no mag_code column"),
    "header-missing-two-columns": (edited({1: "temp_c,iout_ua"}), 1, "no tc_code or mag_code column"),
    "header-duplicated-column": (edited({1: "temp_c,tc_code,TC_Code ,iout_ua"}), 1,
                                 "wrong header, tc_code is both column 2 and column 3"),
    "header-extra-column": (edited({1: ",".join(HEADER) + ",vdd"}), 1, "wrong header, unknown column 'vdd'"),
    "header-unnamed-column": (edited({1: ",".join(HEADER) + ","}), 1, "wrong header, column 5 has no name"),
    "header-after-blank-lines": (joined(["", " ,", "temp_c,tc_code,mag_code,iout"] + PLAIN[1:]).encode(), 3,
                                 "wrong header, unknown column 'iout'"),
    "header-semicolons": (joined([line.replace(",", ";") for line in PLAIN]).encode(), 1,
                          "wrong header 'temp_c;tc_code;mag_code;iout_ua', columns must be separated by commas"),
    "header-tabs": (joined([line.replace(",", "\t") for line in PLAIN]).encode(), 1,
                    "columns must be separated by commas"),

    # empty files
    "empty": (b"", None, "empty file, no header"),
    "blank-lines-only": (b"\n   \n,,,\n\n", None, "empty file, no header"),
    "bom-only": (BOM, None, "empty file, no header"),
    "bom-crlf-blank-lines": (BOM + b"\r\n , ,\r\n\r\n", None, "empty file, no header"),

    # not text
    "png": (png_bytes(), 1, "not a text CSV file (invalid UTF-8 byte 0x89)"),
    "gzip": (gzip.compress(joined(PLAIN).encode(), mtime=0), 1, "not a text CSV file (invalid UTF-8 byte 0x8b)"),
    "nul-byte": (edited({7: "27,8,1,7.03\x00"}), 7, "not a text CSV file (NUL byte)"),
    "nul-byte-crlf": (edited({7: "27,8,1,\x007.03"}, end="\r\n"), 7, "not a text CSV file (NUL byte)"),
    "latin-1-header": (joined(["temp_c,tc_code,mag_code,iout_\u00b5A"] + PLAIN[1:]).encode("latin-1"), 1,
                       "not a text CSV file (invalid UTF-8 byte 0xb5)"),
    "latin-1-row": (joined(PLAIN[:10] + ["27,8,16,8.66 \u00b5A"] + PLAIN[11:]).encode("latin-1"), 11,
                    "invalid UTF-8 byte 0xb5"),
    "utf-16": (joined(PLAIN).encode("utf-16"), 1,
               "not a text CSV file in UTF-8, it begins with a UTF-16 byte-order mark"),
}


def refused_path(directory, name):
    if name == "absent":
        return directory / "absent.csv"
    if name == "directory":
        directory = directory / "folder.csv"
        directory.mkdir()
        return directory
    return write_bytes(directory / f"{name}.csv", REFUSED[name][0])


UNREADABLE = {"absent": "cannot read: No such file or directory", "directory": "cannot read: Is a directory"}
CHECKED_IN = {
    "decimal_comma": (9, "expected 4 fields, got 5"),
    "hot_85c": (5, "temp_c 85 is neither 27 nor 125 C"),
    "repeated_row": (13, "repeats line 4"),
}


def refusal_cases():
    cases = {name: (line, fault) for name, (_, line, fault) in REFUSED.items()}
    cases.update({name: (None, fault) for name, fault in UNREADABLE.items()})
    cases.update({f"checked-in-{name}": case for name, case in CHECKED_IN.items()})
    return cases


REFUSAL_CASES = refusal_cases()


def case_path(directory, name):
    if name.startswith("checked-in-"):
        return CASES / f"{name.removeprefix('checked-in-')}.csv"
    return refused_path(directory, name)


def check_message(message, path, line, fault):
    where = f"{path} line {line}: " if line is not None else f"{path}: "
    assert message.startswith(where), message
    assert fault in message[len(where):], message
    assert "\n" not in message


@pytest.mark.parametrize("name", REFUSAL_CASES)
def test_read_refuses_tester_faults(name, tmp_path):
    line, fault = REFUSAL_CASES[name]
    path = case_path(tmp_path, name)
    with pytest.raises(TrimError) as refusal:
        read_csv(path)
    check_message(str(refusal.value), path, line, fault)


@pytest.mark.parametrize("name", REFUSAL_CASES)
def test_cli_refuses_tester_faults_in_one_line(name, tmp_path):
    line, fault = REFUSAL_CASES[name]
    path = case_path(tmp_path, name)
    completed = run_cli(path)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert len(completed.stderr.splitlines()) == 1 and completed.stderr.endswith("\n"), completed.stderr
    prefix = "iref.trim: error: "
    assert completed.stderr.startswith(prefix)
    check_message(completed.stderr[len(prefix):-1], path, line, fault)


def test_current_check_names_the_line_and_solve_keeps_its_own(tmp_path):
    path = write_bytes(tmp_path / "low.csv", edited(with_current(HOT_LOW, "3.5")))
    with pytest.raises(TrimError) as refusal:
        trim_file(path, tau=ZERO_TAU)
    assert str(refusal.value) == f"{path} line 4: iout_ua 3.5 uA is outside 4 to 25 uA"

    rows = [row._replace(iout_ua=3.5) if row[:3] == HOT_LOW else row for row in NOMINAL.rows()]
    with pytest.raises(TrimError, match=r"^current 3.5 uA at temp_c=125 tc_code=4 mag_code=32 is outside 4 to 25 uA$"):
        solve(rows, tau=ZERO_TAU)


@pytest.mark.parametrize("name", ["parallel", "tc-low", "mag-high", "bit5-negative", "room-negative"])
def test_cli_names_the_file_of_a_part_it_cannot_trim(name, tmp_path):
    rows, reason = ROW_CASES[name]
    path = write_text(tmp_path / f"{name}.csv", csv_text(rows))
    completed = run_cli(path)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert len(completed.stderr.splitlines()) == 1
    assert completed.stderr.startswith(f"iref.trim: error: {path}: ")
    assert reason in completed.stderr


# Two faults in one file

# The first by line, column or byte is named, whichever fault is the larger.


def two_faults(first, second):
    return {**first, **second}


ORDER_CASES = {
    "currents-low-then-high": (edited(two_faults(with_current(HOT_LOW, "3.0"), with_current(BIT[4], "30.0"))),
                               4, "iout_ua 3.0 uA is outside"),
    "currents-high-then-low": (edited(two_faults(with_current(HOT_LOW, "30.0"), with_current(BIT[4], "3.0"))),
                               4, "iout_ua 30.0 uA is outside"),
    "currents-slight-then-far": (edited(two_faults(with_current(ROOM_HIGH, "25.5"), with_current(BIT[32], "-100"))),
                                 3, "iout_ua 25.5 uA"),
    "currents-far-then-slight": (edited(two_faults(with_current(ROOM_HIGH, "-100"), with_current(BIT[32], "25.5"))),
                                 3, "iout_ua -100 uA"),
    "text-then-current": (edited(two_faults(with_current(ROOM_HIGH, "x"), with_current(BIT[2], "30.0"))),
                          3, "iout_ua 'x' is not a number"),
    "current-then-text": (edited(two_faults(with_current(ROOM_HIGH, "30.0"), with_current(BIT[2], "x"))),
                          3, "iout_ua 30.0 uA is outside"),
    "fields-then-temperature": (edited({5: "125,12", 10: "85,8,8,7.79"}), 5, "expected 4 fields, got 2"),
    "temperature-then-fields": (edited({5: "85,12,32,8.53", 10: "27,8,8,7.79,1,2"}), 5, "temp_c 85"),
    "repeat-then-missing": (joined(PLAIN[:6] + [PLAIN[1]] + PLAIN[7:]).encode(), 7, "repeats line 2"),
    "two-fields-in-a-line": (edited({6: "27,x,0,y"}), 6, "tc_code 'x' is not a number"),
    "two-fields-reversed-columns": (joined(reordered(list(reversed(HEADER)))[:5] + ["y,0,x,27"]
                                           + reordered(list(reversed(HEADER)))[6:]).encode(),
                                    6, "iout_ua 'y' is not a number"),
    "header-unknown-then-repeat": (edited({1: "temp_c,volts,mag_code,temp_c,iout_ua"}), 1, "unknown column 'volts'"),
    "header-repeat-then-unknown": (edited({1: "temp_c,temp_c,mag_code,volts,iout_ua"}), 1,
                                   "temp_c is both column 1 and column 2"),
    "nul-then-invalid-byte": (edited({3: "27,12,32,\x009.59"}).replace(b"8.6", b"8.\xff"), 3, "(NUL byte)"),
    "invalid-byte-then-nul": (edited({3: "27,12,32,9.59"}).replace(b"9.59", b"9.\xff").replace(b"8.6", b"8.\x00"),
                              3, "(invalid UTF-8 byte 0xff)"),
}


@pytest.mark.parametrize("name", ORDER_CASES)
def test_first_fault_is_named(name, tmp_path):
    data, line, fault = ORDER_CASES[name]
    path = write_bytes(tmp_path / f"{name}.csv", data)
    with pytest.raises(TrimError) as refusal:
        read_csv(path)
    check_message(str(refusal.value), path, line, fault)

    completed = run_cli(path)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert completed.stderr == f"iref.trim: error: {refusal.value}\n"


def test_missing_rows_are_named_in_trim_row_order(tmp_path):
    kept = [row for row in NOMINAL.rows() if row[:3] not in (BIT[16], HOT_LOW)]
    messages = []
    for order in (kept, kept[::-1]):
        path = write_bytes(tmp_path / "part.csv", joined(plain_lines(order)).encode())
        with pytest.raises(TrimError) as refusal:
            read_csv(path)
        messages.append(str(refusal.value))
    assert messages[0] == messages[1] == f"{path}: missing row(s): (125 C, tc 4, mag 32), (27 C, tc 8, mag 16)"


@pytest.mark.parametrize("order", ["trim-rows", "reversed"])
@pytest.mark.parametrize("hot_low, bit4", [(3.0, 30.0), (30.0, 3.0)])
def test_solve_names_the_first_current_out_of_range(order, hot_low, bit4):
    rows = [row._replace(iout_ua=hot_low) if row[:3] == HOT_LOW else
            row._replace(iout_ua=bit4) if row[:3] == BIT[4] else row for row in NOMINAL.rows()]
    first = f"current {hot_low:g} uA at temp_c=125 tc_code=4 mag_code=32 "
    if order == "reversed":
        rows = rows[::-1]
        first = f"current {bit4:g} uA at temp_c=27 tc_code=8 mag_code=4 "
    with pytest.raises(TrimError, match=f"^{first}"):
        solve(rows, tau=ZERO_TAU)


@pytest.mark.parametrize("order", ["trim-rows", "reversed"])
@pytest.mark.parametrize("mag1, mag16", [(-0.2, -0.7), (-0.7, -0.2)])
def test_solve_names_the_lowest_bit_of_no_weight(order, mag1, mag16):
    base = NOMINAL.iout(8, 0, 27)
    rows = [row._replace(iout_ua=base + mag1) if row[:3] == BIT[2] else
            row._replace(iout_ua=base + mag16) if row[:3] == BIT[16] else row for row in NOMINAL.rows()]
    if order == "reversed":
        rows = rows[::-1]
    with pytest.raises(TrimError, match=f"^MAG1 weighs {mag1:g} uA"):
        solve(rows, tau=ZERO_TAU)


# make trim


def test_make_trim(tmp_path):
    # A make above this one would pass its flags down and make this one print its directory.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    def make(path):
        return subprocess.run(["make", "trim", f"MEAS={path}"], cwd=ROOT, capture_output=True, text=True,
                              timeout=120, env=environment)

    good = make(CASES / "part_tc3.csv")
    assert good.returncode == 0, good.stderr
    direct = subprocess.run([sys.executable, "-m", "iref.trim", str(CASES / "part_tc3.csv")], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert good.stdout == direct.stdout
    assert good.stdout.startswith("tc_code = ")

    bad = make(CASES / "decimal_comma.csv")
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert f"iref.trim: error: {CASES / 'decimal_comma.csv'} line 9: expected 4 fields, got 5\n" in bad.stderr
