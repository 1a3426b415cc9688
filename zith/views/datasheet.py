"""A cell's datasheet, cells/<cell>/datasheet.md, written from its sources only:

- function: cell.json (statetable, function, reset);
- pin capacitance, delays, side-input cases, area: the Liberty views of the default corners
  (views/zith_<corner>.lib), delays at the Verilog model's table point (zith.views.verilog.SPECIFY_POINT);
- hold (state-holding cells): zith.char.hold benches on the extracted netlist (zith.signoff.pex);
- the kit-built equivalent beside ours: cell.json's kit_equivalent, the kit Liberty's areas, and the
  same benches on both schematic netlists in one run (zith.char.kit_built.compare).

    python -m zith.views.datasheet [cell ...]       # rewrites cells/<cell>/datasheet.md
"""
import re
import sys
from pathlib import Path

from zith import catalogue, pool, spec
from zith.char import hold, kit_built
from zith.views import verilog
from zith.views.liberty import characterised, read_liberty

LEVEL = {"L": "0", "H": "1"}
STATE_NAMES = {"null": "held NULL (Y=0)", "data": "held DATA (Y=1)"}
CASE = re.compile(r"(\w+) (rise|fall): side inputs ([^,]*), the slowest of (\d+) cases")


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


def side_input_cases(cell: str) -> list:
    """(related pin, output, edge, side inputs, number of cases) of every arc edge the Liberty of the
    first default corner names a side-input case for."""
    text = liberty_path(spec.default_corners()[0]).read_text()
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    found = []
    for group in re.finditer(r"timing \(\) \{\s*/\*(.*?)\*/\s*related_pin : \"(\w+)\"", body, re.S):
        for m in CASE.finditer(group.group(1)):
            found.append((group.group(2), m.group(1), m.group(2), m.group(3), int(m.group(4))))
    return found


def hold_figures(cell: str, workers: int) -> dict:
    from zith.signoff import pex
    netlist = pex.extract(cell, run_dir=catalogue.BUILD / "pex" / cell)
    return hold.hold_figures(netlist, cell, catalogue.BUILD / "sim" / "datasheet" / cell, workers)


def figures(cell: str, workers: int = 1) -> dict:
    data = catalogue.cell(cell)
    return {"cell": cell, "data": data, "liberty": liberty_figures(cell),
            "cases": side_input_cases(cell),
            "hold": hold_figures(cell, workers) if "statetable" in data else None,
            "kit": kit_built.compare(cell, processes=workers)}


# ---------------------------------------------------------------- text

def _function(data: dict) -> list:
    lines = ["## Function", ""]
    if "statetable" not in data:
        return lines + [f"`{data['outputs'][0]} = {data['function']}`", ""]
    table = data["statetable"]
    ins = table["inputs"]
    lines += ["| " + " | ".join(ins) + " | Y after |", "|" + "---|" * (len(ins) + 1)]
    for row in table["rows"]:
        *levels, _, nxt = row
        after = "Y (held)" if nxt == "N" else LEVEL[nxt]
        lines.append("| " + " | ".join(LEVEL.get(v, v) for v in levels) + f" | {after} |")
    lines += ["", "Change one input at a time, as NCL does; '-' is either level."]
    if "reset" in data:
        r = data["reset"]
        forced = ", ".join(f"{o} = {LEVEL[v]}" for o, v in r["forces"].items())
        lines += ["", f"{r['pin']} is active {r['active']}: it forces {forced}. Its arc to the output "
                  "is typed `combinational` (negative_unate) in the Liberty, not `clear`: OpenSTA "
                  "disables clear and preset arcs by default, so a reset arc of those types would go "
                  "untimed in a block (tests/test_08_liberty.py checks both). cell_fall of the arc is "
                  "the reset asserted with Y = 1; cell_rise is the reset released with every input "
                  "DATA."]
    return lines + [""]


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
              "| arc | " + " | ".join(f"{c} rise | {c} fall" for c in corners) + " |",
              "|---|" + "---|---|" * len(corners)]
    for arc in first["delays"]:
        cells = [f"{lib[c]['delays'][arc][0]:.3f} | {lib[c]['delays'][arc][1]:.3f}" for c in corners]
        lines.append(f"| {arc} | " + " | ".join(cells) + " |")
    return lines + [""]


