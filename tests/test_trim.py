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
    assert trim.main(["pick", str(CASES / "trim_dies.csv"), str(output)]) == 0
    rows = list(csv.reader(output.open()))
    assert rows == [["die", "code", "status"], ["A01", "4", "ok"], ["A02", "-6", "ok"], ["A03", "15", "above_range"]]


@pytest.mark.parametrize("name", ["trim_non_numeric.csv", "trim_negative.csv", "trim_inf.csv", "trim_nan.csv",
                                  "trim_nA_as_amperes.csv", "trim_no_unit.csv", "no_such_file.csv"])
def test_bad_inputs_fail_and_write_nothing(name, tmp_path, capsys):
    output = tmp_path / "codes.csv"
    assert trim.main(["pick", str(CASES / name), str(output)]) == 2
    assert not output.exists()
    assert "error:" in capsys.readouterr().err


def names(folder):
    return sorted(path.name for path in folder.iterdir())


def test_earlier_output_is_replaced(tmp_path):
    output = tmp_path / "codes.csv"
    output.write_text("die,code,status\nZ99,0,ok\n")
    assert trim.main(["pick", str(CASES / "trim_dies.csv"), str(output)]) == 0
    assert [row[0] for row in csv.reader(output.open())] == ["die", "A01", "A02", "A03"]
    assert names(tmp_path) == ["codes.csv"]


def test_repeated_die_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        trim.read_currents(CASES / "trim_repeated_die.csv")
    assert trim.main(["pick", str(CASES / "trim_repeated_die.csv"), str(tmp_path / "codes.csv")]) == 2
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
    assert trim.main(["pick", currents, codes]) == 2
    assert "is the input file" in capsys.readouterr().err
    assert dies.read_bytes() == original
    assert names(folder) == ["dies.csv", "hard_link.csv", "symlink.csv"]
    assert (folder / "symlink.csv").is_symlink()


def test_missing_output_folder_fails(tmp_path, capsys):
    assert trim.main(["pick", str(CASES / "trim_dies.csv"), str(tmp_path / "absent" / "codes.csv")]) == 2
    assert "does not exist" in capsys.readouterr().err
    assert names(tmp_path) == []


def test_folder_as_output_fails(tmp_path, capsys):
    (tmp_path / "codes").mkdir()
    assert trim.main(["pick", str(CASES / "trim_dies.csv"), str(tmp_path / "codes")]) == 2
    assert "is a folder" in capsys.readouterr().err
    assert names(tmp_path) == ["codes"]
    assert names(tmp_path / "codes") == []


def test_file_as_output_folder_fails(tmp_path, capsys):
    (tmp_path / "notes.txt").write_text("")
    assert trim.main(["pick", str(CASES / "trim_dies.csv"), str(tmp_path / "notes.txt" / "codes.csv")]) == 2
    assert "is not a folder" in capsys.readouterr().err
    assert names(tmp_path) == ["notes.txt"]


def test_unwritable_folder_fails(tmp_path, monkeypatch, capsys):
    # root writes into a read-only folder anyway, so the refusal is raised by hand
    def refuse(*args, **kwargs):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES))

    monkeypatch.setattr(trim.os, "open", refuse)
    assert trim.main(["pick", str(CASES / "trim_dies.csv"), str(tmp_path / "codes.csv")]) == 2
    assert "can't write (Permission denied)" in capsys.readouterr().err
    assert names(tmp_path) == []


def test_failed_rename_leaves_no_file(tmp_path, monkeypatch, capsys):
    def refuse(*args, **kwargs):
        raise OSError(errno.EXDEV, os.strerror(errno.EXDEV))

    monkeypatch.setattr(trim.os, "replace", refuse)
    assert trim.main(["pick", str(CASES / "trim_dies.csv"), str(tmp_path / "codes.csv")]) == 2
    assert "error: " in capsys.readouterr().err
    assert names(tmp_path) == []


def test_byte_order_mark_reads_as_plain(tmp_path):
    assert (CASES / "trim_dies_bom.csv").read_bytes().startswith(codecs.BOM_UTF8)
    plain, marked = tmp_path / "plain.csv", tmp_path / "marked.csv"
    assert trim.main(["pick", str(CASES / "trim_dies.csv"), str(plain)]) == 0
    assert trim.main(["pick", str(CASES / "trim_dies_bom.csv"), str(marked)]) == 0
    assert marked.read_bytes() == plain.read_bytes()
    assert list(csv.reader(marked.open()))[1:] == [["A01", "4", "ok"], ["A02", "-6", "ok"], ["A03", "15", "above_range"]]


