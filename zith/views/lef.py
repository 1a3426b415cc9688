"""The library's LEF view: every catalogue cell's abstract (zith.pcell.abstract, read off the layout GDS
the way the kit's sg13g2_stdcell.lef reads off its GDS) in one file, read back and checked against the
layout, and loaded by OpenROAD.

CLI: python -m zith.views.lef --out PATH [CELL ...]   (cells default to the whole catalogue, layout
from zith.catalogue.gds(name), i.e. what `make gds` wrote)
"""
import re
from pathlib import Path

import klayout.db as db

from zith import catalogue, cli, cost, kit
from zith.pcell.abstract import (UM_PER_DBU, LefError, Macro, boundary, library_text, macro_from_layout,
                                  port_regions, layer_region)
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict


# ---- the catalogue's abstracts ---------------------------------------------------------------------
def catalogue_macro(name: str, gds: Path = None) -> Macro:
    """A catalogue cell's abstract from its layout (default zith.catalogue.gds(name))."""
    gds = Path(gds or catalogue.gds(name))
    if not gds.exists():
        raise LefError(f"{gds} is missing: run `make gds` (python -m zith.pcell.generate {name})")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(name):
        raise LefError(f"{gds} holds no cell {name!r}")
    spec = catalogue.cell(name)
    return macro_from_layout(layout, layout.cell(name), name, spec["inputs"], spec["outputs"])


def catalogue_lef(names=None) -> str:
    return library_text(catalogue_macro(n) for n in (names or catalogue.names()))


# ---- reading LEF back and checking it against the layout -----------------------------------------
def _to_nm(text: str) -> int:
    return int(round(float(text) / UM_PER_DBU))


def read_lef(text: str) -> dict:
    """Macro name -> {'size': (w, h) nm, 'pins': {name: {'direction', 'use', 'rects'}}, 'obs': [db.Box]}.

    Reads what our writer and the kit write (Metal1 ports and obstructions); other layers are ignored."""
    macros = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\b", text, re.S | re.M):
        size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body)
        pins = {}
        for pin, pin_body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", body, re.S | re.M):
            pins[pin] = {"direction": re.search(r"DIRECTION (\w+)", pin_body).group(1),
                         "use": (re.search(r"USE (\w+)", pin_body) or [None, "SIGNAL"])[1],
                         "rects": _metal1_rects(pin_body)}
        obs = re.search(r"^\s*OBS\n(.*?)^\s*END\s*$", body, re.S | re.M)
        macros[name] = {"size": (_to_nm(size.group(1)), _to_nm(size.group(2))), "pins": pins,
                        "obs": _metal1_rects(obs.group(1)) if obs else []}
    return macros


def _metal1_rects(body: str) -> list:
    rects, layer = [], None
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal1":
            rects.append(db.Box(*(_to_nm(w) for w in words[1:5])))
    return rects


def _union(rects) -> db.Region:
    region = db.Region()
    for box in rects:
        region.insert(box)
    return region.merged()


def check_against_layout(lef_macro: dict, layout, cell) -> list:
    """Where a read LEF macro disagrees with the layout's pins (8/2 shapes, labels, Metal1) and boundary;
    an empty list means it agrees."""
    problems = []
    box = boundary(layout, cell)
    if lef_macro["size"] != (box.width(), box.height()):
        problems.append(f"SIZE {lef_macro['size']} differs from the prBoundary {box.width()} x {box.height()}")
    ports = port_regions(layout, cell)
    pin_shapes = layer_region(layout, cell, "Metal1.pin")
    for name in sorted(set(ports) | set(lef_macro["pins"])):
        if name not in lef_macro["pins"]:
            problems.append(f"pin {name} of the layout is not in the LEF")
            continue
        if name not in ports:
            problems.append(f"LEF pin {name} has no labelled pin shape in the layout")
            continue
        drawn = _union(lef_macro["pins"][name]["rects"])
        if not (drawn ^ ports[name]).is_empty():
            problems.append(f"pin {name}: LEF port differs from the layout's Metal1 at {(drawn ^ ports[name]).bbox()}")
        uncovered = pin_shapes.interacting(ports[name]) - drawn
        if not uncovered.is_empty():
            problems.append(f"pin {name}: layout pin shape (8/2) not covered by the LEF port at {uncovered.bbox()}")
    rest = layer_region(layout, cell, "Metal1.drawing")
    for port in ports.values():
        rest -= port
    if not (_union(lef_macro["obs"]) ^ rest).is_empty():
        problems.append(f"OBS differs from the layout's non-pin Metal1 at {(_union(lef_macro['obs']) ^ rest).bbox()}")
    return problems


def grid_points_in(rects, pitch_x: int, pitch_y: int) -> list:
    """Routing grid points (k·pitch_x, j·pitch_y) inside or on the edge of any of the rectangles."""
    points = set()
    for b in rects:
        for x in range(-(-b.left // pitch_x) * pitch_x, b.right + 1, pitch_x):
            for y in range(-(-b.bottom // pitch_y) * pitch_y, b.top + 1, pitch_y):
                points.add((x, y))
    return sorted(points)


def tech_pitch(layer: str, tech_lef_text: str) -> int:
    """A routing layer's track PITCH in nm, as the tech LEF states it."""
    m = re.search(rf"^LAYER {re.escape(layer)}\s*$(.*?)^END {re.escape(layer)}", tech_lef_text, re.S | re.M)
    pitch = re.search(r"^\s*PITCH\s+(\S+)\s*;", m.group(1), re.M) if m else None
    if not pitch:
        raise LefError(f"no PITCH for layer {layer!r} in the tech LEF")
    return _to_nm(pitch.group(1))


def openroad_load(lef_path: Path, run_dir: Path) -> Verdict:
    """Read the kit's tech and cell LEF and then `lef_path` in OpenROAD. OpenROAD exits 0 on LEF errors, so
    its log is parsed: PASS when our file creates all its macros with no WARNING or ERROR, UNKNOWN when the
    log lacks OpenROAD's line for our file."""
    run_dir, lef_path = Path(run_dir).resolve(), Path(lef_path).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "read_lef.tcl"
    script.write_text("".join(f"read_lef {p}\n" for p in (kit.tech_lef(), kit.stdcell_lef(), lef_path)) + "exit\n")
    run = cost.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cost.SHARED,
                   cwd=run_dir, capture_output=True, text=True)
    log = run_dir / "openroad.out"
    log.write_text(run.stdout + run.stderr)
    ours = re.search(rf"LEF file: {re.escape(str(lef_path))}, created (\d+) library cells", log.read_text())
    complaints = [line for line in log.read_text().splitlines() if "WARNING" in line or "ERROR" in line]
    wanted = len(read_lef(lef_path.read_text()))
    version = cost.run(["openroad", "-version"], cost.SHARED, capture_output=True, text=True).stdout.strip()
    if ours is None:
        status = UNKNOWN
    elif complaints or int(ours.group(1)) != wanted:
        status = FAIL
    else:
        status = PASS
    return Verdict(status, "openroad read_lef", version, lef_path.name,
                   counts={"macros_in_file": wanted, "macros_created": int(ours.group(1)) if ours else 0,
                           "complaints": len(complaints)},
                   report=log, detail="; ".join(complaints[:5]))


def main(argv=None) -> int:
    ap = cli.ArgumentParser(description="Write the LEF of catalogue cells from their layout GDS.")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("cells", nargs="*", help="catalogue cells (default: all)")
    args = ap.parse_args(argv)
    text = catalogue_lef(args.cells or None)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
