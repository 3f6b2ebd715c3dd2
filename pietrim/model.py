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
# where the model is judged when the corner's own point is a fit point
BETWEEN = (50.0, 2.7)

SETTLED_S = 130e-6
ARRAY_CODE_S = 15e-6
ARRAY_READ_S = 5e-6

# start-up fit: 10 us ramps to a low supply and to the corner's, then a run held at HOLD_V that
# rises slowly, for the supply at which the flag asserts
FIT_RAMP_S = 10e-6
FIT_RAMP_STOP_S = 150e-6
START_SUPPLIES = (1.45,)
START_STOP_S = 160e-6
HOLD_V = 1.2
HOLD_S = 260e-6
RISE_V_PER_S = 5e3
RISE_TOP_V = 2.2

# start-up check: a slow ramp from 0 V that nothing was fitted to; it keeps the 0.1 us step of
# every other deck, since 0.5 us stalled the transistors' run at slow_cold as rdy rose
CHECK_RAMP_S = 1e-3
CHECK_STOP_S = 1.03e-3

# output compliance: on the ramp to the corner's supply, three outputs are held this far under
# vdd and the fourth, on its load, gives the start-up times
HELD_DROPS = (0.02, 0.05, 0.1)
METERS = ("i(vmeter0)", "i(vmeter1)", "i(vmeter2)", "i(vmeter3)")
HELD_METERS = ("i(vheld0)", "i(vheld1)", "i(vheld2)", "i(vmeter3)")

PARAMETERS = ("i0", "tc1", "tc2", "kv1", "kv2", "nbase", "w0", "w1", "w2", "w3", "w4",
              "vstart", "kstart", "tslew", "tedge", "ready", "vrdy", "tready", "iq", "vsat")
# shortest flag delay the model takes; a flag that rises sooner is met by a lower ready share
TREADY_MIN = 0.1e-6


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


def fit_points():
    return [(NOMINAL_C, NOMINAL_V)] + [(t, NOMINAL_V) for t in FIT_TEMPERATURES] + [(NOMINAL_C, v) for v in FIT_SUPPLIES]


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DataError(f"{what} {value!r} is not a positive number")
    return float(value)


def fit_untrimmed(points):
    """i0, tc1, tc2, kv1, kv2 from untrimmed currents keyed by (temperature C, supply V)."""
    for key in fit_points():
        if key not in points:
            raise DataError(f"no untrimmed current at {key[0]:g} C, {key[1]:g} V")
        positive(points[key], f"untrimmed current at {key[0]:g} C, {key[1]:g} V:")
    i0 = points[(NOMINAL_C, NOMINAL_V)]
    tc1, tc2 = quadratic([t - NOMINAL_C for t in FIT_TEMPERATURES], [points[(t, NOMINAL_V)] / i0 for t in FIT_TEMPERATURES])
    kv1, kv2 = quadratic([v - NOMINAL_V for v in FIT_SUPPLIES], [points[(NOMINAL_C, v)] / i0 for v in FIT_SUPPLIES])
    return {"i0": i0, "tc1": tc1, "tc2": tc2, "kv1": kv1, "kv2": kv2}


def untrimmed(parameters, temperature, supply):
    """The model's untrimmed current, as model/pietrim.va computes it."""
    dt, dv = temperature - NOMINAL_C, supply - NOMINAL_V
    return (parameters["i0"] * (1 + parameters["tc1"] * dt + parameters["tc2"] * dt * dt)
            * (1 + parameters["kv1"] * dv + parameters["kv2"] * dv * dv))


def judged_point(temperature, supply):
    """Where err_pct is taken: the corner's own temperature and supply, or BETWEEN if that is a fit point."""
    return BETWEEN if (temperature, supply) in fit_points() else (temperature, supply)


def crossing(time, wave, level):
    """First time the wave reaches the level, linear between points."""
    for index in range(1, len(time)):
        if wave[index - 1] < level <= wave[index]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    if wave and wave[0] >= level:
        return time[0]
    raise DataError(f"the waveform never reaches {level:g}")


