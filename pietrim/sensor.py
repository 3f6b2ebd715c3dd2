"""Production calibration of the PTAT temperature sensor pietrim_ptat, and the temperatures it reads."""

import argparse
import csv
import math
import sys

from .errors import DataError
from .trim import check_output, write_csv

ZERO_C_K = 273.15
T_CAL_RANGE_C = (-10.0, 50.0)
SUPPLY_RANGE_V = (2.2, 3.6)
VPTAT_MIN_V = 0.2
VPTAT_HEADROOM_V = 0.4

# A reading is divided by its unit's count per volt, which keeps 900 mV exactly 0.9 V.
PER_VOLT = {"V": 1.0, "mV": 1e3, "uV": 1e6}
# vdd - 0.4 V can come out a hair under a reading written at that limit (2.252 V less 0.4 V is
# 1.8519999...), so the range takes 1 nV more.
MARGIN_V = 1e-9

READING_COLUMN = "vptat_<unit>"
CALIBRATION_COLUMNS = ["t_cal_c", "vdd_v", READING_COLUMN]
READINGS_COLUMNS = ["vdd_v", READING_COLUMN]
SLOPE_COLUMN = "slope_v_per_k"
TEMPERATURE_COLUMN = "temp_c"


def number(text, column):
    try:
        value = float(text)
    except ValueError as error:
        raise DataError(f"{column} {text!r} is not a number") from error
    if not math.isfinite(value):
        raise DataError(f"{column} {text!r} is not finite")
    return value


def check_t_cal(celsius):
    low, high = T_CAL_RANGE_C
    if not low <= celsius <= high:
        raise DataError(f"calibration temperature {celsius:g} C is outside {low:g} to {high:g} C")
    return celsius


def check_supply(volts):
    low, high = SUPPLY_RANGE_V
    if not low <= volts <= high:
        raise DataError(f"supply {volts:g} V is outside {low:g} to {high:g} V")
    return volts


def check_reading(volts, vdd):
    low, high = VPTAT_MIN_V, check_supply(vdd) - VPTAT_HEADROOM_V
    if not low - MARGIN_V <= volts <= high + MARGIN_V:
        raise DataError(f"vptat {volts:g} V is outside {low:g} to {high:g} V at a {vdd:g} V supply (wrong unit?)")
    return volts


def check_slope(volts_per_kelvin):
    if not math.isfinite(volts_per_kelvin):
        raise DataError(f"slope {volts_per_kelvin!r} is not finite")
    if volts_per_kelvin <= 0:
        raise DataError(f"slope {volts_per_kelvin:g} V/K is not positive")
    return volts_per_kelvin


def slope(t_cal_c, v_cal, vdd):
    """A die's constant in V/K from its reading at calibration."""
    check_t_cal(t_cal_c)
    return check_reading(v_cal, vdd) / (t_cal_c + ZERO_C_K)


def temperature(volts_per_kelvin, volts, vdd):
    """Die temperature in C from a reading and the die's constant; the supply only bounds the reading."""
    return check_reading(volts, vdd) / check_slope(volts_per_kelvin) - ZERO_C_K


def check_die(name):
    if not name:
        raise DataError("die name is empty")
    if name != name.strip():
        raise DataError(f"die name {name!r} has spaces around it")
    if "," in name or not name.isprintable():
        raise DataError(f"die name {name!r} holds a comma or a control character")
    return name


