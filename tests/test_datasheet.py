import re
import shutil
import struct
from pathlib import Path

import pytest

from pietrim import DataError, datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "pietrim.toml"
PLOTS = ["plot_output.png", "plot_transfer.png", "plot_startup.png", "plot_loop.png"]
PAGE = f"# Pietrim\n\nAbove the table.\n\n{datasheet.START_MARK}\nold table\n{datasheet.END_MARK}\n\nBelow the table.\n"


def known_rows():
    return {row.name: row for row in datasheet.table_rows(CASES / "known.toml", CASES / "known_values.csv")}


def make_tree(tmp_path, page=PAGE):
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    shutil.copytree(CASES / "sweeps", tmp_path / "sweeps")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet.md").write_text(page)
    return tmp_path


def run(tree, label="CI run at 1234abc"):
    return datasheet.main(["--signoff", str(tree / "signoff"), "--sweeps", str(tree / "sweeps"), "--run", label,
                           "--doc", str(tree / "doc"), "--config", str(CONFIG)])


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# ---- min, typical, max and status ---------------------------------------------------

@pytest.mark.parametrize("name", ["rising", "falling"])
def test_min_typical_max_in_either_order(name):
    row = known_rows()[name]
    assert datasheet.spread(row) == (12.0, 18.0)
    assert datasheet.typical_text(row) == "15"
    assert datasheet.status_of(row) == "met"


def test_value_past_the_limit_is_missed_and_typical_is_the_median_of_tt_samples():
    row = known_rows()["leak"]
    assert datasheet.spread(row) == (0.5, 1.2)
    assert datasheet.typical_text(row) == "0.6"
    assert datasheet.status_of(row) == "missed"


def test_stretch_rows_and_goals():
    rows = known_rows()
    assert datasheet.status_of(rows["settle_goal"]) == "stretch missed"
    assert datasheet.status_of(rows["lsb_goal"]) == "stretch met"
    assert datasheet.typical_text(rows["lsb_goal"]) == "1.9"


def test_row_without_tt_or_without_values():
    rows = known_rows()
    assert datasheet.typical_text(rows["no_typical"]) == "-"
    assert "unmeasured" not in rows


def test_conditions_and_limits():
    rows = known_rows()
    assert rows["rising"].conditions == "all 3 corners"
    assert rows["leak"].conditions == "tt, slow_cold, 3 samples"
    assert rows["lsb_goal"].conditions == "all 3 corners at 27 C, 3.3 V"
    assert rows["release"].conditions == ("tt, slow_cold, 2 samples, "
                                          "from the loop node at 0 V, with py, pq, st and tref at vdd")
    assert rows["settle_goal"].conditions == "all 3 corners"
    assert datasheet.limit_text(-4.0, 4.0) == "-4 to 4"
    assert datasheet.limit_text(1.0, 1.0) == "exactly 1"
    assert datasheet.limit_text(80.0, None) == "at least 80"
    assert datasheet.limit_text(None, 0.5) == "at most 0.5"


def test_forced_state_is_the_one_the_zero_deck_holds():
    # the nodes outside the flag that the zero deck's .ic lines hold, against the state its rows name
    deck = (CONFIG.parents[1] / "benches" / "zero.sp").read_text()
    lines = "\n".join(line for line in deck.splitlines() if line.startswith(".ic"))
    held = {node: value for node, value in re.findall(r"v\(x1\.([\w.]+)\)=(\S+)", lines)
            if not node.startswith("xo.xf.")}
    assert held == {"loop": "0", "xo.py": "{vdd}", "xo.pq": "{vdd}", "xo.st": "{vdd}", "xo.tref": "{vdd}"}
    assert datasheet.FORCED_STATES["zero"] == "from the loop node at 0 V, with py, pq, st and tref at vdd"


def test_numbers_keep_their_side_of_the_limit():
    assert datasheet.number_text(2.7248) == "2.72"
    assert datasheet.number_text(1.7623e-07) == "1.76e-7"
    assert datasheet.number_text(4.0004, [4.0]) == "4.0004"
    assert datasheet.number_text(3.9996, [4.0]) == "3.9996"


# ---- views --------------------------------------------------------------------------

