"""Read the cell template off the kit's stdcell GDS (not its LEF text) and write spec/template.json.

Run `python -m zith.template.record` to write, `--check` to compare the kit with the recorded file.
Each value is the one most kit cells share; the count of cells that agree is recorded beside it.
"""
import json
import math
import re
from collections import Counter
from functools import reduce

import klayout.db as db

from zith import cli, kit
from zith.template import SPEC


def _boxes(cell, layout, name):
    li = layout.find_layer(*kit.layer(name))
    if li is None:
        return []
    return [s.bbox() for s in cell.shapes(li).each()]


def _mode(values):
    (value, count), = Counter(values).most_common(1)
    return value, count


def _measure_cell(layout, cell):
    bnd = _boxes(cell, layout, "prBoundary.boundary")
    if len(bnd) != 1:
        return None
    b = bnd[0]
    w, h = b.width(), b.height()
    pins = _boxes(cell, layout, "Metal1.pin")
    rail = [r for r in pins if r.left == b.left and r.right == b.right and r.bottom < 0 < r.top]
    nw = _boxes(cell, layout, "NWell.drawing")
    psd = _boxes(cell, layout, "pSD.drawing")
    act = [r for r in _boxes(cell, layout, "Activ.drawing") if r.width() == w]
    cont = _boxes(cell, layout, "Cont.drawing")
    tie_cont = sorted({c.center().x for c in cont if c.bottom < 0 < c.top})
    nw_full = [r for r in nw if r.width() > w]
    psd_full = [r for r in psd if r.width() > w]
    return {
        "width": w, "height": h,
        "rail": (rail[0].bottom, rail[0].top) if rail else None,
        "nwell": (nw_full[0].bottom, nw_full[0].top, (nw_full[0].width() - w) // 2) if len(nw_full) == 1 else None,
        "psd_tie": next(((r.bottom, r.top) for r in psd_full if r.bottom < 0 < r.top), None),
        "psd_pmos": next(((r.bottom, r.top) for r in psd_full if r.bottom > 0), None),
        "psd_overhang": (psd_full[0].width() - w) // 2 if psd_full else None,
        "tie_vss": next(((r.bottom, r.top) for r in act if r.bottom < 0 < r.top), None),
        "tie_vdd": next(((r.bottom, r.top) for r in act if r.bottom < h < r.top), None),
        "tie_cont_x": tuple(tie_cont),
        "tie_cont_size": _mode([c.width() for c in cont])[0] if cont else None,
        "has_pin": bool(_boxes(cell, layout, "Metal1.pin")),
        "has_label": layout.find_layer(*kit.layer("Metal1.text")) is not None,
    }


def lef_pitch(layer_name: str) -> int:
    """A routing layer's track pitch in nm from the kit's technology LEF."""
    text = kit.tech_lef().read_text()
    m = re.search(rf"LAYER\s+{layer_name}\b(.*?)END\s+{layer_name}\b", text, re.S)
    pitch = m and re.search(r"PITCH\s+([\d.]+)", m.group(1))
    if not pitch:
        raise ValueError(f"no PITCH for {layer_name} in {kit.tech_lef()}")
    return int(round(float(pitch.group(1)) * 1000))


def measure_kit() -> dict:
    layout = db.Layout()
    layout.read(str(kit.stdcell_gds()))
    cells = [c for c in layout.each_cell() if c.name.startswith("sg13g2_")]
    rows = [r for r in (_measure_cell(layout, c) for c in cells) if r]
    agree = {}

    def common(key):
        value, count = _mode([r[key] for r in rows if r[key] is not None])
        agree[key] = count
        return value

    site = reduce(math.gcd, [r["width"] for r in rows])
    pitches = Counter(b - a for r in rows for a, b in zip(r["tie_cont_x"], r["tie_cont_x"][1:]))
    x0 = Counter(r["tie_cont_x"][0] for r in rows if r["tie_cont_x"])
    rail = common("rail")
    nwell = common("nwell")
    return {
        "kit_version": kit.version(),
        "cells_read": len(rows),
        "row_height": common("height"),
        "site_width": site,
        "rail_width": rail[1] - rail[0],
        "rail_y": list(rail),
        "nwell_y": list(nwell[:2]),
        "nwell_overhang": nwell[2],
        "psd_pmos_y": list(common("psd_pmos")),
        "psd_tie_y": list(common("psd_tie")),
        "psd_overhang": common("psd_overhang"),
        "tie_activ_vss_y": list(common("tie_vss")),
        "tie_activ_vdd_y": list(common("tie_vdd")),
        "tie_cont_size": common("tie_cont_size"),
        "tie_cont_pitch": pitches.most_common(1)[0][0],
        "tie_cont_x0": x0.most_common(1)[0][0],  # centre of the first tie contact
        "track_pitch_y": lef_pitch("Metal1"),
        "track_pitch_x": lef_pitch("Metal2"),
        "pin_layer": list(kit.layer("Metal1.pin")),
        "label_layer": list(kit.layer("Metal1.text")),
        "boundary_layer": list(kit.layer("prBoundary.boundary")),
        "cells_agreeing": agree,
        "units": "nm; y from the VSS rail centre",
    }


def main(argv=None):
    ap = cli.ArgumentParser(description=__doc__)
    ap.add_argument("--check", action="store_true", help="compare the kit with spec/template.json")
    args = ap.parse_args(argv)
    measured = measure_kit()
    if args.check:
        recorded = json.loads(SPEC.read_text())
        diff = {k: (recorded.get(k), v) for k, v in measured.items() if recorded.get(k) != v}
        if diff:
            print(f"template differs from the kit: {diff}")
            return 1
        print("template matches the kit")
        return 0
    SPEC.write_text(json.dumps(measured, indent=1) + "\n")
    print(f"wrote {SPEC}")
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
