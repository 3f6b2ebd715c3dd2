import codecs
import csv
import errno
import os
from pathlib import Path

import pytest

from pietrim import DataError, trim

CASES = Path(__file__).parent / "cases"
NANO = 1e-9


def linear_array(unit_na, errors=None):
    """Currents at s = -16..15 of an ideal array, with optional per-code errors in %."""
    errors = errors or {}
    return {code: unit_na * NANO * (trim.CENTRE_UNITS + code) * (1 + errors.get(code, 0) / 100) for code in trim.CODES}


def test_known_codes():
    assert trim.pick(93.333 * NANO) == (4, "ok")
    assert trim.pick(112.0 * NANO) == (-6, "ok")


def test_half_code_rounds_up():
    untrimmed = 100 * NANO * trim.CENTRE_UNITS / (trim.CENTRE_UNITS + 2.5)
    assert trim.ideal_code(untrimmed) == pytest.approx(2.5)
    assert trim.pick(untrimmed) == (3, "ok")


def test_range_status_for_valid_currents():
    assert trim.pick(70 * NANO) == (15, "above_range")
    assert trim.pick(150 * NANO) == (-16, "below_range")


def test_pins_two_complement():
    assert trim.pins(0) == (0, 0, 0, 0, 0)
    assert trim.pins(-1) == (1, 1, 1, 1, 1)
    assert trim.pins(-16) == (0, 0, 0, 0, 1)
    assert trim.pins(15) == (1, 1, 1, 1, 0)
    assert [trim.units_on(code) for code in (-16, 0, 15)] == [40, 56, 71]


def test_procedure_steps_towards_target():
    # code 4 is picked from the centre reading, but the array runs 1.8 % low above code 3
    curve = linear_array(100 / 60, {code: -1.8 for code in range(4, 16)})
    measured = []

    def measure(code):
        measured.append(code)
        return curve[code]

    code, current, status = trim.procedure(curve[0], measure)
    assert (code, status) == (5, "ok")
    assert measured[:2] == [4, 5]
    assert abs(current - 100 * NANO) < abs(curve[4] - 100 * NANO)


def test_procedure_steps_at_most_twice():
    curve = linear_array(1.0)
    calls = []
    trim.procedure(80 * NANO, lambda code: calls.append(code) or 70 * NANO)
    assert len(calls) <= 1 + trim.MAX_STEPS


def test_lsb_of_ideal_array():
    assert trim.lsb_pct(linear_array(1.0)) == pytest.approx(100 / 40, rel=1e-6)


@pytest.mark.parametrize("code, step_pct", [(-10, 6.3111), (12, 5.5522)])
def test_lsb_picks_largest_step_wherever_it_is(code, step_pct):
    assert trim.lsb_pct(linear_array(1.0, {code: 4.0})) == pytest.approx(step_pct, abs=1e-3)


def test_centre_carry_error_shows():
    curve = linear_array(100 / 56, {code: 2.5 for code in range(0, 16)})
    assert trim.lsb_pct(curve) == pytest.approx((1.025 * 56 / 55 - 1) * 100, rel=1e-6)
    assert trim.lsb_pct(curve) > 3.0


def test_cover_inside_range_both_ends():
    low_end = linear_array(100 / (56 - 12))
    high_end = linear_array(100 / (56 + 11))
    assert trim.crossing_code(low_end) == pytest.approx(-12, abs=1e-9)
    assert trim.cover_lsb(low_end) == pytest.approx(4, abs=1e-9)
    assert trim.crossing_code(high_end) == pytest.approx(11, abs=1e-9)
    assert trim.cover_lsb(high_end) == pytest.approx(4, abs=1e-9)


def test_cover_negative_outside_range():
    assert trim.cover_lsb(linear_array(100 / 75)) == pytest.approx(-4, abs=1e-9)
    assert trim.cover_lsb(linear_array(100 / 36)) == pytest.approx(-4, abs=1e-9)


def test_cli_writes_codes(tmp_path):
    output = tmp_path / "codes.csv"
    assert trim.main([str(CASES / "trim_dies.csv"), str(output)]) == 0
    rows = list(csv.reader(output.open()))
    assert rows == [["die", "code", "status"], ["A01", "4", "ok"], ["A02", "-6", "ok"], ["A03", "15", "above_range"]]


@pytest.mark.parametrize("name", ["trim_non_numeric.csv", "trim_negative.csv", "trim_inf.csv", "trim_nan.csv",
                                  "trim_nA_as_amperes.csv", "trim_no_unit.csv", "no_such_file.csv"])
def test_bad_inputs_fail_and_write_nothing(name, tmp_path, capsys):
    output = tmp_path / "codes.csv"
    assert trim.main([str(CASES / name), str(output)]) == 2
    assert not output.exists()
    assert "error:" in capsys.readouterr().err


def names(folder):
    return sorted(path.name for path in folder.iterdir())


