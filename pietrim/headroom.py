"""Least saturation margin of the bias devices, from ngspice's device listing and the netlist it ran.

The listing ('show all' after a settled transient) gives each device's ids, vds and vdss by
instance path. The netlist tells what each device is connected to, so devices can be chosen by
their connections: an extracted layout renumbers its devices, but keeps its port and net names.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

from .errors import DataError

MIN_CURRENT_A = 1e-9
MOS_MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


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
                found.append((model.split(":")[0].lower(), values))
            continue
        index += 1
    if not found:
        raise DataError("the listing has no MOS device (was 'show all' run after 'op'?)")
    return found


@dataclass
class Device:
    cell: str
    name: str
    kind: str
    drain: str
    gate: str
    source: str

    def signature(self):
        """cell/kind g=GATE ch=A,B with the channel ends sorted, since an extractor may swap drain and source."""
        ends = ",".join(sorted((self.drain, self.source)))
        return f"{self.cell}/{self.kind} g={self.gate} ch={ends}"


def statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise DataError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def parse_netlist(text):
    """{subcircuit or '' for the top: (ports, [(instance, nodes, model)])} from SPICE text."""
    circuits = {"": ([], [])}
    current = ""
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise DataError(f"a .subckt line has no name: {line!r}")
            current = words[1].lower()
            circuits[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = ""
        elif head[0] == "x":
            plain = [word.lower() for word in words if "=" not in word]
            if len(plain) < 3:
                raise DataError(f"an instance line has no model: {line!r}")
            circuits[current][1].append((plain[0], plain[1:-1], plain[-1]))
    return circuits


def resolve(circuits, path):
    """The MOS device at an instance path such as x1.xo.xc.x183."""
    parts = path.lower().split(".")
    cell = ""
    for depth, part in enumerate(parts):
        if cell not in circuits:
            raise DataError(f"{path}: no subcircuit {cell!r} in the netlist")
        match = [entry for entry in circuits[cell][1] if entry[0] == part]
        if len(match) != 1:
            raise DataError(f"{path}: {part} is not one instance of {cell or 'the top level'}")
        _, nodes, model = match[0]
        if depth == len(parts) - 1:
            if model not in MOS_MODELS or len(nodes) != 4:
                raise DataError(f"{path}: {model} is not a MOS device")
            drain, gate, source, _ = nodes
            return Device(cell, part, MOS_MODELS[model], drain, gate, source)
        cell = model
    raise DataError(f"{path}: empty instance path")


def stack_members(circuits):
    """{(cell, device)} of the devices of series stacks that are not their stack's judged member.

    A series node is an inner net reached only by the channel ends of two devices of one kind that
    share a gate. Each chain of such devices acts as one long device and is judged by the member
    with the largest |vds|, which is where it saturates.
    """
    chains = []
    for cell, (ports, entries) in circuits.items():
        mos, touches = [], {}
        for name, nodes, model in entries:
            if model in MOS_MODELS and len(nodes) == 4:
                mos.append((name, nodes, MOS_MODELS[model]))
            for node in nodes:
                touches.setdefault(node, []).append(name)
        ends = {}
        for name, nodes, kind in mos:
            for node in (nodes[0], nodes[2]):
                ends.setdefault(node, []).append((name, nodes, kind))
        links = {name: {name} for name, _, _ in mos}
        for node, users in ends.items():
            if node in ports or len(users) != 2 or len(touches.get(node, [])) != 2:
                continue
            (first, first_nodes, first_kind), (second, second_nodes, second_kind) = users
            if first == second or first_kind != second_kind or first_nodes[1] != second_nodes[1] or node == first_nodes[1]:
                continue
            merged = links[first] | links[second]
            for name in merged:
                links[name] = merged
        seen = set()
        for group in links.values():
            if len(group) > 1 and id(group) not in seen:
                seen.add(id(group))
                chains.append((cell, group))
    return chains


def margin(name, values):
    try:
        current, vds, vdsat = (values[key] for key in ("ids", "vds", "vdss"))
    except KeyError as error:
        raise DataError(f"device {name} has no {error.args[0]} in the listing") from error
    for key, value in (("ids", current), ("vds", vds), ("vdss", vdsat)):
        if not isinstance(value, float) or not math.isfinite(value):
            raise DataError(f"device {name}: {key} = {value!r} is not a finite number")
    return abs(current), abs(vds) - abs(vdsat)


def chosen_devices(text, circuits, include=(), exclude=()):
    """(path, values, device) of the listed devices that match include (all if empty) and no exclude.

    A pattern is a regular expression searched in the instance path and in the device's signature.
    """
    listed = devices(text)
    found = []
    for path, values in listed:
        device = resolve(circuits, path)
        keys = (path, device.signature())
        if include and not any(re.search(pattern, key) for pattern in include for key in keys):
            continue
        if any(re.search(pattern, key) for pattern in exclude for key in keys):
            continue
        found.append((path, values, device))
    return found


def least_margin(text, circuits, include=(), exclude=(), min_current=MIN_CURRENT_A):
    """(margin in V, path) over the chosen devices carrying over min_current, one judged member a stack."""
    chosen = chosen_devices(text, circuits, include, exclude)
    by_device = {(device.cell, device.name): (path, values) for path, values, device in chosen}
    judged = dict(by_device)
    for cell, group in stack_members(circuits):
        members = [(cell, name) for name in group if (cell, name) in by_device]
        if len(members) < 2:
            continue
        keep = max(members, key=lambda key: abs(by_device[key][1].get("vds", 0.0)))
        for key in members:
            if key != keep:
                judged.pop(key, None)
    margins = []
    for path, values in judged.values():
        current, headroom = margin(path, values)
        if current > min_current:
            margins.append((headroom, path))
    if not margins:
        raise DataError("no device carries more than {:g} A among those selected".format(min_current))
    return min(margins)


def device_current(text, circuits, pattern):
    """|ids| of the one listed device whose path or signature matches pattern."""
    found = chosen_devices(text, circuits, include=[pattern])
    if len(found) != 1:
        raise DataError(f"{len(found)} devices match {pattern!r}, not exactly one")
    path, values, _ = found[0]
    return margin(path, values)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least VDS - VDSsat over bias devices in an ngspice 'show all' listing")
    parser.add_argument("listing", help="ngspice log that holds the listing")
    parser.add_argument("--netlist", action="append", required=True, help="SPICE files that the run simulated")
    parser.add_argument("--include", action="append", default=[], help="regular expression on paths or signatures")
    parser.add_argument("--exclude", action="append", default=[], help="regular expression on paths or signatures")
    parser.add_argument("--current", action="append", default=[], metavar="NAME=PATTERN",
                        help="print NAME = |ids| in nA of the one device matching PATTERN")
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in [args.listing] + args.netlist:
            with open(path) as handle:
                texts.append(handle.read())
        circuits = {}
        for text in texts[1:]:
            circuits.update({key: value for key, value in parse_netlist(text).items() if key or value[1]})
        circuits.setdefault("", ([], []))
        headroom, name = least_margin(texts[0], circuits, args.include, args.exclude)
        currents = []
        for item in args.current:
            label, _, pattern = item.partition("=")
            if not label or not pattern:
                raise DataError(f"--current {item!r} is not NAME=PATTERN")
            currents.append((label, device_current(texts[0], circuits, pattern)))
    except OSError as error:
        print(f"error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"sat_margin_mv = {headroom * 1e3:.1f}")
    print(f"* least margin at {name}")
    for label, value in currents:
        print(f"{label} = {value * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