def _cases(cases: list) -> list:
    if not cases:
        return []
    point = tuple(spec.value("limits", "side_input_selection_point"))
    lines = ["## Side-input cases", "",
             "Where several states of the other inputs let an input move the output, each edge is "
             f"characterised in the slowest of them at table point {point}:", "",
             "| arc | output edge | side inputs | of cases |", "|---|---|---|---|"]
    lines += [f"| {pin}->{out} | {edge} | {side} | {n} |" for pin, out, edge, side, n in cases]
    return lines + [""]


def _hold(h: dict) -> list:
    if h is None:
        return []
    processes = list(next(iter(h["kept"].values())))
    lines = ["## Hold", "",
             f"Extracted netlist; a current of {h['disturbance_A'] * 1e9:g} nA drawn from the state "
             f"node against the held state for {h['interval_s'] * 1e6:g} us; "
             "kept = the output stays on its side of VDD/2.", ""]
    contexts = h.get("contexts", {})
    if contexts:
        lines += ["Held states: " + "; ".join(f"{STATE_NAMES[s]} with {c}" for s, c in contexts.items())
                  + ".", ""]
    lines += ["| held state | temperature (C) | " + " | ".join(processes) + " |",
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
    return lines + [""] + _cuts(h)


def _cuts(h: dict) -> list:
    cuts = h.get("cuts")
    if not cuts:
        return []
    processes = list(next(iter(cuts.values()))["lost_after"])
    lines = [f"Damaged copies at {h['temperature_C']:g} C (the extracted netlist with one hold chain's "
             "output-gated device removed): which held state each loses, and after how long (us). "
             "In the naming of Zhou and Smith (Static Implementation of Quasi-Delay-Insensitive "
             "Pre-Charge Half-Buffers, Fig. 2) hold0 = set' keeps NULL and hold1 = reset' keeps DATA, "
             "so the hold0-cut copy loses held NULL and the hold1-cut copy held DATA.", "",
             "| copy | loses | " + " | ".join(processes) + " |", "|---|---|" + "---|" * len(processes)]
    for cut, entry in cuts.items():
        times = [("kept" if t is None else f"{t * 1e6:.2f}") for t in entry["lost_after"].values()]
        lines.append(f"| {cut} cut | {STATE_NAMES[entry['loses']]} | " + " | ".join(times) + " |")
    return lines + [""]


def _kit(k: dict, cell: str) -> list:
    corners = list(k["corners"])
    points = [tuple(p) for p in k["points"]]
    lines = ["## Beside the kit-built equivalent", "",
             f"Kit-built: {k['description']}, wired as cell.json's kit_equivalent says; areas from the kit's "
             f"{k['kit_liberty']} Liberty. Both measured by the same ngspice benches on their schematic "
             "netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.",
             "", "| | area (um2) | " + " | ".join(f"{c} {p} (ns)" for c in corners for p in points) + " |",
             "|---|---|" + "---|" * (len(corners) * len(points))]
    for who, label in (("ours", cell), ("kit", "kit-built")):
        cells = [f"{k['corners'][c][who]['worst_delay'][str(list(p))]:.3f}" for c in corners for p in points]
        lines.append(f"| {label} | {k['area'][who]:.2f} | " + " | ".join(cells) + " |")
    lines += ["", "Table points are (slew index, load index) of the kit's 7x7 template.", "",
              "| | " + " | ".join(f"mean pin cap {c} (fF) | leakage {c} (pW)" for c in corners) + " |",
              "|---|" + "---|---|" * len(corners)]
    for who, label in (("ours", cell), ("kit", "kit-built")):
        cells = [f"{k['corners'][c][who]['pin_cap'] * 1e3:.2f} | {k['corners'][c][who]['cell_leakage_power']:.1f}"
                 for c in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines + [""]


def datasheet_text(f: dict) -> str:
    data = f["data"]
    lines = [f"# {f['cell']}", "", data["description"] + ".", "",
             "Written by zith.views.datasheet from cell.json, the Liberty views, the hold benches "
             "and the kit comparison; do not edit.", ""]
    lines += _function(data)
    lines += _pins_and_delays(f["liberty"])
    lines += _cases(f["cases"])
    lines += _hold(f["hold"])
    lines += _kit(f["kit"], f["cell"])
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
        print(write_datasheet(name, workers=pool.cores()))