def test_other_encoding_fails(tmp_path, capsys):
    dies = tmp_path / "dies.csv"
    dies.write_text((CASES / "trim_dies.csv").read_text(), encoding="utf-16")
    assert trim.main(["pick", str(dies), str(tmp_path / "codes.csv")]) == 2
    assert "not UTF-8" in capsys.readouterr().err
    assert names(tmp_path) == ["dies.csv"]


@pytest.mark.parametrize("value", [0.0, -1e-7, float("inf"), float("nan"), 97.3, 1e-12])
def test_impossible_currents_raise(value):
    with pytest.raises(DataError):
        trim.pick(value)


def test_legacy_form_still_picks(tmp_path):
    output = tmp_path / "codes.csv"
    assert trim.main([str(CASES / "trim_dies.csv"), str(output)]) == 0
    assert list(csv.reader(output.open()))[1:] == [["A01", "4", "ok"], ["A02", "-6", "ok"], ["A03", "15", "above_range"]]


@pytest.mark.parametrize("argv", [[], ["pick"], ["check", "codes.csv", "measured.csv"], ["chek", "a", "b", "c"]])
def test_usage_errors_exit_non_zero(argv, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        trim.main(argv)
    assert stop.value.code == 2
    assert "usage:" in capsys.readouterr().err
    assert names(tmp_path) == []


# check: each die measured once at its first code; the steps run on currents scaled by the units on

def test_check_known_die():
    # untrimmed 120 nA: 56 * 100 / 120 - 56 = -9.33, so -9 (47 units)
    assert trim.pick(120 * NANO) == (-9, "ok")
    assert trim.units_on(-9) == 47
    # 101.5 nA at -9; -10 has 46 units: 101.5 * 46 / 47 = 99.3404 nA, 0.66 nA off instead of 1.5: a step
    # -11 has 45 units: 101.5 * 45 / 47 = 97.1809 nA, 2.82 nA off: farther, so no second step
    code, current, status = trim.check(-9, 101.5 * NANO)
    assert (code, status) == (-10, "pass")
    assert current == pytest.approx(99.34043 * NANO, rel=1e-6)


def test_check_and_procedure_share_the_steps():
    # the procedure run on an ideal array measured at 101.5 nA at -9 ends where check does
    measure = trim.predict(-9, 101.5 * NANO)
    assert measure(-11) == pytest.approx(97.18085 * NANO, rel=1e-6)
    code, current, status = trim.procedure(120 * NANO, measure)
    assert (code, current, status) == (-10, trim.check(-9, 101.5 * NANO)[1], "ok")


@pytest.mark.parametrize("measured_na, code, current_na", [
    (97.0, 2, 100.46429),    # below: 0 -> 1 (98.732) -> 2 (97 * 58 / 56), both closer
    (103.0, -2, 99.32143),   # above: 0 -> -1 (101.161) -> -2 (103 * 54 / 56), both closer
    (100.2, 0, 100.2),       # -1 gives 100.2 * 55 / 56 = 98.411, farther: no step
    (99.8, 0, 99.8),         # 1 gives 99.8 * 57 / 56 = 101.582, farther: no step
])
def test_check_steps_towards_the_target(measured_na, code, current_na):
    final = trim.check(0, measured_na * NANO)
    assert final[0] == code and final[2] == "pass"
    assert final[1] == pytest.approx(current_na * NANO, rel=1e-6)


def test_check_stops_after_two_steps():
    # 92 nA at 0: 1 gives 93.643, 2 gives 95.286 nA, 4.7 % low; a third step (96.929 nA) would pass
    code, current, status = trim.check(0, 92 * NANO)
    assert (code, status) == (2, "fail")
    assert current == pytest.approx(95.28571 * NANO, rel=1e-6)
    assert trim.final_status(3, 92 * NANO * 59 / 56) == "pass"


@pytest.mark.parametrize("start, measured_na, picked, code, current_na, status", [
    (15, 90.0, "above_range", 15, 90.0, "out_of_range"),      # can't step up from 15
    (15, 93.0, "ok", 15, 93.0, "out_of_range"),               # at the end though the pick was inside
    (-16, 106.0, "below_range", -16, 106.0, "out_of_range"),  # can't step down from -16
    (15, 110.0, "above_range", 13, 106.90141, "out_of_range"),  # steps inside, but the pick was limited
    (0, 110.0, "ok", -2, 106.07143, "fail"),                  # the same steps after a pick inside the range
])
def test_check_out_of_range(start, measured_na, picked, code, current_na, status):
    final = trim.check(start, measured_na * NANO, picked)
    assert (final[0], final[2]) == (code, status)
    assert final[1] == pytest.approx(current_na * NANO, rel=1e-6)


@pytest.mark.parametrize("start, measured_na, picked, code, status", [
    (-10, 92.0, "ok", -8, "pass"),       # 92 * 48 / 46 = 96.000 nA, the low edge, inclusive
    (-10, 91.99, "ok", -8, "fail"),      # 95.990 nA
    (-2, 108.0, "ok", -4, "pass"),       # 108 * 52 / 54 = 104.000 nA, the high edge, inclusive
    (-2, 108.01, "ok", -4, "fail"),      # 104.010 nA
    (-16, 104.0, "below_range", -16, "pass"),
    (-16, 104.01, "below_range", -16, "out_of_range"),
    (15, 96.0, "above_range", 15, "pass"),
    (15, 95.99, "above_range", 15, "out_of_range"),
])
def test_check_four_percent_edge(start, measured_na, picked, code, status):
    assert trim.check(start, measured_na * NANO, picked)[0::2] == (code, status)


FINAL = [["die", "code", "current_nA", "status"],
         ["K01", "-10", "99.3404", "pass"],
         ["K02", "2", "100.4643", "pass"],
         ["K03", "2", "95.2857", "fail"],
         ["K04", "15", "90.0000", "out_of_range"],
         ["K05", "-16", "106.0000", "out_of_range"],
         ["K06", "-8", "96.0000", "pass"],
         ["K07", "-8", "95.9896", "fail"],
         ["K08", "-4", "104.0000", "pass"],
         ["K09", "13", "106.9014", "out_of_range"],
         ["K10", "-16", "104.0000", "pass"],
         ["K11", "0", "100.2000", "pass"],
         ["K12", "-4", "104.0096", "fail"],
         ["K13", "15", "93.0000", "out_of_range"]]


def test_pick_writes_the_codes_that_check_reads(tmp_path):
    output = tmp_path / "codes.csv"
    assert trim.main(["pick", str(CASES / "trim_check_untrimmed.csv"), str(output)]) == 0
    assert output.read_bytes() == (CASES / "trim_check_codes.csv").read_bytes().replace(b"\n", b"\r\n")


@pytest.mark.parametrize("measured", ["trim_check_measured.csv", "trim_check_measured_uA.csv"])
def test_check_writes_final(measured, tmp_path):
    output = tmp_path / "final.csv"
    assert trim.main(["check", str(CASES / "trim_check_codes.csv"), str(CASES / measured), str(output)]) == 0
    assert list(csv.reader(output.open())) == FINAL
    assert names(tmp_path) == ["final.csv"]


def test_earlier_final_is_replaced(tmp_path):
    output = tmp_path / "final.csv"
    output.write_text("die,code,current_nA,status\nZ99,0,100.0,pass\n")
    assert trim.main(["check", str(CASES / "trim_check_codes.csv"), str(CASES / "trim_check_measured.csv"),
                      str(output)]) == 0
    assert list(csv.reader(output.open())) == FINAL
    assert names(tmp_path) == ["final.csv"]


@pytest.mark.parametrize("codes, measured, message", [
    ("trim_check_codes_header.csv", None, "trim_check_codes_header.csv: header must be 'die,code,status', found 'die,code'"),
    ("trim_check_codes_status.csv", None, ":2: die K01: status 'pass' is not one that pick writes (ok, below_range, above_range)"),
    ("trim_check_codes_status_code.csv", None, ":2: die K01: status below_range goes with code -16 only, found -9"),
    ("trim_check_codes_outside.csv", None, ":2: die K01: code 16 is outside -16..15"),
    ("trim_check_codes_fraction.csv", None, ":2: die K01: code '-9.5' is not an integer"),
    ("trim_check_codes_text.csv", None, ":2: die K01: code 'abc' is not an integer"),
    ("trim_check_codes_repeated_die.csv", None, ":4: die K01 is listed again (first on line 2)"),
    ("trim_check_codes_extra_die.csv", None, "trim_check_codes_extra_die.csv: die K14 is not in "),
    (None, "trim_check_measured_header.csv",
     "trim_check_measured_header.csv: header must be 'die,code,current_<unit>', found 'die,current_nA'"),
    (None, "trim_check_measured_no_unit.csv", "header must be 'die,code,current_<unit>', found 'die,code,current'"),
    (None, "trim_check_measured_unit.csv", "unknown unit 'nV'; use one of A, mA, uA, nA, pA"),
    (None, "trim_check_measured_nA_as_amperes.csv", ":2: die K01: current 101.5 A is outside 30 to 300 nA (wrong unit?)"),
    (None, "trim_check_measured_low.csv", ":2: die K01: current 2e-08 A is outside 30 to 300 nA (wrong unit?)"),
    (None, "trim_check_measured_inf.csv", ":2: die K01: current inf is not finite"),
    (None, "trim_check_measured_nan.csv", ":2: die K01: current nan is not finite"),
    (None, "trim_check_measured_negative.csv", ":2: die K01: current -1.015e-07 A is not positive"),
    (None, "trim_check_measured_non_numeric.csv", ":2: die K01: current 'abc' is not a number"),
    (None, "trim_check_measured_repeated_die.csv", ":4: die K01 is listed again (first on line 2)"),
    (None, "trim_check_measured_extra_die.csv", ":15: die K14 is not in "),
    (None, "trim_check_measured_other_code.csv", ":2: die K01 was measured at code -10, but "),
    (None, "trim_check_measured_outside.csv", ":2: die K01: code -17 is outside -16..15"),
    (None, "trim_check_measured_fraction.csv", ":2: die K01: code '-9.5' is not an integer"),
    ("no_such_codes.csv", None, "no_such_codes.csv: can't read (No such file or directory)"),
    (None, "no_such_measured.csv", "no_such_measured.csv: can't read (No such file or directory)"),
])
def test_check_refuses_and_writes_nothing(codes, measured, message, tmp_path, capsys):
    codes = CASES / (codes or "trim_check_codes.csv")
    measured = CASES / (measured or "trim_check_measured.csv")
    output = tmp_path / "final.csv"
    assert trim.main(["check", str(codes), str(measured), str(output)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("error: ") and error.count("\n") == 1
    assert message in error
    assert not output.exists()
    assert names(tmp_path) == []


def test_check_other_code_names_both(capsys, tmp_path):
    assert trim.main(["check", str(CASES / "trim_check_codes.csv"), str(CASES / "trim_check_measured_other_code.csv"),
                      str(tmp_path / "final.csv")]) == 2
    error = capsys.readouterr().err
    assert "trim_check_measured_other_code.csv:2: die K01 was measured at code -10, but " in error
    assert "trim_check_codes.csv gives it code -9" in error


@pytest.mark.parametrize("output, holds", [("codes.csv", "picked codes"), ("measured.csv", "measured currents"),
                                           ("./x/../codes.csv", "picked codes"), ("hard_link.csv", "measured currents")])
def test_final_on_an_input_fails(output, holds, tmp_path, monkeypatch, capsys):
    codes, measured = tmp_path / "codes.csv", tmp_path / "measured.csv"
    codes.write_bytes((CASES / "trim_check_codes.csv").read_bytes())
    measured.write_bytes((CASES / "trim_check_measured.csv").read_bytes())
    os.link(measured, tmp_path / "hard_link.csv")
    (tmp_path / "x").mkdir()
    monkeypatch.chdir(tmp_path)
    assert trim.main(["check", "codes.csv", "measured.csv", output]) == 2
    error = capsys.readouterr().err
    assert f"error: {output}: is the input file " in error
    assert f"so it would overwrite the {holds}" in error
    assert codes.read_bytes() == (CASES / "trim_check_codes.csv").read_bytes()
    assert measured.read_bytes() == (CASES / "trim_check_measured.csv").read_bytes()
    assert names(tmp_path) == ["codes.csv", "hard_link.csv", "measured.csv", "x"]


@pytest.mark.parametrize("output, message", [("absent/final.csv", "does not exist"), ("final", "is a folder"),
                                             ("notes.txt/final.csv", "is not a folder")])
def test_final_in_a_bad_place_fails(output, message, tmp_path, monkeypatch, capsys):
    (tmp_path / "final").mkdir()
    (tmp_path / "notes.txt").write_text("")
    monkeypatch.chdir(tmp_path)
    assert trim.main(["check", str(CASES / "trim_check_codes.csv"), str(CASES / "trim_check_measured.csv"),
                      output]) == 2
    assert message in capsys.readouterr().err
    assert names(tmp_path) == ["final", "notes.txt"]
    assert names(tmp_path / "final") == []
