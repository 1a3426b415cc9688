"""The LEF abstract of a generated layout, read off its GDS the way the kit's sg13g2_stdcell.lef reads
off its GDS: the generator's acceptance hands it to OpenROAD's pin access (zith.pcell.router), and the
views stage writes the library's LEF from it (zith.views.lef).

A pin's port is every Metal1 (8/0) polygon that carries one of its pin shapes (8/2), the pin named by the
label (8/25) sitting in that pin shape; OBS is the rest of Metal1. Rectilinear polygons are written as
their maximal rectangles, as the kit does. ANTENNAGATEAREA of an input is the GatPoly∩Activ area of the
gates its Metal1 reaches through contacts; ANTENNADIFFAREA of an output is the source/drain Activ its
contacts land on.

    macro_from_layout(layout, cell, name, inputs, outputs) -> Macro
    library_text([Macro, ...]) -> LEF text
"""
from dataclasses import dataclass, field

import klayout.db as db

from zith import kit, ZithError

SITE = "CoreSite"
POWER = {"VDD": "POWER", "VSS": "GROUND"}
UM_PER_DBU = 0.001


class LefError(ZithError, ValueError):
    """A layout that gives no abstract (its boundary, pins or labels), or a tech LEF without a pitch."""


@dataclass
class Pin:
    name: str
    direction: str          # INPUT OUTPUT INOUT
    use: str                # SIGNAL POWER GROUND
    rects: list             # db.Box in nm
    gate_area_um2: float = 0.0
    diff_area_um2: float = 0.0


@dataclass
class Macro:
    name: str
    width: int              # nm
    height: int
    pins: list = field(default_factory=list)
    obs: list = field(default_factory=list)


# ---- layout --------------------------------------------------------------------------------------
def layer_region(layout, cell, name):
    """The merged shapes of a kit layer (by its name in the kit's layer table) in a cell."""
    li = layout.find_layer(*kit.layer(name))
    region = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
    return region.merged()


def _labels(layout, cell):
    """(text, point) of the Metal1 pin labels."""
    li = layout.find_layer(*kit.layer("Metal1.text"))
    if li is None:
        return []
    return [(s.text.string, s.text.trans.disp) for s in cell.shapes(li).each() if s.is_text()]


def boundary(layout, cell):
    boxes = list(layer_region(layout, cell, "prBoundary.boundary").each())
    if len(boxes) != 1 or not boxes[0].is_box():
        raise LefError(f"{cell.name}: expected one prBoundary box, found {len(boxes)} shapes")
    box = boxes[0].bbox()
    if (box.left, box.bottom) != (0, 0):
        raise LefError(f"{cell.name}: prBoundary starts at ({box.left}, {box.bottom}), not at the origin")
    return box


def port_regions(layout, cell) -> dict:
    """Pin name -> the Metal1 polygons carrying its pin shapes, as the kit's LEF draws ports."""
    metal = layer_region(layout, cell, "Metal1.drawing")
    pin_shapes = layer_region(layout, cell, "Metal1.pin")
    stray = pin_shapes - metal
    if not stray.is_empty():
        raise LefError(f"{cell.name}: Metal1 pin shapes not on Metal1 at {stray.bbox()}")
    ports = {}
    for text, point in _labels(layout, cell):
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        carrying = pin_shapes.interacting(probe)
        if carrying.is_empty():
            raise LefError(f"{cell.name}: label {text!r} at {point} sits on no Metal1 pin shape")
        ports[text] = ports.get(text, db.Region()) + metal.interacting(carrying)
    names = sorted(ports)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            if not (ports[a] & ports[b]).is_empty():
                raise LefError(f"{cell.name}: pins {a} and {b} share Metal1 at {(ports[a] & ports[b]).bbox()}")
    labelled = db.Region()
    for region in ports.values():
        labelled += region
    unlabelled = pin_shapes.not_interacting(labelled)
    if not unlabelled.is_empty():
        raise LefError(f"{cell.name}: Metal1 pin shape without a label at {unlabelled.bbox()}")
    return {name: region.merged() for name, region in ports.items()}


def _net_layers(layout, cell) -> dict:
    """The conducting layers of a cell; Activ is cut by GatPoly into source/drain pieces."""
    regions = {n: layer_region(layout, cell, f"{n}.drawing") for n in ("Metal1", "Metal2", "Via1", "Cont", "GatPoly")}
    regions["SD"] = layer_region(layout, cell, "Activ.drawing") - regions["GatPoly"]
    regions["gate"] = layer_region(layout, cell, "Activ.drawing") & regions["GatPoly"]
    return regions


# conductor <-> cut <-> conductor: what a net can reach in a cell
_JOINS = (("Metal1", "Cont", "GatPoly"), ("Metal1", "Cont", "SD"), ("Metal1", "Via1", "Metal2"))


def net_of(layers: dict, port) -> dict:
    """Each conductor's polygons on the net of `port` (Metal1), found by growing through the cuts."""
    net = {"Metal1": layers["Metal1"].interacting(port)}
    net.update({n: db.Region() for n in ("Metal2", "GatPoly", "SD")})
    while True:
        before = {n: r.area() for n, r in net.items()}
        for a, cut, b in _JOINS:
            cuts = layers[cut].interacting(net[a]) + layers[cut].interacting(net[b])
            net[a] = layers[a].interacting(cuts) + net[a]
            net[b] = layers[b].interacting(cuts) + net[b]
        net = {n: r.merged() for n, r in net.items()}
        if {n: r.area() for n, r in net.items()} == before:
            return net


