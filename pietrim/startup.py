"""Start-up figures of the macro from transient waveforms: settling, ready time and the current while ready."""

import argparse
import math
import sys
from pathlib import Path

from .errors import DataError

FINAL_WINDOW_S = 20e-6
SETTLE_BAND = 0.02
EARLY_S = 2e-6
OUTPUTS = 4


def read_waves(path):
    """time, four output currents, rdy and vdd from ngspice wrdata with wr_singlescale and wr_vecnames."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: can't read ({error.strerror})") from error
    columns = OUTPUTS + 3
    if not lines or len(lines[0].split()) != columns or lines[0].split()[0] != "time":
        raise DataError(f"{path}: expected a header of time and {columns - 1} vectors")
    time, currents, rdy, vdd = [], [[] for _ in range(OUTPUTS)], [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != columns:
            raise DataError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise DataError(f"{path}:{number}: not a number in {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: non-finite value")
        time.append(values[0])
        for index in range(OUTPUTS):
            currents[index].append(values[1 + index])
        rdy.append(values[1 + OUTPUTS])
        vdd.append(values[2 + OUTPUTS])
    if len(time) < 10:
        raise DataError(f"{path}: {len(time)} time points, too few")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise DataError(f"{path}: time does not increase")
    return time, currents, rdy, vdd


def final_value(time, wave, window=FINAL_WINDOW_S, end=None):
    """Time average over the window that ends at `end` (the end of the run by default), trapezoidal."""
    end = time[-1] if end is None else end
    start = end - window
    if start < time[0] or end > time[-1]:
        raise DataError("the run is shorter than the averaging window")
    area = 0.0
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= end:
            continue
        left, right = max(time[index - 1], start), min(time[index], end)
        slope = (wave[index] - wave[index - 1]) / (time[index] - time[index - 1])
        value_left = wave[index - 1] + slope * (left - time[index - 1])
        value_right = wave[index - 1] + slope * (right - time[index - 1])
        area += 0.5 * (value_left + value_right) * (right - left)
    return area / window


def is_high(rdy, vdd):
    """High where rdy is above half of vdd at the same time point, as a CMOS input on that supply reads it."""
    return rdy > vdd / 2


def figures(time, currents, rdy, vdd, after=0.0):
    """settle_us, ready_us (both from `after`), ready_min_pct and rdy_early of one run.

    With an event at `after` (a code loaded into a running macro), ready_min_pct is taken against
    the lower of the final values before and after it, since the outputs move as commanded.
    """
    finals = [final_value(time, wave) for wave in currents]
    if after > 0:
        before = [final_value(time, wave, end=after) for wave in currents]
        lower = [min(old, new) for old, new in zip(before, finals)]
    else:
        lower = finals
    for index, final in enumerate(finals):
        if not final > 0:
            raise DataError(f"output {index} has final current {final:g} A, not a sourced current")

    settle = after
    for index, moment in enumerate(time):
        if moment < after:
            continue
        if any(abs(wave[index] / final - 1) > SETTLE_BAND for wave, final in zip(currents, finals)):
            settle = moment

    high = [is_high(level, supply) for level, supply in zip(rdy, vdd)]
    if not high[-1]:
        raise DataError("the ready flag is low at the end of the run")
    last_low = max((index for index, moment in enumerate(time) if moment >= after and not high[index]), default=None)
    ready = time[last_low + 1] if last_low is not None else after

    ratios = [min(wave[index] / reference for wave, reference in zip(currents, lower))
              for index, moment in enumerate(time) if moment >= after and high[index]]
    early = any(high[index] for index, moment in enumerate(time) if after <= moment <= after + EARLY_S)
    return {"settle_us": (settle - after) * 1e6, "ready_us": (ready - after) * 1e6,
            "ready_min_pct": min(ratios) * 100, "rdy_early": int(early)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up figures of the macro runs in a folder")
    parser.add_argument("folder")
    parser.add_argument("kind", help="file prefix: ramp, zero or retrim")
    parser.add_argument("--after", type=float, default=0.0, help="time of the event in seconds (code change)")
    args = parser.parse_args(argv)
    files = sorted(Path(args.folder).glob(f"{args.kind}_*.txt"))
    if not files:
        print(f"error: no {args.kind}_*.txt waveforms in {args.folder}", file=sys.stderr)
        return 2
    for path in files:
        try:
            result = figures(*read_waves(path), after=args.after)
        except DataError as error:
            print(f"error: {path.name}: {error}", file=sys.stderr)
            return 2
        print(f"* {path.stem}")
        for name, value in result.items():
            if name == "rdy_early" and args.kind != "ramp":
                continue
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