def core_time(vstart, kstart, supply, ramp_s):
    """When the model's start node fills: the supply above vstart, from a ramp 0 V to `supply` over ramp_s and
    held there, integrated to kstart volt-seconds."""
    if not supply > vstart:
        raise DataError(f"a supply of {supply:g} V never starts a core with vstart {vstart:g} V")
    slope = supply / ramp_s
    crossed = vstart / slope
    gathered = (supply - vstart) ** 2 / (2 * slope)
    if kstart <= gathered:
        return crossed + math.sqrt(2 * kstart / slope)
    return ramp_s + (kstart - gathered) / (supply - vstart)


def fit_start(half_times, ramp_s, step=1e-3):
    """vstart, kstart and tslew from the time at which the outputs reach half of final after ramps of ramp_s to
    several supplies ({supply V: seconds}), by least squares: half = core_time + tslew.

    vstart is searched in `step` volts below the lowest supply, kstart and tslew solved for at each. Returns the
    parameters and the rms misfit in seconds.
    """
    if len(half_times) < 3:
        raise DataError(f"the start fit needs runs at three supplies or more, found {len(half_times)}")
    points = sorted((positive(supply, "start fit supply"), positive(half, f"time to half at {supply!r} V:"))
                    for supply, half in half_times.items())
    for supply, half in points:
        if half <= ramp_s * 0.1:
            raise DataError(f"the outputs reach half at {half * 1e6:.2f} us at {supply:g} V, during the supply ramp")
    best = None
    for index in range(1, int(points[0][0] / step)):
        vstart = index * step
        rows = []
        for supply, half in points:
            gathered = (supply - vstart) ** 2 * ramp_s / (2 * supply)
            rows.append((1 / (supply - vstart), half - ramp_s + gathered / (supply - vstart)))
        count = len(rows)
        sum_a = sum(a for a, _ in rows)
        sum_aa = sum(a * a for a, _ in rows)
        sum_y = sum(y for _, y in rows)
        sum_ay = sum(a * y for a, y in rows)
        determinant = count * sum_aa - sum_a * sum_a
        if determinant <= 0:
            continue
        kstart = (count * sum_ay - sum_a * sum_y) / determinant
        tslew = (sum_y - kstart * sum_a) / count
        # the linear form holds while the start node fills after the ramp, not during it
        if not (kstart > 0 and tslew > 0) or any(kstart < (supply - vstart) ** 2 * ramp_s / (2 * supply) for supply, _ in points):
            continue
        rms = math.sqrt(sum((core_time(vstart, kstart, supply, ramp_s) + tslew - half) ** 2 for supply, half in points) / count)
        if best is None or rms < best[0]:
            best = (rms, vstart, kstart, tslew)
    if best is None:
        raise DataError("no start-up fit with a positive kstart and tslew matches the runs")
    rms, vstart, kstart, tslew = best
    return {"vstart": vstart, "kstart": kstart, "tslew": tslew}, rms


def edge_times(time, waves):
    """Time at which the mean of the outputs first reaches half and 98 % of its final value."""
    mean = [sum(values) / len(values) for values in zip(*waves)]
    final = startup.final_value(time, mean)
    if not final > 0:
        raise DataError(f"the outputs end at {final:g} A, not a sourced current")
    return crossing(time, mean, 0.5 * final), crossing(time, mean, (1 - startup.SETTLE_BAND) * final)


def fit_edge(half_s, settled_s):
    """tedge of the model's logistic edge, from the times at which the outputs reach half and 98 % of final."""
    if not half_s < settled_s:
        raise DataError(f"the outputs reach 98 % at {settled_s * 1e6:.2f} us, not after half at {half_s * 1e6:.2f} us")
    return (settled_s - half_s) / math.log(1 / startup.SETTLE_BAND - 1)


def check_delay(tslew, tedge):
    """The model's output is a delay and then an edge only while tslew is several times tedge."""
    if not 4 <= tslew / tedge <= 200:
        raise DataError(f"tslew / tedge is {tslew / tedge:.3g}: the rise does not fit a delay followed by an edge")


