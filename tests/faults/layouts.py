"""Deliberate test faults in copies of a layout, for the sign-off gates' must-fail cases.

Each fault works in place on a klayout.db cell (flattening it first where it looks at shapes) that
`write_damaged` read from one GDS and writes to another: the layout it was read from is not changed.
Each returns what it changed, so that a test can say where the defect is.
"""
from pathlib import Path
from typing import Callable, NamedTuple

import klayout.db as db

from zith import kit, rules, spec
from zith.signoff import boundary_box, read_layout


class Squeeze(NamedTuple):
    strip: db.Box        # the piece added to one shape, facing its neighbour
    space_before: int    # dbu; for crowd_cell_edge, to a copy mirrored beside the cell
    space_after: int     # dbu


RAILS = ("VDD", "VSS")


def write_damaged(gds: Path, topcell: str, out_gds: Path, damage: Callable, *args, **kwargs):
    """Deliberate test fault: writes out_gds, a copy of gds with damage(layout, cell, ...) applied to
    topcell (one of the faults below); returns the damage's result."""
    layout = read_layout(gds)
    result = damage(layout, layout.cell(topcell), *args, **kwargs)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return result


def squeeze_space(layout: db.Layout, cell: db.Cell, layer_name: str, rule_name: str,
                  under_nm: int = None) -> Squeeze:
    """Deliberate test fault: brings the closest pair of shapes on a layer that keeps the rule's space
    to rule − under_nm.

    The facing edge of one shape is pushed toward the other (a strip is added), so nothing else moves.
    Only pairs facing each other squarely (projection metric) are considered.
    """
    li = _layer_index(layout, layer_name)
    cell.flatten(-1, True)
    rule = _to_dbu(layout, rules.nm(rule_name))
    target = rule - _to_dbu(layout, _under(under_nm))
    merged = db.Region(cell.begin_shapes_rec(li)).merged()
    pairs = [p for p in merged.isolated_check(10 * rule, False, db.Metrics.Projection).each()
             if p.distance() >= rule and _is_manhattan(p.second)]
    if not pairs:
        raise ValueError(f"no two shapes on {layer_name} face each other at or above {rule_name}")
    pair = min(pairs, key=lambda p: (p.distance(), -p.second.length(), str(p)))
    strip = _strip_toward(pair.second, pair.first, pair.distance() - target)
    cell.shapes(li).insert(strip)
    return Squeeze(strip, pair.distance(), target)


def crowd_cell_edge(layout: db.Layout, cell: db.Cell, layer_name: str, rule_name: str,
                    under_nm: int = None) -> Squeeze:
    """Deliberate test fault: stretches the shape nearest the right cell edge toward it, to half of
    rule − under_nm, on the grid.

    The cell alone stays clean; mirrored beside itself (or beside a neighbour keeping half the rule)
    the space across the edge is rule − under_nm or one grid step less (170 nm for M1_b 180, under 5).
    Shapes spanning the whole width (rails) are left alone.
    """
    li = _layer_index(layout, layer_name)
    cell.flatten(-1, True)
    edge_x = boundary_box(layout, cell).right
    inner = [p for p in db.Region(cell.begin_shapes_rec(li)).merged().each() if p.bbox().right < edge_x]
    if not inner:
        raise ValueError(f"no {layer_name} shape of {cell.name} short of its right edge")
    shape = max(inner, key=lambda p: (p.bbox().right, -p.bbox().bottom))
    facing = max((e for e in shape.each_edge() if e.dx() == 0 and e.p1.x == shape.bbox().right),
                 key=lambda e: e.length())
    grid = _to_dbu(layout, rules.nm("grid"))
    keep = (_to_dbu(layout, rules.nm(rule_name)) - _to_dbu(layout, _under(under_nm))) // (2 * grid) * grid
    if edge_x - facing.p1.x <= keep:
        raise ValueError(f"{layer_name} of {cell.name} is already within {keep} dbu of the right edge")
    strip = db.Box(facing.p1, db.Point(edge_x - keep, facing.p2.y))
    cell.shapes(li).insert(strip)
    return Squeeze(strip, 2 * (edge_x - facing.p1.x), 2 * keep)


def _sole_contacts(layout: db.Layout, cell: db.Cell) -> list:
    """Cont shapes that alone join their Metal1 shape to a piece of diffusion or poly, bottom-left first."""
    cell.flatten(-1, True)
    metal = _polygons(layout, cell, "Metal1.drawing")
    lower = _lower_pieces(layout, cell)
    groups = {}
    for shape in _shapes(layout, cell, "Cont.drawing"):
        key = (_index_at(metal, shape.bbox().center()), _index_at(lower, shape.bbox().center()))
        if None not in key:
            groups.setdefault(key, []).append(shape)
    sole = [shapes[0] for shapes in groups.values() if len(shapes) == 1]
    return sorted(sole, key=lambda s: (s.bbox().bottom, s.bbox().left))


