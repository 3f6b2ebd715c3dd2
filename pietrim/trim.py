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
PASS_PCT = 4.0
FOLLOW_LSB = 1.5

UNITS = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9, "pA": 1e-12}

# Statuses of a round file: pick's three and retry ask for a measurement at the code, the last three are final
PICK_STATUS_CODE = {"ok": None, "below_range": CODE_MIN, "above_range": CODE_MAX}
RETRY = "retry"
FINAL_STATUSES = ("pass", "fail", "out_of_range")
STATUSES = (*PICK_STATUS_CODE, RETRY, *FINAL_STATUSES)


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


def expected(untrimmed, code):
    """Current a die should give at code, from its untrimmed current and the units on."""
    return check_current(untrimmed) * units_on(code) / CENTRE_UNITS


def follows(untrimmed, code, current):
    """Whether the current measured at the picked code lies within FOLLOW_LSB of what the pick expected.

    An LSB is one unit of the untrimmed current, untrimmed / 56.
    """
    return near(untrimmed, current, expected(untrimmed, code))


def near(untrimmed, current, predicted):
    """Whether a measured current lies within FOLLOW_LSB of the one predicted for it."""
    # The margin keeps exactly 1.5 LSB computed a hair over from failing.
    limit = FOLLOW_LSB * check_current(untrimmed) / CENTRE_UNITS
    return abs(check_current(current) - predicted) <= limit * (1 + 1e-9)


def closer(current, other):
    return abs(current - TARGET_A) < abs(other - TARGET_A)


def towards(current):
    return 1 if current < TARGET_A else -1


def next_step(code, current, first):
    """Code of the next step from a die measured at code, or None.

    A step goes one code towards the target, only where the units on predict a closer current, never
    back towards the picked code `first`, and at most MAX_STEPS from it.
    """
    neighbour = code + towards(current)
    if neighbour not in CODES or not abs(code - first) < abs(neighbour - first) <= MAX_STEPS:
        return None
    predicted = current * units_on(neighbour) / units_on(code)
    return neighbour if closer(predicted, current) else None


def final_status(code, current, picked="ok"):
    """pass within PASS_PCT of the target, edge included; out_of_range at an end of the codes or after a
    pick limited to them; fail otherwise."""
    # The margin keeps 104 nA computed as 104.0000000001 nA inside the window.
    if abs(current / TARGET_A - 1) <= PASS_PCT / 100 + 1e-9:
        return "pass"
    if code in (CODE_MIN, CODE_MAX) or picked != "ok":
        return "out_of_range"
    return "fail"


def check_state(untrimmed, code, status, current):
    """Refuse a die's row that pick or advance could not have written.

    current is None after pick, the current measured one code back for retry, and the current measured
    at code for a final status.
    """
    check_current(untrimmed)
    check_code(code)
    if status not in STATUSES:
        raise DataError(f"status {status!r} is not one that pick or check writes ({', '.join(STATUSES)})")
    if status in PICK_STATUS_CODE:
        if PICK_STATUS_CODE[status] is not None and code != PICK_STATUS_CODE[status]:
            raise DataError(f"status {status} goes with code {PICK_STATUS_CODE[status]} only, found {code}")
        if current is not None:
            raise DataError(f"status {status} comes before any measurement, so its current must be empty")
        first, picked = pick(untrimmed)
        if (code, status) != (first, picked):
            raise DataError(f"code {code} {status} is not what pick gives for {untrimmed * 1e9:g} nA "
                            f"({first} {picked})")
        return
    if current is None:
        raise DataError(f"status {status} needs the current measured")
    check_current(current)
    first, picked = pick(untrimmed)
    if status == RETRY:
        if not 1 <= (code - first) * towards(current) <= MAX_STEPS:
            raise DataError(f"retry at code {code} is not a step towards {TARGET_A * 1e9:g} nA from "
                            f"{current * 1e9:g} nA within {MAX_STEPS} codes of the pick ({first})")
        return
    # a final row: within the steps of its pick, and with the status that its current gives
    if abs(code - first) > MAX_STEPS:
        raise DataError(f"code {code} is more than {MAX_STEPS} codes from the pick ({first})")
    if status != "fail" and status != final_status(code, current, picked):
        raise DataError(f"status {status} does not go with {current * 1e9:g} nA at code {code} "
                        f"(that is {final_status(code, current, picked)})")


