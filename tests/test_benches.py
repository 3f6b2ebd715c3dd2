import pytest

from pietrim import DataError, benches


def test_register_steps_the_pins():
    lines = benches.register_lines([(0.0, -16), (200e-6, -15), (220e-6, 0)])
    level4 = next(line for line in lines if line.startswith("vlevel4 "))
    level0 = next(line for line in lines if line.startswith("vlevel0 "))
    # -16 is 10000, -15 is 10001 and 0 is 00000
    assert level4 == "vlevel4 level4 0 pwl(0 1 0.0002 1 0.00020001 1 0.00022 1 0.00022001 0)"
    assert level0 == "vlevel0 level0 0 pwl(0 0 0.0002 0 0.00020001 1 0.00022 1 0.00022001 0)"


def test_register_follows_the_supply():
    lines = benches.register_lines([(0.0, -1)])
    for bit in range(5):
        assert f"btrim{bit} trim_drive{bit} 0 v = v(vdd)*v(level{bit})" in lines
        assert f"rtrim{bit} trim_drive{bit} trim{bit} 10k" in lines


def test_means_by_key_and_output():
    log = "code -16 0 9.5e-08\ncode -16 1 9.6e-08\ncode 15 3 1.2e-07\nother 1 0 5\n"
    assert benches.read_means(log, "code") == {(-16, 0): 9.5e-08, (-16, 1): 9.6e-08, (15, 3): 1.2e-07}


def test_garbled_mean_fails():
    with pytest.raises(DataError):
        benches.read_means("code 3 0 nonsense\n", "code")


SKEW = (0.99, 1.01, 1.0, 1.0)


def sweep_of(unit_na, low_from=16, low_pct=0.0):
    """Four outputs at every code of an ideal array, skewed by SKEW, running low_pct low from code low_from."""
    return {code: [1e-9 * unit_na * (56 + code) * (1 - (low_pct / 100 if code >= low_from else 0)) * factor
                   for factor in SKEW] for code in range(-16, 16)}


def test_procedure_on_sweep_uses_mean_of_outputs():
    # untrimmed 93.33 nA, the mean of the four at 0, picks 4, where the mean is exactly 100 nA
    trail = []
    code, current, status = benches.trimmed_code(sweep_of(100 / 60), trail)
    assert (code, status) == (4, "pass")
    assert current == pytest.approx(100e-9, rel=1e-9)
    assert [at for at, _ in trail] == [0, 4]
    assert trail[0][1] == pytest.approx(93.3333e-9, rel=1e-6)


def test_sweep_die_steps_on_measured_currents():
    # 1.8 % low from code 4: 98.2 nA at 4 predicts 99.84 nA at 5, measured so, and kept
    trail = []
    code, current, status = benches.trimmed_code(sweep_of(100 / 60, 4, 1.8), trail)
    assert (code, status) == (5, "pass")
    assert current == pytest.approx(99.83667e-9, rel=1e-6)
    assert [at for at, _ in trail] == [0, 4, 5]


def test_sweep_die_that_does_not_follow_fails():
    # 3 % low from code 4: 97.0 nA at 4, 3 nA from the 100 nA its pick expects, where 1.5 LSB is 2.5 nA
    code, current, status = benches.trimmed_code(sweep_of(100 / 60, 4, 3.0))
    assert (code, status) == (4, "fail")
    assert current == pytest.approx(97.0e-9, rel=1e-9)


def test_sweep_without_the_code_fails():
    sweep = sweep_of(100 / 60)
    del sweep[4]
    with pytest.raises(DataError, match="no current at code 4"):
        benches.trimmed_code(sweep)


def test_trim_bench_reads_each_output_at_the_final_code(monkeypatch, capsys):
    monkeypatch.setattr(benches, "code_sweep", lambda name, **kwargs: (sweep_of(100 / 60, 4, 1.8), ""))
    benches.run_trim()
    lines = capsys.readouterr().out.splitlines()
    # each output at code 5: 99.83667 nA times SKEW against 100 nA
    assert [line for line in lines if line.startswith("iout_err_pct")] == [
        "iout_err_pct = -1.1617", "iout_err_pct = 0.8350", "iout_err_pct = -0.1633", "iout_err_pct = -0.1633"]
    assert "code = 5" in lines
    assert "* final code 5, 99.837 nA, status pass" in lines
    assert "trim_pass = 1" in lines
    assert all(line.startswith("* ") or " = " in line for line in lines)


def test_trim_bench_flags_a_rejected_die(monkeypatch, capsys):
    monkeypatch.setattr(benches, "code_sweep", lambda name, **kwargs: (sweep_of(100 / 60, 4, 3.0), ""))
    benches.run_trim()
    lines = capsys.readouterr().out.splitlines()
    assert "trim_pass = 0" in lines and "code = 4" in lines


def test_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(DataError):
        benches.environment("SIGNOFF_HEADER")


def test_each_code_is_read_while_it_is_loaded():
    codes_at, windows = benches.schedule()
    loaded = dict((code, moment) for moment, code in codes_at)
    following = {code: codes_at[index + 1][0] for index, (_, code) in enumerate(codes_at[:-1])}
    assert [code for code, _, _ in windows] == list(range(-16, 16))
    for code, start, end in windows:
        assert start > loaded[code]
        assert end <= following.get(code, end)
    assert windows[0][2] == pytest.approx(benches.SETTLE_S)
