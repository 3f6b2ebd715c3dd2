import math
from pathlib import Path

import pytest

from pietrim import DataError, crossings

CASES = Path(__file__).parent / "cases"


def figures(name):
    return crossings.analyse(*crossings.read_sweep(CASES / name))


def sampled(curve, stop=1.2, step=0.0005):
    """A sweep from 0 V as the sweep files hold it, six decimals in both columns."""
    vin = [round(index * step, 6) for index in range(int(round(stop / step)) + 1)]
    return vin, [round(curve(x), 6) for x in vin]


def zero_state_unstable(x):
    return x + x * (0.6 - x)


def top_unstable(x):
    return x + (x - 0.6) * (x - 1.2)


def both_ends_unstable(x):
    return x + x * (x - 0.6) * (x - 1.2)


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


def test_zero_state_at_first_sample_counts():
    vin, vout = sampled(zero_state_unstable)
    assert vout[0] == vin[0] == 0.0
    result = crossings.analyse(vin, vout)
    assert result.crossings == 2
    assert result.operating_v == pytest.approx(0.6, abs=1e-6)
    assert result.slope == pytest.approx(0.4, abs=0.002)
    assert result.gap_mv == pytest.approx(0.0, abs=1e-3)


def test_equilibrium_at_last_sample_counts():
    vin, vout = sampled(top_unstable)
    assert vout[-1] == vin[-1]
    result = crossings.analyse(vin, vout)
    assert result.crossings == 2
    assert result.operating_v == pytest.approx(0.6, abs=1e-6)
    assert result.slope == pytest.approx(0.4, abs=0.002)


def test_both_ends_and_an_exact_sample_inside():
    vin, vout = sampled(both_ends_unstable)
    assert vout[0] == vin[0] and vout[-1] == vin[-1]
    assert vin[1200] == 0.6 and vout[1200] == vin[1200]
    result = crossings.analyse(vin, vout)
    assert result.crossings == 3
    assert result.operating_v == pytest.approx(0.6, abs=1e-6)
    assert result.slope == pytest.approx(0.64, abs=0.002)


def test_stability_of_end_equilibria():
    # below the line after the first sample, so the zero-current state holds and is the highest stable one
    result = crossings.analyse(*sampled(lambda x: x - x * (0.6 - x)))
    assert result.crossings == 2
    assert result.operating_v == 0.0

    # above the line before the last sample, so the top end holds
    result = crossings.analyse(*sampled(lambda x: x - (x - 0.6) * (x - 1.2)))
    assert result.crossings == 2
    assert result.operating_v == pytest.approx(1.2)

    # unstable at both ends, stable at the inner crossing
    assert [point[2] for point in crossings.crossing_points(*sampled(both_ends_unstable))] == [1, -1, 1]


@pytest.mark.parametrize("offset, count", [(0.5e-6, 2), (-0.5e-6, 2), (5e-6, 1), (-5e-6, 2)])
def test_first_sample_tolerance(offset, count):
    vin, vout = sampled(zero_state_unstable)
    vout[0] = vin[0] + offset
    assert crossings.analyse(vin, vout).crossings == count


@pytest.mark.parametrize("offset", [0.5e-6, -0.5e-6])
def test_last_sample_within_tolerance_counts_once(offset):
    vin, vout = sampled(top_unstable)
    vout[-1] = vin[-1] + offset
    assert crossings.analyse(vin, vout).crossings == 2


def test_sweep_on_the_line_throughout_fails(tmp_path, capsys):
    vin = [0.01 * index for index in range(20)]
    with pytest.raises(DataError):
        crossings.analyse(vin, list(vin))
    path = tmp_path / "loop.txt"
    path.write_text("".join(f"{x:.6f} {x:.6f}\n" for x in vin))
    assert crossings.main([str(path)]) == 2
    assert "crossings" not in capsys.readouterr().out


def test_cli_counts_end_equilibrium(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    path.write_text("".join(f"{x:.6f} {y:.6f}\n" for x, y in zip(*sampled(zero_state_unstable))))
    assert crossings.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "crossings = 2" in printed
    assert "operating_v = 0.6000" in printed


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
