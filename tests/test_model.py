import math
import re
import shutil
from pathlib import Path

import pytest

from pietrim import DataError, model, model_sweep, startup, trim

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


# ---- the point where the model is judged

def test_judged_point_is_the_corners_own_unless_it_is_a_fit_point():
    assert model.judged_point(0.0, 2.2) == (0.0, 2.2)
    assert model.judged_point(70.0, 3.6) == (70.0, 3.6)
    assert model.judged_point(70.0, 2.2) == (70.0, 2.2)
    assert model.judged_point(27.0, 3.3) == model.BETWEEN
    assert model.judged_point(0.0, 3.3) == model.BETWEEN
    assert model.BETWEEN not in model.fit_points()


# ---- start-up

def test_core_time_after_the_ramp_by_hand():
    # 3 V over 10 us passes 1 V at 3.33 us and gathers 6.67 V us by 10 us; 33.3 V us more at 2 V takes 16.7 us
    assert model.core_time(1.0, 40e-6, 3.0, 10e-6) == pytest.approx(26.667e-6, rel=1e-4)


def test_core_time_during_the_ramp_by_hand():
    # 3.3 V over 1 ms passes 0.9 V at 272.7 us; 36 V us then takes sqrt(2 * 36e-6 / 3300) = 147.7 us
    assert model.core_time(0.9, 36e-6, 3.3, 1e-3) == pytest.approx(420.42e-6, rel=1e-4)


def test_core_time_refuses_a_supply_under_vstart():
    with pytest.raises(DataError, match="never starts"):
        model.core_time(1.3, 40e-6, 1.2, 10e-6)


START = {"vstart": 0.93, "kstart": 42e-6, "tslew": 17e-6}
START_SUPPLIES = (1.2, 1.45, 1.7, 2.2)


def half_times(parameters=START, supplies=START_SUPPLIES):
    return {supply: model.core_time(parameters["vstart"], parameters["kstart"], supply, 10e-6) + parameters["tslew"]
            for supply in supplies}


def test_start_fit_recovers_its_parameters_in_either_order():
    forward = half_times()
    backward = dict(reversed(list(forward.items())))
    for points in (forward, backward):
        fitted, rms = model.fit_start(points, 10e-6)
        assert fitted["vstart"] == pytest.approx(0.93, abs=1.5e-3)
        assert fitted["kstart"] == pytest.approx(42e-6, rel=0.01)
        assert fitted["tslew"] == pytest.approx(17e-6, abs=0.2e-6)
        assert rms < 0.1e-6


def test_start_fit_predicts_a_slow_ramp():
    # fitted on 10 us ramps, the 1 ms ramp's start comes out within a microsecond of the true one
    fitted, _ = model.fit_start(half_times({"vstart": 0.95, "kstart": 30e-6, "tslew": 25e-6}, (1.2, 1.45, 1.7, 3.3)), 10e-6)
    truth = model.core_time(0.95, 30e-6, 3.3, 1e-3) + 25e-6
    assert model.core_time(fitted["vstart"], fitted["kstart"], 3.3, 1e-3) + fitted["tslew"] == pytest.approx(truth, abs=1e-6)


def test_start_fit_tells_a_slow_start_from_a_fast_one():
    slow, _ = model.fit_start(half_times({**START, "kstart": 84e-6}), 10e-6)
    assert slow["kstart"] == pytest.approx(84e-6, rel=0.01)


@pytest.mark.parametrize("change", [
    lambda points: points.pop(1.7) and points.pop(2.2),
    lambda points: points.update({1.45: math.nan}),
    lambda points: points.update({1.45: -50e-6}),
    lambda points: points.update({1.45: 0.5e-6}),
    lambda points: points.update({-1.0: 100e-6}),
    lambda points: points.update({1.45: "fast"}),
])
def test_start_fit_refuses_garbled_runs(change):
    points = half_times()
    change(points)
    with pytest.raises(DataError):
        model.fit_start(points, 10e-6)


