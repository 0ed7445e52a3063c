"""Tests for the trim tolerance bench's measurements."""

import math
from pathlib import Path

import pytest

from benches import trim_tolerance as tolerance
from iref import trim

CASES = Path(__file__).resolve().parent / "cases" / "trim_tolerance"

# tau held at zero, so the TC root reads the four TC rows alone
FLAT_TAU = (0.0, 0.0, 10.0)


@pytest.fixture
def balanced():
    return trim.read_csv(CASES / "balanced.csv")


# The balanced part sits at TC code 8.0 and magnitude code 32.0. With the room rows at 10.0 uA,
# the hot rows at 10.2 and 9.8 uA and tau at zero, the unrounded TC code is
# 4 + (4 + 404 e) / (1 + e) under the worst signs, which reaches 7.5 at e = 1/801 and 8.5 at
# e = 0.5/399.5.
TC_TOLERANCE = 1 / 801

# With the TC code held, the magnitude code falls fastest when the room rows read high, the
# base and bits 1 to 16 high and bit 32 low, reaching 31.5 at the root of
# 27.95 e^2 + 48.3 e - 0.05 = 0.
MAG_TOLERANCE = (-48.3 + math.sqrt(48.3 ** 2 + 4 * 27.95 * 0.05)) / (2 * 27.95)


def test_balanced_part_codes(balanced):
    result = trim.solve(balanced, tau=FLAT_TAU)
    assert result.tc_unrounded == pytest.approx(8.0, abs=1e-12)
    assert result.mag_unrounded == pytest.approx(32.0, abs=1e-12)


def test_tc_tolerance_known_answer(balanced):
    found = tolerance.reading_tolerance(balanced, "tc", tau=FLAT_TAU)
    assert found == pytest.approx(TC_TOLERANCE, rel=1e-6)
    assert TC_TOLERANCE == pytest.approx(0.0012484, rel=1e-4)


def test_mag_tolerance_known_answer(balanced):
    found = tolerance.reading_tolerance(balanced, "mag", tau=FLAT_TAU)
    assert found == pytest.approx(MAG_TOLERANCE, rel=1e-6)
    assert MAG_TOLERANCE == pytest.approx(0.0010339, rel=1e-3)


def test_tc_sensitivities_known_answer(balanced):
    # d(tc) / d(ln I) is 10 uA^-1 times each row's current, signed by its gap
    found = tolerance.sensitivities(balanced, "tc", tau=FLAT_TAU)
    assert found[:4] == pytest.approx([-100.0, -100.0, 102.0, 98.0], rel=1e-5)
    assert found[4:] == [0.0] * 7


def test_worst_change_takes_the_worse_direction(balanced):
    # at e = 1/801 the falling signs reach exactly half a code and the rising ones fall short
    change, signs = tolerance.worst_change(balanced, TC_TOLERANCE, "tc", tau=FLAT_TAU)
    assert change == pytest.approx(0.5, rel=1e-9)
    assert signs == (1, 1, -1, -1) + (0,) * 7
    rising = tolerance.code_change(balanced, [-TC_TOLERANCE, -TC_TOLERANCE, TC_TOLERANCE, TC_TOLERANCE] + [0] * 7,
                                   "tc", tau=FLAT_TAU)
    assert rising == pytest.approx((4 + 404 * TC_TOLERANCE) / (1 + TC_TOLERANCE) - 4, rel=1e-9)
    assert rising < change


@pytest.mark.parametrize("code", ["tc", "mag"])
def test_tolerance_does_not_depend_on_row_order(balanced, code):
    forward = tolerance.reading_tolerance(balanced, code, tau=FLAT_TAU)
    backward = tolerance.reading_tolerance(list(reversed(balanced)), code, tau=FLAT_TAU)
    assert backward == pytest.approx(forward, rel=1e-9)


