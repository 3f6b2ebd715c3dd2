"""Command benches of the macro: the trim sweep with the production procedure, and the drift after trim.

Each runs ngspice on decks it writes in $SIGNOFF_DIR around $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import trim
from .errors import DataError

ROOT = Path(__file__).resolve().parents[1]
SETTLE_S = 150e-6
CODE_S = 12e-6
READ_S = 4e-6
DRIFT_RUN_S = 300e-6
DRIFT_TEMPERATURES = (0, 70)
EDGE_S = 10e-9


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"${name} is not set; run this bench through signoff")
    return value


def register_lines(codes_at):
    """The trim register on the macro's supply: each pin is its bit times vdd, through 10 kOhm and 50 fF."""
    lines = []
    for bit in range(5):
        points, last = [], None
        for moment, code in codes_at:
            level = trim.pins(code)[bit]
            if last is None:
                points.append(f"0 {level}")
            else:
                points.append(f"{moment:.9g} {last}")
                points.append(f"{moment + EDGE_S:.9g} {level}")
            last = level
        lines.append(f"vlevel{bit} level{bit} 0 pwl({' '.join(points)})")
        lines.append(f"btrim{bit} trim_drive{bit} 0 v = v(vdd)*v(level{bit})")
        lines.append(f"rtrim{bit} trim_drive{bit} trim{bit} 10k")
        lines.append(f"ctrim{bit} trim{bit} 0 50f")
    return lines


PINS = "vdd 0 trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3 rdy"


def deck(title, codes_at, stop, measures, vdd=None, temperature=None, macro=None, control=(), ramp_s=10e-6):
    """A transient of the macro with its register, supply ramp (from 0 V over ramp_s) and loads; `macro` replaces
    the transistors' instance."""
    lines = [f"* {title}", f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [f".include {ROOT / 'spice' / 'pietrim.spice'}", f".include {ROOT / 'benches' / 'loads.inc'}"]
    lines += register_lines(codes_at)
    lines += [f"vsupply supply 0 pwl(0 0 {ramp_s:.9g} {{vdd}})", "rsupply supply vdd 10"]
    lines += list(macro) if macro else [f"x1 {PINS} pietrim"]
    # abstol 0.1 pA, a millionth of the 100 nA output: with the default 1 pA one drift deck
    # (fast_hot, 0 C) stalled on the output node early in the supply ramp. chgtol as in the zero
    # and step decks: without it a 10 us ramp to 1.45 V stalled at tt once the flag had its keeper.
    lines += [".option method=gear itl1=1000 gmin=1e-13 abstol=1e-13 chgtol=1e-16", ".control", *control,
              f"tran 0.1u {stop:.9g}"]
    lines += measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, text, temperature=None, folder=None):
    """Run one deck in $SIGNOFF_DIR (or `folder`); the log, checked for errors and, where one is set, its analysis temperature."""
    folder = Path(folder or environment("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|no such vector", line)]
    if done.returncode != 0 or problems:
        raise DataError(f"ngspice failed on {name}: {problems[:2] or done.returncode}")
    # a deck's own .temp and the header's can both be present, so the log says which one ran
    seen = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if temperature is not None and seen != {float(temperature)}:
        raise DataError(f"{name} ran at {sorted(seen)} C, not {temperature} C")
    return log


def read_means(log, prefix):
    """Values echoed as 'PREFIX KEY OUT VALUE' lines."""
    found = {}
    for key, output, value in re.findall(rf"^{prefix} (\S+) (\d) (\S+)\s*$", log, re.M):
        try:
            found[(int(key), int(output))] = float(value)
        except ValueError as error:
            raise DataError(f"{prefix} {key} {output}: {value!r} is not a number") from error
    return found


def window_measures(prefix, windows):
    lines = []
    for key, start, stop in windows:
        for output in range(4):
            lines.append(f"meas tran m_{prefix}_{abs(key)}_{'n' if key < 0 else 'p'}_{output} avg i(vmeter{output}) from={start:.9g} to={stop:.9g}")
            lines.append(f"echo {prefix} {key} {output} $&m_{prefix}_{abs(key)}_{'n' if key < 0 else 'p'}_{output}")
    return lines


