"""The cell's datasheet, cells/<cell>/datasheet.md, written from its sources only:

- function: the statetable of cells/<cell>/cell.json;
- pin capacitance, delays, area: the Liberty views of the default corners (views/zith_<corner>.lib),
  delays at the Verilog model's table point (zith.views.verilog.SPECIFY_POINT);
- hold: zith.char.hold benches on the extracted netlist (zith.signoff.pex);
- the kit-built TH22 beside ours: the kit Liberty's areas of its cells, and the same benches on both
  (zith.char.kit_th22's report, build/char/kit_th22_compare.json).

    python -m zith.views.datasheet [cell]       # rewrites cells/<cell>/datasheet.md
"""
import json
import sys
from pathlib import Path

from zith import catalogue, kit, spec
from zith.char import hold
from zith.views import verilog
from zith.views.liberty import characterised, read_liberty

KIT_TH22_CELLS = {"sg13g2_nand2_1": 2, "sg13g2_o21ai_1": 1}
KIT_TH22_REPORT = catalogue.BUILD / "char" / "kit_th22_compare.json"
KIT_TH22_POINT = (3, 3)     # the middle of the 7x7 table, a point the report always measures
KIT_TYP_LIBERTY = "typ_1p20V_25C"
LEVEL = {"L": "0", "H": "1"}
STATE_NAMES = {"null": "held NULL (Y=0, one input DATA)", "data": "held DATA (Y=1, one input NULL)"}


def datasheet_path(cell: str) -> Path:
    return catalogue.CELLS / cell / "datasheet.md"


def liberty_path(corner: str) -> Path:
    return catalogue.ROOT / "views" / f"zith_{corner}.lib"


# ---------------------------------------------------------------- figures from the sources

def liberty_figures(cell: str) -> dict:
    """Per default corner: pin capacitances (pF), delays at SPECIFY_POINT (ns) and its slew/load,
    area (um2)."""
    out = {}
    for corner in spec.default_corners():
        lib = read_liberty(liberty_path(corner))
        data = lib["cells"][cell]
        caps = {pin: p["capacitance"] for pin, p in data["pins"].items()
                if p.get("direction") == "input"}
        slew, load = verilog.point_values(lib, cell)
        out[corner] = {"area": data["area"], "caps": caps, "slew": slew, "load": load,
                       "delays": {f"{pin}->{o}": d for (pin, o), d in verilog.arc_delays(lib, cell).items()}}
    return out


def kit_th22_area() -> float:
    lib = read_liberty(kit.stdcell_lib(KIT_TYP_LIBERTY))
    return sum(n * lib["cells"][c]["area"] for c, n in KIT_TH22_CELLS.items())


def kit_th22_compare() -> dict:
    """build/char/kit_th22_compare.json, measured first if it is not there."""
    if not KIT_TH22_REPORT.exists():
        from zith.char import kit_th22
        kit_th22.compare()
    return json.loads(KIT_TH22_REPORT.read_text())


def compare_figures(report: dict) -> dict:
    """Per corner of the report, for ours and the kit-built TH22: worst delay of the middle table
    point (ns) and mean input pin capacitance (pF)."""
    out = {}
    for corner, entry in report["corners"].items():
        row = {}
        for who in ("zith_th22_1", "kit_th22"):
            arcs = entry[who]["arcs"]
            key = middle_point_key(arcs)
            row[who] = {
                "point": key,
                "delay": max(max(a[key]["cell_rise"], a[key]["cell_fall"]) for a in arcs.values()),
                "cap": sum(c["capacitance"] for c in entry[who]["pin_capacitance"].values())
                       / len(entry[who]["pin_capacitance"]),
            }
        out[corner] = row
    return out


def middle_point_key(arcs: dict) -> str:
    """The report's point key whose slew and load are the middle of the kit's 7x7 indices."""
    lib = read_liberty(kit.stdcell_lib(KIT_TYP_LIBERTY))
    template = lib["templates"]["TIMING_DELAY_7x7ds1"]
    slew, load = template["index_1"][KIT_TH22_POINT[0]], template["index_2"][KIT_TH22_POINT[1]]
    key = f"slew {slew} ns, load {load} pF"
    if key not in next(iter(arcs.values())):
        raise KeyError(f"{KIT_TH22_REPORT} has no point {key!r}")
    return key


def figures(cell: str, workers: int = 1) -> dict:
    from zith.signoff import pex
    netlist = pex.extract(cell, run_dir=catalogue.BUILD / "pex" / cell)
    return {"cell": cell, "statetable": catalogue.cell(cell)["statetable"],
            "liberty": liberty_figures(cell),
            "hold": hold.hold_figures(netlist, cell, catalogue.BUILD / "sim" / "datasheet", workers),
            "kit_area": kit_th22_area(), "compare": compare_figures(kit_th22_compare())}


# ---------------------------------------------------------------- text

