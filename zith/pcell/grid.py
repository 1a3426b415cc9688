"""The lattice a cell row is placed and routed on, from the template and the rule values.

All lengths in nm, y measured from the VSS rail centre.  Metal1 nodes sit on a square lattice whose step
is half the Metal1 pitch (M1.a + M1.b), so wires of two nets two steps apart keep exactly the Metal1
space.  Gates sit halfway between two node columns; a contact lands on a node.  The strips are placed so
that the most node rows take a contact on Activ, and the poly-contact rows lie between them.

Every distance the router needs (contact to gate, gate to gate, pad to neighbour gate, which lattice
offsets of two shapes break a space rule) is computed here from the rules, never typed.
"""
import math
from dataclasses import dataclass
from functools import lru_cache

from zith import rules
from zith.template import Template, load


@dataclass(frozen=True)
class Lattice:
    step: int                # node pitch in x and y: half the Metal1 pitch
    x0: int                  # x of node column 0: half a Metal1 space plus half a wire from the cell edge
    row_y: tuple             # y of each node row
    n_act: tuple             # (bottom, top) of the nMOS strip
    p_act: tuple
    n_rows: tuple            # rows where a contact fits on the nMOS strip
    p_rows: tuple
    poly_rows: tuple         # rows where a poly contact fits between the strips
    poly_y: tuple            # (bottom, top) of a straight gate
    contact_right: int       # a contact right of gate column j sits at node column >= j + contact_right
    contact_left: int        # ... left of gate column j at node column <= j - contact_left
    gate_gap: int            # least gate-column step between two gates with no contact between
    break_contacts: int      # least node-column step between the end contacts of two Activ islands
    pad_own: tuple           # node column offsets of a poly pad from its own gate column (pad covers the gate)
    pad_left_gate: int       # a pad at node i keeps gate columns <= i - pad_left_gate on its left
    pad_right_gate: int      # ... and >= i + pad_right_gate on its right
    edge_contact: int        # least node column of an Activ contact (Activ keeps half its space to the edge)
    edge_pad: int            # least node column of a poly pad
    metal_conflicts: frozenset   # (dc, dr) offsets at which two Metal1 nodes of different nets are too close
    contact_conflicts: frozenset # offsets at which two contacts are too close
    pad_conflicts: frozenset     # offsets at which two poly pads of different nets are too close
    area_nodes: int          # Metal1 nodes in a line that a net needs for the minimum area (M1.d)
    endcap: int              # Metal1 past a contact on its line ends (M1.c1)
    endcap_conflicts: dict   # direction -> offsets (from the contact) of nodes a line-end cap is too close to

    def x(self, column: int) -> int:
        return self.x0 + self.step * column

    def gate_x(self, gate_column: int) -> int:
        return self.x0 + self.step * gate_column + self.step // 2

    def columns(self, width: int) -> int:
        """Node columns that fit a cell `width` nm wide (mirror-symmetric margins)."""
        return (width - 2 * self.x0) // self.step + 1

    def last_contact(self, width: int) -> int:
        return self.columns(width) - 1 - self.edge_contact

    def last_pad(self, width: int) -> int:
        return self.columns(width) - 1 - self.edge_pad


DIRECTIONS = {"up": (0, 1), "down": (0, -1), "left": (-1, 0), "right": (1, 0)}


