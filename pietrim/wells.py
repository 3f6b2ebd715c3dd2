"""PMOS devices in an n-well of their own, and whether the simulated netlist carries that well's junction.

PSP has no well-to-substrate junction and Magic's extraction on this kit gives no well capacitance,
so every n-well that is not at vdd needs that junction on its net, as the kit's n-well diode (ddnwpsub)
or as a capacitor to ground named cwell_*: at the level above when the well's net is a port of its
cell, inside the cell when it is not.
"""

import argparse
import os
import sys
from pathlib import Path

from .errors import DataError

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ROOT / "spice" / "pietrim.spice"
PARENT = "pietrim_open"
PMOS = "sg13_hv_pmos"
WELL_DIODE = "ddnwpsub"
WELL_CAPACITOR = "cwell"
SUPPLY, GROUND = "vdd", "vss"


def subcircuits(text):
    """{name: (ports, [instance and capacitor words])} of every .subckt, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DataError(f".subckt {words[1]} starts inside .subckt {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise DataError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xc":
            found[current][1].append([word for word in words if "=" not in word])
    if current is not None:
        raise DataError(f".subckt {current} has no .ends")
    return found


def own_wells(cells):
    """(cell, well net, devices) for each PMOS bulk net other than vdd, per cell."""
    wells = []
    for name, (_, instances) in cells.items():
        by_net = {}
        for words in instances:
            if not words[0].lower().startswith("x") or words[-1] != PMOS:
                continue
            if len(words) != 6:
                raise DataError(f"{name}: PMOS line {' '.join(words)!r} is not 'name d g s b model'")
            if words[4] != SUPPLY:
                by_net.setdefault(words[4], []).append(words[0])
        wells += [(name, net, devices) for net, devices in sorted(by_net.items())]
    return wells


def junction_nets(elements):
    """Nets that carry a well junction to ground: a well diode instance or a cwell_* capacitor."""
    nets = set()
    for words in elements:
        if words[0].lower().startswith("x") and words[-1] == WELL_DIODE:
            if len(words) != 4 or words[2] != GROUND:
                raise DataError(f"well diode {' '.join(words)!r} is not 'name well {GROUND} {WELL_DIODE}'")
            nets.add(words[1])
        elif words[0].lower().startswith(WELL_CAPACITOR):
            if len(words) != 4 or words[2] != GROUND:
                raise DataError(f"well capacitor {' '.join(words)!r} is not 'name well {GROUND} value'")
            nets.add(words[1])
    return nets


def check(cells, levels):
    """Each own well with the net at the level above (or in its cell) and whether a diode sits on it."""
    if PARENT not in levels:
        raise DataError(f"no .subckt {PARENT} in the levels above the cells")
    _, parent = levels[PARENT]
    parent_junctions = junction_nets(parent)
    results = []
    for cell, net, devices in own_wells(cells):
        ports, instances = cells[cell]
        if net in ports:
            users = [words for words in parent if words[0].lower().startswith("x") and words[-1] == cell]
            if len(users) != 1:
                raise DataError(f"{PARENT} places {cell} {len(users)} times, not once")
            if len(users[0]) != len(ports) + 2:
                raise DataError(f"{PARENT}: {users[0][0]} has {len(users[0]) - 2} nodes, {cell} {len(ports)} ports")
            outer = users[0][1 + ports.index(net)]
            results.append((cell, net, f"{PARENT}/{outer}", devices, outer in parent_junctions))
        else:
            results.append((cell, net, f"{cell}/{net}", devices, net in junction_nets(instances)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own n-wells of the simulated cells and their junctions")
    parser.add_argument("netlist", nargs="?", help="the cells as simulated (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--levels", default=str(LEVELS), help="the SPICE levels above the cells")
    args = parser.parse_args(argv)
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise DataError("no netlist given and $SIGNOFF_NETLIST is not set")
        try:
            cells = subcircuits(Path(netlist).read_text())
            levels = subcircuits(Path(args.levels).read_text())
        except OSError as error:
            raise DataError(f"{error.filename}: {error.strerror}") from error
        if not cells:
            raise DataError(f"{netlist}: no .subckt")
        results = check(cells, levels)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell, net, place, devices, modelled in results:
        print(f"* {cell}: {', '.join(devices)} in the well on {net}, "
              f"{'junction at' if modelled else 'no junction at'} {place}")
    print(f"own_wells = {len(results)}")
    print(f"unmodelled_wells = {sum(not modelled for *_, modelled in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
