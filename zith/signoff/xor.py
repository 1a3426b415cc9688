"""Is our cell a copy of a kit cell? XOR of Activ, GatPoly and Metal1 against every kit cell.

Cells are aligned by their boundaries' lower-left corners and compared in all four orientations
(as drawn, mirrored in x, mirrored in y, both). Equal on all three layers is a copy: FAIL.
"""
from pathlib import Path

import klayout
import klayout.db as db

from zith import catalogue, cli, kit
from zith.signoff import boundary_box, read_layout, verdict_main
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict

TOOL = "XOR"
LAYERS = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")
ORIENTATIONS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def find_equal_kit_cell(gds: Path, topcell: str) -> Verdict:
    kit_gds = kit.stdcell_gds()
    ours = read_layout(gds)
    version = f"klayout.db {klayout.__version__}"
    if not ours.has_cell(topcell):
        return Verdict(UNKNOWN, TOOL, version, topcell, {}, Path(gds), f"no cell {topcell} in {gds}")
    mine = aligned_layers(ours, ours.cell(topcell), db.Trans.R0)
    if all(region.is_empty() for region in mine.values()):
        return Verdict(UNKNOWN, TOOL, version, topcell, {}, Path(gds), f"{topcell} has none of {LAYERS}")
    library = read_layout(kit_gds)
    equal = [f"{cell.name} ({name})" for cell in library.each_cell() for name, trans in ORIENTATIONS.items()
             if _equal(mine, aligned_layers(library, cell, trans))]
    counts = {"kit_cells_compared": library.cells(), "equal_orientations": len(equal)}
    if equal:
        return Verdict(FAIL, TOOL, version, topcell, counts, kit_gds, "equal to kit cell " + ", ".join(equal))
    return Verdict(PASS, TOOL, version, topcell, counts, kit_gds, "differs from every kit cell")


def aligned_layers(layout: db.Layout, cell: db.Cell, turn: db.Trans) -> dict:
    """layer name -> merged region, turned by orientation, boundary's lower-left at the origin."""
    corner = boundary_box(layout, cell).transformed(turn).p1
    place = db.Trans(-corner.x, -corner.y) * turn
    regions = {}
    for name in LAYERS:
        li = layout.find_layer(*kit.layer(name))
        region = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        regions[name] = region.transformed(place).merged()
    return regions


def _equal(a: dict, b: dict) -> bool:
    return all(a[name].bbox() == b[name].bbox() and (a[name] ^ b[name]).is_empty() for name in LAYERS)


def main(argv=None) -> int:
    return verdict_main(lambda name, _: find_equal_kit_cell(catalogue.gds(name), name), argv, __doc__)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
