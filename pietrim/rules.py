"""Latch-up tie distance (LU.b) and wide-metal spacing of a GDS cell, measured with klayout.db."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .errors import DataError

# GDS layer and datatype, as layers_def.drc of the kit's KLayout deck reads them
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

GDS_HEADER = b"\x00\x06\x00\x02"

LU_B_UM = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float
    exclude: tuple = ()


# Values from sg13g2_tech_default.json (M1_e, M1_f, Mn_e, Mn_f, TM2_bR). TM2.bR is a
# recommended rule in the kit, and the kit takes the inductor (IND) out of its wide TopMetal2.
METALN = {2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
WIDE_RULES = (
    [WideRule("M1.e", METAL1, 0.30, 1.0, 0.22), WideRule("M1.f", METAL1, 10.0, 10.0, 0.60)]
    + [
        rule
        for n, layer in METALN.items()
        for rule in (WideRule(f"M{n}.e", layer, 0.39, 1.0, 0.24), WideRule(f"M{n}.f", layer, 10.0, 10.0, 0.60))
    ]
    + [WideRule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, exclude=(IND,))]
)


@dataclass
class RuleFigures:
    cell: str
    path: str
    width_um: float
    height_um: float
    nfet_areas: int
    ties: int
    lub: int
    wide_by_rule: dict = field(default_factory=dict)

    @property
    def wide_space(self):
        return sum(self.wide_by_rule.values())


@dataclass
class Cell:
    layout: kdb.Layout
    cell: kdb.Cell
    path: Path

    def to_dbu(self, um):
        return int(round(um / self.layout.dbu))

    def region(self, layer):
        """Every shape of one layer, flattened through the hierarchy and merged."""
        index = self.layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index)).merged()


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise DataError(f"{path}: can't read the file ({error.strerror})") from error

    # KLayout reads OASIS, CIF, DXF and more without complaint, so the GDS header is checked first
    if head != GDS_HEADER:
        raise DataError(f"{path}: not a GDS stream (no HEADER record at the start)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DataError(f"{path}: garbled GDS ({str(error).splitlines()[0]})") from error

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise DataError(f"{path}: no cell named {top}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise DataError(f"{path}: empty layout, no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise DataError(f"{path}: {len(tops)} top cells ({names}), name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise DataError(f"{path}: cell {cell.name} is empty")
    return Cell(layout, cell, path)


def open_cell(source, top=None):
    return source if isinstance(source, Cell) else load(source, top)


def disk(radius):
    """A polygon whose edges touch a circle of radius (dbu) from outside, so it covers the circle."""
    outer = radius / math.cos(math.pi / CIRCLE_POINTS) + 1
    angles = [2 * math.pi * step / CIRCLE_POINTS for step in range(CIRCLE_POINTS)]
    return kdb.Polygon([kdb.Point(round(outer * math.cos(a)), round(outer * math.sin(a))) for a in angles])


def latchup_regions(cell):
    """N+ FET active, contacted substrate ties, and the N+ parts beyond LU.b of every tie."""
    activ = cell.region(ACTIV)
    if activ.is_empty():
        layer = "{}/{}".format(*ACTIV)
        raise DataError(f"{cell.path}: cell {cell.cell.name} has no Activ ({layer}), so LU.b can't be checked")
    psd = cell.region(PSD)

    # pwell and nact_fet as in the kit's common derivations: PWell is the layout extent outside
    # NWell, PWell:block and the 1 nm rim of DigiSub, N+ Activ is Activ outside pSD and nSD:block
    extent = kdb.Region(cell.cell.bbox())
    digisub = cell.region(DIGISUB)
    digisub_rim = digisub - digisub.sized(-max(1, cell.to_dbu(0.001)))
    pwell = extent - cell.region(PWELL_BLOCK) - cell.region(NWELL) - digisub_rim
    nplus = activ - (psd + cell.region(NSD_BLOCK))
    nfet = nplus & pwell

    # ptap as the kit derives it (P+ Activ in PWell), kept only where a contact lands on it
    ties = (activ & psd & pwell).overlapping(cell.region(CONT))

    # The kit grows ties in 0.5 um octagon steps and flags only N+ areas that miss the grown
    # ties entirely. We grow by a disk, so the distance is Euclidean, and flag every N+ part
    # left outside, so a long device with one end beyond 20 um is caught.
    reach = ties.minkowski_sum(disk(cell.to_dbu(LU_B_UM))).merged()
    return nfet, ties, nfet - reach


def lub_violations(source, top=None):
    """Separate N+ FET active parts farther than 20 um from every contacted substrate tie."""
    return latchup_regions(open_cell(source, top))[2].count()


def projected_run(edge, other):
    """Length of the part of edge that projects onto other, in dbu."""
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    offsets = [(end.x - other.p1.x) * dx + (end.y - other.p1.y) * dy for end in (edge.p1, edge.p2)]
    ends = sorted(offset / length for offset in offsets)
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def wide_gaps(metal, wide, space, run):
    """Gaps narrower than space with a run longer than run (both dbu) where one side is wide metal."""
    # A two-layer separation check of metal against its own wide part (the kit's sep) misses a
    # gap between two wide lines, because the coinciding wide edge shields it. So every gap of
    # the layer is found with a space check, and a gap is kept where the wide part of one side
    # runs far enough along the other side.
    pairs = metal.space_check(space, False, kdb.Metrics.Euclidian, None, run + 1, None)
    wide_edges = wide.edges()
    markers = kdb.Region()
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            along = kdb.Edges(edge) & wide_edges
            if any(projected_run(part, other) >= run + 1 for part in along.each()):
                markers.insert(pair.polygon(0))
                break
    return markers.merged()


def wide_space_by_rule(source, top=None):
    """Wide-metal spacing markers of each rule, by rule name."""
    cell = open_cell(source, top)
    found = {}
    for rule in WIDE_RULES:
        metal = cell.region(rule.layer)
        candidates = metal
        for layer in rule.exclude:
            candidates = candidates - cell.region(layer)

        # wide part of the layer as in the kit: shrink by half the width and grow back
        half = cell.to_dbu(rule.width_um / 2)
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            found[rule.name] = 0
            continue
        space, run = cell.to_dbu(rule.space_um), cell.to_dbu(rule.run_um)
        found[rule.name] = wide_gaps(metal, wide, space, run).count()
    return found


def wide_space_violations(source, top=None):
    """Wide-metal spacing markers, summed over M1.e, M1.f, M2.e to M5.f and TM2.bR."""
    return sum(wide_space_by_rule(source, top).values())


def check(path, top=None):
    cell = load(path, top)
    nfet, ties, beyond = latchup_regions(cell)
    box = cell.cell.dbbox()
    return RuleFigures(
        cell=cell.cell.name,
        path=str(cell.path),
        width_um=box.width(),
        height_um=box.height(),
        nfet_areas=nfet.count(),
        ties=ties.count(),
        lub=beyond.count(),
        wide_by_rule=wide_space_by_rule(cell),
    )


def summary(figures):
    failing = [f"{name} {count}" for name, count in figures.wide_by_rule.items() if count]
    wide = ", ".join(failing) if failing else "none"
    return (
        f"* CELL: {figures.cell} ({figures.path}), {figures.width_um:.2f} x {figures.height_um:.2f} um, "
        f"{figures.nfet_areas} N+ FET areas, {figures.ties} substrate ties, wide-space markers: {wide}"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-metal spacing of GDS cells")
    parser.add_argument("gds", nargs="+", help="GDS file of a drawn cell")
    parser.add_argument("--top", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            figures = check(path, args.top)
        except DataError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        print(summary(figures))
        print(f"lub_violations = {figures.lub}")
        print(f"wide_space_violations = {figures.wide_space}")
    return status


if __name__ == "__main__":
    sys.exit(main())