def fit_ready(half_s, settled_s, ready_s, tedge):
    """The ready share and tready: the flag rises tready after the outputs pass the share of final.

    The share is the settling band's, 98 %, and tready the time from there to the flag. A flag that rises
    sooner than TREADY_MIN after that is given TREADY_MIN and the share that the edge has reached by then.
    """
    if not ready_s > half_s:
        raise DataError(f"the flag rises at {ready_s * 1e6:.2f} us, before the outputs reach half at {half_s * 1e6:.2f} us")
    if ready_s - settled_s >= TREADY_MIN:
        return 1 - startup.SETTLE_BAND, ready_s - settled_s
    lag = (ready_s - TREADY_MIN - half_s) / tedge
    if not lag > 0:
        raise DataError(f"the flag rises {(ready_s - half_s) * 1e6:.2f} us after the outputs reach half, too soon to model")
    return 1 / (1 + math.exp(-lag)), TREADY_MIN


def flag_supply(time, rdy, vdd, tready=0.0):
    """Supply at which the flag's condition came true for good, tready before rdy rises for good (high is above
    half of vdd), and that time."""
    if not (len(time) == len(rdy) == len(vdd)) or not time:
        raise DataError("the flag waveform is empty or its columns differ in length")
    high = [startup.is_high(level, supply) for level, supply in zip(rdy, vdd)]
    if not high[-1]:
        raise DataError("the ready flag is low at the end of the run")
    last_low = max((index for index, value in enumerate(high) if not value), default=None)
    rise = time[0 if last_low is None else last_low + 1]
    moment = max(time[0], rise - tready)
    index = min(range(len(time)), key=lambda each: abs(time[each] - moment))
    return vdd[index], time[index]


def fit_vsat(held, step=1.0005):
    """Output compliance vsat from the outputs held under vdd ({drop V: output against the loaded one}), by least
    squares on tanh(drop / vsat), and the worst misfit in %."""
    if len(held) < 2:
        raise DataError(f"the compliance fit needs two held outputs or more, found {len(held)}")
    points = []
    for drop, ratio in held.items():
        positive(drop, "held drop")
        positive(ratio, f"held output share at {drop!r} V:")
        if ratio > 1.05:
            raise DataError(f"the output held {drop:g} V under vdd gives {ratio * 100:.1f} % of the loaded one")
        points.append((drop, ratio))
    candidates = [1e-3 * step ** index for index in range(int(math.log(1e3) / math.log(step)) + 1)]
    vsat = min(candidates, key=lambda value: sum((math.tanh(drop / value) - ratio) ** 2 for drop, ratio in points))
    if vsat in (candidates[0], candidates[-1]):
        raise DataError(f"the compliance fit ends at the edge of its range, {vsat:g} V")
    misfit = max(abs(math.tanh(drop / vsat) / ratio - 1) * 100 for drop, ratio in points)
    return vsat, misfit


def ready_error_pct(model_us, transistors_us):
    """The model's ready time against the transistors', in %."""
    return (positive(model_us, "model ready time") / positive(transistors_us, "transistors' ready time") - 1) * 100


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
    # a measure whose window missed the run reads 0
    return sum(positive(value, f"{prefix} {key} output current") for value in values) / 4


def settled(name, code, supply, temperature, macro=None, control=()):
    """Mean output and supply current over the last 20 us of a run at one code."""
    window = [(0, SETTLED_S - 20e-6, SETTLED_S)]
    measures = benches.window_measures("out", window) + [
        f"meas tran m_supply avg i(vsupply) from={SETTLED_S - 20e-6:.9g} to={SETTLED_S:.9g}",
        "echo supply $&m_supply"]
    log = simulate(name, benches.deck(f"Pietrim {name}", [(0.0, code)], SETTLED_S, measures, supply, temperature,
                                      macro, control), temperature)
    output = mean_outputs(log, "out", 0)
    return output, quiescent(log, output, name)


