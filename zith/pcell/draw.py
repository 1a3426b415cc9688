"""Draw a placed and routed row into a klayout.db cell: strips, straight gates, contacts, Metal1, pins."""
import klayout.db as db

from zith import rules
from zith.pcell.placement import BREAK, is_gate
from zith.pcell.route import poly_groups
from zith.template import load
from zith.template.draw import draw_frame, layer_index


def _box(xc, yc, half_x, half_y):
    return db.Box(xc - half_x, yc - half_y, xc + half_x, yc + half_y)


def close_gaps(reg: db.Region) -> db.Region:
    """Fill the notches and holes narrower than the Metal1 space that a net's own squares, pads and
    wires leave between them (a closing by half the space: the outline elsewhere is unchanged)."""
    half = rules.nm("M1_b") // 2
    return reg.merged().sized(half).sized(-half).merged()


def _strip_spans(diff):
    """(first, last) diffusion column of each unbroken strip, given the row's gate list."""
    spans, start = [], 0
    for k, g in enumerate(diff):
        if g is BREAK:
            spans.append((start, k))
            start = k + 1
    spans.append((start, len(diff)))
    return spans


class RowDrawing:
    """Shapes of one row in local coordinates (column 0 at x = 0); `place` shifts them into a cell."""

    def __init__(self, row, geom, problem, solution):
        self.row, self.g, self.problem, self.sol = row, geom, problem, solution
        self.cont_half = rules.nm("Cnt_a") // 2
        self.wire_half = rules.nm("M1_a") // 2
        self.endcap = self.wire_half + rules.nm("M1_c1")
        self.act_margin = self.cont_half + rules.nm("Cnt_c")
        self.pad_half = self.cont_half + rules.nm("Cnt_d")
        self.gate_half = rules.nm("Gat_a") // 2

    def x(self, c):
        return c * self.g.half_pitch

    def y(self, j):
        return self.g.row_y[j]

    def activ(self):
        boxes = []
        for first, last in _strip_spans(self.row.gates):
            for (y0, y1) in (self.g.n_act, self.g.p_act):
                boxes.append(db.Box(self.x(2 * first) - self.act_margin, y0,
                                    self.x(2 * last) + self.act_margin, y1))
        return boxes

    def poly(self):
        boxes = []
        for k, g in enumerate(self.row.gates):
            if is_gate(g):
                boxes.append(db.Box(self.x(2 * k + 1) - self.gate_half, self.g.poly_y[0],
                                    self.x(2 * k + 1) + self.gate_half, self.g.poly_y[1]))
        poly_contacts = [node for node, kind in self.sol.contacts if kind == "poly"]
        for _, first, last in poly_groups(self.row):
            if last > first:
                yp = next(self.y(j) for c, j in poly_contacts if first <= c <= last)
                boxes.append(db.Box(self.x(first) - self.gate_half, yp - self.pad_half,
                                    self.x(last) + self.gate_half, yp + self.pad_half))
        for c, j in poly_contacts:
            boxes.append(_box(self.x(c), self.y(j), self.pad_half, self.pad_half))
        return boxes

    def contacts(self):
        return [_box(self.x(c), self.y(j), self.cont_half, self.cont_half) for (c, j), _ in self.sol.contacts]

    def metal1_by_net(self):
        nets = {}
        owner = self.sol.owner
        w = self.wire_half
        rail_y = {"VSS": self.g.vss_y, "VDD": self.g.vdd_y}
        for (c, j), net in owner.items():
            reg = nets.setdefault(net, db.Region())
            if (c, j) in self.sol.drops:
                y0, y1 = sorted((rail_y[net], self.y(j)))
                reg.insert(db.Box(self.x(c) - w, y0, self.x(c) + w, y1))
            reg.insert(_box(self.x(c), self.y(j), w, w))
            for nb in ((c + 1, j), (c, j + 1)):
                if owner.get(nb) == net:
                    reg.insert(db.Box(self.x(c) - w, self.y(j) - w, self.x(nb[0]) + w, self.y(nb[1]) + w))
        for (c, j), kind in self.sol.contacts:
            net = owner[(c, j)]
            if kind == "poly":
                nets[net].insert(_box(self.x(c), self.y(j), self.endcap, w))
            else:
                nets[net].insert(_box(self.x(c), self.y(j), w, self.endcap))
        return {net: close_gaps(reg) for net, reg in nets.items()}

    def bbox_of_devices(self):
        """Left and right extent of every shape that must keep half a space from the cell edge."""
        spans = []
        margins = {"Activ": rules.nm("Act_b"), "GatPoly": rules.nm("Gat_b"), "Metal1": rules.nm("M1_b")}
        for name, boxes in (("Activ", self.activ()), ("GatPoly", self.poly())):
            for b in boxes:
                spans.append((b.left - (margins[name] + 1) // 2, b.right + (margins[name] + 1) // 2))
        for reg in self.metal1_by_net().values():
            b = reg.bbox()
            spans.append((b.left - margins["Metal1"] // 2, b.right + margins["Metal1"] // 2))
        return min(s[0] for s in spans), max(s[1] for s in spans)


def draw_cell(layout: db.Layout, name: str, drawing: RowDrawing, pin_nets, label_nets) -> db.Cell:
    t = load()
    left, right = drawing.bbox_of_devices()
    width = -(-(right - left) // t.site_width) * t.site_width
    shift = -left + ((width - (right - left)) // 2) // 5 * 5
    move = db.Trans(shift, 0)
    cell = layout.create_cell(name)
    draw_frame(layout, cell, width, t)
    for layer_name, boxes in (("Activ.drawing", drawing.activ()), ("GatPoly.drawing", drawing.poly()),
                              ("Cont.drawing", drawing.contacts())):
        li = layer_index(layout, layer_name)
        for b in boxes:
            cell.shapes(li).insert(b.transformed(move))
    m1 = layer_index(layout, "Metal1.drawing")
    pin = layer_index(layout, "Metal1.pin")
    text = layer_index(layout, "Metal1.text")
    for net, reg in sorted(drawing.metal1_by_net().items()):
        reg = reg.transformed(move)
        if net in ("VSS", "VDD"):
            cell.shapes(m1).insert(reg)
            continue
        cell.shapes(m1).insert(reg)
        if net in pin_nets:
            cell.shapes(pin).insert(reg)
            at = label_point(reg, t)
            cell.shapes(text).insert(db.Text(net, db.Trans(at.x, at.y)))
    merge_layer(cell, m1)
    return cell


def merge_layer(cell, li):
    reg = db.Region(cell.shapes(li)).merged()
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg)


def label_point(reg: db.Region, t) -> db.Point:
    """A routing-grid point (x = k·site, y = j·track) inside the pin, where the router will land."""
    b = reg.bbox()
    for y in range(-(-b.bottom // t.track_pitch_y) * t.track_pitch_y, b.top + 1, t.track_pitch_y):
        for x in range(-(-b.left // t.track_pitch_x) * t.track_pitch_x, b.right + 1, t.track_pitch_x):
            if reg.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() and \
                    (db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)) - reg).is_empty():
                return db.Point(x, y)
    raise ValueError("pin holds no routing-grid point")
