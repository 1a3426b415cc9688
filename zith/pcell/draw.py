"""Draw a placed and routed row into a klayout.db cell: strips, straight gates, pads and bars, contacts,
Metal1, and pins as the kit draws them (rectangles on Metal1.pin inside Metal1, the label inside one)."""
import klayout.db as db

from zith import rules
from zith.pcell.grid import DIRECTIONS, holds_grid_point
from zith.template import load
from zith.template.draw import draw_frame, layer_index

def _box(xc, yc, half_x, half_y):
    return db.Box(xc - half_x, yc - half_y, xc + half_x, yc + half_y)


def close_gaps(reg: db.Region) -> db.Region:
    """Fill the notches and holes narrower than the Metal1 space that a net's own squares, caps and
    wires leave between them (a closing by half the space: the outline elsewhere is unchanged)."""
    half = rules.nm("M1_b") // 2
    return reg.merged().sized(half).sized(-half).merged()


class RowDrawing:
    """The shapes of one routed row in cell coordinates (the cell's left edge at x = 0)."""

    def __init__(self, plan, lat, width, gate_columns, owner, contacts, pads):
        self.plan, self.lat, self.width = plan, lat, width
        self.gates, self.owner, self.contacts, self.pads = gate_columns, owner, contacts, pads
        self.cont_half = rules.nm("Cnt_a") // 2
        self.wire_half = rules.nm("M1_a") // 2
        self.act_margin = self.cont_half + rules.nm("Cnt_c")
        self.pad_half = self.cont_half + rules.nm("Cnt_d")
        self.gate_half = rules.nm("Gat_a") // 2

    def x(self, column):
        return self.lat.x(column)

    def y(self, row):
        return self.lat.row_y[row]

    def gate_x(self, k):
        return self.lat.gate_x(self.gates[k])

    def activ(self) -> list:
        boxes = []
        for strip, (y0, y1) in (("n", self.lat.n_act), ("p", self.lat.p_act)):
            diffs = [d for d in self.plan.diffusions if d.strip == strip]
            for first, last in _islands(diffs):
                boxes.append(db.Box(self._end_x(strip, first, -1), y0, self._end_x(strip, last, 1), y1))
        return boxes

    def _end_x(self, strip, diffusion, side):
        """Outer x of an island's end diffusion (side -1 left, +1 right): past its contact column, or
        past its gate by the source/drain extension when it has no contact."""
        gate = diffusion.right if side < 0 else diffusion.left
        if diffusion.contacted:
            column = self.gates[gate] + (self.lat.contact_right if side > 0 else -self.lat.contact_left)
            return self.x(column) + side * self.act_margin
        return self.gate_x(gate) + side * (self.gate_half + rules.nm("Act_c"))

    def poly(self) -> list:
        boxes = []
        for k in range(len(self.plan.gates)):
            gx = self.gate_x(k)
            boxes.append(db.Box(gx - self.gate_half, self.lat.poly_y[0], gx + self.gate_half, self.lat.poly_y[1]))
        for (c, r), grp in self.pads:
            boxes.append(_box(self.x(c), self.y(r), self.pad_half, self.pad_half))
            if grp.last > grp.first:
                boxes.append(db.Box(self.gate_x(grp.first) - self.gate_half, self.y(r) - self.gate_half,
                                    self.gate_x(grp.last) + self.gate_half, self.y(r) + self.gate_half))
        return boxes

    def cuts(self) -> list:
        return [_box(self.x(c), self.y(r), self.cont_half, self.cont_half) for (c, r), _, _, _ in self.contacts]

    def metal1_by_net(self) -> dict:
        nets = {}
        w = self.wire_half
        rail_y = {"VSS": 0, "VDD": load().row_height}
        top = len(self.lat.row_y) - 1
        for (c, r), net in self.owner.items():
            reg = nets.setdefault(net, db.Region())
            reg.insert(_box(self.x(c), self.y(r), w, w))
            for q in ((c + 1, r), (c, r + 1)):
                if self.owner.get(q) == net:
                    reg.insert(db.Box(self.x(c) - w, self.y(r) - w, self.x(q[0]) + w, self.y(q[1]) + w))
            if (net, r) in (("VSS", 0), ("VDD", top)):
                y0, y1 = sorted((rail_y[net], self.y(r)))
                reg.insert(db.Box(self.x(c) - w, y0, self.x(c) + w, y1))
        cap = self.lat.endcap
        for (c, r), _, net, caps in self.contacts:
            for d in caps:
                dc, dr = DIRECTIONS[d]
                xc, yc = self.x(c) + dc * (w + cap // 2), self.y(r) + dr * (w + cap // 2)
                half_x, half_y = (w, cap // 2) if dc == 0 else (cap // 2, w)
                nets[net].insert(_box(xc, yc, half_x, half_y))
        return {net: close_gaps(reg) for net, reg in nets.items()}


def _islands(diffs) -> list:
    """(first, last) diffusion of each Activ island of one strip, left to right."""
    found, first = [], None
    for d in diffs:
        if d.left is None:
            first = d
        if d.right is None:
            found.append((first, d))
    return found


def draw_cell(layout: db.Layout, name: str, drawing: RowDrawing, pin_nets, grid: tuple) -> db.Cell:
    t = load()
    cell = layout.create_cell(name)
    draw_frame(layout, cell, drawing.width, t)
    for layer_name, boxes in (("Activ.drawing", drawing.activ()), ("GatPoly.drawing", drawing.poly()),
                              ("Cont.drawing", drawing.cuts())):
        li = layer_index(layout, layer_name)
        region = db.Region()
        for b in boxes:
            region.insert(b)
        cell.shapes(li).insert(region.merged())
    m1 = layer_index(layout, "Metal1.drawing")
    pin = layer_index(layout, "Metal1.pin")
    text = layer_index(layout, "Metal1.text")
    metal = drawing.metal1_by_net()
    for net in sorted(metal):
        cell.shapes(m1).insert(metal[net])
        if net in pin_nets:
            rects = pin_rectangles(metal[net])
            for box in rects:
                cell.shapes(pin).insert(box)
            at = label_point(rects, grid)
            cell.shapes(text).insert(db.Text(net, db.Trans(at.x, at.y)))
    merge_layer(cell, m1)
    return cell


def pin_rectangles(region: db.Region) -> list:
    """The net's Metal1 as rectangles, as the kit draws pins (Magic reads a port only off boxes)."""
    slabs = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for poly in slabs.each():
        if not poly.is_box():
            raise ValueError(f"pin shape {poly} is not a rectangle (non-Manhattan Metal1?)")
        boxes.append(poly.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def merge_layer(cell, li):
    reg = db.Region(cell.shapes(li)).merged()
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg)


def label_point(rects: list, grid: tuple) -> db.Point:
    """A routing-grid point (k·gx, j·gy) strictly inside one of the pin rectangles."""
    gx, gy = grid
    for b in rects:
        if holds_grid_point(b.left, b.bottom, b.right, b.top, gx, gy):
            return db.Point((b.left // gx + 1) * gx, (b.bottom // gy + 1) * gy)
    raise ValueError("pin holds no routing-grid point")