def test_view_mapping():
    assert datasheet.view_of("model.err_pct") == "model against extracted core and trim"
    assert datasheet.view_of("rules.lub_violations") == "GDS of the drawn cells"
    assert datasheet.view_of("trim.iout_err_pct") == "extracted core and trim, schematic distribution and flag"
    assert datasheet.view_of("core_loop.crossings", cell="pietrim_core") == "extracted pietrim_core alone"


def test_views_of_the_project_configurations():
    signoff = CASES / "signoff"
    rows = {row.name: row for row in datasheet.table_rows(CONFIG, signoff / "pietrim" / "spec" / "values.csv")}
    core = datasheet.table_rows(CONFIG.parent / "pietrim_core.toml", signoff / "pietrim_core" / "spec" / "values.csv",
                                cell="pietrim_core")
    assert rows["model_match"].view == "model against extracted core and trim"
    assert datasheet.status_of(rows["model_match"]) == "missed"
    assert rows["rule_lub"].view == "GDS of the drawn cells"
    assert rows["drift"].view == "extracted core and trim, schematic distribution and flag"
    assert datasheet.status_of(rows["drift_stretch"]) == "stretch met"
    assert [row.view for row in core] == ["extracted pietrim_core alone"]


# ---- markers ------------------------------------------------------------------------

def test_table_goes_between_the_markers_only():
    page = datasheet.replace_table(PAGE, "| new |")
    assert page.startswith(f"# Pietrim\n\nAbove the table.\n\n{datasheet.START_MARK}\n")
    assert page.endswith(f"{datasheet.END_MARK}\n\nBelow the table.\n")
    assert "| new |" in page and "old table" not in page
    assert datasheet.replace_table(page, "| new |") == page


@pytest.mark.parametrize("page", [PAGE.replace(datasheet.END_MARK, ""), PAGE.replace(datasheet.START_MARK, ""),
                                  PAGE + datasheet.START_MARK + "\n"])
def test_markers_missing_or_repeated_fail(page):
    with pytest.raises(DataError):
        datasheet.replace_table(page, "| new |")


# ---- whole command ------------------------------------------------------------------

def test_plots_and_table_from_the_synthetic_cases(tmp_path, capsys):
    tree = make_tree(tmp_path)
    assert run(tree) == 0
    out = capsys.readouterr().out
    for name in PLOTS:
        assert png_size(tree / "doc" / name) == (640, 420)
        assert f"{name}: " in out
    assert "datasheet.md: 10 table rows from CI run at 1234abc" in out

    page = (tree / "doc" / "datasheet.md").read_text()
    assert page.startswith("# Pietrim\n\nAbove the table.\n") and page.endswith("\n\nBelow the table.\n")
    assert "CI run at 1234abc" in page
    assert "| Drawn core alone: crossings of its broken-loop curve with the unit-slope line | tt, slow_cold, fast_hot |" in page

    first = {name: (tree / "doc" / name).read_bytes() for name in PLOTS}
    assert run(tree) == 0
    assert first == {name: (tree / "doc" / name).read_bytes() for name in PLOTS}


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


