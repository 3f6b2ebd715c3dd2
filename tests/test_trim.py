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


PICKED = [["A01", "4", "ok", "", "93.333"], ["A02", "-6", "ok", "", "112"], ["A03", "15", "above_range", "", "70"]]


def test_cli_writes_codes(tmp_path):
    output = tmp_path / "codes.csv"
    assert trim.main(["pick", str(CASES / "trim_dies.csv"), str(output)]) == 0
    rows = list(csv.reader(output.open()))
    assert rows == [["die", "code", "status", "current_nA", "untrimmed_nA"], *PICKED]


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
    output.write_text("die,code,status,current_nA,untrimmed_nA\nZ99,0,ok,,100\n")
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
    assert list(csv.reader(marked.open()))[1:] == PICKED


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
    assert list(csv.reader(output.open()))[1:] == PICKED


@pytest.mark.parametrize("argv", [[], ["pick"], ["check", "codes.csv", "measured.csv"], ["chek", "a", "b", "c"]])
def test_usage_errors_exit_non_zero(argv, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        trim.main(argv)
    assert stop.value.code == 2
    assert "usage:" in capsys.readouterr().err
    assert names(tmp_path) == []


# procedure: every status from a current measured at the final code

def measurements(currents_na):
    """measure() from currents in nA by code, and the list of codes it was asked for."""
    asked = []

    def measure(code):
        asked.append(code)
        return currents_na[code] * NANO
    return measure, asked


def test_known_die_pick_and_expectation():
    # untrimmed 120 nA: 56 * 100 / 120 - 56 = -9.33, so -9 with 47 units, expecting 120 * 47 / 56
    assert trim.pick(120 * NANO) == (-9, "ok")
    assert trim.units_on(-9) == 47
    assert trim.expected(120 * NANO, -9) == pytest.approx(100.714286 * NANO, rel=1e-6)


@pytest.mark.parametrize("currents_na, code, current_na, asked", [
    # 100.3 at -9; -10 would give 100.3 * 46 / 47 = 98.17 nA, farther: no step
    ({-9: 100.3}, -9, 100.3, [-9]),
    # 101.5 at -9; -10 is expected at 99.34 nA, so it is measured: 98.4 is farther, back to -9
    ({-9: 101.5, -10: 98.4}, -9, 101.5, [-9, -10]),
    # the same die where -10 measures 99.4 nA: closer, kept; the next step would go back to -9, so none
    ({-9: 101.5, -10: 99.4}, -10, 99.4, [-9, -10]),
])
def test_known_die(currents_na, code, current_na, asked):
    measure, measured = measurements(currents_na)
    assert trim.procedure(120 * NANO, measure) == (code, current_na * NANO, "pass")
    assert measured == asked


@pytest.mark.parametrize("untrimmed_na, measured_na", [
    (100.0, 93.0),    # expected 100 nA at 0, 7 nA off where 1.5 LSB is 2.68 nA
    (100.0, 107.0),
    (112.0, 103.01),  # expected 100 nA at -6, LSB 2 nA: just over 3 nA off, though inside 4 %
    (112.0, 96.99),
])
def test_die_that_does_not_follow_fails_at_its_pick(untrimmed_na, measured_na):
    code, _ = trim.pick(untrimmed_na * NANO)
    assert not trim.follows(untrimmed_na * NANO, code, measured_na * NANO)
    measure, asked = measurements({code: measured_na})
    assert trim.procedure(untrimmed_na * NANO, measure) == (code, measured_na * NANO, "fail")
    assert asked == [code]


@pytest.mark.parametrize("measured_na, step", [(103.0, -7), (97.0, -5)])
def test_one_and_a_half_lsb_still_follows(measured_na, step):
    # exactly 3 nA off the expected 100 nA: follows, and the units on predict a closer step
    assert trim.pick(112 * NANO) == (-6, "ok")
    assert trim.follows(112 * NANO, -6, measured_na * NANO)
    assert trim.advance(112 * NANO, -6, "ok", None, measured_na * NANO) == (step, "retry", measured_na * NANO)


def test_procedure_steps_towards_target():
    # code 4 is picked from the centre reading, but the array runs 1.8 % low above code 3
    curve = linear_array(100 / 60, {code: -1.8 for code in range(4, 16)})
    asked = []

    def measure(code):
        asked.append(code)
        return curve[code]

    code, current, status = trim.procedure(curve[0], measure)
    assert (code, current, status) == (5, curve[5], "pass")
    assert current == pytest.approx(99.83667 * NANO, rel=1e-6)
    assert asked == [4, 5]


def test_steps_stop_after_two():
    # 97.5, 98.0 and 98.5 nA at 0, 1 and 2: a third step (98.5 * 59 / 58 = 100.20 nA) would come closer
    measure, asked = measurements({0: 97.5, 1: 98.0, 2: 98.5})
    assert trim.procedure(100 * NANO, measure) == (2, 98.5 * NANO, "pass")
    assert asked == [0, 1, 2]
    assert trim.next_step(2, 98.5 * NANO, 0) is None
    assert trim.next_step(2, 98.5 * NANO, 1) == 3


@pytest.mark.parametrize("untrimmed_na, currents_na, code, current_na, status", [
    # 98.5 at 0 predicts 100.26 at 1, which measures 101.8: farther, back to 0
    (100.0, {0: 98.5, 1: 101.8}, 0, 98.5, "pass"),
    # the step overshoots past 100 nA but comes closer: kept
    (100.0, {0: 98.5, 1: 100.9}, 1, 100.9, "pass"),
    # the 4 % edge, judged on the current measured at the code gone back to: each step reads within
    # 1.5 LSB of what its units predict (101.46 and 98.34 nA) but no closer to 100 nA
    (138.0, {-15: 104.0, -16: 104.5}, -15, 104.0, "pass"),
    (138.0, {-15: 104.01, -16: 104.5}, -15, 104.01, "fail"),
    (135.0, {-15: 96.0, -14: 95.5}, -15, 96.0, "pass"),
    (135.0, {-15: 95.99, -14: 95.5}, -15, 95.99, "fail"),
])
def test_overshooting_step(untrimmed_na, currents_na, code, current_na, status):
    measure, asked = measurements(currents_na)
    assert trim.procedure(untrimmed_na * NANO, measure) == (code, current_na * NANO, status)
    assert asked == list(currents_na)


@pytest.mark.parametrize("untrimmed_na, currents_na, code, current_na", [
    # 103.9 at -9 predicts 101.69 at -10, and 106.0 is 4.3 nA off where 1.5 LSB is 3.2 nA
    (120.0, {-9: 103.9, -10: 106.0}, -10, 106.0),
    # the same the other way: 99.0 at 2 predicts 100.71 at 3, and 97.0 is 3.7 nA off (1.5 LSB 2.6 nA)
    (97.3, {2: 99.0, 3: 97.0}, 3, 97.0),
    # a second step that moves the current more than twice as far as its unit: 99.29 predicted
    (120.0, {-9: 103.0, -10: 101.5, -11: 95.5}, -11, 95.5),
])
def test_step_that_does_not_follow_its_units_fails(untrimmed_na, currents_na, code, current_na):
    measure, asked = measurements(currents_na)
    assert trim.procedure(untrimmed_na * NANO, measure) == (code, current_na * NANO, "fail")
    assert asked == list(currents_na)



@pytest.mark.parametrize("code, current_na, picked, status", [
    (0, 104.0, "ok", "pass"), (0, 104.01, "ok", "fail"), (0, 96.0, "ok", "pass"), (0, 95.99, "ok", "fail"),
    (-16, 104.01, "ok", "out_of_range"), (15, 95.99, "ok", "out_of_range"),
    (-15, 95.0, "below_range", "out_of_range"), (14, 105.0, "above_range", "out_of_range"),
])
def test_final_status(code, current_na, picked, status):
    assert trim.final_status(code, current_na * NANO, picked) == status


@pytest.mark.parametrize("untrimmed_na, currents_na, code, current_na, status", [
    (70.0, {15: 90.0}, 15, 90.0, "out_of_range"),      # above_range; can't step up from 15
    (150.0, {-16: 106.0}, -16, 106.0, "out_of_range"),  # below_range; can't step down from -16
    (141.5, {-16: 104.5}, -16, 104.5, "out_of_range"),  # picked inside the range at -16, 4.5 % high
    (141.5, {-16: 104.0}, -16, 104.0, "pass"),
    (142.0, {-16: 98.0, -15: 100.5}, -15, 100.5, "pass"),  # below_range, but low enough to step inside
])
def test_out_of_range(untrimmed_na, currents_na, code, current_na, status):
    measure, asked = measurements(currents_na)
    assert trim.procedure(untrimmed_na * NANO, measure) == (code, current_na * NANO, status)
    assert asked == list(currents_na)


@pytest.mark.parametrize("code, status, current_na, message", [
    (-9, "pass", 101.5, "status pass is final"),
    (-8, "ok", None, "code -8 ok is not what pick gives for 120 nA (-9 ok)"),
    (-9, "ok", 101.5, "its current must be empty"),
    (-8, "retry", 101.5, "retry at code -8 is not a step towards 100 nA from 101.5 nA"),
    (-12, "retry", 101.5, "within 2 codes of the pick (-9)"),
    (-10, "retry", None, "status retry needs the current measured"),
    (-9, "done", None, "status 'done' is not one that pick or check writes"),
])
def test_advance_refuses_a_state_it_could_not_reach(code, status, current_na, message):
    current = None if current_na is None else current_na * NANO
    with pytest.raises(DataError, match=message.replace("(", r"\(").replace(")", r"\)")):
        trim.advance(120 * NANO, code, status, current, 100 * NANO)


@pytest.mark.parametrize("value", [0.0, -1.015e-7, float("nan"), 101.5])
def test_advance_refuses_impossible_measurements(value):
    with pytest.raises(DataError):
        trim.advance(120 * NANO, -9, "ok", None, value)


# check: one command a measurement round

ROUNDS = [("trim_check_round0.csv", "trim_check_measured.csv", "trim_check_round1.csv"),
          ("trim_check_round1.csv", "trim_check_measured1.csv", "trim_check_round2.csv"),
          ("trim_check_round2.csv", "trim_check_measured2.csv", "trim_check_round3.csv")]


def rows_of(path):
    return list(csv.reader(path.open(encoding="utf-8-sig")))


def test_pick_writes_the_first_round(tmp_path):
    output = tmp_path / "round0.csv"
    assert trim.main(["pick", str(CASES / "trim_check_untrimmed.csv"), str(output)]) == 0
    assert output.read_bytes() == (CASES / "trim_check_round0.csv").read_bytes().replace(b"\n", b"\r\n")


@pytest.mark.parametrize("last, measured, following", ROUNDS)
def test_check_writes_the_next_round(last, measured, following, tmp_path, capsys):
    output = tmp_path / "next.csv"
    assert trim.main(["check", str(CASES / last), str(CASES / measured), str(output)]) == 0
    assert rows_of(output) == rows_of(CASES / following)
    assert names(tmp_path) == ["next.csv"]
    counts = {status: sum(row[2] == status for row in rows_of(output)) for status in ("retry", "pass", "fail", "out_of_range")}
    assert capsys.readouterr().out == f"{output}: " + ", ".join(f"{count} {status}" for status, count in counts.items()) + "\n"


def test_other_unit_and_byte_order_mark_give_the_same_round(tmp_path):
    output = tmp_path / "round1.csv"
    assert (CASES / "trim_check_measured_uA.csv").read_bytes().startswith(codecs.BOM_UTF8)
    assert trim.main(["check", str(CASES / "trim_check_round0.csv"), str(CASES / "trim_check_measured_uA.csv"),
                      str(output)]) == 0
    assert rows_of(output) == rows_of(CASES / "trim_check_round1.csv")


def test_rounds_end_where_the_procedure_does():
    measured = {}
    for name in ("trim_check_measured.csv", "trim_check_measured1.csv", "trim_check_measured2.csv"):
        for _, die, code, current in trim.read_measured(CASES / name):
            measured[(die, code)] = current
    untrimmed = dict(trim.read_currents(CASES / "trim_check_untrimmed.csv"))
    final = {die: (code, current, status) for _, die, code, status, current, _ in trim.read_round(CASES / "trim_check_round3.csv")}
    assert sorted(final) == sorted(untrimmed)
    for die, current in untrimmed.items():
        assert trim.procedure(current, lambda code: measured[(die, code)]) == final[die]


def test_earlier_round_is_replaced(tmp_path):
    output = tmp_path / "round1.csv"
    output.write_text("die,code,status,current_nA,untrimmed_nA\nZ99,0,pass,100,100\n")
    assert trim.main(["check", str(CASES / "trim_check_round0.csv"), str(CASES / "trim_check_measured.csv"),
                      str(output)]) == 0
    assert rows_of(output) == rows_of(CASES / "trim_check_round1.csv")
    assert names(tmp_path) == ["round1.csv"]


@pytest.mark.parametrize("last, measured, message", [
    ("trim_check_round_header.csv", None, "trim_check_round_header.csv: header must be "
     "'die,code,status,current_nA,untrimmed_nA', found 'die,code,status'"),
    ("trim_check_round_status.csv", None, ":2: die K01: status 'passed' is not one that pick or check writes "
     "(ok, below_range, above_range, retry, pass, fail, out_of_range)"),
    ("trim_check_round_status_code.csv", None, ":2: die K01: status below_range goes with code -16 only, found -9"),
    ("trim_check_round_outside.csv", None, ":2: die K01: code 16 is outside -16..15"),
    ("trim_check_round_fraction.csv", None, ":2: die K01: code '-9.5' is not an integer"),
    ("trim_check_round_text.csv", None, ":2: die K01: code 'abc' is not an integer"),
    ("trim_check_round_repeated_die.csv", None, ":4: die K01 is listed again (first on line 2)"),
    ("trim_check_round_extra_die.csv", None, "trim_check_round_extra_die.csv: die K15 is to be measured but not in "),
    ("trim_check_round_not_picked.csv", None, ":2: die K01: code -8 ok is not what pick gives for 120 nA (-9 ok)"),
    ("trim_check_round_early_current.csv", None, ":2: die K01: status ok comes before any measurement, so its current must be empty"),
    ("trim_check_round_wrong_way.csv", None, ":2: die K01: retry at code -8 is not a step towards 100 nA from 101.5 nA"),
    ("trim_check_round_third_step.csv", None, ":2: die K01: retry at code -12 is not a step towards 100 nA"),
    ("trim_check_round_retry_no_current.csv", None, ":2: die K01: status retry needs the current measured"),
    ("trim_check_round_final_no_current.csv", None, ":2: die K01: status pass needs the current measured"),
    ("trim_check_round_no_untrimmed.csv", None, ":2: die K01: current '' is not a number"),
    ("trim_check_round_untrimmed_unit.csv", None, ":2: die K01: current 1.2e-10 A is outside 30 to 300 nA"),
    ("trim_check_round3.csv", None, "trim_check_round3.csv: every die is finished, so nothing was to be measured"),
    ("trim_check_round_pass_edited.csv", None, ":2: die K01: status pass does not go with 93 nA at code -9 (that is fail)"),
    ("trim_check_round_range_edited.csv", None,
     ":2: die K01: status out_of_range does not go with 85 nA at code -8 (that is fail)"),
    ("trim_check_round_final_far.csv", None, ":2: die K01: code -12 is more than 2 codes from the pick (-9)"),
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
    (None, "trim_check_measured_extra_die.csv", ":16: die K15 is not in "),
    (None, "trim_check_measured_other_code.csv", ":2: die K01 was measured at code -10, but "),
    (None, "trim_check_measured_outside.csv", ":2: die K01: code -17 is outside -16..15"),
    (None, "trim_check_measured_fraction.csv", ":2: die K01: code '-9.5' is not an integer"),
    (None, "trim_check_measured1.csv", "trim_check_round0.csv asks for code -9"),
    ("trim_check_round1.csv", "trim_check_measured1_other_code.csv",
     ":2: die K01 was measured at code -9, but "),
    ("trim_check_round1.csv", "trim_check_measured1_finished_die.csv",
     ":10: die K02 is finished in "),
    ("trim_check_round1.csv", "trim_check_measured1_missing_die.csv",
     "trim_check_round1.csv: die K14 is to be measured but not in "),
    ("trim_check_round1.csv", "trim_check_measured.csv", ":2: die K01 was measured at code -9, but "),
    ("no_such_round.csv", None, "no_such_round.csv: can't read (No such file or directory)"),
    (None, "no_such_measured.csv", "no_such_measured.csv: can't read (No such file or directory)"),
])
def test_check_refuses_and_writes_nothing(last, measured, message, tmp_path, capsys):
    last = CASES / (last or "trim_check_round0.csv")
    measured = CASES / (measured or "trim_check_measured.csv")
    output = tmp_path / "next.csv"
    assert trim.main(["check", str(last), str(measured), str(output)]) == 2
    out, error = capsys.readouterr()
    assert error.startswith("error: ") and error.count("\n") == 1
    assert message in error
    assert out == ""
    assert names(tmp_path) == []


def test_check_other_code_names_both(capsys, tmp_path):
    assert trim.main(["check", str(CASES / "trim_check_round1.csv"), str(CASES / "trim_check_measured1_other_code.csv"),
                      str(tmp_path / "round2.csv")]) == 2
    error = capsys.readouterr().err
    assert "trim_check_measured1_other_code.csv:2: die K01 was measured at code -9, but " in error
    assert "trim_check_round1.csv asks for code -10" in error


def test_finished_die_names_its_status(capsys, tmp_path):
    assert trim.main(["check", str(CASES / "trim_check_round1.csv"), str(CASES / "trim_check_measured1_finished_die.csv"),
                      str(tmp_path / "round2.csv")]) == 2
    assert "(pass at code -9), so it was not to be measured" in capsys.readouterr().err


@pytest.mark.parametrize("output, holds", [("round.csv", "round file"), ("measured.csv", "measured currents"),
                                           ("./x/../round.csv", "round file"), ("hard_link.csv", "measured currents")])
def test_next_round_on_an_input_fails(output, holds, tmp_path, monkeypatch, capsys):
    last, measured = tmp_path / "round.csv", tmp_path / "measured.csv"
    last.write_bytes((CASES / "trim_check_round0.csv").read_bytes())
    measured.write_bytes((CASES / "trim_check_measured.csv").read_bytes())
    os.link(measured, tmp_path / "hard_link.csv")
    (tmp_path / "x").mkdir()
    monkeypatch.chdir(tmp_path)
    assert trim.main(["check", "round.csv", "measured.csv", output]) == 2
    error = capsys.readouterr().err
    assert f"error: {output}: is the input file " in error
    assert f"so it would overwrite the {holds}" in error
    assert last.read_bytes() == (CASES / "trim_check_round0.csv").read_bytes()
    assert measured.read_bytes() == (CASES / "trim_check_measured.csv").read_bytes()
    assert names(tmp_path) == ["hard_link.csv", "measured.csv", "round.csv", "x"]


@pytest.mark.parametrize("output, message", [("absent/next.csv", "does not exist"), ("next", "is a folder"),
                                             ("notes.txt/next.csv", "is not a folder")])
def test_next_round_in_a_bad_place_fails(output, message, tmp_path, monkeypatch, capsys):
    (tmp_path / "next").mkdir()
    (tmp_path / "notes.txt").write_text("")
    monkeypatch.chdir(tmp_path)
    assert trim.main(["check", str(CASES / "trim_check_round0.csv"), str(CASES / "trim_check_measured.csv"),
                      output]) == 2
    assert message in capsys.readouterr().err
    assert names(tmp_path) == ["next", "notes.txt"]
    assert names(tmp_path / "next") == []