def schedule():
    """When each code is loaded and the window in which it is read: the first code settles, then one per CODE_S."""
    codes_at, windows = [], []
    for index, code in enumerate(trim.CODES):
        loaded = 0.0 if index == 0 else SETTLE_S + (index - 1) * CODE_S
        end = SETTLE_S + index * CODE_S
        codes_at.append((loaded, code))
        windows.append((code, end - READ_S, end))
    return codes_at, windows


def code_sweep(name, vdd=None, temperature=None):
    """Currents of the four outputs at every code, from one transient that steps the pins from -16 up."""
    codes_at, windows = schedule()
    text = deck(f"Pietrim code sweep {name}", codes_at, windows[-1][2], window_measures("code", windows), vdd, temperature)
    log = simulate(name, text, temperature)
    means = read_means(log, "code")
    sweep = {code: [means.get((code, output)) for output in range(4)] for code in trim.CODES}
    if any(value is None for values in sweep.values() for value in values):
        raise DataError(f"{name}: the log lacks a current at some code")
    return sweep, log


def trimmed_code(sweep, trail=None):
    """The production procedure on the mean of the four outputs, each measurement read from the sweep.

    The untrimmed current is the mean at code 0; every (code, current) measured is appended to trail.
    """
    def measure(code):
        if code not in sweep:
            raise DataError(f"the code sweep has no current at code {code}")
        current = sum(sweep[code]) / 4
        if trail is not None:
            trail.append((code, current))
        return current
    return trim.procedure(measure(0), measure)


def report_trim(sweep):
    """Run the procedure on a sweep and print its measurements and final status as comments."""
    trail = []
    code, current, status = trimmed_code(sweep, trail)
    untrimmed = trail[0][1]
    first, _ = trim.pick(untrimmed)
    measured = ", ".join(f"{value * 1e9:.3f} nA at {at}" for at, value in trail[1:])
    print(f"* untrimmed {untrimmed * 1e9:.3f} nA, pick {first} expecting {trim.expected(untrimmed, first) * 1e9:.3f} nA; "
          f"measured {measured}")
    print(f"* final code {code}, {current * 1e9:.3f} nA, status {status}")
    return code, status


def run_trim():
    sweep, _ = code_sweep("trim_sweep")
    mean_curve = {code: sum(values) / 4 for code, values in sweep.items()}
    code, status = report_trim(sweep)
    for current in sweep[code]:
        print(f"iout_err_pct = {(current / trim.TARGET_A - 1) * 100:.4f}")
    print(f"trim_pass = {int(status == 'pass')}")
    print(f"cover_lsb = {trim.cover_lsb(mean_curve):.4f}")
    print(f"lsb_pct = {trim.lsb_pct(mean_curve):.4f}")
    print(f"code = {code}")


def run_drift():
    sweep, _ = code_sweep("drift_trim", vdd=3.3, temperature=27)
    print("* trimmed at 27 C, 3.3 V")
    code, _ = report_trim(sweep)
    supply = float(environment("SIGNOFF_VDD"))
    currents = {}
    for temperature in (27, *DRIFT_TEMPERATURES):
        name = f"drift_{temperature}"
        windows = [(temperature, DRIFT_RUN_S - 20e-6, DRIFT_RUN_S)]
        log = simulate(name, deck(f"Pietrim drift at {temperature} C", [(0.0, code)], DRIFT_RUN_S,
                                  window_measures("drift", windows), supply, temperature), temperature)
        means = read_means(log, "drift")
        values = [means.get((temperature, output)) for output in range(4)]
        if None in values:
            raise DataError(f"{name}: the log lacks an output current")
        currents[temperature] = sum(values) / 4
    for temperature in DRIFT_TEMPERATURES:
        print(f"* {temperature} C: {currents[temperature] * 1e9:.3f} nA against {currents[27] * 1e9:.3f} nA at 27 C")
        print(f"drift_pct = {(currents[temperature] / currents[27] - 1) * 100:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"trim": run_trim, "drift": run_drift}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m pietrim.benches {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[0]]()
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
