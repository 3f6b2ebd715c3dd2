"""Least saturation margin of the bias devices, from ngspice's device listing ('show all' after 'op')."""

import argparse
import math
import re
import sys

from .errors import DataError

MIN_CURRENT_A = 1e-9


def devices(text):
    """Each MOS device of the listing as (instance path, {parameter: value})."""
    lines = text.splitlines()
    found = []
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words[:1] == ["device"] and index + 1 < len(lines) and lines[index + 1].split()[:1] == ["model"]:
            models = lines[index + 1].split()[1:]
            table = [dict() for _ in models]
            index += 2
            while index < len(lines):
                row = lines[index].split()
                if not row or row[0] == "device" or len(row) != len(models) + 1:
                    break
                for column, word in enumerate(row[1:]):
                    try:
                        table[column][row[0]] = float(word)
                    except ValueError:
                        table[column][row[0]] = word
                index += 1
            for model, values in zip(models, table):
                # ngspice prints question marks for a parameter that a device (a capacitor, a source) lacks
                if "vdss" not in values or str(values["vdss"]).strip("?") == "":
                    continue
                if ":" not in model:
                    raise DataError(f"instance path {model!r} is cut short in the listing; use shorter instance names")
                found.append((model.split(":")[0], values))
            continue
        index += 1
    if not found:
        raise DataError("the listing has no MOS device (was 'show all' run after 'op'?)")
    return found


def margin(name, values):
    try:
        current, vds, vdsat = (values[key] for key in ("ids", "vds", "vdss"))
    except KeyError as error:
        raise DataError(f"device {name} has no {error.args[0]} in the listing") from error
    for key, value in (("ids", current), ("vds", vds), ("vdss", vdsat)):
        if not isinstance(value, float) or not math.isfinite(value):
            raise DataError(f"device {name}: {key} = {value!r} is not a finite number")
    return abs(current), abs(vds) - abs(vdsat)


def least_margin(text, include=(), exclude=(), min_current=MIN_CURRENT_A):
    """(margin in V, device) over devices matching include (all if empty), less exclude, carrying over min_current."""
    chosen = []
    for name, values in devices(text):
        if include and not any(re.search(pattern, name) for pattern in include):
            continue
        if any(re.search(pattern, name) for pattern in exclude):
            continue
        current, headroom = margin(name, values)
        if current > min_current:
            chosen.append((headroom, name))
    if not chosen:
        raise DataError("no device carries more than {:g} A among those selected".format(min_current))
    return min(chosen)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least VDS - VDSsat over bias devices in an ngspice 'show all' listing")
    parser.add_argument("listing", help="ngspice log that holds the listing")
    parser.add_argument("--include", action="append", default=[], help="regular expression on instance paths")
    parser.add_argument("--exclude", action="append", default=[], help="regular expression on instance paths")
    args = parser.parse_args(argv)
    try:
        with open(args.listing) as handle:
            text = handle.read()
        headroom, name = least_margin(text, args.include, args.exclude)
    except OSError as error:
        print(f"error: {args.listing}: {error.strerror}", file=sys.stderr)
        return 2
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"sat_margin_mv = {headroom * 1e3:.1f}")
    print(f"least margin at {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
