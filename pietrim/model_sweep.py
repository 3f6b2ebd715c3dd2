"""The fitted Verilog-A model over temperature, supply and code at every corner, outside CI."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from . import trim
from .benches import simulate
from .errors import DataError
from .model import PARAMETERS, SOURCE, compile_model

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pietrim.limits.toml"

TEMPERATURES = (0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60, 65, 70)
SUPPLIES = tuple(round(2.2 + 0.1 * step, 1) for step in range(15))
NOMINAL_C, NOMINAL_V = 27, 3.3
# the consumer's NMOS input diode sits near 0.7 V; the model's output depends on it only within vsat of vdd
LOAD_V = 0.7

TRIMMED_PCT = 4.0
DRIFT_PCT = 20.0
LINE_PCT_V = 5.0
LSB_PCT = 3.0


def read_params(path):
    """The code and parameters that the model bench wrote for one corner."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: can't read ({error.strerror}); run the model bench at that corner first") from error
    found = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise DataError(f"{path}:{number}: expected a name and a value, found {line!r}")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise DataError(f"{path}:{number}: {fields[1]!r} is not a number") from error
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: {fields[1]} is not finite")
        found[fields[0]] = value
    missing = [name for name in ("code", *PARAMETERS) if name not in found]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    code = found.pop("code")
    if code != int(code):
        raise DataError(f"{path}: code {code:g} is not an integer")
    trim.check_code(int(code))
    return int(code), found