def logistic_waves(half, tedge, final=100e-9, step=0.05e-6, stop=150e-6, ready_at=None):
    time, currents, rdy, vdd = [], [[] for _ in range(4)], [], []
    for index in range(int(round(stop / step)) + 1):
        moment = index * step
        share = 1 / (1 + math.exp(-(moment - half) / tedge))
        time.append(moment)
        vdd.append(3.3)
        for output, wave in enumerate(currents):
            wave.append(final * (1 + 0.01 * output) * share)
        rdy.append(3.3 if ready_at is not None and moment >= ready_at else 0.0)
    return time, currents, rdy, vdd


def test_edge_times_of_a_logistic_edge():
    time, currents, _, _ = logistic_waves(40e-6, 1.5e-6)
    half, settled = model.edge_times(time, currents)
    assert half == pytest.approx(40e-6, abs=0.01e-6)
    assert settled == pytest.approx(40e-6 + 1.5e-6 * math.log(49), abs=0.01e-6)


def test_edge_times_refuse_outputs_that_sink():
    time, currents, _, _ = logistic_waves(40e-6, 1.5e-6)
    with pytest.raises(DataError):
        model.edge_times(time, [[-value for value in wave] for wave in currents])


def test_edge_fit_by_hand():
    assert model.fit_edge(40e-6, 40e-6 + 1.5e-6 * math.log(49)) == pytest.approx(1.5e-6)
    with pytest.raises(DataError):
        model.fit_edge(40e-6, 38e-6)


def test_delay_form_needs_a_delay_several_edges_long():
    model.check_delay(20e-6, 1.5e-6)
    for tslew in (2e-6, 1e-3):
        with pytest.raises(DataError):
            model.check_delay(tslew, 1.5e-6)


def test_ready_fit_of_a_flag_after_the_outputs_settle():
    # 98 % at 45.84 us, flag at 48 us: the share is the band's and the delay what is left
    share, tready = model.fit_ready(40e-6, 45.84e-6, 48e-6, 1.5e-6)
    assert share == pytest.approx(0.98)
    assert tready == pytest.approx(2.16e-6)


def test_ready_fit_of_a_slow_flag():
    share, tready = model.fit_ready(58e-6, 64e-6, 108e-6, 1.5e-6)
    assert (share, tready) == (pytest.approx(0.98), pytest.approx(44e-6))


def test_ready_fit_of_a_flag_before_the_outputs_settle():
    # flag at 44 us, before 98 %: the shortest delay, after the share that the edge reaches by 43.9 us
    share, tready = model.fit_ready(40e-6, 45.84e-6, 44e-6, 1.5e-6)
    assert tready == model.TREADY_MIN
    assert share == pytest.approx(1 / (1 + math.exp(-3.9 / 1.5)))


def test_ready_fit_refuses_a_flag_before_half():
    for ready in (39e-6, 40.05e-6):
        with pytest.raises(DataError):
            model.fit_ready(40e-6, 45.84e-6, ready, 1.5e-6)


def flag_wave(rise_at, glitch=True):
    time = [index * 1e-6 for index in range(101)]
    vdd = [1.2 + 0.01 * index for index in range(101)]
    rdy = [supply if moment >= rise_at or (glitch and moment == 5e-6) else 0.0 for moment, supply in zip(time, vdd)]
    return time, rdy, vdd


def test_flag_supply_takes_the_last_rise():
    level, moment = model.flag_supply(*flag_wave(39.5e-6))
    assert level == pytest.approx(1.6)
    assert moment == pytest.approx(40e-6)


def test_flag_supply_goes_back_by_the_flags_delay():
    level, moment = model.flag_supply(*flag_wave(39.5e-6), tready=12e-6)
    assert level == pytest.approx(1.48)
    assert moment == pytest.approx(28e-6)
    assert model.flag_supply(*flag_wave(39.5e-6), tready=80e-6) == (1.2, 0.0)


def test_flag_supply_high_throughout():
    time, rdy, vdd = flag_wave(0.0)
    assert model.flag_supply(time, rdy, vdd) == (1.2, 0.0)