def test_hot_case_replaces_the_hot_rows(balanced):
    moved = tolerance.hot_case(balanced, {4: 10.3, 12: 9.8})
    # gaps 0.3 and -0.2 uA put the root at 4 + 8 * 0.3 / 0.5
    assert trim.solve(moved, tau=FLAT_TAU).tc_unrounded == pytest.approx(8.8, rel=1e-12)
    swapped = tolerance.hot_case(balanced, {12: 10.3, 4: 9.8})
    # gaps -0.2 and 0.3 uA put it at 4 - 8 * (-0.2) / 0.5
    assert trim.solve(swapped, tau=FLAT_TAU).tc_unrounded == pytest.approx(7.2, rel=1e-12)
    assert [row.temp_c for row in moved] == [row.temp_c for row in balanced]
    assert [row.iout_ua for row in moved if row.temp_c == trim.ROOM_C] == \
        [row.iout_ua for row in balanced if row.temp_c == trim.ROOM_C]


@pytest.mark.parametrize("hot_ua", [{4: 10.3}, {4: 10.3, 12: 9.8, 8: 10.0}, {4: 10.3, 12: math.nan}],
                         ids=["missing-code", "extra-code", "not-a-number"])
def test_hot_case_refuses_garbled_readings(balanced, hot_ua):
    with pytest.raises(tolerance.ToleranceError):
        tolerance.hot_case(balanced, hot_ua)


def test_hot_case_refuses_rows_without_hot_rows(balanced):
    room_only = [row for row in balanced if row.temp_c == trim.ROOM_C]
    with pytest.raises(tolerance.ToleranceError):
        tolerance.hot_case(room_only, {4: 10.3, 12: 9.8})


@pytest.mark.parametrize("code", ["tc", "mag"])
def test_missing_row_fails(code):
    rows = list(trim.read_csv(CASES / "balanced.csv"))
    rows = [row for row in rows if not (row.temp_c == trim.HOT_C and row.tc_code == trim.TC_HIGH)]
    with pytest.raises(trim.TrimError):
        tolerance.reading_tolerance(rows, code, tau=FLAT_TAU)


def test_file_with_a_missing_row_fails():
    with pytest.raises(trim.TrimError, match="missing row"):
        trim.read_csv(CASES / "missing_hot_row.csv")


@pytest.mark.parametrize("error", [-0.01, math.nan, 1.0])
def test_worst_change_refuses_a_bad_error(balanced, error):
    with pytest.raises(tolerance.ToleranceError):
        tolerance.worst_change(balanced, error, "tc", tau=FLAT_TAU)


def test_unknown_code_fails(balanced):
    with pytest.raises(tolerance.ToleranceError):
        tolerance.reading_tolerance(balanced, "gain", tau=FLAT_TAU)


def test_no_rows_fail():
    with pytest.raises(tolerance.ToleranceError):
        tolerance.reading_tolerance([], "tc", tau=FLAT_TAU)


# TC code against the hot temperature


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]], ids=["rising", "shuffled"])
def test_tc_code_per_c_known_answer(order):
    temps = [123.0, 125.0, 127.0]
    codes = [5.8, 6.2, 6.7]
    # least squares through the three points: (6.7 - 5.8) / 4
    found = tolerance.tc_code_per_c([temps[i] for i in order], [codes[i] for i in order])
    assert found == pytest.approx(0.225, rel=1e-12)


def test_tc_code_per_c_keeps_its_sign():
    assert tolerance.tc_code_per_c([123, 127], [6.5, 5.5]) == pytest.approx(-0.25, rel=1e-12)


@pytest.mark.parametrize("temps, codes", [([125], [6.2]), ([125, 125], [6.2, 6.3]), ([123, 127], [6.2]),
                                          ([123, 127], [6.2, math.nan]), ([123, "hot"], [6.2, 6.3])],
                         ids=["one-point", "one-temperature", "unequal-lengths", "not-finite", "not-a-number"])
def test_tc_code_per_c_refuses_garbled_points(temps, codes):
    with pytest.raises(tolerance.ToleranceError):
        tolerance.tc_code_per_c(temps, codes)
