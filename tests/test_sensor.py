import codecs
import csv
import errno
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pietrim import DataError, sensor

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

# calibration of the several-dies case: T_cal in C and V_cal in V
DIES = {"W07-X14": (26.10, 0.90588), "W07-X12": (26.85, 0.90250), "W07-X15": (27.95, 0.88440),
        "W07-X13": (27.40, 0.89712)}
# its later readings in V, in the order of sensor_read_dies.csv, and the temperatures written for them
READINGS = {"W07-X13": 0.95310, "W07-X15": 0.80211, "W07-X12": 1.03200, "W07-X14": 0.87543}
TEMPERATURES = [["W07-X13", "46.154"], ["W07-X15", "-0.066"], ["W07-X12", "69.897"], ["W07-X14", "16.041"]]


def rows_of(path):
    return list(csv.reader(path.open(encoding="utf-8-sig")))


def names(folder):
    return sorted(path.name for path in folder.iterdir())


def calibrate(readings, output):
    return sensor.main(["calibrate", str(CASES / readings), str(output)])


def convert(constants, readings, output):
    return sensor.main(["convert", str(constants), str(CASES / readings), str(output)])


def constants_of(readings, folder):
    output = folder / "constants.csv"
    assert calibrate(readings, output) == 0
    return output


# known answers

def test_known_die():
    volts_per_kelvin = sensor.slope(27.00, 0.900, 3.3)
    assert volts_per_kelvin == pytest.approx(0.9 / 300.15, rel=1e-12)
    assert sensor.temperature(volts_per_kelvin, 1.000, 3.3) == pytest.approx(60.35, abs=1e-3)
    assert sensor.temperature(volts_per_kelvin, 0.900, 3.3) == pytest.approx(27.00, abs=1e-3)
    assert sensor.temperature(volts_per_kelvin, 0.850, 3.3) == pytest.approx(10.325, abs=1e-3)


def test_known_die_through_the_files(tmp_path):
    constants = constants_of("sensor_cal_known.csv", tmp_path)
    rows = rows_of(constants)
    assert rows[0] == ["die", "slope_v_per_k"]
    assert [row[0] for row in rows[1:]] == ["P01", "P02", "P03"]
    for _, text in rows[1:]:
        assert float(text) == pytest.approx(0.9 / 300.15, rel=1e-12)

    output = tmp_path / "temperatures.csv"
    assert convert(constants, "sensor_read_known.csv", output) == 0
    rows = rows_of(output)
    assert rows == [["die", "temp_c"], ["P01", "60.350"], ["P02", "10.325"], ["P03", "0.000"]]
    # 0.850 V under the 0.900 V of calibration, so under 27 C; 0.81904 V is 0.16 mC under 0 C
    assert float(rows[1][1]) == pytest.approx(300.15 / 0.9 - 273.15, abs=1e-3)
    assert float(rows[2][1]) < 27.0
    assert names(tmp_path) == ["constants.csv", "temperatures.csv"]


def test_several_dies_in_their_order(tmp_path):
    constants = constants_of("sensor_cal_dies.csv", tmp_path)
    rows = rows_of(constants)
    assert rows == rows_of(CASES / "sensor_constants_dies.csv")
    assert [row[0] for row in rows[1:]] == list(DIES)
    for die, text in rows[1:]:
        t_cal_c, v_cal = DIES[die]
        assert float(text) == pytest.approx(v_cal / (t_cal_c + 273.15), rel=1e-12)

    output = tmp_path / "temperatures.csv"
    assert convert(constants, "sensor_read_dies.csv", output) == 0
    rows = rows_of(output)
    assert rows == [["die", "temp_c"], *TEMPERATURES]
    for die, text in rows[1:]:
        t_cal_c, v_cal = DIES[die]
        assert float(text) == pytest.approx((t_cal_c + 273.15) * READINGS[die] / v_cal - 273.15, abs=1e-3)


def test_calibration_reading_converts_back_to_its_temperature(tmp_path):
    output = tmp_path / "temperatures.csv"
    assert convert(CASES / "sensor_constants_dies.csv", "sensor_read_dies_at_cal.csv", output) == 0
    assert rows_of(output)[1:] == [[die, f"{t_cal_c:.3f}"] for die, (t_cal_c, _) in DIES.items()]


@pytest.mark.parametrize("readings", ["sensor_cal_dies_bom.csv", "sensor_cal_dies_uV.csv"])
def test_other_unit_and_byte_order_mark_give_the_same_constants(readings, tmp_path):
    if readings.endswith("_bom.csv"):
        assert (CASES / readings).read_bytes().startswith(codecs.BOM_UTF8)
    constants = constants_of(readings, tmp_path)
    assert constants.read_bytes() == (CASES / "sensor_constants_dies.csv").read_bytes().replace(b"\n", b"\r\n")