FAULTS = {
    "no macro values": lambda tree: (tree / "signoff/pietrim/spec/values.csv").unlink(),
    "no core values": lambda tree: (tree / "signoff/pietrim_core/spec/values.csv").unlink(),
    "no trim values": lambda tree: (tree / "signoff/pietrim_trim/spec/values.csv").unlink(),
    "no ramp": lambda tree: (tree / "signoff/pietrim/spec/ramp/tt/ramp_0.txt").unlink(),
    "no loops": lambda tree: shutil.rmtree(tree / "signoff/pietrim/spec/loop"),
    "no sweeps": lambda tree: [path.unlink() for path in (tree / "sweeps").glob("*.csv")],
    "no where column": lambda tree: rewrite(tree / "signoff/pietrim_trim/spec/values.csv", "row,where,", "row,"),
    "no code column": lambda tree: rewrite(tree / "sweeps/fast_hot.csv", ",code,", ",trim,"),
    "garbled value": lambda tree: rewrite(tree / "signoff/pietrim/spec/values.csv", ",1.75,", ",1.7S,"),
    "garbled place": lambda tree: rewrite(tree / "signoff/pietrim/spec/values.csv", ",tt,1.75,", ",tt at 27 C,1.75,"),
    "garbled sweep": lambda tree: rewrite(tree / "sweeps/tt.csv", "grid,0,2.2,0,", "grid,0,2.2,zero,"),
    "garbled loop": lambda tree: rewrite(tree / "signoff/pietrim/spec/loop/tt_temp_0_vdd_2.2_sample_1/loop.txt", "0.000000 ", "0.0O0000 "),
    "unknown row": lambda tree: rewrite(tree / "signoff/pietrim/spec/values.csv", "iq_typ,", "iq_max,"),
    "empty values": lambda tree: (tree / "signoff/pietrim_core/spec/values.csv").write_text("row,where,value,unit,netlist\n"),
    "no end marker": lambda tree: (tree / "doc/datasheet.md").write_text(PAGE.replace(datasheet.END_MARK, "")),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_input_fails_and_writes_nothing(tmp_path, capsys, fault):
    tree = make_tree(tmp_path)
    FAULTS[fault](tree)
    page = (tree / "doc" / "datasheet.md").read_text()
    assert run(tree) != 0
    assert capsys.readouterr().err.startswith("error: ")
    assert [path.name for path in (tree / "doc").iterdir()] == ["datasheet.md"]
    assert (tree / "doc" / "datasheet.md").read_text() == page


def test_missing_datasheet_fails(tmp_path):
    tree = make_tree(tmp_path)
    (tree / "doc" / "datasheet.md").unlink()
    assert run(tree) != 0
    assert not any((tree / "doc").iterdir())


# ---- main results for the README ----------------------------------------------------

def row_of(values, low=None, high=None, name="row", unit="%"):
    return datasheet.Row(name=name, about="About", figure="bench.figure", unit=unit, low=low, high=high,
                         view="extracted", values=[(value, "tt", None) for value in values])


@pytest.mark.parametrize("values, low, high, expected", [
    ([-2.7, 0.1, 2.5], -4.0, 4.0, -2.7),
    ([2.5, 0.1, -2.7], -4.0, 4.0, -2.7),
    ([42.0, 65.9, 49.0], None, 100.0, 65.9),
    ([97.0, 78.3, 100.0], 80.0, None, 78.3),
    ([100.0, 78.3, 97.0], 80.0, None, 78.3),
    ([1.0, 6.0], None, 5.0, 6.0),
])
def test_worst_value_is_the_one_nearest_its_limit(values, low, high, expected):
    assert datasheet.worst(row_of(values, low, high)) == expected


def test_worst_needs_a_limit():
    with pytest.raises(DataError):
        datasheet.worst(row_of([1.0, 2.0]))


def test_results_table_lists_the_named_rows_in_order():
    rows = [row_of([0.4, 0.9], high=5.0, name="line_reg", unit="%/V"),
            row_of([-2.7, 2.5], -4.0, 4.0, name="iout_trim")]
    table = datasheet.results_markdown(rows, "CI run at 1234abc", names=["iout_trim", "line_reg"])
    lines = table.splitlines()
    assert lines[2] == "| iout_trim: About | -2.7 % | -4 to 4 % | extracted | CI run at 1234abc |"
    assert lines[3].startswith("| line_reg: About | 0.9 %/V | at most 5 %/V |")
    with pytest.raises(DataError, match="drift"):
        datasheet.results_markdown(rows, "run", names=["iout_trim", "drift"])


def test_results_table_goes_between_its_own_markers():
    page = (f"# Pietrim\n\n{datasheet.RESULTS_START_MARK}\nold\n{datasheet.RESULTS_END_MARK}\n\n"
            f"{datasheet.START_MARK}\nkept\n{datasheet.END_MARK}\n")
    text = datasheet.replace_table(page, "| new |", datasheet.RESULTS_START_MARK, datasheet.RESULTS_END_MARK)
    assert "| new |" in text and "old" not in text and "kept" in text
    with pytest.raises(DataError):
        datasheet.replace_table("no markers\n", "| new |", datasheet.RESULTS_START_MARK, datasheet.RESULTS_END_MARK)
