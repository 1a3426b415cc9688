"""Can the router land a Via1 on each pin, wherever the cell is placed?

ORFS's ihp-sg13g2 platform lays Metal2 tracks every `metal2_track_pitch` (spec/limits.json), while cells
sit on the 0.48 µm site grid, so the tracks cross a placed cell at offsets that step through the
multiples of (site - pitch) modulo the pitch. The detailed router's pin access (measured: pin_access on
every offset and orientation) takes a via centred on a track or halfway between two, whose Metal1 pad
(V1.a cut, V1.c / V1.c1 enclosure, either way round) lies on the pin or in room that keeps the Metal1
space to every other net. So a pin is reachable in every placement when the x of its legal via centres
covers every offset modulo half the pitch.

    missing_offsets(cell, layout) -> {pin: [offsets in nm with no legal via centre]}
"""
import klayout.db as db

from zith import rules, spec
from zith.template import load
from zith.template.draw import layer_index

RAILS = ("VDD", "VSS")


def track_pitch_nm() -> int:
    return rules.to_nm(spec.load("limits")["metal2_track_pitch_um"]["value"])


def offsets_nm() -> list:
    """The distinct track offsets, modulo half the pitch, that a placement on the site grid can give."""
    half = track_pitch_nm() // 2
    step = load().site_width % half
    found, x = [], 0
    while x not in found:
        found.append(x)
        x = (x + step) % half
    return sorted(found)


def via_pads_nm() -> list:
    """(width, height) of the Via1 Metal1 pad both ways round."""
    cut, side, end = rules.nm("V1_a"), rules.nm("V1_c"), rules.nm("V1_c1")
    return [(cut + 2 * side, cut + 2 * end), (cut + 2 * end, cut + 2 * side)]


def pin_regions(cell: db.Cell, layout: db.Layout) -> dict:
    """pin name -> its net's Metal1 (the Metal1 polygons that touch its pin shapes)."""
    metal = db.Region(cell.begin_shapes_rec(layer_index(layout, "Metal1.drawing"))).merged()
    pins = db.Region(cell.begin_shapes_rec(layer_index(layout, "Metal1.pin")))
    found = {}
    for text in db.Texts(cell.begin_shapes_rec(layer_index(layout, "Metal1.text"))).each():
        at = db.Region(db.Box(text.position().x - 1, text.position().y - 1,
                              text.position().x + 1, text.position().y + 1))
        shapes = pins.interacting(at)
        found[text.string] = metal.interacting(shapes if not shapes.is_empty() else at)
    return found


def legal_centres(own: db.Region, others: db.Region, rails: db.Region) -> db.Region:
    """Where a Via1 centre may sit for `own`: its pad overlaps own and lies on own or in the room that
    keeps the Metal1 space to the other nets of the cell (the router's pin access looks inside the cell)."""
    room = db.Region(own.bbox().enlarged(10 * load().row_height, 10 * load().row_height))
    room -= others.sized(rules.nm("M1_b"))
    room -= rails.sized(rules.nm("M1_e"))
    room = (room + own).merged()
    centres = db.Region()
    for w, h in via_pads_nm():
        centres += room.sized(-(w // 2), -(h // 2), 2) & own
    return centres.merged()


def missing_offsets(cell: db.Cell, layout: db.Layout) -> dict:
    """pin -> the offsets (nm, modulo half the track pitch) at which no legal via centre lies."""
    nets = pin_regions(cell, layout)
    half = track_pitch_nm() // 2
    wanted = offsets_nm()
    metal = db.Region(cell.begin_shapes_rec(layer_index(layout, "Metal1.drawing"))).merged()
    named = db.Region()
    for region in nets.values():
        named += region
    internal = metal - named
    rails = nets.get("VDD", db.Region()) + nets.get("VSS", db.Region())
    missing = {}
    for pin, own in nets.items():
        if pin in RAILS:
            continue
        others = internal.dup()
        for name, region in nets.items():
            if name not in RAILS and name != pin:
                others += region
        centres = legal_centres(own, others, rails)
        got = set()
        for box in centres.each():
            b = box.bbox()
            got.update((x % half) for x in range(b.left, b.right + 1) if (x % half) in wanted)
        lost = [o for o in wanted if o not in got]
        if lost:
            missing[pin] = lost
    return missing


# ---- on the router's lattice: a run of a pin's nodes that takes the via at every offset ----------
def landing_run(lat) -> int:
    """Nodes in a row that a pin needs so that a via pad laid along them finds every offset."""
    pad_long = max(max(pad) for pad in via_pads_nm())
    wire = rules.nm("M1_a")
    run = 1
    while (run - 1) * lat.step + wire - pad_long < max(offsets_nm()):
        run += 1
    return run


def landing_sites(lat, cols: int, rows: int, pin_rows) -> list:
    """(run, clear) of every place a pin may take its landing: `run` the nodes of the pin in one row,
    `clear` the nodes no other net may hold, the two rows on one side of the run and one column past
    each end, where the via pad's Metal1 (wider than a wire) spills over and keeps the Metal1 space."""
    n = landing_run(lat)
    sites = []
    for r in pin_rows:
        for c in range(0, cols - n + 1):
            run = [(c + i, r) for i in range(n)]
            for side in (1, -1):
                if not 0 <= r + side < rows:
                    continue
                clear = [(c + i, r + k * side) for i in range(-1, n + 1) for k in (1, 2)
                         if 0 <= c + i < cols and 0 <= r + k * side < rows]
                sites.append((run, clear))
    return sites


def has_landing(owner: dict, lat, cols: int, rows: int, net: str) -> bool:
    """Whether the net's Metal1 nodes (owner: node -> net) hold a landing of landing_sites."""
    mine = {p for p, n in owner.items() if n == net}
    return any(all(p in mine for p in run) and all(owner.get(q, net) == net for q in clear)
               for run, clear in landing_sites(lat, cols, rows, sorted({r for _, r in mine})))