def test_readings_in_millivolts_give_the_same_temperatures(tmp_path):
    output = tmp_path / "temperatures.csv"
    assert convert(CASES / "sensor_constants_dies.csv", "sensor_read_dies_mV.csv", output) == 0
    assert rows_of(output)[1:] == TEMPERATURES


# the supply bounds the reading and nothing else

def test_same_reading_at_either_supply_end(tmp_path):
    constants = constants_of("sensor_cal_supply.csv", tmp_path)
    output = tmp_path / "temperatures.csv"
    assert convert(constants, "sensor_read_supply_ends.csv", output) == 0
    assert rows_of(output)[1:] == [["S01", "35.828"], ["S02", "35.828"], ["S03", "35.828"]]


def test_high_reading_taken_at_3v6_and_refused_at_2v2(tmp_path, capsys):
    constants = constants_of("sensor_cal_supply.csv", tmp_path)
    taken, refused = tmp_path / "taken.csv", tmp_path / "refused.csv"
    assert convert(constants, "sensor_read_high_at_3v6.csv", taken) == 0
    assert rows_of(taken)[1:] == [["S01", "53.484"]]
    assert convert(constants, "sensor_read_high_at_2v2.csv", refused) == 1
    assert "sensor_read_high_at_2v2.csv:2: die S01: vptat 1.85 V is outside 0.2 to 1.8 V at a 2.2 V supply" \
        in capsys.readouterr().err
    assert not refused.exists()


def test_every_limit_is_inside(tmp_path):
    constants = constants_of("sensor_cal_limits.csv", tmp_path)
    slopes = [float(text) for _, text in rows_of(constants)[1:]]
    # 2.252 V - 0.4 V comes out a hair under 1.852 V in floating point
    assert slopes == pytest.approx([0.2 / 263.15, 3.2 / 323.15, 1.8 / 300.15, 2.9 / 300.15, 1.852 / 300.15], rel=1e-12)
    output = tmp_path / "temperatures.csv"
    assert convert(constants_of("sensor_cal_supply.csv", tmp_path), "sensor_read_limits.csv", output) == 0
    assert [row[0] for row in rows_of(output)[1:]] == ["S01", "S02", "S03"]


@pytest.mark.parametrize("call", [lambda: sensor.slope(27.0, 0.9, 2.1), lambda: sensor.slope(-10.5, 0.9, 3.3),
                                  lambda: sensor.slope(27.0, 0.19, 3.3), lambda: sensor.temperature(0.0, 0.9, 3.3),
                                  lambda: sensor.temperature(-0.003, 0.9, 3.3),
                                  lambda: sensor.temperature(float("nan"), 0.9, 3.3),
                                  lambda: sensor.temperature(0.003, 2.95, 3.3)])
def test_impossible_values_raise(call):
    with pytest.raises(DataError):
        call()


# refusals: exit status 1, one line on stderr, and the output neither created nor changed

EARLIER = "die,slope_v_per_k\r\nZ99,0.003\r\n"

