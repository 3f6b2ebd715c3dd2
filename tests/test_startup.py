import math
from pathlib import Path

import pytest

from pietrim import DataError, startup

STEP = 0.1e-6
END = 400e-6


def write(path, taus=(10e-6,) * 4, ready_at=35e-6, vdd=3.3):
    lines = ["time i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)"]
    count = int(round(END / STEP)) + 1
    for index in range(count):
        moment = index * STEP
        currents = [100e-9 * (1 - math.exp(-moment / tau)) for tau in taus]
        rdy = vdd if moment >= ready_at else 0.0
        values = currents + [rdy, vdd]
        lines.append(" ".join(f"{value:.9e}" for value in [moment] + values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_start(tmp_path):
    result = startup.figures(*startup.read_waves(write(tmp_path / "ramp_0.txt")))
    assert result["settle_us"] == pytest.approx(10 * math.log(50), abs=0.2)
    assert result["ready_us"] == pytest.approx(35, abs=0.15)
    assert result["ready_min_pct"] == pytest.approx(100 * (1 - math.exp(-3.5)), abs=0.1)
    assert result["rdy_early"] == 0


@pytest.mark.parametrize("taus", [(20e-6, 10e-6, 10e-6, 10e-6), (10e-6, 10e-6, 10e-6, 20e-6)])
def test_slowest_output_sets_figures_in_any_position(tmp_path, taus):
    result = startup.figures(*startup.read_waves(write(tmp_path / "ramp_0.txt", taus=taus, ready_at=60e-6)))
    assert result["settle_us"] == pytest.approx(20 * math.log(50), abs=0.3)
    assert result["ready_min_pct"] == pytest.approx(100 * (1 - math.exp(-3.0)), abs=0.1)


def test_event_time_is_the_origin(tmp_path):
    result = startup.figures(*startup.read_waves(write(tmp_path / "retrim_0.txt")), after=30e-6)
    assert result["ready_us"] == pytest.approx(5, abs=0.15)


def test_early_ready_is_flagged(tmp_path):
    result = startup.figures(*startup.read_waves(write(tmp_path / "ramp_0.txt", ready_at=1e-6)))
    assert result["rdy_early"] == 1
    assert result["ready_min_pct"] < 20


def test_never_ready_fails(tmp_path):
    path = write(tmp_path / "ramp_0.txt", ready_at=1.0)
    with pytest.raises(DataError):
        startup.figures(*startup.read_waves(path))
    assert startup.main([str(tmp_path), "ramp"]) == 2


def test_cli_prints_each_run(tmp_path, capsys):
    write(tmp_path / "ramp_0.txt")
    write(tmp_path / "ramp_15.txt")
    assert startup.main([str(tmp_path), "ramp"]) == 0
    assert capsys.readouterr().out.count("settle_us = ") == 2


def test_bad_files_fail(tmp_path):
    assert startup.main([str(tmp_path), "zero"]) == 2
    (tmp_path / "zero_0.txt").write_text("time a b\n0 1 0\n")
    assert startup.main([str(tmp_path), "zero"]) == 2
    good = write(tmp_path / "zero_1.txt").read_text().splitlines()
    good[5] = good[5].replace("e", "x", 3)
    (tmp_path / "zero_0.txt").write_text("\n".join(good))
    with pytest.raises(DataError):
        startup.read_waves(tmp_path / "zero_0.txt")


def test_code_load_is_judged_against_the_lower_final(tmp_path):
    # outputs step from 100 nA to 125 nA at 300 us with a 10 us time constant, ready throughout
    lines = ["time i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)"]
    for index in range(6001):
        moment = index * 0.1e-6
        current = 100e-9 if moment < 300e-6 else 125e-9 - 25e-9 * math.exp(-(moment - 300e-6) / 10e-6)
        if 300e-6 <= moment < 301e-6:
            current = 70e-9
        lines.append(" ".join(f"{value:.9e}" for value in [moment] + [current] * 4 + [3.3, 3.3]))
    path = tmp_path / "retrim_p15.txt"
    path.write_text("\n".join(lines) + "\n")
    result = startup.figures(*startup.read_waves(path), after=300e-6)
    assert result["ready_min_pct"] == pytest.approx(70, abs=0.5)
    assert result["ready_us"] == 0


def ramp_with_flag(path, flag):
    """vdd ramps to 3.5 V in 100 us with outputs settled and rdy = flag(time, vdd)."""
    lines = ["time i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)"]
    for index in range(int(round(END / STEP)) + 1):
        moment = index * STEP
        vdd = 3.5 * min(moment / 100e-6, 1.0)
        lines.append(" ".join(f"{value:.9e}" for value in [moment] + [100e-9] * 4 + [flag(moment, vdd), vdd]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_high_is_above_half_the_supply_at_the_time():
    assert startup.is_high(0.8, 1.4)
    assert not startup.is_high(0.6, 1.4)
    assert startup.is_high(1.7, 3.3) and not startup.is_high(1.6, 3.3)
    for vdd in (0.4, 1.4, 2.2, 3.6):
        assert not startup.is_high(vdd / 2 - 1e-3, vdd)
        assert startup.is_high(vdd / 2 + 1e-3, vdd)


def test_ready_on_a_slow_ramp(tmp_path):
    # rdy sits just under vdd/2, then at 3/7 of it (0.6 V at 1.4 V), then at 4/7 from 40 us (0.8 V at 1.4 V).
    # A 1 V floor would hold it low until vdd reaches 1.75 V at 50 us.
    def flag(moment, vdd):
        if moment < 30e-6 - STEP / 2:
            return vdd / 2 - 1e-3
        if moment < 40e-6 - STEP / 2:
            return vdd * 3 / 7
        return vdd * 4 / 7

    result = startup.figures(*startup.read_waves(ramp_with_flag(tmp_path / "ramp_0.txt", flag)))
    assert result["ready_us"] == pytest.approx(40, abs=0.15)
    assert result["rdy_early"] == 0


def test_flag_tracking_just_under_half_is_never_high(tmp_path):
    path = ramp_with_flag(tmp_path / "ramp_0.txt", lambda moment, vdd: vdd / 2 - 1e-3)
    with pytest.raises(DataError):
        startup.figures(*startup.read_waves(path))
    assert startup.main([str(tmp_path), "ramp"]) == 2


def test_window_inside_run():
    time = [index * 1e-6 for index in range(101)]
    wave = [1.0 if moment < 50e-6 else 3.0 for moment in time]
    assert startup.final_value(time, wave, window=20e-6, end=40e-6) == pytest.approx(1.0)
    assert startup.final_value(time, wave) == pytest.approx(3.0)
    with pytest.raises(DataError):
        startup.final_value(time, wave, window=20e-6, end=10e-6)


def step_waves(dip_output=0, dip_at=110e-6):
    """Steps at 100, 200 and 300 us on outputs of 100 nA; one output dips to 70 % for 2 us while
    ready is high, all dip to 60 % after 200 us while ready is low for 5 us, and all rise to
    120 % for 2 us after 300 us."""
    time = [index * 0.1e-6 for index in range(4001)]
    currents = [[], [], [], []]
    rdy, vdd = [], []
    for moment in time:
        for output in range(4):
            level = 100e-9
            if output == dip_output and dip_at <= moment < dip_at + 2e-6:
                level = 70e-9
            if 200e-6 <= moment < 204e-6:
                level = 60e-9
            if 305e-6 <= moment < 307e-6:
                level = 120e-9
            currents[output].append(level)
        supply = 2.2 if 100e-6 <= moment < 300e-6 else 3.3
        vdd.append(supply)
        rdy.append(0.0 if 200e-6 <= moment < 205e-6 else supply)
    return time, currents, rdy, vdd


@pytest.mark.parametrize("output", [0, 3])
def test_step_known_answer_in_any_output(output):
    results = startup.step_figures(*step_waves(dip_output=output), steps=[100e-6, 200e-6, 300e-6])
    assert [round(result["ready_low_pct"], 3) for result in results] == [70.0, 100.0, 100.0]
    assert results[2]["overshoot_pct"] == pytest.approx(20.0)
    assert results[0]["overshoot_pct"] == pytest.approx(0.0)
    assert [result["rdy_low_us"] for result in results] == pytest.approx([0.0, 5.0, 0.0], abs=0.15)


def test_step_ready_low_at_segment_end_fails():
    time, currents, rdy, vdd = step_waves()
    rdy = [0.0 if moment >= 250e-6 and moment < 300e-6 else level for moment, level in zip(time, rdy)]
    with pytest.raises(DataError):
        startup.step_figures(time, currents, rdy, vdd, steps=[100e-6, 200e-6, 300e-6])


@pytest.mark.parametrize("steps", [[], [200e-6, 100e-6], [100e-6, 100e-6]])
def test_step_times_must_increase(steps):
    with pytest.raises(DataError):
        startup.step_figures(*step_waves(), steps=steps)


def test_step_cli_names_figures_by_edge(tmp_path, capsys):
    time, currents, rdy, vdd = step_waves()
    lines = ["time i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)"]
    for index, moment in enumerate(time):
        values = [moment] + [wave[index] for wave in currents] + [rdy[index], vdd[index]]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    (tmp_path / "step_10us.txt").write_text("\n".join(lines) + "\n")
    assert startup.main([str(tmp_path), "step", "--steps", "100e-6,200e-6,300e-6"]) == 0
    out = capsys.readouterr().out
    assert "ready_low_10us_pct = 70" in out and ("rdy_low_10us_us = 5" in out or "rdy_low_10us_us = 4.9" in out)
    assert startup.main([str(tmp_path), "step"]) == 2
    assert startup.main([str(tmp_path), "step", "--steps", "100e-6,fast"]) == 2


CASES = Path(__file__).parent / "cases"


def edges_of(path):
    time, _, rdy, vdd = startup.read_waves(path)
    return startup.rdy_edges(time, rdy, vdd)


def test_edges_known_answer():
    # linear edges of 0.5, 1 and 0.25 us at 2.2 V: 10 to 90 % takes 0.4, 0.8 and 0.2 us
    edges = edges_of(CASES / "startup_edges.txt")
    assert [kind for kind, _ in edges] == ["rise", "fall", "rise"]
    assert [seconds * 1e6 for _, seconds in edges] == pytest.approx([0.4, 0.8, 0.2], abs=1e-6)


def ramp_edges(durations, vdd=3.3):
    """rdy rising from 0 to vdd in each of the given times, falling back at once 10 us later."""
    time, rdy = [0.0], [0.0]
    for number, duration in enumerate(durations):
        start = 10e-6 + 20e-6 * number
        time += [start, start + duration, start + 10e-6, start + 10e-6 + 1e-9]
        rdy += [0.0, vdd, vdd, 0.0]
    time.append(time[-1] + 10e-6)
    rdy.append(0.0)
    return time, rdy, [vdd] * len(time)


@pytest.mark.parametrize("durations", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_every_edge_is_kept_in_either_order(durations):
    edges = startup.rdy_edges(*ramp_edges(durations))
    rises = [seconds for kind, seconds in edges if kind == "rise"]
    assert rises == pytest.approx([0.8 * duration for duration in durations], rel=1e-6)
    assert max(rises) == pytest.approx(0.48e-6, rel=1e-6)
    assert [kind for kind, _ in edges].count("fall") == 2


def test_bands_follow_the_supply():
    # rdy follows vdd down a supply step and stays high: no edge; at 1.6 V it is half of 3.3 V
    time = [index * 0.1e-6 for index in range(200)]
    vdd = [3.6 - min(max(moment - 5e-6, 0.0), 1e-6) * 1.4e6 for moment in time]
    assert startup.rdy_edges(time, vdd, vdd) == []
    rdy = [supply if moment < 10e-6 else 1.6 for moment, supply in zip(time, vdd)]
    with pytest.raises(DataError):
        startup.rdy_edges(time, rdy, vdd)


def test_runt_is_timed_as_an_edge():
    time = [0.0, 10e-6, 10.5e-6, 11e-6, 20e-6]
    rdy = [3.3, 3.3, 1.65, 3.3, 3.3]
    edges = startup.rdy_edges(time, rdy, [3.3] * len(time))
    assert edges == [("fall", pytest.approx(0.8e-6, rel=1e-6))]


def test_unfinished_edge_fails():
    with pytest.raises(DataError):
        edges_of(CASES / "startup_edge_unfinished.txt")


def test_edge_needs_a_defined_start_and_supply():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    with pytest.raises(DataError):
        startup.rdy_edges(time, [0.0, 1.1, 2.2, 2.2], [0.0, 2.2, 2.2, 2.2])
    with pytest.raises(DataError):
        startup.rdy_edges(time, [0.0, 0.0, 1.1, 0.2], [2.2, 2.2, 2.2, 0.5])
    assert startup.rdy_edges(time, [0.0, 0.1, 0.2, 2.2], [0.0, 0.5, 0.5, 2.2]) == []


def test_garbled_edges_fail(tmp_path):
    with pytest.raises(DataError):
        edges_of(CASES / "startup_edges_garbled.txt")
    (tmp_path / "ramp_0.txt").write_text((CASES / "startup_edges_garbled.txt").read_text())
    assert startup.main([str(tmp_path), "ramp"]) == 2


def test_cli_prints_every_edge_under_one_name(tmp_path, capsys):
    text = (CASES / "startup_edges.txt").read_text()
    (tmp_path / "step_1us.txt").write_text(text)
    (tmp_path / "step_10us.txt").write_text(text)
    assert startup.main([str(tmp_path), "step", "--steps", "25e-6"]) == 0
    out = capsys.readouterr().out
    assert out.count("rdy_rise_us = 0.4\n") == 2 and out.count("rdy_rise_us = 0.2\n") == 2
    assert out.count("rdy_fall_us = 0.8\n") == 2
    assert "rdy_rise_10us" not in out
