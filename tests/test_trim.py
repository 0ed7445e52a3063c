"""Tests for the trim code calculation."""

import math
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
    assert 0.0 < TAU_FIT.tau0 < 0.05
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