CALIBRATE_REFUSALS = [
    ("sensor_cal_empty.csv", "sensor_cal_empty.csv: empty file"),
    ("sensor_cal_header_only.csv", "sensor_cal_header_only.csv: no dies"),
    ("sensor_cal_no_header.csv", "header must be 'die,t_cal_c,vdd_v,vptat_<unit>', found 'C01,27.10,3.30,901.2'"),
    ("sensor_cal_header.csv", "header must be 'die,t_cal_c,vdd_v,vptat_<unit>', found 'die,t_cal,vdd_v,vptat_mV'"),
    ("sensor_cal_no_unit.csv", "header must be 'die,t_cal_c,vdd_v,vptat_<unit>', found 'die,t_cal_c,vdd_v,vptat'"),
    ("sensor_cal_unit.csv", "unknown unit 'nV' in vptat_nV; use one of V, mV, uV"),
    ("sensor_cal_empty_die.csv", "sensor_cal_empty_die.csv:3: die name is empty"),
    ("sensor_cal_repeated_die.csv", ":4: die C01 is listed again (first on line 2)"),
    ("sensor_cal_spaced_die.csv", ":3: die name ' C02' has spaces around it"),
    ("sensor_cal_comma_die.csv", ":3: die name 'C,02' holds a comma"),
    ("sensor_cal_short_line.csv", ":3: expected 4 fields (die,t_cal_c,vdd_v,vptat_<unit>), found 3"),
    ("sensor_cal_long_line.csv", ":3: expected 4 fields (die,t_cal_c,vdd_v,vptat_<unit>), found 5"),
    ("sensor_cal_non_numeric.csv", ":3: die C02: t_cal_c '27.1C' is not a number"),
    ("sensor_cal_empty_value.csv", ":3: die C02: vdd_v '' is not a number"),
    ("sensor_cal_nan.csv", ":3: die C02: vptat 'nan' is not finite"),
    ("sensor_cal_inf.csv", ":3: die C02: t_cal_c 'inf' is not finite"),
    ("sensor_cal_cold.csv", ":3: die C02: calibration temperature -10.01 C is outside -10 to 50 C"),
    ("sensor_cal_hot.csv", ":3: die C02: calibration temperature 50.01 C is outside -10 to 50 C"),
    ("sensor_cal_supply_low.csv", ":3: die C02: supply 2.19 V is outside 2.2 to 3.6 V"),
    ("sensor_cal_supply_high.csv", ":3: die C02: supply 3.61 V is outside 2.2 to 3.6 V"),
    ("sensor_cal_reading_low.csv", ":3: die C02: vptat 0.1999 V is outside 0.2 to 2.9 V at a 3.3 V supply"),
    ("sensor_cal_reading_high.csv", ":3: die C02: vptat 2.9001 V is outside 0.2 to 2.9 V at a 3.3 V supply"),
    ("sensor_cal_volts_as_mV.csv", ":3: die C02: vptat 0.0008998 V is outside 0.2 to 2.9 V at a 3.3 V supply "
     "(wrong unit?)"),
    ("no_such_file.csv", "no_such_file.csv: can't read (No such file or directory)"),
    ("", "can't read (Is a directory)"),
]

CONVERT_REFUSALS = [
    ("sensor_const_empty.csv", None, "sensor_const_empty.csv: empty file"),
    ("sensor_const_header_only.csv", None, "sensor_const_header_only.csv: no dies"),
    ("sensor_const_header.csv", None, "header must be 'die,slope_v_per_k', found 'die,slope'"),
    ("sensor_const_unit.csv", None, "header must be 'die,slope_v_per_k', found 'die,slope_mv_per_k'"),
    ("sensor_cal_dies.csv", None, "sensor_cal_dies.csv: header must be 'die,slope_v_per_k', found "
     "'die,t_cal_c,vdd_v,vptat_mV'"),
    ("sensor_const_repeated_die.csv", None, ":4: die W07-X14 is listed again (first on line 2)"),
    ("sensor_const_spaced_die.csv", None, ":3: die name 'W07-X12 ' has spaces around it"),
    ("sensor_const_empty_die.csv", None, ":3: die name is empty"),
    ("sensor_const_comma_die.csv", None, ":3: die name 'W07,X12' holds a comma"),
    ("sensor_const_control_die.csv", None, r":3: die name 'W07-X12\x07' holds a comma or a control character"),
    ("sensor_const_long_line.csv", None, ":3: expected 2 fields (die,slope_v_per_k), found 3"),
    ("sensor_const_short_line.csv", None, ":3: expected 2 fields (die,slope_v_per_k), found 1"),
    ("sensor_const_zero.csv", None, ":3: die W07-X12: slope 0 V/K is not positive"),
    ("sensor_const_negative.csv", None, ":3: die W07-X12: slope -0.00300833 V/K is not positive"),
    ("sensor_const_nan.csv", None, ":3: die W07-X12: slope 'nan' is not finite"),
    ("sensor_const_inf.csv", None, ":3: die W07-X12: slope 'inf' is not finite"),
    ("sensor_const_non_numeric.csv", None, ":3: die W07-X12: slope '3.008e-3 V/K' is not a number"),
    ("no_such_constants.csv", None, "no_such_constants.csv: can't read (No such file or directory)"),
    (None, "sensor_read_empty.csv", "sensor_read_empty.csv: empty file"),
    (None, "sensor_read_header_only.csv", "sensor_read_header_only.csv: no dies"),
    (None, "sensor_read_calibration_file.csv", "header must be 'die,vdd_v,vptat_<unit>', found "
     "'die,t_cal_c,vdd_v,vptat_V'"),
    (None, "sensor_read_unit.csv", "unknown unit 'A' in vptat_A; use one of V, mV, uV"),
    (None, "sensor_read_no_constant.csv", "sensor_read_no_constant.csv:3: die W07-X99 has no constant in "),
    (None, "sensor_read_repeated_die.csv", ":4: die W07-X13 is listed again (first on line 2)"),
    (None, "sensor_read_empty_die.csv", ":3: die name is empty"),
    (None, "sensor_read_spaced_die.csv", ":3: die name 'W07-X15 ' has spaces around it"),
    (None, "sensor_read_short_line.csv", ":3: expected 3 fields (die,vdd_v,vptat_<unit>), found 2"),
    (None, "sensor_read_non_numeric.csv", ":3: die W07-X15: vptat 'O.80211' is not a number"),
    (None, "sensor_read_inf.csv", ":3: die W07-X15: vptat '-inf' is not finite"),
    (None, "sensor_read_supply_low.csv", ":3: die W07-X15: supply 2.15 V is outside 2.2 to 3.6 V"),
    (None, "sensor_read_supply_high.csv", ":3: die W07-X15: supply 3.65 V is outside 2.2 to 3.6 V"),
    (None, "sensor_read_reading_low.csv", ":3: die W07-X15: vptat 0.1999 V is outside 0.2 to 2.9 V"),
    (None, "sensor_read_mV_as_volts.csv", ":3: die W07-X15: vptat 802.11 V is outside 0.2 to 2.9 V at a 3.3 V "
     "supply (wrong unit?)"),
    (None, "sensor_read_high_at_2v2.csv", ":2: die S01: vptat 1.85 V is outside 0.2 to 1.8 V at a 2.2 V supply"),
    (None, "no_such_readings.csv", "no_such_readings.csv: can't read (No such file or directory)"),
]


