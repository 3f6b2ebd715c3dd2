import pytest

from pietrim import DataError, sweep, trim

NANO = 1e-9


def write_sweep(path, currents, header="code amperes"):
    lines = [header] + [f"{code} {amperes:.6e}" for code, amperes in currents.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal(unit_na=1.8):
    return {code: unit_na * NANO * (trim.CENTRE_UNITS + code) for code in trim.CODES}


def test_ideal_array_steps_one_unit_at_the_bottom(tmp_path, capsys):
    # the largest step is one unit on the 40 units at s = -16: 2.5 %
    path = write_sweep(tmp_path / "sweep.txt", ideal())
    assert sweep.main([str(path)]) == 0
    assert capsys.readouterr().out == "lsb_pct = 2.5000\n"


def test_uneven_step_is_found(tmp_path):
    currents = ideal()
    currents[0] *= 1.02
    assert trim.lsb_pct(sweep.read_sweep(write_sweep(tmp_path / "sweep.txt", currents))) == pytest.approx(
        (56 * 1.02 - 55) / 55 * 100, rel=1e-5)


def test_missing_file_fails(tmp_path, capsys):
    assert sweep.main([str(tmp_path / "absent.txt")]) == 2
    assert "can't read" in capsys.readouterr().err


def test_missing_code_fails(tmp_path):
    currents = ideal()
    del currents[7]
    found = sweep.read_sweep(write_sweep(tmp_path / "sweep.txt", currents))
    with pytest.raises(DataError, match=r"no current at codes \[7\]"):
        trim.lsb_pct(found)


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("amperes code\n", "first line"),
    ("code amperes\n0 1e-7 3\n", "expected a code"),
    ("code amperes\n0 lots\n", "not a number"),
    ("code amperes\n0.5 1e-7\n", "not a code"),
    ("code amperes\n16 1e-7\n", "not a code"),
    ("code amperes\n0 1e-7\n0 1e-7\n", "listed again"),
    ("code amperes\n0 -1e-7\n", "outside"),
    ("code amperes\n0 nan\n", "outside"),
    ("code amperes\n0 100\n", "outside"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        sweep.read_sweep(path)


def test_garbled_sweep_exits_non_zero(tmp_path, capsys):
    path = tmp_path / "sweep.txt"
    path.write_text("code amperes\n0 1e-7\n")
    assert sweep.main([str(path)]) == 2
    assert "error:" in capsys.readouterr().err
