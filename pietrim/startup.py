"""Start-up figures of the macro from transient waveforms: settling, ready time, current while ready, rdy edges."""

import argparse
import math
import sys
from pathlib import Path

from .errors import DataError

FINAL_WINDOW_S = 20e-6
SETTLE_BAND = 0.02
EARLY_S = 2e-6
OUTPUTS = 4
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
# below this supply a consumer's input has no defined level, so no rdy edge is judged there
EDGE_MIN_SUPPLY_V = 1.0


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


def crossing_time(earlier, later, threshold):
    """Time at which a level crosses threshold between two (time, level) points, linearly."""
    (time0, level0), (time1, level1) = earlier, later
    return time0 + (threshold - level0) / (level1 - level0) * (time1 - time0)


def rdy_edges(time, rdy, vdd):
    """Every transition of rdy through 10 to 90 % of vdd at the same time point, as (kind, seconds).

    An excursion that leaves the low band is a rise and one that leaves the high band a fall,
    timed from leaving its band to reaching either band. A runt that comes back to the band it
    left is therefore timed as an edge too. An edge still between the bands at the end of the run
    never completed, which is an error.
    """
    edges = []
    band, kind, left_at, previous = None, None, None, None
    for moment, level, supply in zip(time, rdy, vdd):
        if supply < EDGE_MIN_SUPPLY_V:
            if band == "mid":
                raise DataError(f"the supply fell under {EDGE_MIN_SUPPLY_V:g} V during a rdy {kind} at {moment * 1e6:g} us")
            band, previous = None, None
            continue
        point = (moment, level / supply)
        here = "low" if point[1] <= EDGE_LOW else "high" if point[1] >= EDGE_HIGH else "mid"
        if previous is None:
            if here == "mid":
                raise DataError(f"rdy is at {point[1] * 100:.0f} % of vdd as the supply reaches {EDGE_MIN_SUPPLY_V:g} V")
            band, previous = here, point
            continue

        if band != "mid" and here != band:
            kind = "rise" if band == "low" else "fall"
            left_at = crossing_time(previous, point, EDGE_LOW if band == "low" else EDGE_HIGH)
            band = "mid"
        if band == "mid" and here != "mid":
            edges.append((kind, crossing_time(previous, point, EDGE_LOW if here == "low" else EDGE_HIGH) - left_at))
            band = here
        previous = point
    if band == "mid":
        raise DataError(f"a rdy {kind} from {left_at * 1e6:g} us never completed by the end of the run")
    return edges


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


def step_figures(time, currents, rdy, vdd, steps, window=FINAL_WINDOW_S):
    """Each supply step's lowest output while ready is high and its overshoot, both in %, and how
    long ready is low after it, in us.

    A step runs from its start to the next one (or the end of the run). The lowest output is taken
    against the lower of the finals before and after the step, the overshoot against the higher.
    """
    if not steps or any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise DataError("the step times must be given in increasing order")
    ends = list(steps[1:]) + [time[-1]]
    high = [is_high(level, supply) for level, supply in zip(rdy, vdd)]
    results = []
    for start, end in zip(steps, ends):
        before = [final_value(time, wave, window, end=start) for wave in currents]
        after = [final_value(time, wave, window, end=end) for wave in currents]
        for index, (old, new) in enumerate(zip(before, after)):
            if not (old > 0 and new > 0):
                raise DataError(f"output {index} is not a sourced current around the step at {start * 1e6:g} us")
        lower = [min(old, new) for old, new in zip(before, after)]
        upper = [max(old, new) for old, new in zip(before, after)]
        inside = [index for index, moment in enumerate(time) if start <= moment < end]
        if not high[inside[-1]]:
            raise DataError(f"the ready flag is low at the end of the step at {start * 1e6:g} us")
        lowest = min(min(wave[index] / reference for wave, reference in zip(currents, lower))
                     for index in inside if high[index])
        highest = max(max(wave[index] / reference for wave, reference in zip(currents, upper))
                      for index in inside)
        low_time = sum(later - moment for index, (moment, later) in enumerate(zip(time, time[1:]))
                       if start <= moment < end and not high[index])
        results.append({"ready_low_pct": lowest * 100, "overshoot_pct": (highest - 1) * 100,
                        "rdy_low_us": low_time * 1e6})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up figures of the macro runs in a folder")
    parser.add_argument("folder")
    parser.add_argument("kind", help="file prefix: ramp, zero, retrim or step")
    parser.add_argument("--after", type=float, default=0.0, help="time of the event in seconds (code change)")
    parser.add_argument("--steps", help="step: start times of the supply steps in seconds, with commas between them")
    args = parser.parse_args(argv)
    files = sorted(Path(args.folder).glob(f"{args.kind}_*.txt"))
    if not files:
        print(f"error: no {args.kind}_*.txt waveforms in {args.folder}", file=sys.stderr)
        return 2
    if (args.kind == "step") != (args.steps is not None):
        print("error: --steps goes with the kind step, and only with it", file=sys.stderr)
        return 2
    for path in files:
        try:
            waves = read_waves(path)
            if args.kind == "step":
                steps = [float(value) for value in args.steps.split(",")]
                results = step_figures(*waves, steps)
            else:
                results = [figures(*waves, after=args.after)]
            edges = rdy_edges(waves[0], waves[2], waves[3])
        except ValueError as error:
            print(f"error: {path.name}: {error}", file=sys.stderr)
            return 2
        print(f"* {path.stem}")
        # a step file names its edge, e.g. step_10us.txt: ready_low_10us_pct
        edge = path.stem[len(args.kind) + 1:]
        for result in results:
            for name, value in result.items():
                if name == "rdy_early" and args.kind != "ramp":
                    continue
                if args.kind == "step":
                    name = name.replace("_pct", f"_{edge}_pct").replace("_us", f"_{edge}_us")
                print(f"{name} = {value:.4g}")
        # edge times keep one name over every file of a kind, so that one max row judges them all
        for kind, seconds in edges:
            print(f"rdy_{kind}_us = {seconds * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