def assert_refused(status, message, capsys, folder, output, earlier):
    assert status == 1
    out, error = capsys.readouterr()
    assert error.startswith("error: ") and error.count("\n") == 1
    assert message in error
    assert out == ""
    if earlier is None:
        assert names(folder) == []
    else:
        assert names(folder) == [output.name]
        assert output.read_bytes() == earlier.encode()


@pytest.mark.parametrize("earlier", [None, EARLIER], ids=["new", "earlier"])
@pytest.mark.parametrize("readings, message", CALIBRATE_REFUSALS)
def test_calibrate_refuses_and_writes_nothing(readings, message, earlier, tmp_path, capsys):
    output = tmp_path / "constants.csv"
    if earlier is not None:
        output.write_bytes(earlier.encode())
    assert_refused(calibrate(readings, output), message, capsys, tmp_path, output, earlier)


@pytest.mark.parametrize("earlier", [None, "die,temp_c\r\nZ99,27.000\r\n"], ids=["new", "earlier"])
@pytest.mark.parametrize("constants, readings, message", CONVERT_REFUSALS)
def test_convert_refuses_and_writes_nothing(constants, readings, message, earlier, tmp_path, capsys):
    constants = CASES / (constants or "sensor_constants_dies.csv")
    output = tmp_path / "temperatures.csv"
    if earlier is not None:
        output.write_bytes(earlier.encode())
    status = convert(constants, readings or "sensor_read_dies.csv", output)
    assert_refused(status, message, capsys, tmp_path, output, earlier)


def test_no_constant_names_both_files(tmp_path, capsys):
    assert convert(CASES / "sensor_constants_dies.csv", "sensor_read_no_constant.csv", tmp_path / "t.csv") == 1
    assert "has no constant in " + str(CASES / "sensor_constants_dies.csv") in capsys.readouterr().err


def test_other_encoding_fails(tmp_path, capsys):
    readings = tmp_path / "readings.csv"
    readings.write_text((CASES / "sensor_cal_dies.csv").read_text(), encoding="utf-16")
    assert sensor.main(["calibrate", str(readings), str(tmp_path / "constants.csv")]) == 1
    assert "not UTF-8" in capsys.readouterr().err
    assert names(tmp_path) == ["readings.csv"]


def test_earlier_output_is_replaced(tmp_path):
    constants, temperatures = tmp_path / "constants.csv", tmp_path / "temperatures.csv"
    constants.write_text(EARLIER)
    temperatures.write_text("die,temp_c\nZ99,27.000\n")
    assert calibrate("sensor_cal_dies.csv", constants) == 0
    assert convert(constants, "sensor_read_dies.csv", temperatures) == 0
    assert rows_of(constants) == rows_of(CASES / "sensor_constants_dies.csv")
    assert rows_of(temperatures)[1:] == TEMPERATURES
    assert names(tmp_path) == ["constants.csv", "temperatures.csv"]


@pytest.mark.parametrize("output, message", [("absent/out.csv", "out.csv: folder absent does not exist"),
                                             ("out", "out: is a folder"),
                                             ("notes.txt/out.csv", "notes.txt is not a folder")])
