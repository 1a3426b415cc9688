"""Generate a catalogue cell's layout: parse its stages, order its gates, route Metal1, draw.

`python -m zith.pcell.generate zith_th22_1` writes build/gds/zith_th22_1.gds.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from zith import catalogue, rules
from zith.pcell import network, placement
from zith.pcell.draw import RowDrawing, draw_cell
from zith.pcell.grid import geometry_for
from zith.pcell.route import solve


class LayoutError(RuntimeError):
    pass


def _metal1_area_ok(drawing) -> bool:
    limit = rules.um("M1_d") / rules.DBU_UM ** 2
    return all(reg.area() >= limit for net, reg in drawing.metal1_by_net().items() if net not in ("VSS", "VDD"))


def plan(params: dict, candidates: int = 400, keep: int = 2):
    """The narrowest routed row among the first candidate gate orders: (row, geometry, drawing)."""
    stages = network.build_stages(params)
    geom = geometry_for(params["w_nmos"], params["w_pmos"])
    global_nets = set(params["inputs"]) | {s.node for s in stages} | {"VSS", "VDD"}
    pin_nets = tuple(params["outputs"]) + tuple(params["inputs"])
    found = []
    order = params.get("gate_order")
    rows = placement.rows_for_order(stages, order) if order else placement.rows(stages)[:candidates]
    for row in rows:
        solved = solve(row, geom, global_nets, pin_nets)
        if solved is None:
            continue
        drawing = RowDrawing(row, geom, *solved)
        if not _metal1_area_ok(drawing):
            continue
        left, right = drawing.bbox_of_devices()
        wire = len(solved[1].owner)
        found.append(((right - left, len(solved[1].contacts) * -1, wire), len(found), drawing))
        if len(found) >= keep:
            break
    if not found:
        raise LayoutError(f"{params['name']}: no row of gate order {order or '(searched)'} routes in Metal1")
    return min(found)[2]


def build(params: dict, layout: db.Layout = None) -> db.Cell:
    """Draw the cell described by `params` (a catalogue cell.json) into `layout`."""
    layout = layout or db.Layout()
    layout.dbu = rules.DBU_UM
    drawing = plan(params)
    return draw_cell(layout, params["name"], drawing, tuple(params["outputs"]) + tuple(params["inputs"]),
                     params["inputs"])


def write_gds(name: str, path: Path = None) -> Path:
    path = Path(path or catalogue.gds(name))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    build(catalogue.cell(name), layout)
    layout.write(str(path))
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="*", help="catalogue cell names (default: all)")
    ap.add_argument("--out", type=Path, help="output GDS (one cell only)")
    args = ap.parse_args(argv)
    names = args.cells or catalogue.names()
    for name in names:
        path = write_gds(name, args.out if len(names) == 1 else None)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
