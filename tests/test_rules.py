import os

import klayout.db as kdb
import pytest

from pietrim import DataError, rules

# GDS numbers written out here, not taken from the module, so a wrong layer in either shows up
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, children=(), dbu=0.001):
    """A GDS with a TOP cell of (layer, (x1, y1, x2, y2) um) boxes and placed subcells (shapes, [(dx, dy) um])."""
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    for number, (child_shapes, offsets) in enumerate(children):
        child = layout.create_cell(f"CHILD{number}")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
        for dx, dy in offsets:
            top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DVector(dx, dy))))
    layout.write(str(path))
    return path


def tie(x, y, contacted=True):
    """A 1 um P+ substrate tie with its lower left corner at (x, y)."""
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contacted:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def lub(tmp_path, shapes, children=()):
    return rules.lub_violations(write_gds(tmp_path / "cell.gds", shapes, children))


# LU.b: the tie spans x 0 to 1 um, so an N+ area starting at x = 1 + gap is gap um away

@pytest.mark.parametrize(
    "areas, expected",
    [
        ([(16, 0, 18, 2)], 0),
        ([(26, 0, 28, 2)], 1),
        ([(26, 0, 28, 2), (40, 0, 42, 2)], 2),
        ([(11, 0, 20.9, 2)], 0),
        ([(11, 0, 21.1, 2)], 1),
        ([(11, 0, 41, 2)], 1),
        ([(3, 0, 41, 2), (3, 5, 41, 7)], 2),
    ],
    ids=["15um", "25um", "two_far", "edge_at_19p9um", "edge_at_20p1um", "part_of_large_area", "two_large_areas"],
)
def test_lub_distance_to_tie(tmp_path, areas, expected):
    shapes = tie(0, 0)
    for area in areas:
        shapes += nplus(*area)
    assert lub(tmp_path, shapes) == expected


def test_lub_distance_is_euclidean(tmp_path):
    # far corners at 14 * sqrt(2) = 19.8 um pass, near corners at 14.5 * sqrt(2) = 20.5 um fail
    assert lub(tmp_path, tie(0, 0) + nplus(14.5, 14.5, 15, 15)) == 0
    assert lub(tmp_path, tie(0, 0) + nplus(15.5, 15.5, 16, 16)) == 1


def test_lub_nplus_in_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0, 42, 2) + [(NWELL, (38, -2, 44, 4))]
    assert lub(tmp_path, shapes) == 0


def test_lub_pwell_block_removes_pwell(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0, 42, 2) + [(PWELL_BLOCK, (38, -2, 44, 4))]
    assert lub(tmp_path, shapes) == 0


def test_lub_pplus_active_is_not_nplus(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0, 42, 2) + [(PSD, (39, -1, 43, 3))]
    assert lub(tmp_path, shapes) == 0


def test_lub_uncontacted_tie_does_not_count(tmp_path):
    assert lub(tmp_path, tie(0, 0, contacted=False) + nplus(5, 0, 7, 2)) == 1


def test_lub_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (-1, -1, 2, 2))] + nplus(5, 0, 7, 2)
    assert lub(tmp_path, shapes) == 1


def test_lub_without_tie_flags_every_area(tmp_path):
    assert lub(tmp_path, nplus(0, 0, 2, 2) + nplus(5, 0, 7, 2) + nplus(10, 0, 12, 2)) == 3


def test_lub_flattens_subcells(tmp_path):
    device = nplus(0, 0, 2, 2)
    children = [(device, [(16, 0), (26, 0), (40, 0)]), (tie(0, 0), [(0, 0)])]
    assert lub(tmp_path, [], children) == 2


def test_lub_needs_active(tmp_path):
    path = write_gds(tmp_path / "metal.gds", [(METAL1, (0, 0, 1, 1))])
    with pytest.raises(DataError, match="no Activ"):
        rules.lub_violations(path)
    assert rules.main([str(path)]) != 0


# wide-metal spacing

def line_pair(layer, width, gap, run, other_width=None, length=None):
    """A line of the given width and a second line beside it at gap, parallel over run (um)."""
    other_width = width if other_width is None else other_width
    length = run if length is None else length
    return [
        (layer, (0, 0, width, length)),
        (layer, (width + gap, 0, width + gap + other_width, run)),
    ]


