import pytest

from pietrim import DataError, study


def test_every_crossing_once():
    cases = study.cases()
    assert len(cases) == 16 and len(set(cases)) == 16
    assert ("ff_wcs", 70, 2.2) in cases and ("slow_cold", 0, 3.6) in cases


def test_values_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nloop_gap,ss_bcs,41.5,mV,schematic\nheadroom,ss_bcs,-12,mV,schematic\n")
    assert study.read_values(path) == {"loop_gap": 41.5, "headroom": -12.0}


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nloop_gap,ss_bcs,fast,mV,schematic\n")
    with pytest.raises(DataError):
        study.read_values(path)
    with pytest.raises(DataError):
        study.read_values(tmp_path / "missing.csv")
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DataError):
        study.read_values(path)


def test_verdicts_and_status():
    log = ("row loop_gap, met on the schematic: 41 mV\n"
           "row zero_settle, missed on the schematic: 120 us\n"
           "row function_typ, missed on the schematic: 25 %\n"
           "row zero_settle_stretch, missed on the schematic: 120 us\n"
           "Not a sign-off. Schematic of pietrim_dist, pietrim_flag; runs in build/x\n")
    verdicts, views = study.read_verdicts(log)
    assert views == "Schematic of pietrim_dist, pietrim_flag"
    assert verdicts["zero_settle"] == "missed" and verdicts["loop_gap"] == "met"
    # the untrimmed figure and stretch goals are not judged here
    assert study.status(verdicts) == "missed: zero_settle"
    assert study.status({"loop_gap": "met", "function_typ": "missed"}) == "met"
    assert study.status({"headroom": "not measured"}) == "missed: headroom"


def test_no_verdict_fails():
    with pytest.raises(DataError):
        study.read_verdicts("SIGNOFF ERROR: something\n")
    with pytest.raises(DataError):
        study.read_verdicts("row loop_gap, met on the schematic: 41 mV\n")


def test_report_names_its_run():
    values = {"loop_one": 1.0, "loop_gap": 41.5, "zero_settle": 38.5}
    results = [(("ff_wcs", 70, 2.2), {"loop_gap": "met", "zero_settle": "missed"}, values, "Schematic of pietrim_flag")]
    text = study.report(results, "the run at abc1234")
    assert "from the run at abc1234;" in text
    assert "| ff_wcs_70C_2.2V | ff | wcs | 1 | none | 41.5 | 38.5 |" in text
    assert "Cases with a missed row: ff_wcs_70C_2.2V." in text
