"""Equilibria of the broken-loop transfer curve of the bias core."""

import argparse
import math
import sys
from dataclasses import dataclass

from .errors import DataError

SLOPE_WINDOW_V = 0.010
GAP_EXCLUSION_V = 0.050
MIN_POINTS = 10

# An end sample within 1 uV of the line is on it. That is ngspice's vntol, its voltage resolution near
# 0 V, and a near miss wider than that shows in the gap instead.
END_ON_LINE_V = 1e-6


@dataclass
class LoopFigures:
    crossings: int
    operating_v: float
    slope: float
    gap_mv: float


def read_sweep(path):
    """The (vin, vout) pairs of a sweep file: two or more numeric columns, vin first."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: can't read the sweep ({error.strerror})") from error

    vin, vout = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise DataError(f"{path}:{number}: expected vin and vout, found {line!r}")
        try:
            x, y = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise DataError(f"{path}:{number}: not a number in {line!r}") from error
        if not (math.isfinite(x) and math.isfinite(y)):
            raise DataError(f"{path}:{number}: non-finite value in {line!r}")
        vin.append(x)
        vout.append(y)
    check_sweep(vin, vout)
    return vin, vout


def check_sweep(vin, vout):
    if len(vin) != len(vout):
        raise DataError("vin and vout differ in length")
    if len(vin) < MIN_POINTS:
        raise DataError(f"the sweep has {len(vin)} points, fewer than {MIN_POINTS}")
    for index in range(1, len(vin)):
        if not vin[index] > vin[index - 1]:
            raise DataError(f"the sweep is not monotonic at vin = {vin[index]:g} V (point {index})")


def end_on_line(vin, vout, index):
    return abs(vout[index] - vin[index]) <= END_ON_LINE_V


def signs(vin, vout):
    """Sign of vout - vin at each point, with 0 on the line.

    An end point within END_ON_LINE_V of the line is on it. Inside the sweep only an exact hit is, and it takes
    the next non-zero sign so that a crossing through a sample counts once.
    """
    raw = [(y > x) - (y < x) for x, y in zip(vin, vout)]
    for end in (0, len(raw) - 1):
        if end_on_line(vin, vout, end):
            raw[end] = 0
    following = 0
    for index in range(len(raw) - 1, -1, -1):
        if raw[index] == 0:
            raw[index] = following
        else:
            following = raw[index]
    return raw


def crossing_points(vin, vout):
    """Each crossing as (index before it, interpolated vin, direction), direction -1 where the curve falls below the line.

    An end point on the line is a crossing too. It is stable (-1) where the curve runs below the line after the
    first point or above it before the last one.
    """
    sign = signs(vin, vout)
    if not any(sign):
        raise DataError("the sweep lies on the unit-slope line throughout")
    last = len(sign) - 1
    found = []

    if end_on_line(vin, vout, 0):
        found.append((0, vin[0], sign[0]))

    for index in range(last):
        if sign[index] != 0 and sign[index + 1] != 0 and sign[index] != sign[index + 1]:
            before = vout[index] - vin[index]
            after = vout[index + 1] - vin[index + 1]
            share = before / (before - after) if before != after else 0.0
            at = vin[index] + share * (vin[index + 1] - vin[index])
            found.append((index, at, sign[index + 1]))

    if end_on_line(vin, vout, last):
        arriving = next(value for value in reversed(sign) if value != 0)
        found.append((last, vin[last], -arriving))
    return found


def fit_slope(vin, vout, centre, half_width=SLOPE_WINDOW_V):
    points = [(x, y) for x, y in zip(vin, vout) if abs(x - centre) <= half_width + 1e-12]
    if len(points) < 2:
        raise DataError(f"fewer than two points within {half_width * 1e3:g} mV of {centre:g} V")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def analyse(vin, vout):
    """Count crossings, and take the operating one as the highest stable one."""
    check_sweep(vin, vout)
    found = crossing_points(vin, vout)
    stable = [at for _, at, direction in found if direction < 0]
    if not stable:
        return LoopFigures(len(found), math.nan, math.nan, math.nan)
    operating = max(stable)
    slope = fit_slope(vin, vout, operating)
    far = [abs(y - x) for x, y in zip(vin, vout) if abs(x - operating) > GAP_EXCLUSION_V]
    gap = min(far) * 1e3 if far else math.nan
    return LoopFigures(len(found), operating, slope, gap)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossings, slope and gap of a broken-loop sweep")
    parser.add_argument("sweep", help="text file with vin and vout columns")
    args = parser.parse_args(argv)
    try:
        figures = analyse(*read_sweep(args.sweep))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"crossings = {figures.crossings}")
    if math.isnan(figures.operating_v):
        print("error: no stable crossing, so slope and gap are undefined", file=sys.stderr)
        return 1
    print(f"operating_v = {figures.operating_v:.4f}")
    print(f"slope = {figures.slope:.4f}")
    print(f"gap_mv = {figures.gap_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