def wide_stub(length):
    """A 0.2 um Metal1 line, 5 um long, widened to 0.5 um over length, 0.21 um from a second line."""
    return [
        (METAL1, (0.3, 0, 0.5, 5)),
        (METAL1, (0, 1, 0.5, 1 + length)),
        (METAL1, (0.71, 0, 0.91, 5)),
    ]


def wide(tmp_path, shapes):
    path = write_gds(tmp_path / "metal.gds", shapes)
    found = rules.wide_space_by_rule(path)
    assert rules.wide_space_violations(path) == sum(found.values())
    return {name: count for name, count in found.items() if count}


@pytest.mark.parametrize(
    "shapes, expected",
    [
        (line_pair(METAL1, 0.5, 0.21, 2, other_width=0.2), {"M1.e": 1}),
        (line_pair(METAL1, 0.5, 0.23, 2, other_width=0.2), {}),
        (line_pair(METAL1, 0.2, 0.21, 2), {}),
        (line_pair(METAL1, 0.3, 0.21, 2, other_width=0.2), {}),
        (line_pair(METAL1, 0.31, 0.21, 2, other_width=0.2), {"M1.e": 1}),
        (line_pair(METAL1, 0.5, 0.21, 0.8, other_width=0.2, length=5), {}),
        (line_pair(METAL1, 0.5, 0.21, 1.2, other_width=0.2, length=5), {"M1.e": 1}),
        (line_pair(METAL1, 0.5, 0.21, 2), {"M1.e": 1}),
        (wide_stub(0.8), {}),
        (wide_stub(1.5), {"M1.e": 1}),
        (line_pair(METAL2, 0.5, 0.23, 2, other_width=0.2), {"M2.e": 1}),
        (line_pair(METAL2, 0.5, 0.25, 2, other_width=0.2), {}),
        (line_pair(METAL2, 0.35, 0.23, 2, other_width=0.2), {}),
        (line_pair(METAL3, 12, 0.5, 12), {"M3.f": 1}),
        (line_pair(METAL3, 12, 0.61, 12), {}),
        (line_pair(METAL3, 9.9, 0.5, 12), {}),
        (line_pair(METAL3, 12, 0.5, 9.9), {}),
        (line_pair(METAL3, 12, 0.21, 12), {"M3.e": 1, "M3.f": 1}),
        (line_pair(TOPMETAL2, 6, 4, 60), {"TM2.bR": 1}),
        (line_pair(TOPMETAL2, 6, 5.1, 60), {}),
        (line_pair(TOPMETAL2, 6, 4, 40), {}),
        (line_pair(TOPMETAL2, 4.9, 4, 60), {}),
    ],
    ids=[
        "m1_wide_0p21", "m1_wide_0p23", "m1_narrow_pair", "m1_width_0p30", "m1_width_0p31",
        "m1_run_0p8", "m1_run_1p2", "m1_two_wide_lines", "m1_wide_stub_0p8", "m1_wide_stub_1p5", "m2_wide_0p23", "m2_wide_0p25",
        "m2_width_0p35", "m3_12um_0p5", "m3_12um_0p61", "m3_width_9p9", "m3_run_9p9",
        "m3_12um_0p21_both_rules", "tm2_6um_4um", "tm2_5p1um", "tm2_run_40", "tm2_width_4p9",
    ],
)
def test_wide_space(tmp_path, shapes, expected):
    assert wide(tmp_path, shapes) == expected


@pytest.mark.parametrize("number, layer", [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)])
def test_wide_space_layer_numbers(tmp_path, number, layer):
    assert wide(tmp_path, line_pair(layer, 0.5, 0.23, 2, other_width=0.2)) == {f"M{number}.e": 1}


def test_wide_space_ignores_other_layers(tmp_path):
    shapes = line_pair((8, 2), 0.5, 0.05, 2) + line_pair(TOPMETAL1, 6, 0.5, 60)
    assert wide(tmp_path, shapes) == {}


def test_wide_space_inductor_is_not_wide(tmp_path):
    shapes = line_pair(TOPMETAL2, 6, 4, 60) + [(IND, (-1, -1, 17, 61))]
    assert wide(tmp_path, shapes) == {}


def test_wide_space_counts_each_gap(tmp_path):
    shapes = [
        (METAL1, (0, 0, 0.5, 2)),
        (METAL1, (0.71, 0, 0.91, 2)),
        (METAL1, (-0.41, 0, -0.21, 2)),
        (METAL1, (5, 0, 5.5, 2)),
        (METAL1, (5.71, 0, 5.91, 2)),
    ]
    assert wide(tmp_path, shapes) == {"M1.e": 3}