def read_checks(path):
    """The model bench's two checks away from its fit points: (temperature, supply, err_pct) of the trimmed output,
    and the ready time's error on the 1 ms ramp in %."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"{path}: can't read ({error.strerror})") from error
    found = re.findall(r"^\* at (\S+) C, (\S+) V: model \S+ nA, transistors \S+ nA, (\S+) %$", text, re.M)
    ready = re.findall(r"^ramp_ready_err_pct = (\S+)$", text, re.M)
    if len(found) != 1 or len(ready) != 1:
        raise DataError(f"{path}: expected one comparison of the trimmed output and one ramp_ready_err_pct, "
                        f"found {len(found)} and {len(ready)}")
    try:
        check = tuple(float(value) for value in found[0])
        ready_pct = float(ready[0])
    except ValueError as error:
        raise DataError(f"{path}: can't read the checks {found[0]}, {ready[0]!r}") from error
    if not all(math.isfinite(value) for value in (*check, ready_pct)):
        raise DataError(f"{path}: a check is not finite")
    return check, ready_pct


def level_lines(code):
    return [f"alter vlevel{bit} dc={level}" for bit, level in enumerate(trim.pins(code))]


def sweep_deck(osdi, parameters, code, temperature):
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in PARAMETERS)
    lines = [f"* Pietrim model at {temperature} C", f".model pietrim_va pietrim {values}", f".temp {temperature}",
             f"vsupply vdd 0 {NOMINAL_V}"]
    for bit in range(5):
        lines += [f"vlevel{bit} level{bit} 0 0", f"btrim{bit} trim{bit} 0 v = v(vdd)*v(level{bit})"]
    lines.append("n1 vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy pietrim_va")
    lines += [f"vmeter{output} iout{output} 0 {LOAD_V}" for output in range(4)]
    lines += [".control", f"pre_osdi {osdi}", *level_lines(code), "dc vsupply 2.2 3.6 0.1",
              "let grid = i(vmeter0)", "let supply = v(vdd)", "let index = 0",
              "while index < length(grid)", "let at = supply[index]", "let current = grid[index]", "echo grid $&at $&current",
              "let index = index + 1", "end",
              f"alter vsupply dc={NOMINAL_V}"]
    for each in trim.CODES:
        lines += [*level_lines(each), "op", "let current = i(vmeter0)", f"echo transfer {each} $&current"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sweep(log, name):
    """Output in amperes against supply (at the trimmed code) and against code (at 3.3 V)."""
    grid, transfer = {}, {}
    for kind, key, value in re.findall(r"^(grid|transfer) (\S+) (\S+)\s*$", log, re.M):
        try:
            current = float(value)
            key = round(float(key), 3) if kind == "grid" else int(key)
        except ValueError as error:
            raise DataError(f"{name}: {kind} {key} {value!r} is not a number") from error
        (grid if kind == "grid" else transfer)[key] = current
    if sorted(grid) != list(SUPPLIES):
        raise DataError(f"{name}: the supply sweep has {sorted(grid)}, not 2.2 to 3.6 V in 0.1 V steps")
    if sorted(transfer) != list(trim.CODES):
        raise DataError(f"{name}: the code transfer lacks codes")
    if not all(value > 0 for value in [*grid.values(), *transfer.values()]):
        raise DataError(f"{name}: an output current is not positive")
    return grid, transfer


def figures(code, grid, transfer):
    """Record figures of one corner from grid[(temperature, supply)] and transfer[temperature][code], in amperes."""
    trimmed = [(value / trim.TARGET_A - 1) * 100 for value in grid.values()]
    drift = [(grid[(temperature, supply)] / grid[(NOMINAL_C, supply)] - 1) * 100
             for temperature in TEMPERATURES for supply in SUPPLIES]
    line = [max(abs(grid[(temperature, supply)] / grid[(temperature, NOMINAL_V)] - 1) * 100 / abs(supply - NOMINAL_V)
                for supply in SUPPLIES if supply != NOMINAL_V) for temperature in TEMPERATURES]
    lsb = [trim.lsb_pct(transfer[temperature]) for temperature in TEMPERATURES]
    return {"code": code,
            "at_nominal_pct": (grid[(NOMINAL_C, NOMINAL_V)] / trim.TARGET_A - 1) * 100,
            "trimmed_low_pct": min(trimmed), "trimmed_high_pct": max(trimmed),
            "drift_low_pct": min(drift), "drift_high_pct": max(drift),
            "line_pct_v": max(line), "lsb_pct": max(lsb)}


def verdict(ok):
    return "within" if ok else "OUTSIDE"


def record(results, label):
    """The Markdown record of every corner's figures against the limits they are read against."""
    lines = ["# Model sweeps", "",
             f"Generated by `make model-sweeps` (pietrim/model_sweep.py) from {label}; do not edit.", "",
             "The compiled Verilog-A model, fitted by the model bench at each corner, run over 0 to 70 C in 5 C steps "
             "(27 C added) and 2.2 to 3.6 V in 0.1 V steps at the corner's production code, and over every code at "
             "3.3 V at each temperature. The transistors hold the output within 4 % only at 27 C and 3.3 V, where "
             "it is trimmed; the whole grid is shown to give the spread a system sees. Drift is against 27 C at the "
             "same supply, line regulation against 3.3 V at the same temperature.", "",
             "The last two columns are the model bench's own checks away from its fit points: the trimmed output "
             "against the transistors at the production code and the corner's temperature and supply (50 C and 2.7 V "
             "at tt, whose own point is a fit point), and the time at which rdy rises on a 1 ms supply ramp from 0 V, "
             "against the transistors'.", "",
             "| corner | code | at 27 C, 3.3 V | over the grid | drift, 0 to 70 C | line, worst | LSB, worst "
             "| model against transistors | ready on a 1 ms ramp |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, found in results.items():
        check = found["corner_check"]
        against = f"{check[2]:+.2f} % at {check[0]:g} C, {check[1]:g} V"
        lines.append(
            f"| {corner} | {found['code']} | {found['at_nominal_pct']:+.2f} % ({verdict(abs(found['at_nominal_pct']) <= TRIMMED_PCT)} 4 %) "
            f"| {found['trimmed_low_pct']:+.2f} to {found['trimmed_high_pct']:+.2f} % "
            f"| {found['drift_low_pct']:+.2f} to {found['drift_high_pct']:+.2f} % "
            f"({verdict(max(abs(found['drift_low_pct']), abs(found['drift_high_pct'])) <= DRIFT_PCT)} 20 %) "
            f"| {found['line_pct_v']:.2f} %/V ({verdict(found['line_pct_v'] <= LINE_PCT_V)} 5 %/V) "
            f"| {found['lsb_pct']:.3f} % ({verdict(found['lsb_pct'] <= LSB_PCT)} 3 %) | {against} "
            f"| {found['ready_check']:+.2f} % |")
    return "\n".join(lines) + "\n"


def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the fitted Verilog-A model at every corner")
    parser.add_argument("fit", help="the out folder of `signoff sim ... model` over the corners")
    parser.add_argument("sweeps", help="folder to write CORNER.csv and the decks into")
    parser.add_argument("record", help="Markdown record to write")
    parser.add_argument("--label", default="the model bench's fits in the fit folder", help="which run the fits came from")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.sweeps)
        folder.mkdir(parents=True, exist_ok=True)
        osdi = compile_model(folder)
        results = {}
        for corner in corners():
            runs = Path(args.fit) / "spec" / "model" / corner
            code, parameters = read_params(runs / "model.params")
            corner_check, ready_check = read_checks(runs / "command.log")
            grid, transfer, rows = {}, {}, []
            for temperature in TEMPERATURES:
                name = f"{corner}_{temperature}C"
                supply_sweep, code_sweep = parse_sweep(
                    simulate(name, sweep_deck(osdi.resolve(), parameters, code, temperature), temperature, folder), name)
                for supply, value in supply_sweep.items():
                    grid[(temperature, supply)] = value
                    rows.append(f"grid,{temperature},{supply:.1f},{code},{value * 1e9:.5f}")
                transfer[temperature] = code_sweep
                rows += [f"transfer,{temperature},{NOMINAL_V:.1f},{each},{value * 1e9:.5f}" for each, value in code_sweep.items()]
            (folder / f"{corner}.csv").write_text("part,temp_c,vdd_v,code,iout_na\n" + "\n".join(rows) + "\n")
            results[corner] = figures(code, grid, transfer)
            print(f"{corner}: code {code}, " + ", ".join(f"{key} {value:.3f}" for key, value in results[corner].items() if key != "code"))
            results[corner].update(corner_check=corner_check, ready_check=ready_check)
        Path(args.record).write_text(record(results, args.label))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