def read_dies(path, columns, parse):
    """Rows (line, die, *values) of a CSV whose header is die and columns, each die once.

    A column named READING_COLUMN matches vptat_V, vptat_mV and vptat_uV; parse(fields, per_volt) turns
    the fields after the die into values, per_volt being that unit's count in a volt.
    """
    # utf-8-sig drops the byte-order mark that spreadsheet tools put before the header
    try:
        with open(path, newline="", encoding="utf-8-sig") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise DataError(f"{path}: can't read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise DataError(f"{path}: not UTF-8 text (byte {error.start})") from error
    except csv.Error as error:
        raise DataError(f"{path}: not a CSV file ({error})") from error
    if not rows:
        raise DataError(f"{path}: empty file")

    header = [field.strip() for field in rows[0]]
    expected = ["die", *columns]
    prefix = READING_COLUMN[:-len("<unit>")]
    if len(header) != len(expected) or not all(
            found == wanted or (wanted == READING_COLUMN and found.startswith(prefix))
            for found, wanted in zip(header, expected)):
        raise DataError(f"{path}: header must be {','.join(expected)!r}, found {','.join(header)!r}")
    per_volt = None
    if READING_COLUMN in columns:
        unit = header[expected.index(READING_COLUMN)][len(prefix):]
        if unit not in PER_VOLT:
            raise DataError(f"{path}: unknown unit {unit!r} in {prefix}{unit}; use one of {', '.join(PER_VOLT)}")
        per_volt = PER_VOLT[unit]

    result = []
    first_line = {}
    for line, row in enumerate(rows[1:], 2):
        if not row or all(not field.strip() for field in row):
            continue
        if len(row) != len(expected):
            raise DataError(f"{path}:{line}: expected {len(expected)} fields ({','.join(expected)}), "
                            f"found {len(row)}")
        die, *fields = row
        try:
            check_die(die)
        except DataError as error:
            raise DataError(f"{path}:{line}: {error}") from error
        if die in first_line:
            raise DataError(f"{path}:{line}: die {die} is listed again (first on line {first_line[die]})")
        first_line[die] = line
        try:
            result.append((line, die, *parse([field.strip() for field in fields], per_volt)))
        except DataError as error:
            raise DataError(f"{path}:{line}: die {die}: {error}") from error
    if not result:
        raise DataError(f"{path}: no dies")
    return result


def read_calibration(path):
    """Rows (line, die, t_cal_c, vdd, volts) of a CSV die,t_cal_c,vdd_v,vptat_<unit>."""
    def parse(fields, per_volt):
        t_cal_c, vdd = number(fields[0], "t_cal_c"), number(fields[1], "vdd_v")
        volts = number(fields[2], "vptat") / per_volt
        check_t_cal(t_cal_c)
        check_reading(volts, vdd)
        return [t_cal_c, vdd, volts]
    return read_dies(path, CALIBRATION_COLUMNS, parse)


def read_readings(path):
    """Rows (line, die, vdd, volts) of a CSV die,vdd_v,vptat_<unit>."""
    def parse(fields, per_volt):
        vdd = number(fields[0], "vdd_v")
        volts = number(fields[1], "vptat") / per_volt
        return [vdd, check_reading(volts, vdd)]
    return read_dies(path, READINGS_COLUMNS, parse)


def read_constants(path):
    """Rows (line, die, slope) of a constants file die,slope_v_per_k."""
    return read_dies(path, [SLOPE_COLUMN], lambda fields, _: [check_slope(number(fields[0], "slope"))])


def degrees(celsius):
    # round first, so a reading a hair under 0 C is written 0.000 and not -0.000
    return f"{round(celsius, 3) + 0.0:.3f}"


def run_calibrate(readings, constants):
    dies = read_calibration(readings)
    check_output(constants, {readings: "calibration readings"})

    # repr is the shortest text that reads back as the same float, so convert divides by what was computed
    rows = [(die, repr(slope(t_cal_c, volts, vdd))) for _, die, t_cal_c, vdd, volts in dies]
    write_csv(constants, ["die", SLOPE_COLUMN], rows)


def run_convert(constants, readings, temperatures):
    slopes = {die: volts_per_kelvin for _, die, volts_per_kelvin in read_constants(constants)}
    dies = read_readings(readings)
    check_output(temperatures, {constants: "constants", readings: "readings"})

    rows = []
    for line, die, vdd, volts in dies:
        if die not in slopes:
            raise DataError(f"{readings}:{line}: die {die} has no constant in {constants}")
        rows.append((die, degrees(temperature(slopes[die], volts, vdd))))
    write_csv(temperatures, ["die", TEMPERATURE_COLUMN], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pietrim.sensor",
                                     description="Production calibration of the PTAT temperature sensor")
    commands = parser.add_subparsers(dest="command", required=True, metavar="{calibrate,convert}")
    calibrating = commands.add_parser("calibrate", help="write each die's constant from its reading at calibration",
                                      description="Write each die's slope vptat / (T_cal + 273.15) in V/K from the "
                                                  "reading taken at the measured calibration temperature")
    calibrating.add_argument("readings", help="CSV with header die,t_cal_c,vdd_v,vptat_<unit> (V, mV or uV)")
    calibrating.add_argument("constants", help="constants file to write: die,slope_v_per_k")
    converting = commands.add_parser("convert", help="turn readings into temperatures with each die's constant",
                                     description="Write each die's temperature vptat / slope - 273.15 in C")
    converting.add_argument("constants", help="constants file that calibrate wrote")
    converting.add_argument("readings", help="CSV with header die,vdd_v,vptat_<unit> (V, mV or uV)")
    converting.add_argument("temperatures", help="CSV to write: die,temp_c")
    args = parser.parse_args(argv)
    try:
        if args.command == "calibrate":
            run_calibrate(args.readings, args.constants)
        else:
            run_convert(args.constants, args.readings, args.temperatures)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
