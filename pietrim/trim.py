"""Production trim of the Pietrim output current, and the figures of a code sweep."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

from .errors import DataError

# The array: base units always on, binary segments, signed code in two's complement
BASE_UNITS = 40
SEGMENT_UNITS = (1, 2, 4, 8, 16)
CENTRE_UNITS = BASE_UNITS + SEGMENT_UNITS[-1]
CODE_MIN, CODE_MAX = -16, 15
CODES = tuple(range(CODE_MIN, CODE_MAX + 1))

TARGET_A = 100e-9
VALID_RANGE_A = (30e-9, 300e-9)
MAX_STEPS = 2

UNITS = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9, "pA": 1e-12}


def units_on(code):
    check_code(code)
    return CENTRE_UNITS + code


def check_code(code):
    if code not in CODES:
        raise DataError(f"code {code} is outside {CODE_MIN}..{CODE_MAX}")


def pins(code):
    """Pin levels trim0..trim4 of a signed code; all low is the centre."""
    check_code(code)
    word = code & 0b11111
    return tuple((word >> bit) & 1 for bit in range(5))


def check_current(amperes):
    if isinstance(amperes, bool) or not isinstance(amperes, (int, float)):
        raise DataError(f"current {amperes!r} is not a number")
    if not math.isfinite(amperes):
        raise DataError(f"current {amperes!r} is not finite")
    if amperes <= 0:
        raise DataError(f"current {amperes:g} A is not positive (a sourcing output reads negative in ngspice)")
    low, high = VALID_RANGE_A
    if not low <= amperes <= high:
        raise DataError(f"current {amperes:g} A is outside {low * 1e9:g} to {high * 1e9:g} nA (wrong unit?)")
    return float(amperes)


def round_half_up(value):
    # The margin keeps a half computed as 2.4999999999 from rounding down.
    return math.floor(value + 0.5 + 1e-9)


def ideal_code(untrimmed):
    """Signed code, not rounded, at which the centre current scales to the target."""
    return CENTRE_UNITS * (TARGET_A / check_current(untrimmed)) - CENTRE_UNITS


def pick(untrimmed):
    """First code for an untrimmed current, and whether it had to be limited to the code range."""
    code = round_half_up(ideal_code(untrimmed))
    if code < CODE_MIN:
        return CODE_MIN, "below_range"
    if code > CODE_MAX:
        return CODE_MAX, "above_range"
    return code, "ok"


def procedure(untrimmed, measure):
    """Pick a code, measure there, and step by one towards the target at most twice.

    measure(code) returns the output current in amperes at that code.
    """
    code, status = pick(untrimmed)
    current = check_current(measure(code))
    for _ in range(MAX_STEPS):
        neighbour = code + 1 if current < TARGET_A else code - 1
        if neighbour not in CODES:
            break
        trial = check_current(measure(neighbour))
        if abs(trial - TARGET_A) >= abs(current - TARGET_A):
            break
        code, current = neighbour, trial
    return code, current, status


def code_curve(currents):
    """Currents at s = -16..15 as a list, from a mapping by code or a sequence in code order."""
    if isinstance(currents, dict):
        missing = [code for code in CODES if code not in currents]
        if missing:
            raise DataError(f"no current at codes {missing}")
        values = [currents[code] for code in CODES]
    else:
        values = list(currents)
        if len(values) != len(CODES):
            raise DataError(f"expected {len(CODES)} currents, one a code, found {len(values)}")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DataError(f"current {value!r} in the code sweep is not a finite positive number")
    return values


def lsb_pct(currents):
    """Largest step between adjacent codes, against the current at the lower code, in %."""
    values = code_curve(currents)
    return max((upper - lower) / lower * 100 for lower, upper in zip(values, values[1:]))


def crossing_code(currents, target=TARGET_A):
    """Signed code where the curve meets the target, linear between codes and extrapolated from the end steps."""
    values = code_curve(currents)
    for index, (lower, upper) in enumerate(zip(values, values[1:])):
        if (lower - target) * (upper - target) <= 0 and lower != upper:
            return CODES[index] + (target - lower) / (upper - lower)
    if target < values[0]:
        lower, upper, start = values[0], values[1], CODES[0]
    else:
        lower, upper, start = values[-2], values[-1], CODES[-2]
    if upper == lower:
        raise DataError("the code sweep is flat at its end, so the crossing can't be extrapolated")
    return start + (target - lower) / (upper - lower)


def cover_lsb(currents, target=TARGET_A):
    """Distance of the crossing inside the code range, in LSB; negative outside it."""
    code = crossing_code(currents, target)
    return min(code - CODE_MIN, CODE_MAX - code)


def read_currents(path):
    """Rows (die, amperes) of a CSV whose current column names its unit, e.g. current_nA."""
    # utf-8-sig drops the byte-order mark that spreadsheet tools put before the header
    try:
        with open(path, newline="", encoding="utf-8-sig") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise DataError(f"{path}: can't read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise DataError(f"{path}: not UTF-8 text (byte {error.start})") from error
    if not rows:
        raise DataError(f"{path}: empty file")
    header = [field.strip() for field in rows[0]]
    if len(header) != 2 or header[0] != "die" or not header[1].startswith("current_"):
        raise DataError(f"{path}: header must be 'die,current_<unit>', found {','.join(header)!r}")
    unit = header[1][len("current_"):]
    if unit not in UNITS:
        raise DataError(f"{path}: unknown unit {unit!r}; use one of {', '.join(UNITS)}")
    result = []
    first_line = {}
    for number, row in enumerate(rows[1:], 2):
        if not row or all(not field.strip() for field in row):
            continue
        if len(row) != 2:
            raise DataError(f"{path}:{number}: expected die and current, found {row!r}")
        die, text = row[0].strip(), row[1].strip()
        if die in first_line:
            raise DataError(f"{path}:{number}: die {die} is listed again (first on line {first_line[die]})")
        first_line[die] = number
        try:
            value = float(text)
        except ValueError as error:
            raise DataError(f"{path}:{number}: current {text!r} is not a number") from error
        try:
            result.append((die, check_current(value * UNITS[unit])))
        except DataError as error:
            raise DataError(f"{path}:{number}: die {die}: {error}") from error
    if not result:
        raise DataError(f"{path}: no dies")
    return result


def same_file(first, second):
    try:
        return os.path.samefile(first, second)
    except OSError:
        return False


def check_output(currents, codes):
    """Refuse an output that is the input file, a folder, or in a folder that is not there."""
    target = Path(codes)
    folder = target.parent
    if not folder.exists():
        raise DataError(f"{codes}: folder {folder} does not exist")
    if not folder.is_dir():
        raise DataError(f"{codes}: {folder} is not a folder")
    if target.is_dir():
        raise DataError(f"{codes}: is a folder")
    if target.resolve() == Path(currents).resolve() or same_file(target, currents):
        raise DataError(f"{codes}: is the input file {currents}, so it would overwrite the measured currents")


def write_codes(codes, rows):
    """Write through a new file beside the output and rename it, so a failed run leaves nothing."""
    temporary = f"{codes}.{os.getpid()}.part"
    try:
        # O_EXCL never opens an existing file, the input included
        handle = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    except OSError as error:
        raise DataError(f"{codes}: can't write ({error.strerror})") from error
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["die", "code", "status"])
            writer.writerows(rows)
        os.replace(temporary, codes)
    except OSError as error:
        try:
            os.remove(temporary)
        except OSError:
            pass
        raise DataError(f"{codes}: can't write ({error.strerror})") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the first trim code of each die from its untrimmed current")
    parser.add_argument("currents", help="CSV with header die,current_<unit> (A, mA, uA, nA or pA)")
    parser.add_argument("codes", help="CSV to write: die,code,status")
    args = parser.parse_args(argv)
    try:
        dies = read_currents(args.currents)
        check_output(args.currents, args.codes)
        write_codes(args.codes, [(die, *pick(current)) for die, current in dies])
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
