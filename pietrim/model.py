"""The Verilog-A model's bench: parameters fitted to block simulations at the corner, then the model against the transistors.

Command bench of signoff/pietrim.toml; every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in $SIGNOFF_DIR.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

from . import benches, startup, trim
from .benches import environment, simulate
from .errors import DataError

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "pietrim.va"

# fit points of the untrimmed current: temperatures at 3.3 V, supplies at 27 C
NOMINAL_C, NOMINAL_V = 27.0, 3.3
FIT_TEMPERATURES = (0.0, 70.0)
FIT_SUPPLIES = (2.2, 3.6)

SETTLED_S = 300e-6
RAMP_S = 200e-6
ARRAY_CODE_S = 15e-6
ARRAY_READ_S = 5e-6
VMIN = 2.0
PARAMETERS = ("i0", "tc1", "tc2", "kv1", "kv2", "nbase", "w0", "w1", "w2", "w3", "w4", "vmin", "tau", "ready", "iq")


# ---- fits ------------------------------------------------------------------------------

def features(code):
    """Which parts of the array carry current at a code: base, segments 1 to 8, and the 16-unit one (trim4 low)."""
    bits = trim.pins(code)
    return (1, bits[0], bits[1], bits[2], bits[3], 1 - bits[4])


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small normal equations below."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise DataError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [left - factor * right for left, right in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def fit_array(currents):
    """Unit weights of the array from its output at every code, by least squares, in units with 56 at the centre.

    Returns the weights (nbase, w0..w4) and the worst misfit over the codes in %.
    """
    values = trim.code_curve(currents)
    rows = [features(code) for code in trim.CODES]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(6)] for i in range(6)]
    target = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(6)]
    amps = solve(normal, target)
    centre = amps[0] + amps[5]
    if not centre > 0:
        raise DataError("the array's fitted centre current is not positive")
    scale = trim.CENTRE_UNITS / centre
    weights = dict(zip(("nbase", "w0", "w1", "w2", "w3", "w4"), (amps[0] * scale, *(value * scale for value in amps[1:]))))
    negative = [name for name, value in weights.items() if not value > 0]
    if negative:
        raise DataError(f"the array fit gives no positive weight to {', '.join(negative)}")
    misfit = max(abs(sum(a * x for a, x in zip(amps, row)) / value - 1) * 100 for row, value in zip(rows, values))
    return weights, misfit


def units(weights, code):
    """Units on at a code, from the model's weights."""
    bits = trim.pins(code)
    return (weights["nbase"] + sum(weights[f"w{bit}"] * bits[bit] for bit in range(4))
            + weights["w4"] * (1 - bits[4]))


def quadratic(offsets, ratios):
    """a, b with 1 + a*x + b*x^2 through two (x, ratio) points; the third point is x = 0, ratio 1."""
    (x1, x2), (r1, r2) = offsets, ratios
    determinant = x1 * x2 * x2 - x2 * x1 * x1
    if x1 == 0 or x2 == 0 or determinant == 0:
        raise DataError("the fit points must differ from each other and from the nominal point")
    a = ((r1 - 1) * x2 * x2 - (r2 - 1) * x1 * x1) / determinant
    b = ((r2 - 1) * x1 - (r1 - 1) * x2) / determinant
    return a, b


def fit_untrimmed(points):
    """i0, tc1, tc2, kv1, kv2 from untrimmed currents keyed by (temperature C, supply V)."""
    needed = [(NOMINAL_C, NOMINAL_V)] + [(t, NOMINAL_V) for t in FIT_TEMPERATURES] + [(NOMINAL_C, v) for v in FIT_SUPPLIES]
    for key in needed:
        value = points.get(key)
        if value is None:
            raise DataError(f"no untrimmed current at {key[0]:g} C, {key[1]:g} V")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DataError(f"untrimmed current {value!r} at {key[0]:g} C, {key[1]:g} V is not a positive number")
    i0 = points[(NOMINAL_C, NOMINAL_V)]
    tc1, tc2 = quadratic([t - NOMINAL_C for t in FIT_TEMPERATURES], [points[(t, NOMINAL_V)] / i0 for t in FIT_TEMPERATURES])
    kv1, kv2 = quadratic([v - NOMINAL_V for v in FIT_SUPPLIES], [points[(NOMINAL_C, v)] / i0 for v in FIT_SUPPLIES])
    return {"i0": i0, "tc1": tc1, "tc2": tc2, "kv1": kv1, "kv2": kv2}