def test_wide_space_flattens_subcells(tmp_path):
    line = [(METAL2, (0, 0, 0.5, 2))]
    path = write_gds(tmp_path / "metal.gds", [], [(line, [(0, 0), (0.73, 0), (3, 0)])])
    assert rules.wide_space_by_rule(path)["M2.e"] == 1


def test_half_nanometre_database_unit(tmp_path):
    shapes = tie(0, 0) + nplus(16, 0, 18, 2) + nplus(26, 0, 28, 2) + line_pair(METAL1, 0.5, 0.21, 2, other_width=0.2)
    path = write_gds(tmp_path / "fine.gds", shapes, dbu=0.0005)
    assert rules.lub_violations(path) == 1
    assert rules.wide_space_by_rule(path)["M1.e"] == 1


# command line

def test_cli_prints_both_counts_per_file(tmp_path, capsys):
    near = write_gds(tmp_path / "near.gds", tie(0, 0) + nplus(16, 0, 18, 2))
    far = write_gds(
        tmp_path / "far.gds",
        tie(0, 0) + nplus(26, 0, 28, 2) + line_pair(METAL2, 0.5, 0.23, 2, other_width=0.2),
    )
    assert rules.main([str(near), str(far)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if not line.startswith("* CELL: TOP")] == [
        "lub_violations = 0",
        "wide_space_violations = 0",
        "lub_violations = 1",
        "wide_space_violations = 1",
    ]
    assert len(lines) == 6


def test_cli_top_cell_by_name(tmp_path, capsys):
    path = write_gds(tmp_path / "cell.gds", [], [(tie(0, 0) + nplus(26, 0, 28, 2), [(0, 0)])])
    assert rules.main(["--top", "CHILD0", str(path)]) == 0
    assert "lub_violations = 1" in capsys.readouterr().out


# input that can't be checked

def empty_cell(path):
    layout = kdb.Layout()
    layout.create_cell("TOP")
    layout.write(str(path))


def no_cell(path):
    kdb.Layout().write(str(path))


def two_tops(path):
    layout = kdb.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(kdb.DBox(0, 0, 1, 1))
    layout.write(str(path))


def random_bytes(path):
    path.write_bytes(os.urandom(4096))


def truncated(path):
    write_gds(path, tie(0, 0) + nplus(26, 0, 28, 2))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


def oasis(path):
    layout = kdb.Layout()
    layout.create_cell("TOP").shapes(layout.layer(*ACTIV)).insert(kdb.DBox(0, 0, 1, 1))
    layout.write(str(path.with_suffix(".oas")))
    path.with_suffix(".oas").rename(path)


def text_file(path):
    path.write_text("Activ 0 0 1 1\n")


@pytest.mark.parametrize(
    "make, message",
    [
        (None, "no such file"),
        (random_bytes, "not a GDS"),
        (text_file, "not a GDS"),
        (oasis, "not a GDS"),
        (truncated, "garbled"),
        (empty_cell, "empty"),
        (no_cell, "no top cell"),
        (two_tops, "2 top cells"),
    ],
    ids=["missing", "random_bytes", "text", "oasis", "truncated", "empty_cell", "no_cell", "two_tops"],
)
def test_bad_input_fails(tmp_path, capsys, make, message):
    path = tmp_path / "bad.gds"
    if make is not None:
        make(path)
    with pytest.raises(DataError, match=message):
        rules.lub_violations(path)
    with pytest.raises(DataError, match=message):
        rules.wide_space_violations(path)
    assert rules.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert "error:" in captured.err
    assert "violations" not in captured.out


def test_unknown_top_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "cell.gds", tie(0, 0))
    with pytest.raises(DataError, match="no cell named"):
        rules.lub_violations(path, "nokit")
    assert rules.main(["--top", "nokit", str(path)]) != 0


def test_bad_file_among_good_still_fails(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", tie(0, 0) + nplus(16, 0, 18, 2))
    assert rules.main([str(good), str(tmp_path / "missing.gds")]) != 0
    captured = capsys.readouterr()
    assert captured.out.count("lub_violations = 0") == 1
    assert "missing.gds" in captured.err
