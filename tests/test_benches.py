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


def test_procedure_on_sweep_uses_mean_of_outputs():
    sweep = {code: [1e-9 * (56 + code) * 100 / 60 * factor for factor in (0.99, 1.01, 1.0, 1.0)] for code in range(-16, 16)}
    code, current, status = benches.trimmed_code(sweep)
    assert (code, status) == (4, "ok")
    assert current == pytest.approx(100e-9, rel=1e-9)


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
