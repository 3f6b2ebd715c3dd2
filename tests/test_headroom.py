from pathlib import Path

import pytest

from pietrim import DataError, headroom

CASES = Path(__file__).parent / "cases"


def least(name, **options):
    return headroom.least_margin((CASES / name).read_text(), **options)


def test_least_margin_skips_idle_devices():
    margin, name = least("headroom_listing.txt", exclude=[r"\.xmk$"])
    assert name == "x1.xo.xc.xm4"
    assert margin == pytest.approx(0.05)


def test_same_answer_in_either_order():
    assert least("headroom_listing_swapped.txt") == pytest.approx(least("headroom_listing.txt", exclude=[r"\.xmk$"]))


def test_switch_in_triode_counts_unless_excluded():
    margin, name = least("headroom_listing.txt")
    assert name == "x1.xo.xc.xmk"
    assert margin == pytest.approx(-0.12)


def test_cli(capsys):
    assert headroom.main([str(CASES / "headroom_listing.txt"), "--exclude", r"\.xmk$"]) == 0
    assert "sat_margin_mv = 50.0" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["headroom_no_vdss.txt", "headroom_garbled.txt", "headroom_cut_name.txt", "loop_short.txt"])
def test_bad_listings_fail(name):
    with pytest.raises(DataError):
        least(name)
    assert headroom.main([str(CASES / name)]) == 2


def test_missing_listing_fails():
    assert headroom.main([str(CASES / "no_such_listing.txt")]) == 2