def test_earlier_output_is_replaced(tmp_path):
    output = tmp_path / "codes.csv"
    output.write_text("die,code,status\nZ99,0,ok\n")
    assert trim.main([str(CASES / "trim_dies.csv"), str(output)]) == 0
    assert [row[0] for row in csv.reader(output.open())] == ["die", "A01", "A02", "A03"]
    assert names(tmp_path) == ["codes.csv"]


def test_repeated_die_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        trim.read_currents(CASES / "trim_repeated_die.csv")
    assert trim.main([str(CASES / "trim_repeated_die.csv"), str(tmp_path / "codes.csv")]) == 2
    assert "die A01 is listed again (first on line 2)" in capsys.readouterr().err
    assert names(tmp_path) == []


@pytest.mark.parametrize("currents, codes", [("x/dies.csv", "x/dies.csv"), ("x/dies.csv", "./x/../x/dies.csv"),
                                             ("absolute", "./x/../x/dies.csv"), ("x/dies.csv", "x/symlink.csv"),
                                             ("x/dies.csv", "x/hard_link.csv")])
def test_output_on_the_input_fails(currents, codes, tmp_path, monkeypatch, capsys):
    original = (CASES / "trim_dies.csv").read_bytes()
    folder = tmp_path / "x"
    folder.mkdir()
    dies = folder / "dies.csv"
    dies.write_bytes(original)
    (folder / "symlink.csv").symlink_to(dies)
    os.link(dies, folder / "hard_link.csv")
    monkeypatch.chdir(tmp_path)
    currents = str(dies) if currents == "absolute" else currents
    assert trim.main([currents, codes]) == 2
    assert "is the input file" in capsys.readouterr().err
    assert dies.read_bytes() == original
    assert names(folder) == ["dies.csv", "hard_link.csv", "symlink.csv"]
    assert (folder / "symlink.csv").is_symlink()


def test_missing_output_folder_fails(tmp_path, capsys):
    assert trim.main([str(CASES / "trim_dies.csv"), str(tmp_path / "absent" / "codes.csv")]) == 2
    assert "does not exist" in capsys.readouterr().err
    assert names(tmp_path) == []


def test_folder_as_output_fails(tmp_path, capsys):
    (tmp_path / "codes").mkdir()
    assert trim.main([str(CASES / "trim_dies.csv"), str(tmp_path / "codes")]) == 2
    assert "is a folder" in capsys.readouterr().err
    assert names(tmp_path) == ["codes"]
    assert names(tmp_path / "codes") == []


def test_file_as_output_folder_fails(tmp_path, capsys):
    (tmp_path / "notes.txt").write_text("")
    assert trim.main([str(CASES / "trim_dies.csv"), str(tmp_path / "notes.txt" / "codes.csv")]) == 2
    assert "is not a folder" in capsys.readouterr().err
    assert names(tmp_path) == ["notes.txt"]


def test_unwritable_folder_fails(tmp_path, monkeypatch, capsys):
    # root writes into a read-only folder anyway, so the refusal is raised by hand
    def refuse(*args, **kwargs):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES))

    monkeypatch.setattr(trim.os, "open", refuse)
    assert trim.main([str(CASES / "trim_dies.csv"), str(tmp_path / "codes.csv")]) == 2
    assert "can't write (Permission denied)" in capsys.readouterr().err
    assert names(tmp_path) == []


def test_failed_rename_leaves_no_file(tmp_path, monkeypatch, capsys):
    def refuse(*args, **kwargs):
        raise OSError(errno.EXDEV, os.strerror(errno.EXDEV))

    monkeypatch.setattr(trim.os, "replace", refuse)
    assert trim.main([str(CASES / "trim_dies.csv"), str(tmp_path / "codes.csv")]) == 2
    assert "error: " in capsys.readouterr().err
    assert names(tmp_path) == []


def test_byte_order_mark_reads_as_plain(tmp_path):
    assert (CASES / "trim_dies_bom.csv").read_bytes().startswith(codecs.BOM_UTF8)
    plain, marked = tmp_path / "plain.csv", tmp_path / "marked.csv"
    assert trim.main([str(CASES / "trim_dies.csv"), str(plain)]) == 0
    assert trim.main([str(CASES / "trim_dies_bom.csv"), str(marked)]) == 0
    assert marked.read_bytes() == plain.read_bytes()
    assert list(csv.reader(marked.open()))[1:] == [["A01", "4", "ok"], ["A02", "-6", "ok"], ["A03", "15", "above_range"]]


def test_other_encoding_fails(tmp_path, capsys):
    dies = tmp_path / "dies.csv"
    dies.write_text((CASES / "trim_dies.csv").read_text(), encoding="utf-16")
    assert trim.main([str(dies), str(tmp_path / "codes.csv")]) == 2
    assert "not UTF-8" in capsys.readouterr().err
    assert names(tmp_path) == ["dies.csv"]


@pytest.mark.parametrize("value", [0.0, -1e-7, float("inf"), float("nan"), 97.3, 1e-12])
def test_impossible_currents_raise(value):
    with pytest.raises(DataError):
        trim.pick(value)
