import math
import re
import shutil
from pathlib import Path

import pytest

from pietrim import DataError, model, model_sweep, trim

NANO = 1e-9


def array_currents(unit_na, weights):
    """Output of an array with the given unit weights at every code."""
    return {code: unit_na * NANO * model.units(weights, code) for code in trim.CODES}


NOMINAL = {"nbase": 40, "w0": 1, "w1": 2, "w2": 4, "w3": 8, "w4": 16}


# ---- array fit

def test_array_fit_recovers_nominal_weights():
    weights, misfit = model.fit_array(array_currents(1.8, NOMINAL))
    for name, value in NOMINAL.items():
        assert weights[name] == pytest.approx(value, abs=1e-9)
    assert misfit < 1e-9


def test_array_fit_recovers_a_unit_moved_to_the_top_segment():
    # one base unit wired to the 16-unit segment: the centre stays 56 units
    moved = {**NOMINAL, "nbase": 39, "w4": 17}
    weights, _ = model.fit_array(array_currents(1.8, moved))
    assert weights["nbase"] == pytest.approx(39)
    assert weights["w4"] == pytest.approx(17)
    assert trim.lsb_pct([model.units(weights, code) for code in trim.CODES]) == pytest.approx(2 / 54 * 100)


def test_array_fit_scales_to_56_units_at_the_centre():
    # a wide 1-unit segment and a short base: the weights are read against the centre, not the unit
    odd = {**NOMINAL, "nbase": 36, "w0": 1.5}
    weights, _ = model.fit_array(array_currents(2.0, odd))
    scale = 56 / 52
    assert weights["nbase"] == pytest.approx(36 * scale)
    assert weights["w0"] == pytest.approx(1.5 * scale)


def test_array_fit_reports_misfit():
    currents = array_currents(1.8, NOMINAL)
    currents[5] *= 1.03
    _, misfit = model.fit_array(currents)
    assert 1.5 < misfit < 3.0


def test_array_fit_refuses_a_dead_segment():
    with pytest.raises(DataError, match="w2"):
        model.fit_array(array_currents(1.8, {**NOMINAL, "w2": 0}))


@pytest.mark.parametrize("change", [lambda c: c.pop(3), lambda c: c.update({3: -1e-9}), lambda c: c.update({3: math.nan})])
def test_array_fit_refuses_garbled_sweeps(change):
    currents = array_currents(1.8, NOMINAL)
    change(currents)
    with pytest.raises(DataError):
        model.fit_array(currents)


# ---- untrimmed current over temperature and supply

KNOWN = {"i0": 101e-9, "tc1": -2.1e-3, "tc2": -3e-6, "kv1": 4e-3, "kv2": 5e-3}


def known_points(parameters=KNOWN):
    keys = [(27.0, 3.3), (0.0, 3.3), (70.0, 3.3), (27.0, 2.2), (27.0, 3.6)]
    return {key: model.untrimmed(parameters, *key) for key in keys}


def test_untrimmed_fit_recovers_coefficients():
    fitted = model.fit_untrimmed(known_points())
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-9)


def test_untrimmed_fit_keeps_the_sign_of_the_temperature_coefficient():
    rising = model.fit_untrimmed(known_points({**KNOWN, "tc1": 2.1e-3}))
    assert rising["tc1"] == pytest.approx(2.1e-3)
    assert model.fit_untrimmed(known_points())["tc1"] < 0


def test_untrimmed_equation_by_hand():
    # 10 C and 2.8 V: dt = -17, dv = -0.5
    expected = 101e-9 * (1 + 2.1e-3 * 17 - 3e-6 * 289) * (1 - 4e-3 * 0.5 + 5e-3 * 0.25)
    assert model.untrimmed(KNOWN, 10, 2.8) == pytest.approx(expected)


def test_untrimmed_fit_refuses_missing_and_garbled_points():
    points = known_points()
    del points[(70.0, 3.3)]
    with pytest.raises(DataError, match="70 C"):
        model.fit_untrimmed(points)
    points = known_points()
    points[(27.0, 2.2)] = -5e-9
    with pytest.raises(DataError, match="positive"):
        model.fit_untrimmed(points)


# ---- start-up

def first_order(tau, ready, vmin=2.0, final=100e-9, step=0.05e-6, stop=200e-6):
    """A 10 us ramp to 3.3 V, outputs rising first-order once vdd passes vmin, rdy high at `ready` of final."""
    time, currents, rdy, vdd = [], [[] for _ in range(4)], [], []
    start = 10e-6 * vmin / 3.3
    count = int(round(stop / step))
    for index in range(count + 1):
        moment = index * step
        supply = min(3.3, 3.3 * moment / 10e-6)
        state = 1 - math.exp(-(moment - start) / tau) if moment > start else 0.0
        time.append(moment)
        vdd.append(supply)
        for wave in currents:
            wave.append(final * state)
        rdy.append(supply if state >= ready else 0.0)
    return time, currents, rdy, vdd


def test_start_fit_recovers_tau_and_ready():
    start, settle_s, ready_s = model.fit_start(*first_order(12e-6, 0.95))
    assert start["tau"] == pytest.approx(12e-6, rel=0.01)
    assert start["ready"] == pytest.approx(0.95, abs=0.002)
    assert settle_s == pytest.approx(10e-6 * 2 / 3.3 + 12e-6 * math.log(50), rel=0.01)


