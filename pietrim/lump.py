"""A lighter form of an extracted netlist for simulation, with the same circuit and capacitance.

Magic extracts the poly body of each rppd segment as a net of its own that touches nothing but
capacitors, and signoff ties such a net to ground through 1e15 Ohm. In the core's 90-segment R4
these nets and their small couplings slowed every transient about four times. A body lies
between its segment's two terminals, so its capacitance is moved onto the first terminal of the
segment whose both terminals it couples to. Then dummies wholly on a supply are dropped, and
identical MOS devices in parallel become one device with m, which is how LVS counts them and
gives their sum the same mismatch. Every capacitor between distinct nets is kept.
"""

import argparse
import re
import sys
from pathlib import Path

from .errors import DataError

FLOAT_OHMS = 1e14


def value(text):
    """A SPICE number such as 1.6e-15, 57f or 0.102p."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise DataError(f"{text!r} is not a number")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise DataError(f"{text!r} has an unknown scale")
    return float(match.group(1)) * scale[suffix]


def lump(text):
    """The netlist with floating body nets folded onto their segment's terminal, and a count of them."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise DataError("no .subckt in the netlist")

    # floating nets: tied to ground only through a huge resistor
    floating = set()
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][0] in "Rr" and words[2] == "0" and value(words[3]) >= FLOAT_OHMS:
            floating.add(words[1])
    couplings = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc":
            if len(words) != 4:
                raise DataError(f"capacitor line {line!r} is not 'name a b value'")
            value(words[3])
            first, second = words[1], words[2]
            couplings.setdefault(first, set()).add(second)
            couplings.setdefault(second, set()).add(first)
        elif words and words[0][0] not in "Xx.*+Rr":
            raise DataError(f"unexpected line {line!r}")

    # each floating net onto the first terminal of the resistor it couples to at both ends
    home = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and ("rppd" in words or "rhigh" in words):
            first, second = words[1], words[2]
            for net in floating:
                if net not in home and {first, second} <= couplings.get(net, set()):
                    home[net] = first
    lost = sorted(floating - set(home))
    if lost:
        raise DataError(f"no resistor found for floating nets {', '.join(lost[:5])}")
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and any(word in floating for word in words[1:]):
            raise DataError(f"floating net on a device: {line!r}")

    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Rr" and words[1] in floating:
            continue
        if words and words[0][0] in "Cc":
            first, second = (home.get(net, net) for net in words[1:3])
            if first == second:
                continue
            line = f"{words[0]} {first} {second} {words[3]}"
        out.append(line)
    return "\n".join(out) + "\n", len(home)


SUPPLIES = ("vdd", "vss")
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")


SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def junctions(members):
    """Junction areas and perimeters of parallel devices, summed per net and named as on the first device.

    A member drawn the other way round has its drain on the first device's source net, so its ad and
    pd count on that side.
    """
    first_drain = members[0][0][1]
    names = [name for name in GEOMETRY if name in members[0][1]]
    totals = dict.fromkeys(names, 0.0)
    for plain, params in members:
        if sorted(name for name in GEOMETRY if name in params) != sorted(names):
            raise DataError(f"MOS device {plain[0]} gives other junction parameters than {members[0][0][0]}")
        for name in names:
            slot = name if plain[1] == first_drain else SWAPPED[name]
            totals[slot] += value(params[name])
    return totals


def merge_devices(text):
    """Drop MOS dummies with every terminal on one supply, and merge identical parallel MOS devices."""
    out, groups, order = [], {}, []
    for line in text.splitlines():
        words = line.split()
        plain = [word for word in words if "=" not in word]
        if not words or words[0][0] not in "Xx" or plain[-1] not in MOS:
            out.append(line)
            continue
        if len(plain) != 6:
            raise DataError(f"MOS line {line!r} is not 'name d g s b model params'")
        drain, gate, source, bulk = plain[1:5]
        if drain == gate == source and drain in SUPPLIES:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if params.get("m", "1") != "1":
            raise DataError(f"MOS line {line!r} already has m")
        key = (tuple(sorted((drain, source))), gate, bulk, plain[-1], params.get("w"), params.get("l"))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((plain, params))
    lines = []
    for entry in out:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        members = groups[entry]
        plain, params = members[0]
        merged = dict(params)
        for name, total in junctions(members).items():
            merged[name] = f"{total / len(members):.6g}"
        merged["m"] = str(len(members))
        lines.append(" ".join(plain + [f"{key}={item}" for key, item in merged.items()]))
    return "\n".join(lines) + "\n", sum(len(members) for members in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fold floating resistor bodies of an extracted netlist onto their terminals")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        result, count = lump(text)
        result, devices, kept = merge_devices(result)
    except OSError as error:
        print(f"error: {args.netlist}: {error.strerror}", file=sys.stderr)
        return 2
    except DataError as error:
        print(f"error: {args.netlist}: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(f"* generated by python3 -m pietrim.lump from {args.netlist}: {count} resistor bodies folded, "
                                 f"{devices} MOS devices as {kept}\n" + result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