def advance(untrimmed, code, status, current, measured):
    """A die's next (code, status, current) from the current measured at code.

    status is pick's (the first measurement, at the picked code) or retry (a step, with current measured
    one code back). The answer is either retry at the next code to measure, with the current just
    measured, or the final code with the current measured there and its final status. A die that does
    not follow its pick fails at once, as does a step that moves the current otherwise than its units
    predict, and a step that measures no closer goes back.
    """
    check_state(untrimmed, code, status, current)
    if status not in PICK_STATUS_CODE and status != RETRY:
        raise DataError(f"status {status} is final, so nothing more is measured")
    measured = check_current(measured)
    first, picked = pick(untrimmed)
    if status == RETRY:
        # a step must move the current as its units do, or the array does not follow its code
        back = code - towards(current)
        if not near(untrimmed, measured, current * units_on(code) / units_on(back)):
            return code, "fail", measured
        if not closer(measured, current):
            return back, final_status(back, current, picked), current
    elif not follows(untrimmed, code, measured):
        return code, "fail", measured
    following = next_step(code, measured, first)
    if following is not None:
        return following, RETRY, measured
    return code, final_status(code, measured, picked), measured


def procedure(untrimmed, measure):
    """Final code, the current measured there and the status of one die.

    measure(code) returns the output current in amperes at that code; it is asked at most 1 + MAX_STEPS times.
    """
    code, status = pick(untrimmed)
    current = None
    while status not in FINAL_STATUSES:
        code, status, current = advance(untrimmed, code, status, current, measure(code))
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


CURRENT_COLUMN = "current_<unit>"


def read_table(path, columns, parse):
    """Rows (line, die, *values) of a CSV whose header is die and columns, each die once.

    A column named CURRENT_COLUMN matches current_A, current_nA and so on; parse(fields, scale) turns
    the fields after the die into values, scale being that unit in amperes.
    """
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
    expected = ["die", *columns]
    if len(header) != len(expected) or not all(
            found == wanted or (wanted == CURRENT_COLUMN and found.startswith("current_"))
            for found, wanted in zip(header, expected)):
        raise DataError(f"{path}: header must be {','.join(expected)!r}, found {','.join(header)!r}")
    scale = None
    if CURRENT_COLUMN in columns:
        unit = header[expected.index(CURRENT_COLUMN)][len("current_"):]
        if unit not in UNITS:
            raise DataError(f"{path}: unknown unit {unit!r}; use one of {', '.join(UNITS)}")
        scale = UNITS[unit]
    result = []
    first_line = {}
    for number, row in enumerate(rows[1:], 2):
        if not row or all(not field.strip() for field in row):
            continue
        if len(row) != len(expected):
            raise DataError(f"{path}:{number}: expected {','.join(expected)}, found {row!r}")
        die, *fields = [field.strip() for field in row]
        if die in first_line:
            raise DataError(f"{path}:{number}: die {die} is listed again (first on line {first_line[die]})")
        first_line[die] = number
        try:
            result.append((number, die, *parse(fields, scale)))
        except DataError as error:
            raise DataError(f"{path}:{number}: die {die}: {error}") from error
    if not result:
        raise DataError(f"{path}: no dies")
    return result


def parse_current(text, scale):
    try:
        value = float(text)
    except ValueError as error:
        raise DataError(f"current {text!r} is not a number") from error
    return check_current(value * scale)


def parse_code(text):
    """A code written as a whole number, -9 or -9.0."""
    try:
        value = float(text)
    except ValueError as error:
        raise DataError(f"code {text!r} is not an integer") from error
    if not math.isfinite(value) or value != int(value):
        raise DataError(f"code {text!r} is not an integer")
    check_code(int(value))
    return int(value)


def read_currents(path):
    """Rows (die, amperes) of a CSV whose current column names its unit, e.g. current_nA."""
    rows = read_table(path, [CURRENT_COLUMN], lambda fields, scale: [parse_current(fields[0], scale)])
    return [(die, current) for _, die, current in rows]


ROUND_COLUMNS = ["code", "status", "current_nA", "untrimmed_nA"]


def nano(amperes):
    """A current as written in a round file: nA to 12 digits, which reads back to the same code and status."""
    return f"{amperes * 1e9:.12g}"


def read_round(path):
    """Rows (line, die, code, status, current or None, untrimmed) of a round file that pick or check wrote."""
    def parse(fields, scale):
        code = parse_code(fields[0])
        current = parse_current(fields[2], UNITS["nA"]) if fields[2] else None
        untrimmed = parse_current(fields[3], UNITS["nA"])
        check_state(untrimmed, code, fields[1], current)
        return [code, fields[1], current, untrimmed]
    return read_table(path, ROUND_COLUMNS, parse)


def read_measured(path):
    """Rows (line, die, code, amperes) of a CSV die,code,current_<unit>: each die at the code its round asked for."""
    return read_table(path, ["code", CURRENT_COLUMN],
                      lambda fields, scale: [parse_code(fields[0]), parse_current(fields[1], scale)])


def same_file(first, second):
    try:
        return os.path.samefile(first, second)
    except OSError:
        return False