def untrimmed(parameters, temperature, supply):
    """The model's untrimmed current, as model/pietrim.va computes it."""
    dt, dv = temperature - NOMINAL_C, supply - NOMINAL_V
    return (parameters["i0"] * (1 + parameters["tc1"] * dt + parameters["tc2"] * dt * dt)
            * (1 + parameters["kv1"] * dv + parameters["kv2"] * dv * dv))


def crossing(time, wave, level):
    """First time the wave reaches the level, linear between points."""
    for index in range(1, len(time)):
        if wave[index - 1] < level <= wave[index]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    if wave and wave[0] >= level:
        return time[0]
    raise DataError(f"the waveform never reaches {level:g}")


def fit_start(time, currents, rdy, vdd, vmin=VMIN):
    """tau and the ready share of a first-order rise that starts when the supply passes vmin.

    tau puts the model's 2 % settling at the transistors' own; the ready share is the state of that
    rise at the moment the transistors' flag stays high, so the model's rdy rises at the same time.
    """
    start = crossing(time, vdd, vmin)
    found = startup.figures(time, currents, rdy, vdd)
    settle_s, ready_s = found["settle_us"] * 1e-6, found["ready_us"] * 1e-6
    if settle_s <= start or ready_s <= start:
        raise DataError(f"the outputs settle or the flag rises before the supply passes {vmin:g} V")
    tau = (settle_s - start) / math.log(1 / startup.SETTLE_BAND)
    return {"vmin": vmin, "tau": tau, "ready": 1 - math.exp(-(ready_s - start) / tau)}, settle_s, ready_s


# ---- simulations ---------------------------------------------------------------------------

def compile_model(folder):
    target = Path(folder) / "pietrim.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise DataError(f"openvaf failed on {SOURCE.name}: {(done.stdout + done.stderr).strip()[-300:]}")
    return target


def mean_outputs(log, prefix, key):
    means = benches.read_means(log, prefix)
    values = [means.get((key, output)) for output in range(4)]
    if None in values:
        raise DataError(f"the log lacks an output current of {prefix} {key}")
    return sum(values) / 4


def settled(name, code, supply, temperature, macro=None, control=()):
    """Mean output and supply current over the last 20 us of a run at one code."""
    window = [(0, SETTLED_S - 20e-6, SETTLED_S)]
    measures = benches.window_measures("out", window) + [
        f"meas tran m_supply avg i(vsupply) from={SETTLED_S - 20e-6:.9g} to={SETTLED_S:.9g}",
        "echo supply $&m_supply"]
    log = simulate(name, benches.deck(f"Pietrim {name}", [(0.0, code)], SETTLED_S, measures, supply, temperature,
                                      macro, control), temperature)
    output = mean_outputs(log, "out", 0)
    found = re.findall(r"^supply (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise DataError(f"{name}: the log lacks the supply current")
    try:
        supply_current = -float(found[0])
    except ValueError as error:
        raise DataError(f"{name}: supply current {found[0]!r} is not a number") from error
    return output, supply_current - 4 * output


def array_sweep():
    """The trim array alone with a fixed feed, stepped through every code: its output at each."""
    codes_at = [(index * ARRAY_CODE_S, code) for index, code in enumerate(trim.CODES)]
    lines = [
        "* Pietrim trim array alone, every code",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        "vsupply vdd 0 {vdd}",
        # feed near its operating point, cascode and bias gates from fixed sources
        "vloop loop_in 0 0.63", "rtail tail 0 0.9meg", "vpy py 0 {vdd-1.22}", "vpq pq 0 {vdd-0.61}",
        "x1 vdd 0 loop_in tail trim0 trim1 trim2 trim3 trim4 itrim tref py pq pietrim_trim",
        "vmeter itrim load 0", "xload load load 0 0 sg13_hv_nmos w=4u l=10u ng=1 m=1",
        *benches.register_lines(codes_at),
        ".option method=gear itl1=1000 gmin=1e-13 abstol=1e-13",
        ".control", f"tran 0.1u {len(trim.CODES) * ARRAY_CODE_S:.9g}"]
    for index, code in enumerate(trim.CODES):
        end = (index + 1) * ARRAY_CODE_S
        lines.append(f"meas tran m_array_{index} avg i(vmeter) from={end - ARRAY_READ_S:.9g} to={end:.9g}")
        lines.append(f"echo array {code} $&m_array_{index}")
    lines += [".endc", ".end"]
    log = simulate("model_array", "\n".join(lines) + "\n")
    found = {}
    for code, value in re.findall(r"^array (-?\d+) (\S+)\s*$", log, re.M):
        try:
            found[int(code)] = float(value)
        except ValueError as error:
            raise DataError(f"array code {code}: {value!r} is not a number") from error
    return found


def ramp(name, macro=None, control=()):
    """The macro at the centre code from a 10 us supply ramp at the corner, as waveforms."""
    folder = Path(environment("SIGNOFF_DIR"))
    measures = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                f"wrdata {name}.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)"]
    simulate(name, benches.deck(f"Pietrim {name}", [(0.0, 0)], RAMP_S, measures, macro=macro, control=control))
    return startup.read_waves(folder / f"{name}.txt")