@pytest.mark.parametrize("command", ["calibrate", "convert"])
def test_output_in_a_bad_place_fails(command, output, message, tmp_path, monkeypatch, capsys):
    (tmp_path / "out").mkdir()
    (tmp_path / "notes.txt").write_text("")
    monkeypatch.chdir(tmp_path)
    if command == "calibrate":
        status = calibrate("sensor_cal_dies.csv", output)
    else:
        status = convert(CASES / "sensor_constants_dies.csv", "sensor_read_dies.csv", output)
    assert status == 1
    assert message in capsys.readouterr().err
    assert names(tmp_path) == ["notes.txt", "out"]
    assert names(tmp_path / "out") == []


@pytest.mark.parametrize("argv, holds", [(["calibrate", "readings.csv", "readings.csv"], "calibration readings"),
                                         (["calibrate", "readings.csv", "./x/../link.csv"], "calibration readings"),
                                         (["convert", "constants.csv", "readings2.csv", "constants.csv"], "constants"),
                                         (["convert", "constants.csv", "readings2.csv", "x/../readings2.csv"],
                                          "readings")])
def test_output_on_an_input_fails(argv, holds, tmp_path, monkeypatch, capsys):
    inputs = {"readings.csv": "sensor_cal_dies.csv", "constants.csv": "sensor_constants_dies.csv",
              "readings2.csv": "sensor_read_dies.csv"}
    for name, case in inputs.items():
        (tmp_path / name).write_bytes((CASES / case).read_bytes())
    os.link(tmp_path / "readings.csv", tmp_path / "link.csv")
    (tmp_path / "x").mkdir()
    monkeypatch.chdir(tmp_path)
    assert sensor.main(argv) == 1
    error = capsys.readouterr().err
    assert f"error: {argv[-1]}: is the input file " in error
    assert f"so it would overwrite the {holds}" in error
    for name, case in inputs.items():
        assert (tmp_path / name).read_bytes() == (CASES / case).read_bytes()
    assert names(tmp_path) == ["constants.csv", "link.csv", "readings.csv", "readings2.csv", "x"]


def test_unwritable_folder_fails(tmp_path, monkeypatch, capsys):
    # root writes into a read-only folder anyway, so the refusal is raised by hand
    def refuse(*args, **kwargs):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES))

    monkeypatch.setattr(os, "open", refuse)
    assert calibrate("sensor_cal_dies.csv", tmp_path / "constants.csv") == 1
    assert "can't write (Permission denied)" in capsys.readouterr().err
    assert names(tmp_path) == []


def test_failed_rename_leaves_no_file(tmp_path, monkeypatch, capsys):
    def refuse(*args, **kwargs):
        raise OSError(errno.EXDEV, os.strerror(errno.EXDEV))

    monkeypatch.setattr(os, "replace", refuse)
    assert convert(CASES / "sensor_constants_dies.csv", "sensor_read_dies.csv", tmp_path / "temperatures.csv") == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert names(tmp_path) == []


# usage

@pytest.mark.parametrize("argv", [[], ["calibrate"], ["calibrate", "readings.csv"],
                                  ["calibrate", "readings.csv", "constants.csv", "extra.csv"],
                                  ["convert", "constants.csv", "readings.csv"],
                                  ["convert", "constants.csv", "readings.csv", "temperatures.csv", "extra.csv"],
                                  ["calibrat", "readings.csv", "constants.csv"], ["--unit", "mV"]])
def test_usage_errors_exit_with_2(argv, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        sensor.main(argv)
    assert stop.value.code == 2
    assert "usage:" in capsys.readouterr().err
    assert names(tmp_path) == []


def run_module(*argv):
    return subprocess.run([sys.executable, "-m", "pietrim.sensor", *map(str, argv)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_module_exit_statuses(tmp_path):
    constants, temperatures = tmp_path / "constants.csv", tmp_path / "temperatures.csv"
    done = run_module("calibrate", CASES / "sensor_cal_dies.csv", constants)
    assert (done.returncode, done.stderr) == (0, "")
    done = run_module("convert", constants, CASES / "sensor_read_dies.csv", temperatures)
    assert (done.returncode, done.stderr) == (0, "")
    assert rows_of(temperatures)[1:] == TEMPERATURES

    done = run_module("convert", constants, CASES / "sensor_read_no_constant.csv", tmp_path / "refused.csv")
    assert done.returncode == 1
    assert done.stderr.startswith("error: ") and done.stderr.count("\n") == 1

    done = run_module("convert", constants, CASES / "sensor_read_dies.csv")
    assert done.returncode == 2
    assert done.stderr.startswith("usage: python3 -m pietrim.sensor convert")
    assert names(tmp_path) == ["constants.csv", "temperatures.csv"]
