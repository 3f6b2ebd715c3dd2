from pathlib import Path

import pytest

from pietrim import DataError, wells

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "wells_cells.spice").read_text()
LEVELS = (CASES / "wells_levels.spice").read_text()


def results(cells=CELLS, levels=LEVELS):
    return wells.check(wells.subcircuits(cells), wells.subcircuits(levels))


def test_port_well_is_found_through_the_parent():
    found = {(cell, net): (place, devices, modelled) for cell, net, place, devices, modelled in results()}
    assert found[("core", "pq")] == ("pietrim_open/bias", ["XM3"], True)
    # the continuation line still counts as the device's line
    assert found[("aux", "inner")] == ("aux/inner", ["XMA"], False)
    assert len(found) == 2


def test_inner_well_with_its_diode_in_the_cell():
    cells = CELLS.replace("XMB inner", "xwell_inner inner vss ddnwpsub w=3u l=3u\nXMB inner")
    assert [modelled for *_, modelled in results(cells)] == [True, True]


def test_capacitor_stands_for_the_junction():
    levels = LEVELS.replace("xwell_bias bias vss ddnwpsub w=18.3u l=11.72u", "cwell_bias bias vss 33f")
    assert [modelled for *_, modelled in results(levels=levels)] == [True, False]
    # a wire load on the same net is not a junction
    levels = LEVELS.replace("xwell_bias bias vss ddnwpsub w=18.3u l=11.72u", "cwire_other bias vss 33f")
    assert [modelled for *_, modelled in results(levels=levels)] == [False, False]


def test_diode_on_another_net_does_not_count():
    levels = LEVELS.replace("xwell_bias bias vss", "xwell_bias out vss")
    assert sum(not modelled for *_, modelled in results(levels=levels)) == 2


def test_cli_counts_in_any_cell_order(tmp_path, capsys):
    core, aux = CELLS.split(".subckt aux")
    for order in (CELLS, ".subckt aux" + aux + core):
        path = tmp_path / "cells.spice"
        path.write_text(order)
        assert wells.main([str(path), "--levels", str(CASES / "wells_levels.spice")]) == 0
        out = capsys.readouterr().out
        assert "own_wells = 2" in out and "unmodelled_wells = 1" in out


@pytest.mark.parametrize("cells, levels", [
    (CELLS.replace("XM3 py py pq pq sg13_hv_pmos", "XM3 py py pq sg13_hv_pmos"), LEVELS),
    (CELLS.replace(".ends\n.subckt aux", ".subckt aux"), LEVELS),
    (CELLS, LEVELS.replace("pietrim_open", "other")),
    (CELLS, LEVELS.replace("xwell_bias bias vss", "xwell_bias bias vdd")),
    (CELLS, LEVELS.replace("xwell_bias bias vss ddnwpsub w=18.3u l=11.72u", "cwell_bias bias vdd 33f")),
    (CELLS, LEVELS.replace("xa vdd vss out aux", "xa vdd vss out aux\nxc2 vdd vss bias mid core")),
])
def test_garbled_netlists_fail(cells, levels):
    with pytest.raises(DataError):
        results(cells, levels)


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    assert wells.main([str(tmp_path / "none.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert wells.main([str(empty)]) == 1
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wells.main([]) == 1
    assert "error" in capsys.readouterr().err