def remove_only_contact_of_node(layout: db.Layout, cell: db.Cell, which: int = 0) -> db.Box:
    """Deliberate test fault: deletes a contact on which a node's connection depends; returns where it
    was."""
    sole = _sole_contacts(layout, cell)
    if not sole:
        raise ValueError(f"every contact of {cell.name} has a parallel one")
    shape = sole[which]
    box = shape.bbox()
    shape.delete()
    return box


def cut_inner_node(layout: db.Layout, cell: db.Cell) -> db.Box:
    """Deliberate test fault: splits the Metal1 shape of an unlabelled net between contacts that land
    on different pieces; in a cell with no such shape (zith_nand5_1, whose inner nodes are all shared
    diffusion), the Metal1 shape of a signal pin instead, its pin shapes cut along with it, so that one
    piece keeps the label and the other leaves the net.

    The slit is M1_b wide and crosses the whole shape; returns the slit (clipped to the shape).
    """
    cell.flatten(-1, True)
    slit_width = _to_dbu(layout, rules.nm("M1_b"))
    labelled = _label_points(layout, cell)
    signal = [pos for text, pos in _texts(layout, cell) if text not in RAILS]
    lower = _lower_pieces(layout, cell)
    contacts = [s.bbox() for s in _shapes(layout, cell, "Cont.drawing")]
    polygons = _polygons(layout, cell, "Metal1.drawing")
    unlabelled = [poly for poly in polygons if not any(poly.inside(p) for p in labelled)]
    pinned = [poly for poly in polygons if any(poly.inside(p) for p in signal)]
    for poly in unlabelled + pinned:
        inside = [(c, _index_at(lower, c.center())) for c in contacts if poly.inside(c.center())]
        slit = _separating_slit(poly.bbox(), [c for c in inside if c[1] is not None], slit_width)
        if slit is not None:
            cut = db.Region(slit) & db.Region(poly)
            li = _layer_index(layout, "Metal1.drawing")
            metal = db.Region(cell.begin_shapes_rec(li)) - cut
            cell.shapes(li).clear()
            cell.shapes(li).insert(metal.merged())
            pin_shapes = cell.shapes(_layer_index(layout, "Metal1.pin"))
            for shape in [s for s in pin_shapes.each() if not (db.Region(s.bbox()) & cut).is_empty()]:
                for piece in (db.Region(shape.bbox()) - cut).each():
                    pin_shapes.insert(piece.bbox())
                pin_shapes.erase(shape)
            return cut.bbox()
    raise ValueError(f"{cell.name} has no Metal1 shape joining two separate pieces that a slit can split")


def pin_as_polygon(layout: db.Layout, cell: db.Cell, pin: str) -> db.Polygon:
    """Deliberate test fault: draws the pin shapes of `pin` as one merged polygon again (as the
    generator once did).

    Returns the polygon; raises if the pin is a single rectangle, which no merge can make a polygon."""
    li = _layer_index(layout, "Metal1.pin")
    label = next(p for t, p in _texts(layout, cell) if t == pin)
    probe = db.Region(db.Box(label, label).enlarged(1, 1))
    shapes = db.Region(cell.shapes(li))
    carrying = shapes.merged().interacting(probe)
    polygons = list(carrying.each())
    if len(polygons) != 1 or polygons[0].is_box():
        raise ValueError(f"pin {pin} of {cell.name} is not several rectangles making one polygon")
    cell.shapes(li).clear()
    cell.shapes(li).insert(shapes.merged().not_interacting(probe).decompose_trapezoids_to_region(
        db.Polygon.TD_htrapezoids))
    cell.shapes(li).insert(polygons[0])
    return polygons[0]


def pins_as_polygons(gds: Path, topcell: str, folder: Path) -> dict:
    """Deliberate test fault: for each signal pin drawn as several rectangles, a copy of the layout
    with that pin drawn as one polygon (pin_as_polygon); {pin: the copy, folder/<topcell>.<pin>_polygon.gds}."""
    drawn = read_layout(gds)
    copies = {}
    for pin in _multi_rectangle_pins(drawn, drawn.cell(topcell)):
        copies[pin] = Path(folder) / f"{topcell}.{pin}_polygon.gds"
        write_damaged(gds, topcell, copies[pin], pin_as_polygon, pin)
    return copies