def test_start_fit_refuses_a_flag_that_never_rises():
    time, currents, rdy, vdd = first_order(12e-6, 0.95)
    with pytest.raises(DataError):
        model.fit_start(time, currents, [0.0] * len(rdy), vdd)


def test_crossing_interpolates_and_refuses_a_level_never_reached():
    assert model.crossing([0, 1, 2], [0, 1, 3], 2) == pytest.approx(1.5)
    with pytest.raises(DataError):
        model.crossing([0, 1, 2], [0, 1, 3], 4)


# ---- the Verilog-A source and the compiled model

def test_model_defaults_are_the_array_of_the_trim_procedure():
    source = model.SOURCE.read_text()
    defaults = {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([\d.e+-]+)", source)}
    assert defaults["nbase"] == trim.BASE_UNITS
    assert [defaults[f"w{bit}"] for bit in range(5)] == list(trim.SEGMENT_UNITS)


def test_model_source_is_continuous_time():
    code = "\n".join(line.split("//")[0] for line in model.SOURCE.read_text().splitlines())
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing"):
        assert not re.search(rf"\b{word}\s*\(", code), word


@pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")), reason="needs openvaf and ngspice")
def test_compiled_model_follows_its_equations(tmp_path):
    parameters = {**KNOWN, "nbase": 39, "w0": 1.1, "w1": 2, "w2": 4, "w3": 8, "w4": 17,
                  "vmin": 2.0, "tau": 10e-6, "ready": 0.95, "iq": 0.5e-6}
    osdi = model.compile_model(tmp_path)
    for temperature in (0, 70):
        name = f"check_{temperature}"
        log = model_sweep.simulate(name, model_sweep.sweep_deck(osdi, parameters, 5, temperature), temperature, tmp_path)
        grid, transfer = model_sweep.parse_sweep(log, name)
        for supply in (2.2, 3.6):
            expected = model.untrimmed(parameters, temperature, supply) * model.units(parameters, 5) / 56
            assert grid[supply] == pytest.approx(expected, rel=1e-4)
        for code in (-16, -1, 0, 15):
            expected = model.untrimmed(parameters, temperature, 3.3) * model.units(parameters, code) / 56
            assert transfer[code] == pytest.approx(expected, rel=1e-4)


# ---- the sweep record

def params_text(**changes):
    values = {"code": -2, "i0": 1e-7, "tc1": -1e-3, "tc2": 0, "kv1": 0, "kv2": 0, "nbase": 40, "w0": 1, "w1": 2,
              "w2": 4, "w3": 8, "w4": 16, "vmin": 2, "tau": 1e-5, "ready": 0.95, "iq": 5e-7, **changes}
    return "".join(f"{name} {value}\n" for name, value in values.items() if value is not None)


def test_params_read_back(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(params_text())
    code, parameters = model_sweep.read_params(path)
    assert code == -2 and parameters["tc1"] == -1e-3


@pytest.mark.parametrize("text", [params_text(tau=None), params_text(code=2.5), params_text(code=20),
                                  params_text().replace("1e-05", "fast"), params_text() + "extra\n"])
def test_params_refuse_garbled_files(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(DataError):
        model_sweep.read_params(path)


def test_params_refuse_a_missing_file(tmp_path):
    with pytest.raises(DataError, match="model bench"):
        model_sweep.read_params(tmp_path / "none.params")


def test_sweep_figures_known_answer():
    # 100 nA at 27 C and 3.3 V, -0.1 %/K, +1 %/V, ideal array
    grid = {(t, v): 100e-9 * (1 - 1e-3 * (t - 27)) * (1 + 0.01 * (v - 3.3))
            for t in model_sweep.TEMPERATURES for v in model_sweep.SUPPLIES}
    transfer = {t: [grid[(t, 3.3)] * (56 + code) / 56 for code in trim.CODES] for t in model_sweep.TEMPERATURES}
    found = model_sweep.figures(0, grid, transfer)
    assert found["at_nominal_pct"] == pytest.approx(0)
    assert found["drift_low_pct"] == pytest.approx(-4.3)
    assert found["drift_high_pct"] == pytest.approx(2.7)
    assert found["line_pct_v"] == pytest.approx(1.0)
    assert found["lsb_pct"] == pytest.approx(2.5)
    assert found["trimmed_low_pct"] < 0 < found["trimmed_high_pct"]


def test_sweep_parse_refuses_a_short_sweep():
    log = "\n".join(f"grid {v} 1e-7" for v in model_sweep.SUPPLIES[:-1])
    log += "\n" + "\n".join(f"transfer {c} 1e-7" for c in trim.CODES)
    with pytest.raises(DataError, match="supply sweep"):
        model_sweep.parse_sweep(log, "short")


def test_corner_check_read_back(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("* code -3 (ok): model 100.464 nA, transistors 100.468 nA at 27 C, 3.3 V\n"
                    "err_pct = -0.0040\n* at 70 C, 3.6 V: model 90.692 nA, transistors 90.845 nA, -0.168 %\n")
    assert model_sweep.read_corner_check(path) == (70.0, 3.6, -0.168)
    path.write_text("err_pct = -0.0040\n")
    assert model_sweep.read_corner_check(path) is None
    path.write_text("* at 70 C, 3.6 V: model 1 nA, transistors 1 nA, -0.1 %\n" * 2)
    with pytest.raises(DataError):
        model_sweep.read_corner_check(path)