def quiescent(log, output, name):
    """Supply current besides four outputs of `output` each, from the one 'supply VALUE' line of a log; the supply
    source reads the current it delivers as negative."""
    found = re.findall(r"^supply (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise DataError(f"{name}: the log lacks the supply current")
    try:
        supply_current = -float(found[0])
    except ValueError as error:
        raise DataError(f"{name}: supply current {found[0]!r} is not a number") from error
    if not supply_current > 4 * output:
        raise DataError(f"{name}: supply current {supply_current:g} A is not above the four outputs")
    return supply_current - 4 * output


def array_sweep(temperature):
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
        ".option method=gear itl1=1000 gmin=1e-13 abstol=1e-13 chgtol=1e-16",
        ".control", f"tran 0.1u {len(trim.CODES) * ARRAY_CODE_S:.9g}"]
    for index, code in enumerate(trim.CODES):
        end = (index + 1) * ARRAY_CODE_S
        lines.append(f"meas tran m_array_{index} avg i(vmeter) from={end - ARRAY_READ_S:.9g} to={end:.9g}")
        lines.append(f"echo array {code} $&m_array_{index}")
    lines += [".endc", ".end"]
    log = simulate("model_array", "\n".join(lines) + "\n", temperature)
    found = {}
    for code, value in re.findall(r"^array (-?\d+) (\S+)\s*$", log, re.M):
        try:
            found[int(code)] = float(value)
        except ValueError as error:
            raise DataError(f"array code {code}: {value!r} is not a number") from error
    return found


def with_supply(text, points):
    """A bench deck with its supply ramp replaced by a PWL through (time, volts) points."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith("vsupply supply 0 ")]
    if len(found) != 1:
        raise DataError("the bench deck has no single supply source to replace")
    lines[found[0]] = "vsupply supply 0 pwl(" + " ".join(f"{moment:.9g} {volts:.9g}" for moment, volts in points) + ")"
    return "\n".join(lines) + "\n"


def waves(name, stop, supply, temperature, ramp_s, macro=None, control=(), points=None, meters=METERS):
    """The macro at the centre code from a supply ramp (or a PWL through `points`), as waveforms of the four
    meters, rdy and vdd."""
    folder = Path(environment("SIGNOFF_DIR"))
    measures = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                f"wrdata {name}.txt {' '.join(meters)} v(rdy) v(vdd)"]
    text = benches.deck(f"Pietrim {name}", [(0.0, 0)], stop, measures, supply, temperature, macro, control, ramp_s=ramp_s)
    if points:
        text = with_supply(text, points)
    simulate(name, text, temperature)
    return startup.read_waves(folder / f"{name}.txt")


def held_lines(instance):
    """The macro's instance line with three outputs held under vdd, and their sources."""
    pins = benches.PINS.replace("iout0 iout1 iout2", "held0 held1 held2")
    if pins == benches.PINS:
        raise DataError("the macro's pins have no outputs iout0 to iout2 to hold")
    return [instance.format(pins=pins)] + [f"vheld{index} vdd held{index} {drop:.9g}" for index, drop in enumerate(HELD_DROPS)]


def held_shares(time, currents):
    """{drop: held output / loaded output} from the settled end of the corner ramp.

    A held output sources into its source's negative pin, so it reads negative.
    """
    if len(currents) != len(HELD_DROPS) + 1:
        raise DataError(f"expected {len(HELD_DROPS)} held outputs and a loaded one, found {len(currents)} waves")
    loaded = positive(startup.final_value(time, currents[-1]), "loaded output")
    return {drop: positive(-startup.final_value(time, wave), f"output held {drop:g} V under vdd:") / loaded
            for drop, wave in zip(HELD_DROPS, currents)}


def model_lines(parameters, instance=None):
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in PARAMETERS)
    return [f".model pietrim_va pietrim {values}", *(instance or [f"n1 {benches.PINS} pietrim_va"])]


def start_runs(supply, temperature):
    """Time to half of final after 10 us ramps to START_SUPPLIES, keyed by supply."""
    found = {}
    for level in START_SUPPLIES:
        time, currents, _, _ = waves(f"model_start_{level:g}V", START_STOP_S, level, temperature, FIT_RAMP_S)
        half, _ = edge_times(time, currents)
        if half > START_STOP_S - 40e-6:
            raise DataError(f"at {level:g} V the outputs reach half only at {half * 1e6:.1f} us, too late to settle in the run")
        found[level] = half
    return found


