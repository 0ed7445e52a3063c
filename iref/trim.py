"""Trim code calculation from the tester measurements."""

from __future__ import annotations

import argparse
import codecs
import csv
import math
import re
import sys
from dataclasses import dataclass
from typing import Iterable, Mapping, NamedTuple, Sequence

HEADER = ("temp_c", "tc_code", "mag_code", "iout_ua")

ROOM_C = 27
HOT_C = 125
TC_LOW, TC_HIGH = 4, 12
TC_UNTRIMMED, MAG_UNTRIMMED = 8, 32
TC_MAX = 15
MAG_BITS = 6
MAG_MAX = (1 << MAG_BITS) - 1

# (temp_c, tc_code, mag_code) of every row the tester measures: the TC lines
# at code 32, then code 0 and each magnitude bit on its own at TC code 8
BIT_CODES = tuple(1 << bit for bit in range(MAG_BITS))
TRIM_ROWS = (
    (ROOM_C, TC_LOW, MAG_UNTRIMMED),
    (ROOM_C, TC_HIGH, MAG_UNTRIMMED),
    (HOT_C, TC_LOW, MAG_UNTRIMMED),
    (HOT_C, TC_HIGH, MAG_UNTRIMMED),
    (ROOM_C, TC_UNTRIMMED, 0),
) + tuple((ROOM_C, TC_UNTRIMMED, code) for code in BIT_CODES)

TC_CODES = tuple(sorted({tc_code for _, tc_code, _ in TRIM_ROWS}))
MAG_CODES = tuple(sorted({mag_code for _, _, mag_code in TRIM_ROWS}))

TARGET_UA = 10.0
CURRENT_MIN_UA = 4.0
CURRENT_MAX_UA = 25.0

# Only plain decimal or exponent forms are numbers, because float() also takes "1_0" and "infinity".
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


@dataclass(frozen=True)
class TauFit:
    """Chord ratio tau(I) = tau0 + tau1 * (I - i_ref_ua), I in uA."""

    tau0: float
    tau1: float
    i_ref_ua: float

    def __call__(self, room_ua: float) -> float:
        return self.tau0 + self.tau1 * (room_ua - self.i_ref_ua)


# Design-time fit over the five CI corners and the six skewed ones, made by iref/tau_fit.py
# from the trim bench's runs on the extracted core before trim of revision 4 (worst residual 0.0008)
TAU_FIT = TauFit(tau0=-0.00746, tau1=-0.00083, i_ref_ua=10.3)


class TrimError(ValueError):
    """Measurements that cannot be trimmed."""


class CodeRangeError(TrimError):
    """A part whose codes fall outside the pins' range; the unrounded codes are kept."""

    def __init__(self, message: str, tc_unrounded: float, mag_unrounded: float | None = None):
        super().__init__(message)
        self.tc_unrounded = tc_unrounded
        self.mag_unrounded = mag_unrounded


class Measurement(NamedTuple):
    temp_c: float
    tc_code: int
    mag_code: int
    iout_ua: float


@dataclass(frozen=True)
class TrimResult:
    tc_code: int
    mag_code: int
    tc_unrounded: float
    mag_unrounded: float
    tc_window_lsb: float
    mag_window_lsb: float
    room_untrimmed_ua: float
    tau: float
    bit_weights_ua: tuple[float, ...]


def parse_tau(text: str) -> TauFit:
    """Parse 'TAU0,TAU1,IREF' into a TauFit."""
    fields = text.split(",")
    if len(fields) != 3:
        raise TrimError(f"tau needs three values TAU0,TAU1,IREF, got {text!r}")
    values = [_number(field, f"tau value {field!r}") for field in fields]
    return TauFit(*values)


