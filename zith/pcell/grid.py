"""Row geometry of a generated cell: strips, tracks and columns, from the template and the rule values.

All values in nm. y is measured from the VSS rail centre.  Columns alternate diffusion (even) and gate
(odd) positions half a contacted gate pitch apart; rows are half a Metal1 track apart, so every other row
is a technology LEF track and a wire there lies on the router's grid.
"""
from dataclasses import dataclass
from functools import lru_cache

from zith import rules
from zith.template import Template, load


@dataclass(frozen=True)
class RowGeometry:
    half_pitch: int          # column step: half the contacted gate pitch
    row_y: tuple             # y of each routing row, half a Metal1 track apart
    n_act: tuple             # (bottom, top) of the nMOS strip
    p_act: tuple
    poly_y: tuple            # (bottom, top) of a straight gate
    n_cont_rows: tuple       # rows where a contact fits on the nMOS strip
    p_cont_rows: tuple
    poly_rows: tuple         # rows where a poly contact fits between the strips
    pin_rows: tuple          # rows on the technology LEF's Metal1 tracks
    vss_row: int             # the row whose wires drop to the VSS rail
    vdd_row: int
    vss_y: int
    vdd_y: int


def _rows_within(row_y, low, high, margin):
    return tuple(i for i, y in enumerate(row_y) if y - margin >= low and y + margin <= high)


def _strip_for(ids, row_y, width, low, high, margin):
    """Place a strip of `width` so that the most contact rows fit, within [low, high]."""
    best = None
    for i in range(len(ids)):
        for k in range(len(ids) - 1, i - 1, -1):
            y0, y1 = row_y[ids[i]] - margin, row_y[ids[k]] + margin
            if y1 - y0 > width:
                continue
            bottom = min(max(low, (y0 + y1 - width) // 2 // 5 * 5), high - width)
            if bottom <= y0 and bottom + width >= y1 and (best is None or k - i > best[0]):
                best = (k - i, bottom)
    if best is None:
        raise ValueError(f"no contact row fits a strip {width} nm wide")
    bottom = best[1]
    return (bottom, bottom + width), _rows_within(row_y, bottom, bottom + width, margin)


def row_geometry(w_n: int, w_p: int, t: Template = None) -> RowGeometry:
    t = t or load()
    cont_half = rules.nm("Cnt_a") // 2
    act_margin = cont_half + rules.nm("Cnt_c")
    wire_half = rules.nm("M1_a") // 2
    step = t.track_pitch_y // 2
    low = t.rail_y[1] + rules.nm("M1_e") + wire_half
    high = t.row_height - t.rail_y[1] - rules.nm("M1_e") - wire_half
    row_y = tuple(y for y in range(step, t.row_height, step) if low <= y <= high)

    n_bottom_min = max(t.tie_activ_vss_y[1] + rules.nm("Act_b"), t.psd_tie_y[1] + rules.nm("pSD_j"))
    n_top_max = min(t.nwell_y[0] - rules.nm("NW_d"), t.psd_pmos_y[0] - rules.nm("pSD_j"))
    p_bottom_min = max(t.nwell_y[0] + rules.nm("NW_c"), t.psd_pmos_y[0] + rules.nm("pSD_i"))
    p_top_max = min(t.tie_activ_vdd_y[0] - rules.nm("Gat_d") - rules.nm("Gat_c"),
                    t.psd_pmos_y[1] - rules.nm("pSD_i"))
    n_act, n_rows = _strip_for(_rows_within(row_y, n_bottom_min, n_top_max, act_margin), row_y, w_n,
                               n_bottom_min, n_top_max, act_margin)
    p_act, p_rows = _strip_for(_rows_within(row_y, p_bottom_min, p_top_max, act_margin), row_y, w_p,
                               p_bottom_min, p_top_max, act_margin)
    pad_half = cont_half + rules.nm("Cnt_d")
    poly_margin = max(cont_half + rules.nm("Cnt_e"), pad_half + rules.nm("Gat_d"))
    poly_rows = _rows_within(row_y, n_act[1], p_act[0], poly_margin)
    if not poly_rows:
        raise ValueError("no row between the strips takes a poly contact")
    gate_ext = rules.nm("Gat_c")
    return RowGeometry(
        half_pitch=(rules.nm("Gat_a") + 2 * rules.nm("Cnt_f") + rules.nm("Cnt_a")) // 2,
        row_y=row_y, n_act=n_act, p_act=p_act,
        poly_y=(n_act[0] - gate_ext, p_act[1] + gate_ext),
        n_cont_rows=n_rows, p_cont_rows=p_rows, poly_rows=poly_rows,
        pin_rows=tuple(i for i, y in enumerate(row_y) if y % t.track_pitch_y == 0),
        vss_row=0, vdd_row=len(row_y) - 1, vss_y=0, vdd_y=t.row_height)


@lru_cache(maxsize=8)
def geometry_for(w_n_um: float, w_p_um: float) -> RowGeometry:
    return row_geometry(rules.to_nm(w_n_um), rules.to_nm(w_p_um))