def gate_area_nm2(layers: dict, port) -> int:
    """GatPoly∩Activ of the gates on the net of `port`."""
    return layers["gate"].interacting(net_of(layers, port)["GatPoly"]).area()


def diff_area_nm2(layers: dict, port) -> int:
    """Source/drain Activ on the net of `port`."""
    return net_of(layers, port)["SD"].area()


def maximal_rectangles(region) -> list:
    """Every largest axis-parallel rectangle inside a rectilinear region, sorted: the kit's way to write ports."""
    found = []
    for poly in region.merged().each():
        points = list(poly.each_point_hull()) + [p for h in range(poly.holes()) for p in poly.each_point_hole(h)]
        xs, ys = sorted({p.x for p in points}), sorted({p.y for p in points})
        single = db.Region(poly)
        filled = [[(db.Region(db.Box(xs[i], ys[j], xs[i + 1], ys[j + 1])) - single).is_empty()
                   for j in range(len(ys) - 1)] for i in range(len(xs) - 1)]
        found += _maximal_in_grid(xs, ys, filled)
    return sorted(found, key=lambda b: (b.left, b.bottom, b.right, b.top))


def _maximal_in_grid(xs, ys, filled):
    """Largest rectangles of a boolean grid (filled[i][j] covers xs[i]..xs[i+1], ys[j]..ys[j+1])."""
    nx, ny = len(xs) - 1, len(ys) - 1

    def full(i0, i1, j0, j1):
        return all(filled[i][j] for i in range(i0, i1) for j in range(j0, j1))

    candidates = []
    for i0 in range(nx):
        for j0 in range(ny):
            if not filled[i0][j0]:
                continue
            for i1 in range(i0 + 1, nx + 1):
                if not full(i0, i1, j0, j0 + 1):
                    break
                j1 = j0 + 1
                while j1 < ny and full(i0, i1, j1, j1 + 1):
                    j1 += 1
                candidates.append((i0, i1, j0, j1))
    maximal = [c for c in candidates
               if not any(o != c and o[0] <= c[0] and o[1] >= c[1] and o[2] <= c[2] and o[3] >= c[3]
                          for o in candidates)]
    return [db.Box(xs[i0], ys[j0], xs[i1], ys[j1]) for i0, i1, j0, j1 in sorted(set(maximal))]


def macro_from_layout(layout, cell, name: str, inputs, outputs) -> Macro:
    """The abstract of one cell; inputs/outputs name the signal pins (VDD/VSS are the supplies)."""
    box = boundary(layout, cell)
    ports = port_regions(layout, cell)
    wanted = list(outputs) + sorted(inputs) + ["VDD", "VSS"]
    missing = [p for p in wanted if p not in ports]
    extra = [p for p in ports if p not in wanted]
    if missing or extra:
        raise LefError(f"{name}: layout pins {sorted(ports)} differ from the cell's: missing {missing}, extra {extra}")
    macro = Macro(name, box.width(), box.height())
    layers = _net_layers(layout, cell)
    for pin in wanted:
        port = ports[pin]
        direction = "OUTPUT" if pin in outputs else "INPUT" if pin in inputs else "INOUT"
        macro.pins.append(Pin(
            pin, direction, POWER.get(pin, "SIGNAL"), maximal_rectangles(port),
            gate_area_um2=gate_area_nm2(layers, port) * UM_PER_DBU ** 2 if direction == "INPUT" else 0.0,
            diff_area_um2=diff_area_nm2(layers, port) * UM_PER_DBU ** 2 if direction == "OUTPUT" else 0.0))
    all_ports = db.Region()
    for port in ports.values():
        all_ports += port
    macro.obs = maximal_rectangles(layer_region(layout, cell, "Metal1.drawing") - all_ports)
    return macro


# ---- LEF text ------------------------------------------------------------------------------------
def _um(nm: int) -> str:
    return f"{nm * UM_PER_DBU:.3f}".rstrip("0").rstrip(".") if nm else "0"


def _area(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _rect_lines(rects, indent):
    return [f"{indent}RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in rects]


def _pin_lines(pin: Pin) -> list:
    lines = [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
    if pin.use != "SIGNAL":
        lines.append("    SHAPE ABUTMENT ;")
    if pin.gate_area_um2:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(pin.gate_area_um2)} LAYER Metal1 ;"]
    if pin.diff_area_um2:
        lines.append(f"    ANTENNADIFFAREA {_area(pin.diff_area_um2)} LAYER Metal1 ;")
    lines += ["    PORT", "      LAYER Metal1 ;", *_rect_lines(pin.rects, "        "), "    END", f"  END {pin.name}"]
    return lines


def macro_text(macro: Macro) -> str:
    lines = [f"MACRO {macro.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {macro.name} 0 0 ;",
             f"  SIZE {_um(macro.width)} BY {_um(macro.height)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for pin in macro.pins:
        lines += _pin_lines(pin)
    if macro.obs:
        lines += ["  OBS", "    LAYER Metal1 ;", *_rect_lines(macro.obs, "      "), "  END"]
    lines.append(f"END {macro.name}")
    return "\n".join(lines) + "\n"


def library_text(macros) -> str:
    """A LEF library of macros; the site CoreSite comes from the kit's sg13g2_stdcell.lef, read beside it."""
    head = ["# Zith standard cells for IHP SG13G2: generated by zith.views.lef from the cells' layout; do not edit.",
            "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head) + "\n".join(macro_text(m) for m in macros) + "\nEND LIBRARY\n"
