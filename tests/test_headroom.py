from pathlib import Path

import pytest

from pietrim import DataError, headroom

CASES = Path(__file__).parent / "cases"
NETLIST = headroom.parse_netlist((CASES / "headroom_netlist.spice").read_text())
KILL = r"core/nmos g=loop ch=st,vss$"


def least(name, **options):
    return headroom.least_margin((CASES / name).read_text(), NETLIST, **options)


def test_least_margin_skips_idle_devices():
    margin, name = least("headroom_listing.txt", exclude=[KILL])
    assert name == "x1.xo.xc.xm4"
    assert margin == pytest.approx(0.05)


def test_same_answer_in_either_order():
    assert least("headroom_listing_swapped.txt") == pytest.approx(least("headroom_listing.txt", exclude=[KILL]))


def test_switch_in_triode_counts_unless_excluded():
    margin, name = least("headroom_listing.txt")
    assert name == "x1.xo.xc.xmk"
    assert margin == pytest.approx(-0.12)


def test_signature_ignores_drain_and_source_order():
    device = headroom.resolve(NETLIST, "x1.xo.xc.xm1b")
    assert device.signature() == "core/pmos g=py ch=loop,m1a"
    assert headroom.resolve(NETLIST, "X1.XO.XC.XMK").signature() == "core/nmos g=loop ch=st,vss"


def test_stack_judged_by_its_member_with_most_vds():
    # xm1a is in triode (30 mV against 350 mV) as a stack member must be; xm1b takes the stack's
    # saturation, 0.60 V over its vdss
    margin, name = least("headroom_stack.txt")
    assert name == "x1.xo.xc.xm2"
    assert margin == pytest.approx(0.4)
    assert headroom.stack_members(NETLIST) == [("core", {"xm1a", "xm1b"})]


def test_starved_stack_fails_on_its_best_member():
    text = (CASES / "headroom_stack.txt").read_text().replace("-0.90", "-0.20")
    margin, name = headroom.least_margin(text, NETLIST)
    assert name == "x1.xo.xc.xm1b"
    assert margin == pytest.approx(-0.1)


def test_current_by_connections():
    text = (CASES / "headroom_stack.txt").read_text()
    assert headroom.device_current(text, NETLIST, r"core/nmos g=st ch=loop,st$") == pytest.approx(3e-13)
    with pytest.raises(DataError):
        headroom.device_current(text, NETLIST, r"core/pmos")


def test_cli(capsys):
    arguments = [str(CASES / "headroom_stack.txt"), "--netlist", str(CASES / "headroom_netlist.spice"),
                 "--current", r"clamp_na=g=st ch=loop,st$"]
    assert headroom.main(arguments) == 0
    out = capsys.readouterr().out
    assert "sat_margin_mv = 400.0" in out
    assert "clamp_na = 0.0003" in out


@pytest.mark.parametrize("name", ["headroom_no_vdss.txt", "headroom_garbled.txt", "headroom_cut_name.txt", "loop_short.txt"])
def test_bad_listings_fail(name):
    with pytest.raises(DataError):
        least(name)
    assert headroom.main([str(CASES / name), "--netlist", str(CASES / "headroom_netlist.spice")]) == 2


def test_device_missing_from_netlist_fails():
    text = (CASES / "headroom_listing.txt").read_text().replace("xmo0", "xmo9")
    with pytest.raises(DataError):
        headroom.least_margin(text, NETLIST)


def test_missing_files_fail():
    netlist = str(CASES / "headroom_netlist.spice")
    assert headroom.main([str(CASES / "no_such_listing.txt"), "--netlist", netlist]) == 2
    assert headroom.main([str(CASES / "headroom_listing.txt"), "--netlist", str(CASES / "no_such.spice")]) == 2