def check_output(output, inputs):
    """Refuse an output that is an input file, a folder, or in a folder that is not there.

    inputs maps each input path to what it holds, for the message.
    """
    target = Path(output)
    folder = target.parent
    if not folder.exists():
        raise DataError(f"{output}: folder {folder} does not exist")
    if not folder.is_dir():
        raise DataError(f"{output}: {folder} is not a folder")
    if target.is_dir():
        raise DataError(f"{output}: is a folder")
    for path, holds in inputs.items():
        if target.resolve() == Path(path).resolve() or same_file(target, path):
            raise DataError(f"{output}: is the input file {path}, so it would overwrite the {holds}")


def write_csv(output, header, rows):
    """Write through a new file beside the output and rename it, so a failed run leaves nothing."""
    temporary = f"{output}.{os.getpid()}.part"
    try:
        # O_EXCL never opens an existing file, the input included
        handle = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    except OSError as error:
        raise DataError(f"{output}: can't write ({error.strerror})") from error
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(header)
            writer.writerows(rows)
        os.replace(temporary, output)
    except OSError as error:
        try:
            os.remove(temporary)
        except OSError:
            pass
        raise DataError(f"{output}: can't write ({error.strerror})") from error


def run_pick(untrimmed, codes):
    dies = read_currents(untrimmed)
    check_output(codes, {untrimmed: "untrimmed currents"})
    rows = []
    for die, current in dies:
        # pick from the current as written, so that check finds the same code from the file
        written = nano(current)
        rows.append((die, *pick(parse_current(written, UNITS["nA"])), "", written))
    write_csv(codes, ["die", *ROUND_COLUMNS], rows)


def some(dies, shown=5):
    more = f" and {len(dies) - shown} more" if len(dies) > shown else ""
    return ", ".join(dies[:shown]) + more


def run_check(last, measured, following):
    dies = {die: (code, status, current, untrimmed) for _, die, code, status, current, untrimmed in read_round(last)}
    asked = {die: row[0] for die, row in dies.items() if row[1] not in FINAL_STATUSES}
    if not asked:
        raise DataError(f"{last}: every die is finished, so nothing was to be measured")
    readings = read_measured(measured)
    check_output(following, {last: "round file", measured: "measured currents"})

    current_of = {}
    for number, die, code, current in readings:
        if die not in dies:
            raise DataError(f"{measured}:{number}: die {die} is not in {last}")
        if die not in asked:
            final_code, status = dies[die][:2]
            raise DataError(f"{measured}:{number}: die {die} is finished in {last} ({status} at code {final_code}), "
                            f"so it was not to be measured")
        if code != asked[die]:
            raise DataError(f"{measured}:{number}: die {die} was measured at code {code}, "
                            f"but {last} asks for code {asked[die]}")
        current_of[die] = current
    missing = [die for die in asked if die not in current_of]
    if missing:
        names, are = ("dies", "are") if len(missing) > 1 else ("die", "is")
        raise DataError(f"{last}: {names} {some(missing)} {are} to be measured but not in {measured}")

    rows = []
    for die, (code, status, current, untrimmed) in dies.items():
        if die in current_of:
            code, status, current = advance(untrimmed, code, status, current, current_of[die])
        rows.append((die, code, status, nano(current), nano(untrimmed)))
    write_csv(following, ["die", *ROUND_COLUMNS], rows)
    counts = {status: sum(row[2] == status for row in rows) for status in (RETRY, *FINAL_STATUSES)}
    print(f"{following}: " + ", ".join(f"{count} {status}" for status, count in counts.items()))


COMMANDS = ("pick", "check")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    # The earlier form 'trim UNTRIMMED.csv CODES.csv' still runs pick
    if len(argv) == 2 and argv[0] not in COMMANDS and not argv[0].startswith("-"):
        argv = ["pick", *argv]
    parser = argparse.ArgumentParser(prog="python3 -m pietrim.trim", description="Production trim of each die")
    commands = parser.add_subparsers(dest="command", required=True, metavar="{pick,check}")
    picking = commands.add_parser("pick", help="pick the first code of each die from its untrimmed current",
                                  description="Pick the first trim code of each die from its untrimmed current")
    picking.add_argument("untrimmed", help="CSV with header die,current_<unit> (A, mA, uA, nA or pA), at the centre code")
    picking.add_argument("codes", help="round file to write: die,code,status,current_nA,untrimmed_nA")
    checking = commands.add_parser("check", help="take one round of measurements and give each die's next or final code",
                                   description="Read the currents measured at the codes a round file asks for, and "
                                               "write the next round file: a die to measure again has status retry, "
                                               "a finished one its final code, measured current and status")
    checking.add_argument("last", help="round file that pick or the last check wrote")
    checking.add_argument("measured", help="CSV with header die,code,current_<unit>: each die still to be measured, "
                                           "at the code the round file gives it")
    checking.add_argument("next", help="round file to write")
    args = parser.parse_args(argv)
    try:
        if args.command == "pick":
            run_pick(args.untrimmed, args.codes)
        else:
            run_check(args.last, args.measured, args.next)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