def _function(table: dict) -> list:
    ins = table["inputs"]
    lines = ["## Function", "",
             "| " + " | ".join(ins) + " | Y after |", "|" + "---|" * (len(ins) + 1)]
    for row in table["rows"]:
        *levels, _, nxt = row
        after = "Y (held)" if nxt == "N" else LEVEL[nxt]
        lines.append("| " + " | ".join(LEVEL.get(v, v) for v in levels) + f" | {after} |")
    return lines + ["", "Change one input at a time, as NCL does; Y only follows when both inputs agree.", ""]


def _pins_and_delays(lib: dict) -> list:
    corners = list(lib)
    first = lib[corners[0]]
    lines = ["## Pin capacitance (fF)", "",
             "| pin | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for pin in first["caps"]:
        lines.append(f"| {pin} | " + " | ".join(f"{lib[c]['caps'][pin] * 1e3:.2f}" for c in corners) + " |")
    lines += ["", f"## Delays (ns) at input slew {first['slew']:g} ns, load {first['load']:g} pF", "",
              "Liberty cell_rise / cell_fall at table point "
              f"{verilog.SPECIFY_POINT}, the point the Verilog model's specify block uses.", "",
              "| corner | " + " | ".join(f"{arc} rise | {arc} fall" for arc in first["delays"]) + " |",
              "|---|" + "---|---|" * len(first["delays"])]
    for c in corners:
        cells = [f"{r:.3f} | {f:.3f}" for r, f in lib[c]["delays"].values()]
        lines.append(f"| {c} | " + " | ".join(cells) + " |")
    return lines + [""]


def _hold(h: dict) -> list:
    processes = list(next(iter(h["kept"].values())))
    lines = ["## Hold", "",
             f"Extracted netlist; a current of {h['disturbance_A'] * 1e9:g} nA drawn from the state "
             f"node against the held state for {h['interval_s'] * 1e6:g} us; "
             "kept = the output stays on its side of VDD/2.", "",
             "| held state | temperature (C) | " + " | ".join(processes) + " |",
             "|---|---|" + "---|" * len(processes)]
    for state, label in STATE_NAMES.items():
        for temp, kept in h["kept"].items():
            lines.append(f"| {label} | {temp} | " + " | ".join("kept" if kept[p][state] else "LOST"
                                                               for p in processes) + " |")
    lines += ["", "Largest DC disturbance current the held state withstands (uA), worst process:", "",
              "| temperature (C) | " + " | ".join(STATE_NAMES) + " |", "|---|" + "---|" * len(STATE_NAMES)]
    for temp, states in h["max_disturbance"].items():
        lines.append(f"| {temp} | " + " | ".join(
            f"{states[s]['amps'] * 1e6:.1f} ({states[s]['process']})" for s in STATE_NAMES) + " |")
    return lines + [""]


def _area(lib: dict, kit_area: float, compare: dict) -> list:
    ours = next(iter(lib.values()))["area"]
    kit_cells = " + ".join(f"{n} x {c}" if n > 1 else c for c, n in KIT_TH22_CELLS.items())
    lines = ["## Beside the kit-built TH22", "",
             f"Kit-built: {kit_cells} with the output fed back (areas from the kit's "
             f"{KIT_TYP_LIBERTY} Liberty); delays and pin capacitance from the same ngspice "
             "benches on both schematic netlists (zith.char.kit_th22), worst arc at the middle "
             "table point.", "",
             "| | area (um2) | " + " | ".join(f"delay {c} (ns) | pin cap {c} (fF)" for c in compare) + " |",
             "|---|---|" + "---|---|" * len(compare)]
    for who, area in (("zith_th22_1", ours), ("kit_th22", kit_area)):
        cells = [f"{compare[c][who]['delay']:.3f} | {compare[c][who]['cap'] * 1e3:.2f}" for c in compare]
        lines.append(f"| {who} | {area:.2f} | " + " | ".join(cells) + " |")
    point = next(iter(compare.values()))["zith_th22_1"]["point"]
    return lines + ["", f"Middle table point: {point}.", ""]


def datasheet_text(f: dict) -> str:
    cell = catalogue.cell(f["cell"])
    lines = [f"# {f['cell']}", "", cell["description"] + ".", "",
             "Written by zith.views.datasheet from cell.json, the Liberty views, the hold benches "
             "and the kit comparison; do not edit.", ""]
    lines += _function(f["statetable"])
    lines += _pins_and_delays(f["liberty"])
    lines += _hold(f["hold"])
    lines += _area(f["liberty"], f["kit_area"], f["compare"])
    return "\n".join(lines)


def differences(written: str, fresh: str) -> list:
    """Lines of the written datasheet that differ from a fresh one: (line number, written, fresh)."""
    a, b = written.splitlines(), fresh.splitlines()
    found = [(k + 1, x, y) for k, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(a) != len(b):
        found.append((min(len(a), len(b)) + 1, f"{len(a)} lines", f"{len(b)} lines"))
    return found


def write_datasheet(cell: str, workers: int = 1) -> Path:
    path = datasheet_path(cell)
    path.write_text(datasheet_text(figures(cell, workers)))
    return path


if __name__ == "__main__":
    for name in sys.argv[1:] or characterised(read_liberty(liberty_path(spec.default_corners()[0]))):
        print(write_datasheet(name, workers=2))
