"""The parts every cell shares, drawn as the kit's cells draw them: boundary, rails, wells, implants, ties."""
import klayout.db as db

from zith import kit
from zith.template import Template, load


def layer_index(layout: db.Layout, name: str) -> int:
    return layout.layer(*kit.layer(name))


def draw_frame(layout: db.Layout, cell: db.Cell, width: int, t: Template = None):
    """Boundary, Metal1 rails with pins and labels, NWell, pSD and the full-width substrate and well ties."""
    t = t or load()
    h = t.row_height
    shapes = lambda name: cell.shapes(layer_index(layout, name))
    shapes("prBoundary.boundary").insert(db.Box(0, 0, width, h))
    half = t.rail_width // 2
    for net, y in (("VSS", 0), ("VDD", h)):
        rail = db.Box(0, y - half, width, y + half)
        shapes("Metal1.drawing").insert(rail)
        shapes("Metal1.pin").insert(rail)
        shapes("Metal1.text").insert(db.Text(net, db.Trans(width // 2, y)))
    shapes("NWell.drawing").insert(db.Box(-t.nwell_overhang, t.nwell_y[0], width + t.nwell_overhang, t.nwell_y[1]))
    for y0, y1 in (t.psd_pmos_y, t.psd_tie_y):
        shapes("pSD.drawing").insert(db.Box(-t.psd_overhang, y0, width + t.psd_overhang, y1))
    for y0, y1 in (t.tie_activ_vss_y, t.tie_activ_vdd_y):
        shapes("Activ.drawing").insert(db.Box(0, y0, width, y1))
    half_c = t.tie_cont_size // 2
    x = t.tie_cont_x0
    while x + half_c <= width:
        for y in (0, h):
            shapes("Cont.drawing").insert(db.Box(x - half_c, y - half_c, x + half_c, y + half_c))
        x += t.tie_cont_pitch