def _tau_fit(tau: TauFit | Sequence[float] | None) -> TauFit:
    if tau is None:
        return TAU_FIT
    names = ("tau0", "tau1", "i_ref_ua")
    values = [getattr(tau, name) for name in names] if isinstance(tau, TauFit) else list(tau)
    if len(values) != len(names):
        raise TrimError(f"tau needs three values tau0, tau1, i_ref_ua, got {values!r}")
    return TauFit(*(_number(value, f"tau {name}") for name, value in zip(names, values)))


def _number(value, what: str) -> float:
    try:
        number = float(value.strip() if isinstance(value, str) else value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number") from None
    if not math.isfinite(number):
        raise TrimError(f"{what} is not a finite number")
    return number


def _round(value: float) -> int:
    # Round half up rather than half to even, so an exact tie always takes
    # the higher code whatever its parity.
    return math.floor(value + 0.5)


def _as_measurement(row, where: str) -> Measurement:
    if isinstance(row, Mapping):
        try:
            fields = [row[name] for name in HEADER]
        except KeyError as missing:
            raise TrimError(f"{where}: no {missing.args[0]} field") from None
    else:
        fields = list(row)
        if len(fields) != len(HEADER):
            raise TrimError(f"{where}: expected {len(HEADER)} fields, got {len(fields)}")
    temp_c, tc_code, mag_code, iout_ua = (
        _number(value, f"{where}: {name}") for name, value in zip(HEADER, fields))
    return Measurement(temp_c, _integral(tc_code), _integral(mag_code), iout_ua)


def _integral(value: float):
    return int(value) if value.is_integer() else value


def _index(rows: Iterable) -> dict[tuple, float]:
    """Map every trim row to its current, refusing missing, repeated and unknown rows."""
    currents: dict[tuple, float] = {}
    seen: dict[tuple, str] = {}
    for number, row in enumerate(rows, 1):
        where = f"row {number}"
        measurement = _as_measurement(row, where)
        key = (measurement.temp_c, measurement.tc_code, measurement.mag_code)
        if key not in TRIM_ROWS:
            raise TrimError(f"{where}: unknown row temp_c={key[0]:g} tc_code={key[1]:g} mag_code={key[2]:g}")
        if key in seen:
            raise TrimError(f"{where}: repeats {seen[key]} (temp_c={key[0]:g} tc_code={key[1]:g} mag_code={key[2]:g})")
        seen[key] = where
        currents[key] = measurement.iout_ua

    missing = _missing_rows(currents)
    if missing:
        raise TrimError(f"missing row(s): {missing}")
    return currents


def _missing_rows(found) -> str:
    """The trim rows not in found, listed in trim-row order, or an empty string."""
    return ", ".join(f"({t} C, tc {tc}, mag {mag})" for t, tc, mag in TRIM_ROWS if (t, tc, mag) not in found)


def read_csv(path) -> list[Measurement]:
    """Read and check a trim measurement file, naming the file and line of the first fault."""
    lines = _text_lines(path)
    records = []
    for number, line in enumerate(lines, 1):
        try:
            fields = next(csv.reader([line], strict=True), [])
        except csv.Error as error:
            raise TrimError(f"{path} line {number}: unreadable CSV line ({error})") from None
        if any(field.strip() for field in fields):
            records.append((number, fields))
    if not records:
        raise TrimError(f"{path}: empty file, no header")

    header_number, header = records[0]
    names = _columns(header, f"{path} line {header_number}")

    measurements = []
    seen: dict[tuple, int] = {}
    for number, fields in records[1:]:
        where = f"{path} line {number}"
        if len(fields) != len(names):
            raise TrimError(f"{where}: expected {len(names)} fields, got {len(fields)}")
        texts = {name: field.strip() for name, field in zip(names, fields)}
        values = {name: _field_number(texts[name], name, where) for name in names}

        temp_c, tc_code, mag_code = (values[name] for name in HEADER[:3])
        if temp_c not in (ROOM_C, HOT_C):
            raise TrimError(f"{where}: unknown row, temp_c {texts['temp_c']} is neither {ROOM_C} nor {HOT_C} C")
        if tc_code not in TC_CODES:
            raise TrimError(f"{where}: unknown row, tc_code {texts['tc_code']} is not a trim row's "
                            f"({_choices(TC_CODES)})")
        if mag_code not in MAG_CODES:
            raise TrimError(f"{where}: unknown row, mag_code {texts['mag_code']} is not a trim row's "
                            f"({_choices(MAG_CODES)})")
        key = (int(temp_c), int(tc_code), int(mag_code))
        if key not in TRIM_ROWS:
            raise TrimError(f"{where}: unknown row temp_c={key[0]} tc_code={key[1]} mag_code={key[2]}, "
                            f"no trim row has these codes at {key[0]} C")
        if key in seen:
            raise TrimError(f"{where}: repeats line {seen[key]} (temp_c={key[0]} tc_code={key[1]} mag_code={key[2]})")
        if not CURRENT_MIN_UA <= values["iout_ua"] <= CURRENT_MAX_UA:
            raise TrimError(f"{where}: iout_ua {texts['iout_ua']} uA is outside "
                            f"{CURRENT_MIN_UA:g} to {CURRENT_MAX_UA:g} uA")
        seen[key] = number
        measurements.append(Measurement(temp_c, key[1], key[2], values["iout_ua"]))

    missing = _missing_rows(seen)
    if missing:
        raise TrimError(f"{path}: missing row(s): {missing}")
    return measurements


def _text_lines(path) -> list[str]:
    """The file's lines as UTF-8 text, any byte-order mark and line ends removed."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise TrimError(f"{path}: cannot read: {error.strerror or error}") from None

    # Spreadsheets save "Unicode text" as UTF-16, which would otherwise read as a NUL byte.
    if data.startswith((codecs.BOM_UTF16_LE, codecs.BOM_UTF16_BE)):
        raise TrimError(f"{path} line 1: not a text CSV file in UTF-8, it begins with a UTF-16 byte-order mark")
    faults = []
    if b"\0" in data:
        faults.append((data.index(b"\0"), "NUL byte"))
    try:
        data.decode("utf-8")
    except UnicodeDecodeError as error:
        faults.append((error.start, f"invalid UTF-8 byte 0x{data[error.start]:02x}"))
    if faults:
        position, what = min(faults)
        number = data[:position].replace(b"\r\n", b"\n").replace(b"\r", b"\n").count(b"\n") + 1
        raise TrimError(f"{path} line {number}: not a text CSV file ({what})")

    text = data.decode("utf-8-sig")
    return text.replace("\r\n", "\n").replace("\r", "\n").split("\n")


def _columns(fields: Sequence[str], where: str) -> list[str]:
    """Header names in file order, matched to HEADER without regard to case or spaces."""
    names = [field.strip().lower() for field in fields]
    expected = f"expected {','.join(HEADER)} in any order"
    if _all_numbers(names):
        raise TrimError(f"{where}: missing header, {expected}")
    if len(fields) == 1 and any(separator in fields[0] for separator in ";\t"):
        raise TrimError(f"{where}: wrong header {fields[0].strip()!r}, columns must be separated by commas")

    first: dict[str, int] = {}
    for column, (name, field) in enumerate(zip(names, fields), 1):
        if name not in HEADER:
            what = f"column {column} has no name" if not name else f"unknown column {field.strip()!r}"
            raise TrimError(f"{where}: wrong header, {what}, {expected}")
        if name in first:
            raise TrimError(f"{where}: wrong header, {name} is both column {first[name]} and column {column}")
        first[name] = column
    missing = [name for name in HEADER if name not in first]
    if missing:
        raise TrimError(f"{where}: wrong header, no {' or '.join(missing)} column, {expected}")
    return names


def _field_number(text: str, name: str, where: str) -> float:
    if not text:
        raise TrimError(f"{where}: {name} is empty, not a number")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise TrimError(f"{where}: {name} {text!r} is not a finite number")
    if value is None or not NUMBER.fullmatch(text):
        raise TrimError(f"{where}: {name} {text!r} is not a number")
    return value


def _choices(codes: Sequence[int]) -> str:
    return ", ".join(str(code) for code in codes[:-1]) + f" or {codes[-1]}"


def _all_numbers(fields: Sequence[str]) -> bool:
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return bool(fields)


def write_csv(path, measurements: Iterable) -> None:
    """Write the trim rows (Measurement, 4-sequence or header-keyed mapping)."""
    currents = _index(measurements)
    with open(path, "w", newline="", encoding="utf-8") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(HEADER)
        for temp_c, tc_code, mag_code in TRIM_ROWS:
            writer.writerow([temp_c, tc_code, mag_code, repr(currents[(temp_c, tc_code, mag_code)])])


def solve(rows: Iterable, tau: TauFit | Sequence[float] | None = None) -> TrimResult:
    """TC and magnitude codes for one part from its tester measurements."""
    tau = _tau_fit(tau)
    current = _index(rows)

    for (temp_c, tc_code, mag_code), value in current.items():
        if not CURRENT_MIN_UA <= value <= CURRENT_MAX_UA:
            raise TrimError(
                f"current {value:g} uA at temp_c={temp_c:g} tc_code={tc_code:g} mag_code={mag_code:g} "
                f"is outside {CURRENT_MIN_UA:g} to {CURRENT_MAX_UA:g} uA")

    # room and hot lines in t at m = 32
    room_low = current[(ROOM_C, TC_LOW, MAG_UNTRIMMED)]
    room_high = current[(ROOM_C, TC_HIGH, MAG_UNTRIMMED)]
    hot_low = current[(HOT_C, TC_LOW, MAG_UNTRIMMED)]
    hot_high = current[(HOT_C, TC_HIGH, MAG_UNTRIMMED)]

    def room(t: float) -> float:
        return room_low + (room_high - room_low) * (t - TC_LOW) / (TC_HIGH - TC_LOW)

    room_untrimmed = room(TC_UNTRIMMED)
    ratio = 1.0 + tau(room_untrimmed)

    # TC code
    gap_low = hot_low - ratio * room_low
    gap_high = hot_high - ratio * room_high
    scale = max(abs(hot_low), abs(hot_high), abs(ratio * room_low), abs(ratio * room_high))
    # Lines this close to parallel have no usable crossing, and the
    # tolerance only keeps float noise from passing as a root far away.
    if abs(gap_high - gap_low) <= 1e-9 * scale:
        raise TrimError(
            f"no TC root: hot and (1 + tau) * room lines are parallel "
            f"(gap {gap_low:g} uA at tc_code {TC_LOW}, {gap_high:g} uA at tc_code {TC_HIGH})")
    tc_unrounded = TC_LOW - gap_low * (TC_HIGH - TC_LOW) / (gap_high - gap_low)
    tc_code = _round(tc_unrounded)
    if not 0 <= tc_code <= TC_MAX:
        raise CodeRangeError(f"TC code {tc_code} (unrounded {tc_unrounded:.3f}) is outside 0 to {TC_MAX}",
                             tc_unrounded)

    # measured bit weights at TC code 8
    base = current[(ROOM_C, TC_UNTRIMMED, 0)]
    weights = tuple(current[(ROOM_C, TC_UNTRIMMED, code)] - base for code in BIT_CODES)
    for bit, weight in enumerate(weights):
        if not weight > 0.0:
            raise TrimError(
                f"MAG{bit} weighs {weight:g} uA (mag_code {BIT_CODES[bit]} against 0 at tc_code {TC_UNTRIMMED}), "
                f"not positive")

    def code_weight(code: int) -> float:
        return base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)

    # magnitude code, product form
    room_at_code = room(tc_code)
    if room_at_code <= 0.0:
        raise TrimError(f"room current extrapolates to {room_at_code:g} uA at tc_code {tc_code}")
    per_weight = room_at_code / code_weight(MAG_UNTRIMMED)
    predicted = [per_weight * code_weight(code) for code in range(MAG_MAX + 1)]
    # An exact tie takes the higher code, as _round does.
    mag_code = min(range(MAG_MAX + 1), key=lambda code: (abs(predicted[code] - TARGET_UA), -code))
    mag_unrounded = _crossing(predicted, mag_code)
    if not 0 <= _round(mag_unrounded) <= MAG_MAX:
        raise CodeRangeError(
            f"magnitude code {_round(mag_unrounded)} (unrounded {mag_unrounded:.3f}) is outside 0 to {MAG_MAX}",
            tc_unrounded, mag_unrounded)

    return TrimResult(
        tc_code=tc_code,
        mag_code=mag_code,
        tc_unrounded=tc_unrounded,
        mag_unrounded=mag_unrounded,
        tc_window_lsb=min(tc_unrounded, TC_MAX - tc_unrounded),
        mag_window_lsb=min(mag_unrounded, MAG_MAX - mag_unrounded),
        room_untrimmed_ua=room_untrimmed,
        tau=ratio - 1.0,
        bit_weights_ua=weights,
    )


def _crossing(predicted: Sequence[float], code: int) -> float:
    """Unrounded magnitude code: the issued code plus where the target lies along its own step.

    The step is the one from code towards the target, with the output taken as a straight
    line along it. Inside the DAC the offset is held to half a code, so the unrounded code
    always rounds to the issued one, even where the DAC steps back. Beyond either end the
    end step is extrapolated, so a target out of reach gives a code outside 0 to 63.
    """
    top = len(predicted) - 1
    upward = predicted[code] < TARGET_UA
    low = code if (upward and code < top) or code == 0 else code - 1
    step = predicted[low + 1] - predicted[low]
    if not step > 0.0:
        step = (predicted[top] - predicted[0]) / top
    if not step > 0.0:
        raise TrimError(f"predicted output does not rise from code 0 to code {top}")
    offset = (TARGET_UA - predicted[code]) / step
    beyond = (code == 0 and offset < 0.0) or (code == top and offset > 0.0)
    if not beyond:
        offset = max(-0.5, min(0.5, offset))
    return code + offset


def trim_file(path, tau: TauFit | Sequence[float] | None = None) -> TrimResult:
    return solve(read_csv(path), tau=tau)


def format_result(result: TrimResult) -> str:
    return "\n".join([
        f"tc_code = {result.tc_code}",
        f"mag_code = {result.mag_code}",
        f"tc_unrounded = {result.tc_unrounded:.6f}",
        f"mag_unrounded = {result.mag_unrounded:.6f}",
        f"tc_window_lsb = {result.tc_window_lsb:.6f}",
        f"mag_window_lsb = {result.mag_window_lsb:.6f}",
    ])


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m iref.trim",
        description="Compute the TC and magnitude trim codes from a tester CSV.",
        epilog="Columns go in any order, names in any case, and other columns are refused.")
    parser.add_argument("file", help="CSV with header " + ",".join(HEADER))
    parser.add_argument(
        "--tau", metavar="TAU0,TAU1,IREF",
        help=f"tau fit constants, tau1 per uA and IREF in uA "
             f"(default {TAU_FIT.tau0:g},{TAU_FIT.tau1:g},{TAU_FIT.i_ref_ua:g})")
    args = parser.parse_args(argv)

    try:
        tau = parse_tau(args.tau) if args.tau is not None else TAU_FIT
        measurements = read_csv(args.file)
    except TrimError as error:
        return _fail(str(error))
    try:
        result = solve(measurements, tau=tau)
    except TrimError as error:
        return _fail(f"{args.file}: {error}")

    print(format_result(result))
    return 0


def _fail(message: str) -> int:
    print(f"iref.trim: error: {message}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