def test_flag_supply_refuses_a_flag_low_at_the_end_and_an_empty_run():
    time, rdy, vdd = flag_wave(40e-6)
    with pytest.raises(DataError, match="low at the end"):
        model.flag_supply(time, rdy[:-1] + [0.0], vdd)
    with pytest.raises(DataError):
        model.flag_supply([], [], [])
    with pytest.raises(DataError):
        model.flag_supply(time, rdy[:-1], vdd)


# ---- output compliance

def compliance(vsat, drops=(0.02, 0.05, 0.1)):
    return {drop: math.tanh(drop / vsat) for drop in drops}


def test_vsat_fit_recovers_a_tanh_in_either_order():
    for vsat in (0.063, 0.2):
        held = compliance(vsat)
        for points in (held, dict(reversed(list(held.items())))):
            fitted, misfit = model.fit_vsat(points)
            assert fitted == pytest.approx(vsat, rel=1e-3)
            assert misfit < 0.1


def test_vsat_fit_reports_the_worst_point_in_either_order():
    held = compliance(0.063)
    held[0.1] *= 0.97
    held[0.02] *= 1.01
    for points in (held, dict(reversed(list(held.items())))):
        _, misfit = model.fit_vsat(points)
        assert 1.5 < misfit < 4


@pytest.mark.parametrize("held", [{0.05: 0.65}, {0.05: 0.65, 0.1: 0.0}, {0.05: 0.65, 0.1: math.nan},
                                  {0.05: 0.65, 0.1: 1.2}, {0.05: 0.65, -0.1: 0.9}, {0.05: 0.65, 0.1: "high"}])
def test_vsat_fit_refuses_garbled_points(held):
    with pytest.raises(DataError):
        model.fit_vsat(held)


def held_waves(held=(-32e-9, -66e-9, -94e-9), loaded=100e-9):
    time = [index * 1e-6 for index in range(151)]
    return time, [[value * min(1.0, moment / 50e-6) for moment in time] for value in (*held, loaded)]


def test_held_shares_from_the_settled_end():
    assert model.held_shares(*held_waves()) == pytest.approx({0.02: 0.32, 0.05: 0.66, 0.1: 0.94})


@pytest.mark.parametrize("held, loaded", [
    ((32e-9, -66e-9, -94e-9), 100e-9),    # a held output that sinks
    ((-32e-9, -66e-9, -94e-9), 0.0),      # a loaded output that gives nothing
    ((-32e-9, -66e-9, math.nan), 100e-9),
])
def test_held_shares_refuse_garbled_waves(held, loaded):
    with pytest.raises(DataError):
        model.held_shares(*held_waves(held, loaded))


def test_held_shares_refuse_a_missing_output():
    time, currents = held_waves()
    with pytest.raises(DataError):
        model.held_shares(time, currents[1:])


def test_held_lines_hold_three_outputs():
    lines = model.held_lines("x1 {pins} pietrim")
    assert lines[0] == "x1 vdd 0 trim0 trim1 trim2 trim3 trim4 held0 held1 held2 iout3 rdy pietrim"
    assert lines[1:] == ["vheld0 vdd held0 0.02", "vheld1 vdd held1 0.05", "vheld2 vdd held2 0.1"]


def test_mean_outputs_refuse_a_window_that_read_nothing():
    log = "out 0 0 1e-07\nout 0 1 1e-07\nout 0 2 1e-07\nout 0 3 1e-07\n"
    assert model.mean_outputs(log, "out", 0) == pytest.approx(1e-7)
    with pytest.raises(DataError):
        model.mean_outputs(log.replace("out 0 2 1e-07", "out 0 2 0"), "out", 0)
    with pytest.raises(DataError):
        model.mean_outputs(log.replace("out 0 2 1e-07\n", ""), "out", 0)


def test_quiescent_current_by_hand():
    assert model.quiescent("supply -9.6e-07\n", 100e-9, "run") == pytest.approx(0.56e-6)


@pytest.mark.parametrize("log", ["", "supply -9.6e-07\nsupply -9.6e-07\n", "supply lots\n", "supply 9.6e-07\n",
                                 "supply -3e-07\n"])
def test_quiescent_current_refuses_garbled_logs(log):
    with pytest.raises(DataError):
        model.quiescent(log, 100e-9, "run")


