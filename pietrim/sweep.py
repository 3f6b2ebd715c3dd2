"""Largest step of a code sweep that a bench wrote as 'code amperes' lines."""

import argparse
import math
import sys

from . import trim
from .errors import DataError

HEADER = ["code", "amperes"]

# With its feed on a fixed gate voltage the array spans far more than the trimmed macro does
# (about 70 to 330 nA over the corners), so only a wrong unit or a dead bench falls outside.
PLAUSIBLE_A = (1e-9, 10e-6)


def read_sweep(path):
    """Current by code, each code from -16 to 15 at most once; trim.lsb_pct refuses a missing one."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: can't read the sweep ({error.strerror})") from error
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows or rows[0][1] != HEADER:
        raise DataError(f"{path}: the first line must be '{' '.join(HEADER)}'")

    currents = {}
    for number, fields in rows[1:]:
        if len(fields) != 2:
            raise DataError(f"{path}:{number}: expected a code and a current, found {' '.join(fields)!r}")
        try:
            code, amperes = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise DataError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from error
        if not math.isfinite(code) or code != int(code) or int(code) not in trim.CODES:
            raise DataError(f"{path}:{number}: {fields[0]} is not a code from {trim.CODE_MIN} to {trim.CODE_MAX}")
        if int(code) in currents:
            raise DataError(f"{path}:{number}: code {int(code)} is listed again")
        low, high = PLAUSIBLE_A
        if not low <= amperes <= high:
            raise DataError(f"{path}:{number}: code {int(code)}: {fields[1]} A is outside {low:g} to {high:g} A")
        currents[int(code)] = amperes
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest step between adjacent trim codes of a code sweep")
    parser.add_argument("sweep", help="file of 'code amperes' lines, one for each code from -16 to 15")
    args = parser.parse_args(argv)
    try:
        step = trim.lsb_pct(read_sweep(args.sweep))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"lsb_pct = {step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