def model_lines(parameters):
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in PARAMETERS)
    return [f".model pietrim_va pietrim {values}", f"n1 {benches.PINS} pietrim_va"]


def main(argv=None):
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner_supply = float(environment("SIGNOFF_VDD"))
        corner_temperature = float(environment("SIGNOFF_TEMP"))
        osdi = compile_model(folder)

        # array block: unit weights
        weights, misfit = fit_array(array_sweep())
        print(f"* array weights: base {weights['nbase']:.3f}, segments "
              + ", ".join(f"{weights[f'w{bit}']:.3f}" for bit in range(5)) + f" units; worst misfit {misfit:.3f} %")

        # untrimmed macro: temperature and supply coefficients, and the supply current
        points = {}
        for key in [(NOMINAL_C, NOMINAL_V)] + [(t, NOMINAL_V) for t in FIT_TEMPERATURES] + [(NOMINAL_C, v) for v in FIT_SUPPLIES]:
            current, supply_current = settled(f"model_untrimmed_{key[0]:g}C_{key[1]:g}V", 0, key[1], key[0])
            points[key] = current
            if key == (NOMINAL_C, NOMINAL_V):
                iq = supply_current
        parameters = {**fit_untrimmed(points), **weights, "iq": iq}

        # start-up and ready from a ramp at the corner
        time, currents, rdy, vdd = ramp("model_ramp")
        start, settle_s, ready_s = fit_start(time, currents, rdy, vdd)
        parameters.update(start)
        print(f"* start: settled {settle_s * 1e6:.1f} us and ready {ready_s * 1e6:.1f} us into the ramp; "
              f"tau {start['tau'] * 1e6:.2f} us after the supply passes {start['vmin']:g} V, ready at {start['ready'] * 100:.2f} % of final")

        control = [f"pre_osdi {osdi}"]
        found = startup.figures(*ramp("model_va_ramp", model_lines(parameters), control))
        print(f"* model on the same ramp: settled {found['settle_us']:.1f} us, ready {found['ready_us']:.1f} us, "
              f"lowest output while ready {found['ready_min_pct']:.2f} % of final")

        # production code on the transistors at 27 C, 3.3 V, then both views at that code
        sweep, _ = benches.code_sweep("model_code_sweep", vdd=NOMINAL_V, temperature=NOMINAL_C)
        code, _, status = benches.trimmed_code(sweep)
        transistors, _ = settled("model_transistors", code, NOMINAL_V, NOMINAL_C)
        model, _ = settled("model_va", code, NOMINAL_V, NOMINAL_C, model_lines(parameters), control)
        expected = untrimmed(parameters, NOMINAL_C, NOMINAL_V) * units(weights, code) / trim.CENTRE_UNITS
        if abs(model / expected - 1) > 1e-3:
            raise DataError(f"the compiled model gives {model * 1e9:.3f} nA where its equations give {expected * 1e9:.3f} nA")

        for name in PARAMETERS:
            print(f"* parameter {name} = {parameters[name]:.6g}")
        (folder / "model.params").write_text(
            f"code {code}\n" + "".join(f"{name} {parameters[name]:.9g}\n" for name in PARAMETERS))
        print(f"* code {code} ({status}): model {model * 1e9:.3f} nA, transistors {transistors * 1e9:.3f} nA at 27 C, 3.3 V")
        print(f"untrimmed_na = {parameters['i0'] * 1e9:.4f}")
        print(f"lsb_pct = {trim.lsb_pct([units(weights, c) for c in trim.CODES]):.4f}")
        print(f"err_pct = {(model / transistors - 1) * 100:.4f}")

        # the same code at the corner's own temperature and supply, printed for the record
        if (corner_temperature, corner_supply) != (NOMINAL_C, NOMINAL_V):
            transistors, _ = settled("model_transistors_corner", code, corner_supply, corner_temperature)
            model, _ = settled("model_va_corner", code, corner_supply, corner_temperature, model_lines(parameters), control)
            print(f"* at {corner_temperature:g} C, {corner_supply:g} V: model {model * 1e9:.3f} nA, "
                  f"transistors {transistors * 1e9:.3f} nA, {(model / transistors - 1) * 100:+.3f} %")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