def test_ready_error_both_ways_and_refused_inputs():
    assert model.ready_error_pct(452.5, 450.4) == pytest.approx(0.46625, rel=1e-4)
    assert model.ready_error_pct(450.4, 452.5) == pytest.approx(-0.46409, rel=1e-4)
    for model_us, transistors_us in ((452.5, 0.0), (0.0, 450.4), (math.nan, 450.4), (452.5, -1.0)):
        with pytest.raises(DataError):
            model.ready_error_pct(model_us, transistors_us)


DECK = "* title\nvsupply supply 0 pwl(0 0 1e-05 {vdd})\nrsupply supply vdd 10\n.control\ntran 0.1u 0.0002\n.endc\n"


def test_deck_edit_replaces_the_supply():
    text = model.with_supply(DECK, [(0, 0), (1e-5, 1.2), (2.6e-4, 1.2)])
    assert "vsupply supply 0 pwl(0 0 1e-05 1.2 0.00026 1.2)" in text
    assert "{vdd}" not in text and "tran 0.1u 0.0002" in text


def test_deck_edit_refuses_a_deck_without_one_supply():
    with pytest.raises(DataError):
        model.with_supply(DECK.replace("vsupply", "vfeed"), [(0, 0)])
    with pytest.raises(DataError):
        model.with_supply(DECK + DECK, [(0, 0)])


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


def test_model_parameters_are_the_sources():
    source = model.SOURCE.read_text()
    declared = re.findall(r"parameter real (\w+) =", source)
    assert set(model.PARAMETERS) <= set(declared)
    assert set(declared) - set(model.PARAMETERS) == {"vedge", "rflag"}


TOOLS = pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")), reason="needs openvaf and ngspice")
FITTED = {"vstart": 0.93, "kstart": 42e-6, "tslew": 17e-6, "tedge": 1.5e-6, "ready": 0.98, "vrdy": 1.6, "tready": 20e-6,
          "iq": 0.5e-6, "vsat": 0.063}


def start_deck(osdi, parameters, supply, ramp_s, stop, name, held=0.7):
    values = " ".join(f"{key}={parameters[key]:.9g}" for key in model.PARAMETERS)
    lines = [f"* Pietrim model start-up {name}", f".model pietrim_va pietrim {values}",
             f"vsupply vdd 0 pwl(0 0 {ramp_s:.9g} {supply})", "n1 vdd 0 0 0 0 0 0 iout0 iout1 iout2 iout3 rdy pietrim_va",
             *[f"vmeter{output} iout{output} 0 {held}" for output in range(4)], "crdy rdy 0 1p",
             ".control", f"pre_osdi {osdi}", f"tran 0.1u {stop:.9g}", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12", f"wrdata {name}.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


@TOOLS
@pytest.mark.parametrize("supply, ramp_s, stop", [(2.2, 10e-6, 150e-6), (3.3, 10e-6, 150e-6), (2.2, 1e-3, 1.05e-3)])
def test_compiled_model_starts_as_its_equations_say(tmp_path, supply, ramp_s, stop):
    parameters = {**KNOWN, **NOMINAL, **FITTED}
    osdi = model.compile_model(tmp_path)
    name = f"start_{supply:g}_{ramp_s * 1e6:g}"
    model_sweep.simulate(name, start_deck(osdi, parameters, supply, ramp_s, stop, name), folder=tmp_path)
    time, currents, rdy, vdd = startup.read_waves(tmp_path / f"{name}.txt")
    half, _ = model.edge_times(time, currents)
    expected_half = model.core_time(0.93, 42e-6, supply, ramp_s) + 17e-6
    # the model's smooth corner at vstart gathers about 0.3 V us early, 0.7 us on the slow ramp
    assert half == pytest.approx(expected_half, abs=1e-6)
    # rdy rises tready after the edge passes the ready share, or after the supply passes vrdy if that is later
    edge_ready = expected_half + 1.5e-6 * math.log(0.98 / 0.02)
    expected_ready = max(edge_ready, 1.6 / supply * ramp_s) + 20e-6
    # on the slow ramp the supply's 20 mV edge at vrdy lasts 18 us, which delays the lag node by about 1 us
    assert startup.figures(time, currents, rdy, vdd)["ready_us"] * 1e-6 == pytest.approx(expected_ready, abs=1.5e-6)


@TOOLS
def test_compiled_model_output_compliance(tmp_path):
    parameters = {**KNOWN, **NOMINAL, **FITTED}
    osdi = model.compile_model(tmp_path)
    final = {}
    for held in (3.3 - 0.05, 0.7):
        name = f"held_{held:g}"
        model_sweep.simulate(name, start_deck(osdi, parameters, 3.3, 10e-6, 150e-6, name, held), folder=tmp_path)
        time, currents, _, _ = startup.read_waves(tmp_path / f"{name}.txt")
        final[held] = startup.final_value(time, currents[0])
    assert final[3.3 - 0.05] / final[0.7] == pytest.approx(math.tanh(0.05 / 0.063), rel=1e-3)


@TOOLS
def test_compiled_model_follows_its_equations(tmp_path):
    parameters = {**KNOWN, "nbase": 39, "w0": 1.1, "w1": 2, "w2": 4, "w3": 8, "w4": 17, **FITTED}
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
              "w2": 4, "w3": 8, "w4": 16, "vstart": 0.93, "kstart": 4.2e-5, "tslew": 1.7e-5, "tedge": 1.5e-6,
              "ready": 0.98, "vrdy": 1.6, "tready": 2e-5, "iq": 5e-7, "vsat": 0.063, **changes}
    return "".join(f"{name} {value}\n" for name, value in values.items() if value is not None)