def _multi_rectangle_pins(layout: db.Layout, cell: db.Cell) -> list:
    """The signal pins (not VDD, VSS) drawn as several rectangles that merge into one polygon: the
    pins pin_as_polygon can damage."""
    pins = db.Region(cell.shapes(_layer_index(layout, "Metal1.pin"))).merged()
    found = []
    for text, at in _texts(layout, cell):
        carrying = pins.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
        if text not in ("VDD", "VSS") and not next(carrying.each()).is_box():
            found.append(text)
    return sorted(found)


def swap_labels(layout: db.Layout, cell: db.Cell, a: str, b: str) -> tuple:
    """Deliberate test fault: exchanges the names of two pin labels, as if the layout's inputs a and b
    were swapped."""
    li = _layer_index(layout, "Metal1.text")
    moved = []
    for shape in cell.shapes(li).each():
        if shape.is_text() and shape.text_string in (a, b):
            text = shape.text
            text.string = b if text.string == a else a
            shape.text = text
            moved.append(text.string)
    if sorted(moved) != sorted((a, b)):
        raise ValueError(f"{cell.name} has not one label each for {a} and {b}")
    return a, b


def _texts(layout, cell) -> list:
    return [(s.text_string, s.text_pos) for s in _shapes(layout, cell, "Metal1.text") if s.is_text()]


def _under(under_nm) -> int:
    """How far a must-fail case breaks its rule (nm): spec/limits.json drc_under_by_nm unless given."""
    return spec.value("limits", "drc_under_by_nm") if under_nm is None else under_nm


def _to_dbu(layout: db.Layout, nm: int) -> int:
    return int(round(nm * rules.DBU_UM / layout.dbu))


def _layer_index(layout: db.Layout, name: str) -> int:
    li = layout.find_layer(*kit.layer(name))
    if li is None:
        raise ValueError(f"the layout has no {name} layer")
    return li


def _shapes(layout, cell, name) -> list:
    li = layout.find_layer(*kit.layer(name))
    return [] if li is None else list(cell.shapes(li).each())


def _polygons(layout, cell, name) -> list:
    li = layout.find_layer(*kit.layer(name))
    return [] if li is None else list(db.Region(cell.begin_shapes_rec(li)).merged().each())


def _lower_pieces(layout, cell) -> list:
    """What a contact can land on, each piece a node of its own: poly, and Activ cut by the gates."""
    activ = db.Region(cell.begin_shapes_rec(_layer_index(layout, "Activ.drawing")))
    poly = db.Region(cell.begin_shapes_rec(_layer_index(layout, "GatPoly.drawing")))
    return list((activ - poly).merged().each()) + list(poly.merged().each())


def _index_at(polygons: list, point: db.Point):
    return next((i for i, p in enumerate(polygons) if p.inside(point)), None)


def _label_points(layout, cell) -> list:
    names = ("Metal1.text", "Metal1.pin")
    return [s.bbox().center() for name in names for s in _shapes(layout, cell, name)]


def _separating_slit(bbox: db.Box, contacts: list, width: int):
    """A slit across bbox between two runs of contacts that share no diffusion/poly piece."""
    for axis in ("x", "y"):
        lo = (lambda b: b.left) if axis == "x" else (lambda b: b.bottom)
        hi = (lambda b: b.right) if axis == "x" else (lambda b: b.top)
        ordered = sorted(contacts, key=lambda c: lo(c[0]))
        for i in range(1, len(ordered)):
            before, after = ordered[:i], ordered[i:]
            gap_lo, gap_hi = max(hi(c) for c, _ in before), min(lo(c) for c, _ in after)
            if gap_hi - gap_lo < width or {p for _, p in before} & {p for _, p in after}:
                continue
            mid = (gap_lo + gap_hi) // 2
            if axis == "x":
                return db.Box(mid - width // 2, bbox.bottom - 1, mid + width - width // 2, bbox.top + 1)
            return db.Box(bbox.left - 1, mid - width // 2, bbox.right + 1, mid + width - width // 2)
    return None


def _is_manhattan(edge: db.Edge) -> bool:
    return edge.dx() == 0 or edge.dy() == 0


def _strip_toward(edge: db.Edge, other: db.Edge, length: int) -> db.Box:
    """The box swept by `edge` moved `length` toward the parallel edge `other`."""
    if edge.dx() == 0:
        step = db.Vector(length if other.p1.x > edge.p1.x else -length, 0)
    else:
        step = db.Vector(0, length if other.p1.y > edge.p1.y else -length)
    return db.Box(edge.p1, edge.p2 + step)