def flag_run(supply, temperature, tready):
    """Held at HOLD_V until the core has run, then a slow rise: time to half at HOLD_V, the supply at which the
    flag's condition came true, and whether that was during the hold."""
    top = min(supply, RISE_TOP_V)
    rise_end = HOLD_S + (top - HOLD_V) / RISE_V_PER_S
    points = [(0.0, 0.0), (FIT_RAMP_S, HOLD_V), (HOLD_S, HOLD_V), (rise_end, top)]
    if supply > top:
        points.append((rise_end + 20e-6, supply))
    stop = points[-1][0] + 30e-6
    time, currents, rdy, vdd = waves("model_flag", stop, supply, temperature, FIT_RAMP_S, points=points)
    hold = [index for index, moment in enumerate(time) if moment <= HOLD_S]
    half, _ = edge_times(time[:hold[-1] + 1], [wave[:hold[-1] + 1] for wave in currents])
    if half > HOLD_S - 40e-6:
        raise DataError(f"at {HOLD_V:g} V the outputs reach half only at {half * 1e6:.1f} us, too late for the hold")
    level, moment = flag_supply(time, rdy, vdd, tready)
    return half, level, moment <= HOLD_S


def array_bench():
    """The array's fitted unit weights alone and the largest step they give: a short bench of its own, so
    that a fault in the array's wiring is judged without the start-up fits."""
    weights, misfit = fit_array(array_sweep(float(environment("SIGNOFF_TEMP"))))
    print(f"* array weights: base {weights['nbase']:.3f}, segments "
          + ", ".join(f"{weights[f'w{bit}']:.3f}" for bit in range(5)) + f" units; worst misfit {misfit:.3f} %")
    print(f"lsb_pct = {trim.lsb_pct([units(weights, code) for code in trim.CODES]):.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv not in ([], ["array"]):
        print("usage: python3 -m pietrim.model [array]", file=sys.stderr)
        return 2
    if argv == ["array"]:
        try:
            array_bench()
        except DataError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner_supply = float(environment("SIGNOFF_VDD"))
        corner_temperature = float(environment("SIGNOFF_TEMP"))
        osdi = compile_model(folder)
        control = [f"pre_osdi {osdi}"]

        # array block: unit weights
        weights, misfit = fit_array(array_sweep(corner_temperature))
        print(f"* array weights: base {weights['nbase']:.3f}, segments "
              + ", ".join(f"{weights[f'w{bit}']:.3f}" for bit in range(5)) + f" units; worst misfit {misfit:.3f} %")

        # untrimmed macro: temperature and supply coefficients, and the supply current
        points = {}
        for key in fit_points():
            current, supply_current = settled(f"model_untrimmed_{key[0]:g}C_{key[1]:g}V", 0, key[1], key[0])
            points[key] = current
            if key == (NOMINAL_C, NOMINAL_V):
                iq = supply_current
        parameters = {**fit_untrimmed(points), **weights, "iq": iq}

        # ramp to the corner's supply: output compliance from the held outputs, start-up from the loaded one
        time, currents, rdy, vdd = waves("model_ramp", FIT_RAMP_STOP_S, corner_supply, corner_temperature, FIT_RAMP_S,
                                         held_lines("x1 {pins} pietrim"), meters=HELD_METERS)
        held = held_shares(time, currents)
        parameters["vsat"], vsat_misfit = fit_vsat(held)
        print("* compliance: " + ", ".join(f"{ratio * 100:.2f} % at {drop * 1e3:g} mV under vdd" for drop, ratio in held.items())
              + f"; vsat {parameters['vsat'] * 1e3:.2f} mV, worst misfit {vsat_misfit:.2f} %")
        half, settled_s = edge_times(time, currents[-1:])
        ramp_found = startup.figures(time, currents[-1:], rdy, vdd)
        parameters["tedge"] = fit_edge(half, settled_s)
        parameters["ready"], parameters["tready"] = fit_ready(half, settled_s, ramp_found["ready_us"] * 1e-6,
                                                              parameters["tedge"])
        half_times = start_runs(corner_supply, corner_temperature)
        half_times[corner_supply] = half
        hold_half, parameters["vrdy"], bounded = flag_run(corner_supply, corner_temperature, parameters["tready"])
        half_times[HOLD_V] = hold_half
        start, start_rms = fit_start(half_times, FIT_RAMP_S)
        parameters.update(start)
        check_delay(start["tslew"], parameters["tedge"])
        print("* start: half of final at " + ", ".join(f"{value * 1e6:.1f} us at {level:g} V" for level, value in sorted(half_times.items()))
              + f"; vstart {start['vstart']:.3f} V, kstart {start['kstart'] * 1e6:.2f} V us, tslew {start['tslew'] * 1e6:.2f} us, "
              f"rms misfit {start_rms * 1e6:.2f} us")
        print(f"* corner ramp: transistors settled {ramp_found['settle_us']:.1f} us, ready {ramp_found['ready_us']:.1f} us; "
              f"tedge {parameters['tedge'] * 1e6:.2f} us, flag {parameters['tready'] * 1e6:.2f} us after "
              f"{parameters['ready'] * 100:.3f} % of final")
        print(f"* flag: settled from {parameters['vrdy']:.3f} V on the slow rise"
              + (f" (high already at the {HOLD_V:g} V hold, so vrdy is its upper bound)" if bounded else ""))
        time, currents, rdy, vdd = waves("model_va_ramp", FIT_RAMP_STOP_S, corner_supply, corner_temperature, FIT_RAMP_S,
                                         model_lines(parameters, held_lines("n1 {pins} pietrim_va")), control,
                                         meters=HELD_METERS)
        found = startup.figures(time, currents[-1:], rdy, vdd)
        shares = held_shares(time, currents)
        print(f"* model on the same ramp: settled {found['settle_us']:.1f} us, ready {found['ready_us']:.1f} us; compliance "
              + ", ".join(f"{ratio * 100:.2f} %" for ratio in shares.values()))

        # start-up check on a 1 ms ramp from 0 V, which nothing above was fitted to
        check = {}
        for view, macro in (("transistors", None), ("model", model_lines(parameters))):
            check[view] = startup.figures(*waves(f"model_check_{view}", CHECK_STOP_S, corner_supply, corner_temperature,
                                                 CHECK_RAMP_S, macro, control if macro else ()))
            print(f"* 1 ms ramp, {view}: settled {check[view]['settle_us']:.1f} us, ready {check[view]['ready_us']:.1f} us")

        # production code on the transistors at 27 C, 3.3 V
        sweep, _ = benches.code_sweep("model_code_sweep", vdd=NOMINAL_V, temperature=NOMINAL_C)
        code, _, status = benches.trimmed_code(sweep)
        trimmed = sum(positive(value, f"code sweep current at code {code}") for value in sweep[code]) / 4
        model, _ = settled("model_va_nominal", code, NOMINAL_V, NOMINAL_C, model_lines(parameters), control)

        # both views at that code away from every fit point
        temperature, supply = judged_point(corner_temperature, corner_supply)
        transistors, _ = settled("model_transistors", code, supply, temperature)
        judged, _ = settled("model_va", code, supply, temperature, model_lines(parameters), control)
        expected = untrimmed(parameters, temperature, supply) * units(weights, code) / trim.CENTRE_UNITS
        if abs(judged / expected - 1) > 1e-3:
            raise DataError(f"the compiled model gives {judged * 1e9:.3f} nA where its equations give {expected * 1e9:.3f} nA")

        for name in PARAMETERS:
            print(f"* parameter {name} = {parameters[name]:.6g}")
        (folder / "model.params").write_text(
            f"code {code}\n" + "".join(f"{name} {parameters[name]:.9g}\n" for name in PARAMETERS))
        print(f"* code {code} ({status}) at the fit point 27 C, 3.3 V: model {model * 1e9:.3f} nA, "
              f"code sweep {trimmed * 1e9:.3f} nA, {(model / trimmed - 1) * 100:+.3f} %")
        print(f"* at {temperature:g} C, {supply:g} V: model {judged * 1e9:.3f} nA, transistors {transistors * 1e9:.3f} nA, "
              f"{(judged / transistors - 1) * 100:+.3f} %")
        print(f"untrimmed_na = {parameters['i0'] * 1e9:.4f}")
        print(f"* largest step of the fitted array {trim.lsb_pct([units(weights, c) for c in trim.CODES]):.4f} %")
        print(f"err_pct = {(judged / transistors - 1) * 100:.4f}")
        print(f"ramp_ready_err_pct = {ready_error_pct(check['model']['ready_us'], check['transistors']['ready_us']):.4f}")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