def test_params_read_back(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(params_text())
    code, parameters = model_sweep.read_params(path)
    assert code == -2 and parameters["tc1"] == -1e-3


@pytest.mark.parametrize("text", [params_text(tslew=None), params_text(tready=None), params_text(code=2.5),
                                  params_text(code=20), params_text().replace("1.7e-05", "fast"),
                                  params_text() + "extra\n"])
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


CHECKS = ("* code -3 (pass) at the fit point 27 C, 3.3 V: model 100.464 nA, code sweep 100.467 nA, -0.003 %\n"
          "* at 70 C, 3.6 V: model 90.692 nA, transistors 90.845 nA, -0.168 %\n"
          "err_pct = -0.1684\nramp_ready_err_pct = 0.4677\n")


def test_checks_read_back(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(CHECKS)
    assert model_sweep.read_checks(path) == ((70.0, 3.6, -0.168), 0.4677)


@pytest.mark.parametrize("text", [
    "err_pct = -0.1684\nramp_ready_err_pct = 0.4677\n",
    CHECKS.replace("ramp_ready_err_pct = 0.4677\n", ""),
    CHECKS + "* at 70 C, 3.6 V: model 1 nA, transistors 1 nA, -0.1 %\n",
    CHECKS + "ramp_ready_err_pct = 1.0\n",
    CHECKS.replace("0.4677", "nan"),
    CHECKS.replace("-0.168 %", "low %"),
])
def test_checks_refuse_missing_repeated_and_garbled_lines(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(DataError):
        model_sweep.read_checks(path)


def test_checks_refuse_a_missing_log(tmp_path):
    with pytest.raises(DataError):
        model_sweep.read_checks(tmp_path / "command.log")


def test_record_gives_both_checks():
    found = {"code": -3, "at_nominal_pct": 0.46, "trimmed_low_pct": -9.7, "trimmed_high_pct": 6.4, "drift_low_pct": -9.9,
             "drift_high_pct": 5.7, "line_pct_v": 0.78, "lsb_pct": 2.499, "corner_check": (70.0, 3.6, -0.168),
             "ready_check": 0.4677}
    text = model_sweep.record({"fast_hot": found}, "a test")
    row = [line for line in text.splitlines() if line.startswith("| fast_hot")][0]
    assert "| -0.17 % at 70 C, 3.6 V | +0.47 % |" in row


def test_bench_refuses_unknown_arguments(capsys):
    assert model.main(["arrays"]) == 2
    assert model.main(["array", "extra"]) == 2
    assert "usage" in capsys.readouterr().err