def _gap(a: tuple, b: tuple) -> float:
    """Euclidean distance between two boxes (x0, y0, x1, y1), 0 when they touch or overlap."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def _square(cx, cy, half):
    return (cx - half, cy - half, cx + half, cy + half)


def _conflicts(step, half_a, half_b, space, reach=4) -> frozenset:
    """Offsets (dc, dr) != (0, 0) at which squares of half sizes half_a, half_b are closer than `space`."""
    return frozenset((dc, dr) for dc in range(-reach, reach + 1) for dr in range(-reach, reach + 1)
                     if (dc, dr) != (0, 0) and
                     _gap(_square(0, 0, half_a), _square(dc * step, dr * step, half_b)) < space)


def _endcap_conflicts(step, wire_half, cap, space, reach=4) -> dict:
    found = {}
    for name, (ux, uy) in DIRECTIONS.items():
        # the cap: the wire's width across, `cap` long beyond the contact's edge
        if ux == 0:
            box = (-wire_half, wire_half if uy > 0 else -wire_half - cap,
                   wire_half, wire_half + cap if uy > 0 else -wire_half)
        else:
            box = (wire_half if ux > 0 else -wire_half - cap, -wire_half,
                   wire_half + cap if ux > 0 else -wire_half, wire_half)
        found[name] = frozenset((dc, dr) for dc in range(-reach, reach + 1) for dr in range(-reach, reach + 1)
                                if (dc, dr) != (0, 0) and
                                _gap(box, _square(dc * step, dr * step, wire_half)) < space)
    return found


def holds_grid_point(x0, y0, x1, y1, gx, gy) -> bool:
    """Whether the box (x0, y0, x1, y1) holds a routing-grid point (k*gx, j*gy) strictly inside."""
    return (x0 // gx + 1) * gx < x1 and (y0 // gy + 1) * gy < y1


def _rows_within(row_y, low, high):
    return tuple(i for i, y in enumerate(row_y) if low <= y <= high)


def lattice(w_n: int, w_p: int, t: Template = None) -> Lattice:
    t = t or load()
    wire = rules.nm("M1_a")
    step = (wire + rules.nm("M1_b")) // 2
    cont_half = rules.nm("Cnt_a") // 2
    act_margin = cont_half + rules.nm("Cnt_c")           # contact centre to the Activ edge
    pad_half = cont_half + rules.nm("Cnt_d")             # poly pad around a poly contact
    poly_clear = max(cont_half + rules.nm("Cnt_e"), pad_half + rules.nm("Gat_d"))
    gate_half = rules.nm("Gat_a") // 2
    # the rails are wider than M1.e's wide-metal width and run the whole cell, so a wire beside them
    # keeps M1.e's space, not M1.b's
    rail_top = t.rail_y[1]
    low = rail_top + rules.nm("M1_e") + wire // 2
    high = t.row_height - rail_top - rules.nm("M1_e") - wire // 2

    n_bottom_min = max(t.tie_activ_vss_y[1] + rules.nm("Act_b"), t.psd_tie_y[1] + rules.nm("pSD_j"))
    n_top_max = min(t.nwell_y[0] - rules.nm("NW_d"), t.psd_pmos_y[0] - rules.nm("pSD_j"))
    p_bottom_min = max(t.nwell_y[0] + rules.nm("NW_c"), t.psd_pmos_y[0] + rules.nm("pSD_i"))
    p_top_max = min(t.tie_activ_vdd_y[0] - rules.nm("Gat_d") - rules.nm("Gat_c"),
                    t.psd_pmos_y[1] - rules.nm("pSD_i"))
    grid = rules.nm("grid")

    best = None
    for y0 in range(low, low + step, grid):
        row_y = tuple(range(y0, high + 1, step))
        for nb in range(n_bottom_min, n_top_max - w_n + 1, grid):
            n_rows = _rows_within(row_y, nb + act_margin, nb + w_n - act_margin)
            for pb in (p_bottom_min, p_top_max - w_p):
                if pb < p_bottom_min or pb + w_p > p_top_max:
                    continue
                p_rows = _rows_within(row_y, pb + act_margin, pb + w_p - act_margin)
                poly_rows = _rows_within(row_y, nb + w_n + poly_clear, pb - poly_clear)
                score = (min(len(poly_rows), 2), len(n_rows), len(p_rows), len(poly_rows), -y0, -nb, -pb)
                if best is None or score > best[0]:
                    best = (score, row_y, (nb, nb + w_n), (pb, pb + w_p), n_rows, p_rows, poly_rows)
    if best is None or not best[4] or not best[5] or not best[6]:
        raise ValueError(f"no strip placement gives contact rows on both strips and a poly-contact row "
                         f"between them (nMOS {w_n} nm, pMOS {w_p} nm)")
    _, row_y, n_act, p_act, n_rows, p_rows, poly_rows = best

    to_gate = cont_half + rules.nm("Cnt_f") + gate_half         # contact centre to gate centre
    pad_to_gate = pad_half + rules.nm("Gat_b") + gate_half      # pad centre to another gate's centre
    island_gap = 2 * act_margin + rules.nm("Act_b")             # end contacts of two Activ islands
    gate_ext = rules.nm("Gat_c")
    space = rules.nm("M1_b")
    x0 = space // 2 + wire // 2      # a wire at column 0 keeps half the Metal1 space to the cell edge
    return Lattice(
        step=step, x0=x0, row_y=row_y, n_act=n_act, p_act=p_act,
        n_rows=n_rows, p_rows=p_rows, poly_rows=poly_rows,
        poly_y=(n_act[0] - gate_ext, p_act[1] + gate_ext),
        contact_right=math.ceil((to_gate + step / 2) / step),
        contact_left=math.ceil((to_gate - step / 2) / step),
        gate_gap=math.ceil((rules.nm("Gat_a") + rules.nm("Gat_b")) / step),
        break_contacts=math.ceil(island_gap / step),
        pad_own=tuple(o for o in (-1, 0) if abs(step * o + step // 2) <= pad_half - gate_half),
        pad_left_gate=math.ceil((pad_to_gate + step / 2) / step),
        pad_right_gate=math.ceil((pad_to_gate - step / 2) / step),
        edge_contact=max(0, math.ceil((rules.nm("Act_b") / 2 + act_margin - x0) / step)),
        edge_pad=max(0, math.ceil((rules.nm("Gat_b") / 2 + pad_half - x0) / step)),
        metal_conflicts=_conflicts(step, wire // 2, wire // 2, space),
        contact_conflicts=_conflicts(step, cont_half, cont_half, rules.nm("Cnt_b")),
        pad_conflicts=_conflicts(step, pad_half, pad_half, rules.nm("Gat_b")),
        area_nodes=math.ceil(rules.um("M1_d") / rules.DBU_UM ** 2 / (step * wire)),
        endcap=rules.nm("M1_c1"),
        endcap_conflicts=_endcap_conflicts(step, wire // 2, rules.nm("M1_c1"), space),
    )


@lru_cache(maxsize=8)
def lattice_for(w_n_um: float, w_p_um: float) -> Lattice:
    return lattice(rules.to_nm(w_n_um), rules.to_nm(w_p_um))
