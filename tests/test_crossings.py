import math
from pathlib import Path

import pytest

from pietrim import DataError, crossings

CASES = Path(__file__).parent / "cases"


def figures(name):
    return crossings.analyse(*crossings.read_sweep(CASES / name))


def test_one_crossing():
    result = figures("loop_one_crossing.txt")
    assert result.crossings == 1
    assert result.operating_v == pytest.approx(0.625, abs=1e-3)
    assert result.slope == pytest.approx(0.2, abs=0.005)
    assert result.gap_mv == pytest.approx(40.0, abs=0.5)


def test_three_crossings_picks_highest_stable():
    result = figures("loop_three_crossings.txt")
    assert result.crossings == 3
    assert result.operating_v == pytest.approx(0.7, abs=1e-3)
    assert result.slope < 1


def test_slope_0p6_gap_reads_20_mv():
    result = figures("loop_slope_0p6.txt")
    assert result.crossings == 1
    assert result.slope == pytest.approx(0.6, abs=0.005)
    assert result.gap_mv == pytest.approx(20.0, abs=0.5)


def test_unstable_crossing_only_has_no_operating_point(capsys):
    result = figures("loop_unstable_only.txt")
    assert result.crossings == 1
    assert math.isnan(result.operating_v)
    assert crossings.main([str(CASES / "loop_unstable_only.txt")]) != 0


def test_point_on_line_joins_next_sign():
    vin = [0.005 * index for index in range(40)]
    through = [x + 0.5 * (0.05 - x) for x in vin]
    touching = [x + abs(0.05 - x) for x in vin]
    assert through[10] == vin[10] and touching[10] == vin[10]
    assert crossings.analyse(vin, through).crossings == 1
    assert crossings.analyse(vin, touching).crossings == 0


def test_cli_prints_figures(capsys):
    assert crossings.main([str(CASES / "loop_one_crossing.txt")]) == 0
    printed = capsys.readouterr().out
    assert "crossings = 1" in printed
    assert "gap_mv = 40." in printed


@pytest.mark.parametrize("name", ["loop_garbled.txt", "loop_not_monotonic.txt", "loop_short.txt", "loop_nan.txt", "no_such_file.txt"])
def test_bad_sweeps_fail(name, capsys):
    with pytest.raises(DataError):
        crossings.read_sweep(CASES / name)
    assert crossings.main([str(CASES / name)]) == 2
    assert "crossings" not in capsys.readouterr().out
