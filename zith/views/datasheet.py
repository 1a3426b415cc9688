"""A cell's datasheet, cells/<cell>/datasheet.md, written from its sources only:

- head: size and pins from the committed LEF (views/zith.lef; the site's size from the kit's cell LEF),
  one line per committed Liberty view (views/zith_<corner>.lib): worst delay, worst output transition,
  switching energy at the table's middle point, mean leakage;
- function: cell.json (statetable, function, reset);
- pin capacitance, delays, side-input cases (the timing groups with `when`), area: the Liberty views of
  the default corners (views/zith_<corner>.lib), delays at the Verilog model's table point
  (zith.views.verilog.SPECIFY_POINT);
- across temperature (every sweep corner): the sweep's results, cells/<cell>/sweep.json (written by
  `make sweep` into build/sweep/cells, committed by `make regen`), with the run that made them, and the
  images zith.views.plots draws from them beside the datasheet;
- hold-cut copies (state-holding cells): zith.char.hold benches on the extracted netlist
  (zith.signoff.pex) at the hold temperature;
- the kit-built equivalent beside ours: cell.json's kit_equivalent, the kit Liberty's areas, and the
  same benches on both schematic netlists in one run (zith.char.kit_built.compare).

Its head names the run that wrote it: the command and the commit (git's HEAD), which must hold every
file its figures come from (sources(): what make's database reaches from the layouts, extractions and
views, the zith modules this writer imports, the spec files a figure may come from); the sweep's tables
name the sweep's run, whose commit must hold the sweep's sources (zith.char.sweep.sources). When a
source differs from its commit in the working tree (or git does not track it), no commit holds it: the
writer refuses with one error and writes nothing. So: commit the sources, run `make regen`, commit what
it wrote. Without git (a tarball) the head says so instead of a commit.

    python -m zith.views.datasheet [--sweep build/sweep/cells] [cell ...]
        rewrites cells/<cell>/datasheet.md and its images; with --sweep, first copies the sweep's
        results of each cell over cells/<cell>/sweep.json
"""
import json
import math
import re
import shutil
import sys
from pathlib import Path

from zith import catalogue, cli, kit, pool, provenance, spec, ZithError
from zith.char import hold, kit_built
from zith.char.sweep import figure_specs, highest_supply, run_text
from zith.char.sweep import sources as sweep_sources
from zith.pcell import abstract
from zith.views import lef, plots, verilog
from zith.libertyfile import characterised, read_liberty

LEVEL = {"L": "0", "H": "1"}
STATE_NAMES = {"null": "held NULL (Y=0)", "data": "held DATA (Y=1)"}


class DatasheetError(ZithError, RuntimeError):
    """A source of the datasheet is missing or is not what it should be."""


def datasheet_path(cell: str) -> Path:
    return catalogue.CELLS / cell / "datasheet.md"


# ---------------------------------------------------------------- the run that wrote it

COMMAND = "python -m zith.views.datasheet"
SWEEP_COMMAND = "python -m zith.char.sweep"
# the make goals the figures are built by: the layouts and the sweep's extractions (`sweep`, `pex`)
# and the views the head and the Liberty tables read (`lef`, `liberty`)
GOALS = ("sweep", "pex", "lef", "liberty")
# the paragraph that states the writer's run, and those over a table from the sweep, which state its
HEAD_OPENER = "Written by "
SWEEP_OPENERS = ("Every process at ", "Worst-edge delay (ns) against load ")


def sources(cell: str) -> list:
    """Every file the cell's datasheet's figures come from (zith.provenance.sources): what make's
    database reaches from GOALS, the zith modules this writer imports (the sweep's, the hold benches'
    and the kit comparison's among them) and the spec files a figure may come from; the sweep's
    sources (zith.char.sweep.sources) are among them."""
    return provenance.sources(GOALS, ["zith.views.datasheet"],
                              [str(p.relative_to(catalogue.ROOT)) for p in figure_specs()], [cell])


def run_now(cells: list, command: str, results: dict) -> dict:
    """The run datasheets written now state: {"command", "commit": HEAD, or None without git}.
    DatasheetError when the working tree's sources of a cell's datasheet are not HEAD's, or when the
    sweep's results (results: {cell: path}) name a run whose commit does not hold the sweep's sources:
    then no commit holds what the datasheet would be made from."""
    head = provenance.head_commit()
    if head is None:
        return {"command": command, "commit": None}
    for cell in cells:
        changed = provenance.differing(sources(cell), head)
        if changed:
            raise DatasheetError(f"{cell}: no commit holds the sources of its datasheet: {', '.join(changed)} "
                                 f"differ from HEAD ({head[:12]}) in the working tree; commit them, then "
                                 "run `make regen`")
        run = sweep_results(cell, results[cell])["run"]
        problems = provenance.commit_problems(run.get("commit"), sweep_sources([cell]))
        if problems:
            raise DatasheetError(f"{results[cell]}: the sweep's run, {run_text(run)}: {'; '.join(problems)}; "
                                 "run `make sweep` on committed sources")
    return {"command": command, "commit": head}


def stated_run(text: str):
    """The writer's run the head of a datasheet's text states, {"command", "commit"}, or None."""
    head = [p for p in text.split("\n\n") if p.startswith(HEAD_OPENER)]
    runs = [r for p in head[:1] for r in provenance.stated_runs(p) if r[0].startswith(COMMAND)]
    return {"command": runs[0][0], "commit": runs[0][1]} if runs else None


def run_problems(cell: str, text: str) -> list:
    """What is wrong with the runs a datasheet's text states: its head must state the run that wrote
    it and each paragraph over a table from the sweep the sweep's run, each naming a commit that
    exists and holds the sources of those figures (sources(), zith.char.sweep.sources)."""
    paragraphs = text.split("\n\n")
    problems = []
    for opener, command, files in [(HEAD_OPENER, COMMAND, lambda: sources(cell))] + \
            [(o, SWEEP_COMMAND, lambda: sweep_sources([cell])) for o in SWEEP_OPENERS]:
        where = f"the paragraph opening {opener.strip()!r}"
        found = [p for p in paragraphs if p.startswith(opener)]
        if len(found) != 1:
            problems.append(f"{cell}: {len(found)} paragraphs open with {opener.strip()!r}, one states a run")
            continue
        runs = [r for r in provenance.stated_runs(found[0]) if r[0].startswith(command)]
        if not runs:
            problems.append(f"{cell}: {where} states no run of `{command}` (its command and commit)")
        problems += [f"{cell}: {where}: {p}" for _, commit in runs for p in provenance.commit_problems(commit, files())]
    return problems


# ---------------------------------------------------------------- figures from the sources

def liberty_figures(cell: str) -> dict:
    """Per default corner: pin capacitances (pF), delays at SPECIFY_POINT (ns) and its slew/load,
    area (um2)."""
    out = {}
    for corner in spec.default_corners():
        lib = read_liberty(catalogue.committed_liberty(corner))
        data = lib["cells"][cell]
        caps = {pin: p["capacitance"] for pin, p in data["pins"].items()
                if p.get("direction") == "input"}
        slew, load = verilog.point_values(lib, cell)
        out[corner] = {"area": data["area"], "caps": caps, "slew": slew, "load": load,
                       "delays": {f"{pin}->{o}": d for (pin, o), d in verilog.arc_delays(lib, cell).items()}}
    return out


def case_groups(lib_cell: dict) -> list:
    """('<pin>-><output>', timing group) of every timing group with a `when` (a side-input case) of
    the cell's outputs, in the Liberty's order."""
    return [(arc, group) for arc, group in timing_arcs(lib_cell) if group.get("when") is not None]


def group_edges(group: dict) -> list:
    """The output edges ('rise', 'fall') a timing group has delay tables for."""
    return [edge for edge in ("rise", "fall") if f"cell_{edge}" in group["tables"]]


def side_input_cases(cell: str) -> list:
    """Every side-input case of the cell's arcs in the first default corner's Liberty: {"arc",
    "when", "edges", "delays": {corner: (rise_ns or None, fall_ns or None) at SPECIFY_POINT}} over
    the default corners, whose Liberty files must hold the same cases."""
    corners = spec.default_corners()
    found = {}
    for corner in corners:
        lib = read_liberty(catalogue.committed_liberty(corner))
        for arc, group in case_groups(lib["cells"][cell]):
            entry = found.setdefault((arc, group["when"]), {"arc": arc, "when": group["when"],
                                                             "edges": group_edges(group), "delays": {}})
            entry["delays"][corner] = verilog.group_delays(group, verilog.SPECIFY_POINT)
    uneven = [f"{arc} when {when}" for (arc, when), e in found.items() if list(e["delays"]) != corners]
    if uneven:
        raise DatasheetError(f"{cell}: the Liberty files of {corners} differ in side-input cases: {uneven}")
    return list(found.values())


# ---------------------------------------------------------------- the head: size, pins, one line per corner

def site_size_nm(site: str) -> tuple:
    """(width, height) of `site` as the kit's cell LEF defines it (our LEF names the site only)."""
    text = kit.stdcell_lef().read_text()
    found = re.search(rf"^SITE\s+{re.escape(site)}\s*$(.*?)^END\s+{re.escape(site)}\b", text, re.S | re.M)
    size = found and re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1))
    if not size:
        raise DatasheetError(f"{kit.stdcell_lef()} defines no size of site {site}")
    return lef._to_nm(size.group(1)), lef._to_nm(size.group(2))


def size_and_pins(cell: str, path: Path = None) -> dict:
    """The cell's macro in the committed LEF (or `path`): size (nm), site and its size, width in sites,
    and cell.json's outputs, inputs and the supplies in that order, each with its LEF direction, use and
    Metal1 port rectangles (nm)."""
    path = Path(path or catalogue.committed_lef())
    text = path.read_text()
    macro = lef.read_lef(text).get(cell)
    if macro is None:
        raise DatasheetError(f"{path} holds no macro {cell}")
    body = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\b", text, re.S | re.M).group(1)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    if site is None:
        raise DatasheetError(f"{path}: macro {cell} names no SITE")
    data = catalogue.cell(cell)
    names = list(data["outputs"]) + list(data["inputs"]) + list(abstract.POWER)
    missing = [p for p in names if p not in macro["pins"]]
    if missing:
        raise DatasheetError(f"{path}: macro {cell} has no pin {', '.join(missing)}")
    width, height = macro["size"]
    site_w, site_h = site_size_nm(site.group(1))
    if width % site_w:
        raise DatasheetError(f"{path}: {cell} is {width} nm wide, not a whole number of {site.group(1)} sites")
    return {"width": width, "height": height, "site": site.group(1), "site_size": (site_w, site_h),
            "sites": width // site_w, "pins": {p: macro["pins"][p] for p in names}}


def committed_corners() -> list:
    """The corner of every committed views/zith_<corner>.lib, the default corners first."""
    found = [p.name[len("zith_"):-len(".lib")] for p in catalogue.committed_libraries()]
    first = spec.default_corners()
    return sorted(found, key=lambda c: (first.index(c) if c in first else len(first), c))


UNITS = {"time": "1ns", "capacitance": "1pf", "voltage": "1V", "leakage_power": "1pW"}


def timing_arcs(lib_cell: dict) -> list:
    """('<pin>-><output>', timing group) of every timing group of the cell's outputs."""
    return [(f"{t['related_pin']}->{out}", t) for out, p in lib_cell["pins"].items()
            if p.get("direction") == "output" for t in p["timing"]]


def worst_table_point(arcs: list, kinds: tuple, max_load: float = math.inf) -> dict:
    """The greatest value over every timing group's tables of `kinds` (e.g. cell_rise, cell_fall;
    a side-input case may hold one edge's only) at every table point whose load is at most
    `max_load` (the output's max_capacitance: a design stays within it):
    {"value", "arc", "edge": 'rise' or 'fall', "point": (slew index, load index), "slew", "load"}; arcs
    as timing_arcs gives them."""
    value, arc, kind, i, j, table = max(
        ((v, arc, kind, i, j, group["tables"][kind]) for arc, group in arcs
         for kind in kinds if kind in group["tables"]
         for i, row in enumerate(group["tables"][kind]["values"]) for j, v in enumerate(row)
         if group["tables"][kind]["index_2"][j] <= max_load),
        key=lambda c: c[0])
    edge = "rise" if "rise" in kind else "fall"
    return {"value": value, "arc": arc, "edge": edge, "point": (i, j),
            "slew": table["index_1"][i], "load": table["index_2"][j]}


def middle_point(table: dict) -> tuple:
    """(slew index, load index) of the middle of a table."""
    return len(table["index_1"]) // 2, len(table["index_2"]) // 2


def largest_at(groups: list, kind: str, point: tuple) -> float:
    """The largest value at `point` of the `kind` tables of the groups that have one."""
    i, j = point
    return max(g["tables"][kind]["values"][i][j] for g in groups if kind in g["tables"])


def energy_per_output_edge(groups: list, vdd: float) -> dict:
    """Energy drawn from the supplies per output edge at the middle point of one arc's
    internal_power groups (its side-input cases and its default group, or its one group), averaged
    over a rise and a fall: the mean of the largest rise_power and the largest fall_power over the
    groups (internal energy, the load's ½·C·VDD² per edge left out) plus ½·C·VDD² for the load C."""
    first = next(g["tables"]["rise_power"] for g in groups if "rise_power" in g["tables"])
    i, j = middle_point(first)
    load = first["index_2"][j]
    internal = (largest_at(groups, "rise_power", (i, j)) + largest_at(groups, "fall_power", (i, j))) / 2
    return {"value": internal + load * vdd ** 2 / 2, "point": (i, j), "slew": first["index_1"][i], "load": load}


def power_arcs(lib_cell: dict) -> dict:
    """{'<pin>-><output>': [internal_power group, ...]} of the cell's outputs, in the Liberty's order."""
    found = {}
    for out, p in lib_cell["pins"].items():
        if p.get("direction") == "output":
            for power in p["internal_power"]:
                if power.get("related_pin"):
                    found.setdefault(f"{power['related_pin']}->{out}", []).append(power)
    return found


def largest_switching_energy(lib_cell: dict, vdd: float) -> dict:
    """energy_per_output_edge of the arc that draws the most, with that arc named ('<pin>-><output>')."""
    energies = [dict(energy_per_output_edge(groups, vdd), arc=arc) for arc, groups in power_arcs(lib_cell).items()]
    return max(energies, key=lambda e: e["value"])


def corner_summary(cell: str, corner: str) -> dict:
    """One corner's line of the head from views/zith_<corner>.lib: worst delay, worst output transition,
    largest switching energy, mean leakage (cell_leakage_power) and the number of states it is the mean
    of."""
    path = catalogue.committed_liberty(corner)
    lib = read_liberty(path)
    wrong = {k: lib["units"][k] for k, v in UNITS.items() if lib["units"][k] != v}
    if wrong:
        raise DatasheetError(f"{path}: units {wrong}, the datasheet states {UNITS}")
    if cell not in lib["cells"]:
        raise DatasheetError(f"{path} holds no cell {cell}")
    data = lib["cells"][cell]
    arcs = timing_arcs(data)
    max_load = min(p["max_capacitance"] for p in data["pins"].values() if p.get("direction") == "output")
    return {"delay": worst_table_point(arcs, ("cell_rise", "cell_fall"), max_load),
            "transition": worst_table_point(arcs, ("rise_transition", "fall_transition"), max_load),
            "max_capacitance": max_load,
            "energy": largest_switching_energy(data, lib["voltage_map"]["VDD"]),
            "leakage": data["cell_leakage_power"], "states": len(data["leakage"])}


def head_figures(cell: str) -> dict:
    return {"layout": size_and_pins(cell), "corners": {c: corner_summary(cell, c) for c in committed_corners()}}


def sweep_path(cell: str) -> Path:
    return catalogue.CELLS / cell / "sweep.json"


SWEEP_KEYS = ("cell", "run", "processes", "temperatures", "delay_point", "corners", "loads")


def sweep_results(cell: str, path: Path = None) -> dict:
    """cells/<cell>/sweep.json (or `path`), checked for the keys the datasheet reads (one error
    naming the file)."""
    path = Path(path or sweep_path(cell))
    if not path.exists():
        raise DatasheetError(f"{path} is missing: `make sweep` then `make regen` write it")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path} is not JSON ({e}): `make regen` writes it again") from e
    missing = [k for k in SWEEP_KEYS if k not in data] if isinstance(data, dict) else list(SWEEP_KEYS)
    if missing or data.get("cell") != cell:
        raise DatasheetError(f"{path} is not the sweep results of {cell} (missing {missing})")
    return data


def cut_figures(cell: str, workers: int, netlist: Path = None) -> dict:
    """The stated hold bench and what each hold-cut copy of the extracted netlist (default: extracted
    here) loses at the hold temperature in every process ({"cuts": {cut: hold.cut_summary}} and
    hold.bench_statement's keys)."""
    from zith.signoff import pex
    here = catalogue.BUILD / "sim" / "datasheet" / cell
    netlist = netlist or pex.extract(cell, run_dir=here / "pex")     # build/pex/<cell> is make's target
    copies = {cut: hold.cut_copy(netlist, cell, cut, here / "netlists") for cut in hold.HOLD_CUTS}
    found = hold.hold_matrices(copies, cell, here / "hold", [hold.HOLD_TEMPERATURE], workers)
    return {**hold.bench_statement(cell),
            "cuts": {c: hold.cut_summary(found[c][hold.HOLD_TEMPERATURE]) for c in hold.HOLD_CUTS}}


def figures(cell: str, workers: int = 1, netlist: Path = None) -> dict:
    """Every figure of the cell's datasheet; `netlist`: its extraction (default: extracted anew)."""
    data = catalogue.cell(cell)
    return {"cell": cell, "data": data, "head": head_figures(cell), "liberty": liberty_figures(cell),
            "cases": side_input_cases(cell), "sweep": sweep_results(cell),
            "hold": cut_figures(cell, workers, netlist) if "statetable" in data else None,
            "kit": kit_built.compare(cell, processes=workers)}


# ---------------------------------------------------------------- text

def _rect(box) -> str:
    return f"({abstract._um(box.left)}, {abstract._um(box.bottom)})–({abstract._um(box.right)}, {abstract._um(box.top)})"


def _size_and_pins(layout: dict) -> list:
    w, h = layout["width"], layout["height"]
    site_w, site_h = layout["site_size"]
    lines = ["## Size and pins", "",
             "From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by "
             "`make regen`); the site's size from the kit's sg13g2_stdcell.lef.", "",
             f"{abstract._um(w)} × {abstract._um(h)} µm ({w * h * abstract.UM_PER_DBU ** 2:.2f} µm²), {layout['sites']} "
             f"sites of {layout['site']} ({abstract._um(site_w)} × {abstract._um(site_h)} µm).", "",
             "| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |",
             "|---|---|---|---|"]
    for name, pin in layout["pins"].items():
        lines.append(f"| {name} | {pin['direction']} | {pin['use']} | "
                     + "; ".join(_rect(b) for b in pin["rects"]) + " |")
    return lines + [""]


def _at_point(worst: dict) -> str:
    return (f"{worst['value']:.3f} ({worst['arc']} {worst['edge']} at {worst['point']}: slew "
            f"{worst['slew']:g} ns, load {worst['load']:g} pF)")


def _corner_lines(corners: dict) -> list:
    middles = sorted({(e["energy"]["point"], e["energy"]["slew"], e["energy"]["load"])
                      for e in corners.values()})
    states = sorted({e["states"] for e in corners.values()})
    lines = ["## Per corner", "",
             "From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, "
             "`make liberty`, copied over by `make regen`). Worst delay and worst output transition: the "
             "greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every "
             "table point whose load is within the output's max_capacitance (the table's loads past it are "
             "outside what a design may drive), with the arc, the output edge and the point (slew index, "
             "load index).", "",
             "| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | "
             "switching energy (pJ) | mean leakage (pW) |", "|---|---|---|---|---|---|"]
    for corner, e in corners.items():
        lines.append(f"| {corner} | {e['max_capacitance']:g} | {_at_point(e['delay'])} | "
                     f"{_at_point(e['transition'])} | "
                     f"{e['energy']['value']:.4f} ({e['energy']['arc']}) | {e['leakage']:.1f} |")
    points = " or ".join(f"{p} (input slew {s:g} ns, load {c:g} pF)" for p, s, c in middles)
    return lines + [
        "",
        f"Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and "
        f"a fall, at the table's middle point {points}: (rise_power + fall_power) / 2 + ½·C·VDD² with C "
        "that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the "
        "high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output "
        "that moves and less the static leakage over the run, the same definition on both edges; so "
        "½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's "
        "largest case; the largest over the arcs, named.",
        "",
        f"Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the "
        f"cell's {' or '.join(str(n) for n in states)} reachable stable states; a state's leakage is the "
        "power drawn from VDD plus that drawn from every input held high (the gate leakage through it).",
        ""]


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
        lines += ["", _reset_text(data["reset"])]
    return lines + [""]


# what a reset forcing each level is called in Liberty, its arc's sense, and its two edges
RESET_KINDS = {"L": ("clear", "negative_unate", "cell_fall of the arc is the reset asserted with Y = 1; "
                     "cell_rise is the reset released with every input DATA"),
               "H": ("preset", "positive_unate", "cell_rise of the arc is the reset asserted with Y = 0; "
                     "cell_fall is the reset released with every input NULL")}


def _reset_text(r: dict) -> str:
    forced = ", ".join(f"{o} = {LEVEL[v]}" for o, v in r["forces"].items())
    kind, sense, edges = RESET_KINDS[next(iter(r["forces"].values()))]
    return (f"{r['pin']} is active {r['active']}: it forces {forced}. Its arc to the output is typed "
            f"`combinational` ({sense}) in the Liberty, not `{kind}`: OpenSTA disables clear and preset "
            "arcs by default, so a reset arc of those types would go untimed in a block "
            f"(tests/test_08_liberty.py checks both). {edges}.")


def _pins_and_delays(lib: dict) -> list:
    corners = list(lib)
    first = lib[corners[0]]
    lines = ["## Pin capacitance (fF)", "",
             "Liberty `capacitance` of each input: the input source's charge from the start of its ramp "
             "until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and "
             "fall_capacitance, each the mean over the input's edges that way: every arc edge in every "
             "side-input case at every table point, and every hidden edge (one that moves no output) at "
             "every input slew with the smallest load.", "",
             "| pin | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for pin in first["caps"]:
        lines.append(f"| {pin} | " + " | ".join(f"{lib[c]['caps'][pin] * 1e3:.2f}" for c in corners) + " |")
    lines += ["", f"## Delays (ns) at input slew {first['slew']:g} ns, load {first['load']:g} pF", "",
              "Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: "
              "where the input has side-input cases, the slowest case at every point) at table point "
              f"{verilog.SPECIFY_POINT}, the point the Verilog model's specify block uses.", "",
              "| arc | " + " | ".join(f"{c} rise | {c} fall" for c in corners) + " |",
              "|---|" + "---|---|" * len(corners)]
    for arc in first["delays"]:
        cells = [f"{lib[c]['delays'][arc][0]:.3f} | {lib[c]['delays'][arc][1]:.3f}" for c in corners]
        lines.append(f"| {arc} | " + " | ".join(cells) + " |")
    return lines + [""]


def _case_delay(value) -> str:
    return "–" if value is None else f"{value:.3f}"


def _cases(cases: list) -> list:
    if not cases:
        return []
    corners = list(cases[0]["delays"])
    lines = ["## Side-input cases", "",
             "Where several states of the other inputs let an input move the output, each such state (a "
             "case) is characterised at every table point and written as timing and internal_power groups "
             "of its own, with `when` and `sdf_cond` naming the other inputs' levels (the kit's form, e.g. "
             "sg13g2_a21oi_1's B1), holding the output edges that more than one case moves; an edge that one "
             "case alone moves is in the default group only. The default groups (without `when`), which a tool uses when it does not evaluate the conditions, hold at every table point "
             "the slowest case's delay and output transition and the mean of the cases' internal power. The "
             "Verilog model has an `if (<sdf_cond>)` path per case and an `ifnone` path from the default "
             f"group, an edge its case's group lacks taken from the default group. Delays (ns) at table point "
             f"{verilog.SPECIFY_POINT}; –: the case's group has no table of that edge.",
             "", "| arc | other inputs (`when`) | output edges | "
             + " | ".join(f"{c} rise | {c} fall" for c in corners) + " |",
             "|---|---|---|" + "---|---|" * len(corners)]
    for case in cases:
        delays = " | ".join(f"{_case_delay(case['delays'][c][0])} | {_case_delay(case['delays'][c][1])}"
                            for c in corners)
        lines.append(f"| {case['arc']} | `{case['when']}` | {', '.join(case['edges'])} | {delays} |")
    return lines + [""]


def _entry(sweep: dict, process: str, temperature) -> dict:
    return sweep["corners"][plots.corner_names(sweep)[(process, temperature)]]


def _temperature_table(sweep: dict, cell_text) -> list:
    """Rows of temperature x process, each cell cell_text(entry)."""
    processes = sweep["processes"]
    lines = ["| temperature (C) | " + " | ".join(processes) + " |", "|---|" + "---|" * len(processes)]
    for t in sweep["temperatures"]:
        lines.append(f"| {t} | " + " | ".join(cell_text(_entry(sweep, p, t)) for p in processes) + " |")
    return lines + [""]


def _image(name: str, what: str) -> list:
    return [f"![{what}]({name})", ""]


def _supply(entry: dict) -> str:
    if entry["vdd_min_V"] is None:
        return "none"
    return f"≤ {entry['vdd_min_V']:.3f}" if entry["holds_at_floor"] else f"{entry['vdd_min_V']:.3f}"


def _worst_supply(sweep: dict, temperature, who: str) -> str:
    entries = {n: e["vmin"][who] for n, e in sweep["corners"].items() if e["temperature"] == temperature}
    corner, worst = highest_supply(entries)
    return f"{_supply(worst)} ({sweep['corners'][corner]['process']})"


def _past_kit_range(temperatures) -> str:
    """The sentence that says which temperatures use the kit's models past their range, or ''."""
    past = spec.past_kit_range(temperatures)
    if not past:
        return ""
    low, high = spec.load("corners")["kit_range_c"]["value"]
    return (f" The kit's corners span {low} to {high} C: at {', '.join(str(t) for t in past)} C its models "
            f"are used past that range.")


def _across_temperature(sweep: dict, holds: bool) -> list:
    run, point = sweep["run"], sweep["delay_point"]
    lines = ["## Across temperature", "",
             f"Every process at {', '.join(str(t) for t in sweep['temperatures'])} C on the extracted "
             f"netlist, from the sweep (zith.char.sweep): made by {run_text(run)}; its results are "
             f"cells/{sweep['cell']}/sweep.json.{_past_kit_range(sweep['temperatures'])}", "",
             f"Worst-edge delay (ns): the slowest arc edge at table point {tuple(point['index'])} "
             f"(input slew {point['slew_ns']:g} ns, load {point['load_pf']:g} pF).", ""]
    lines += _temperature_table(sweep, lambda e: f"{e['worst_delay_ns']:.3f}")
    lines += _image("delay_vs_temperature.png", "worst-edge delay against temperature")
    if not holds:
        return lines
    lines += ["Held states kept (held NULL / held DATA) with the stated disturbance current over the "
              "stated interval (see Hold-cut copies for the bench):", ""]
    lines += _temperature_table(sweep, lambda e: " / ".join(
        "kept" if e["hold"]["kept"][s] else "LOST" for s in STATE_NAMES))
    lines += ["Largest DC disturbance current each held state withstands (uA, held NULL / held DATA):", ""]
    lines += _temperature_table(sweep, lambda e: " / ".join(
        f"{e['hold']['max_disturbance_A'][s] * 1e6:.1f}" for s in STATE_NAMES))
    lines += _image("disturbance_vs_temperature.png", "largest withstood disturbance current against temperature")
    lines += ["State after the return to NULL: after each DATA wave (every set of inputs that sets "
              "Y = 1), the inputs return to NULL one at a time in every order; Y must stay DATA "
              "after each partial return and reach NULL only when the last input leaves, each state "
              "held for the stated interval against the stated disturbance (zith.char.hysteresis). "
              "Cases passed:", ""]
    lines += _temperature_table(sweep, lambda e: f"{e['return_to_null']['cases'] - len(e['return_to_null']['failures'])}"
                                                 f" of {e['return_to_null']['cases']}")
    failures = [f"- {n}: {f}" for n, e in sweep["corners"].items() for f in e["return_to_null"]["failures"]]
    lines += (failures + [""]) if failures else []
    lines += ["Lowest supply at which hysteresis still holds (V): both held states distinct and stable "
              "over the stated interval against the stated disturbance current, by bisection on VDD "
              "(spec/sweep.json's resolution; 'none': not even at the corner's own supply). Compared, "
              "never a pass mark. The stated current sets it more than the loop does: it is the supply "
              "at which the hold chains still carry that current. Worst = the highest over the "
              "processes; the kit-built equivalent from the same bench:", ""]
    processes = sweep["processes"]
    lines += ["| temperature (C) | " + " | ".join(processes) + " | worst | kit-built worst |",
              "|---|" + "---|" * (len(processes) + 2)]
    for t in sweep["temperatures"]:
        row = [_supply(_entry(sweep, p, t)["vmin"]["ours"]) for p in processes]
        lines.append(f"| {t} | " + " | ".join(row) + f" | {_worst_supply(sweep, t, 'ours')} | "
                     f"{_worst_supply(sweep, t, 'kit')} |")
    lines += [""] + _image("vmin_vs_temperature.png", "lowest holding supply against temperature")
    return lines


def _hold(h: dict) -> list:
    if h is None:
        return []
    lines = ["## Hold-cut copies", "",
             f"The hold benches: extracted netlist; a current of {h['disturbance_A'] * 1e9:g} nA drawn "
             f"from the state node against the held state for {h['interval_s'] * 1e6:g} us; "
             "kept = the output stays on its side of VDD/2.", ""]
    contexts = h.get("contexts", {})
    if contexts:
        lines += ["Held states: " + "; ".join(f"{STATE_NAMES[s]} with {c}" for s, c in contexts.items())
                  + ".", ""]
    return lines + _cuts(h)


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


def _loads(sweep: dict, cell: str) -> list:
    row = sweep["loads"]
    lines = [f"Worst-edge delay (ns) against load at {row['corner']}, input slew {row['slew_ns']:g} ns, "
             f"beside the kit-built equivalent ({row['kit']}), both on their {row['netlists']} netlists "
             f"by the same benches, from the sweep made by {run_text(sweep['run'])}:", "",
             "| load (pF) | " + " | ".join(f"{c:g}" for c in row["loads_pf"]) + " |",
             "|---|" + "---|" * len(row["loads_pf"])]
    for who, label in (("ours_ns", cell), ("kit_ns", "kit-built")):
        lines.append(f"| {label} | " + " | ".join(f"{v:.3f}" for v in row[who]) + " |")
    return lines + [""] + _image("delay_vs_load.png", "worst-edge delay against load beside the kit-built equivalent")


def _layout(cell: str) -> list:
    return ["## Layout", "", f"build/gds/{cell}.gds drawn with the kit's layer properties (zith.views.plots).", ""] + \
        _image("layout.png", f"layout of {cell}")


def _head(run: dict) -> str:
    text = (f"{HEAD_OPENER}{provenance.run_phrase(run['command'], run['commit'])} from cell.json, the LEF "
            "and Liberty views, the hold benches and the kit comparison; do not edit.")
    if run["commit"] is None:
        return text
    return text + (" That commit holds every file these figures are made from (zith.views.datasheet.sources: "
                   "cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the "
                   "extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are "
                   "the committed views/, which `make regen` makes from those files before it runs this "
                   "writer. The tables from the sweep name the sweep's run.")


def datasheet_text(f: dict) -> str:
    """The datasheet from its figures and the run that writes it (f["run"], as run_now gives it)."""
    data = f["data"]
    lines = [f"# {f['cell']}", "", data["description"] + ".", "", _head(f["run"]), ""]
    lines += _size_and_pins(f["head"]["layout"])
    lines += _corner_lines(f["head"]["corners"])
    lines += _function(data)
    lines += _pins_and_delays(f["liberty"])
    lines += _cases(f["cases"])
    lines += _across_temperature(f["sweep"], f["hold"] is not None)
    lines += _hold(f["hold"])
    lines += _kit(f["kit"], f["cell"])
    lines += _loads(f["sweep"], f["cell"])
    lines += _layout(f["cell"])
    return "\n".join(lines)


def differences(written: str, fresh: str) -> list:
    """Lines of the written datasheet that differ from a fresh one: (line number, written, fresh)."""
    a, b = written.splitlines(), fresh.splitlines()
    found = [(k + 1, x, y) for k, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(a) != len(b):
        found.append((min(len(a), len(b)) + 1, f"{len(a)} lines", f"{len(b)} lines"))
    return found


def write_datasheet(cell: str, run: dict, workers: int = 1) -> Path:
    """cells/<cell>/datasheet.md and its images (zith.views.plots, from cells/<cell>/sweep.json and
    the cell's GDS); `run` as run_now gives it."""
    path = datasheet_path(cell)
    plots.write_images(sweep_results(cell), catalogue.gds(cell), path.parent)
    path.write_text(datasheet_text(dict(figures(cell, workers), run=run)))
    return path


def take_sweep(cell: str, folder: Path) -> Path:
    """Copy the sweep's results of `cell` (folder/<cell>.json) over cells/<cell>/sweep.json."""
    source = Path(folder) / f"{cell}.json"
    sweep_results(cell, source)      # checked before the committed file is replaced
    shutil.copyfile(source, sweep_path(cell))
    return sweep_path(cell)


def main(argv=None) -> int:
    parser = cli.ArgumentParser(prog="python -m zith.views.datasheet", description=__doc__.split("\n")[0])
    parser.add_argument("--sweep", help="folder of the sweep's results per cell (build/sweep/cells) to commit first")
    parser.add_argument("cells", nargs="*", help="default: every cell of the first default corner's Liberty")
    args = parser.parse_args(argv)
    names = args.cells or characterised(read_liberty(catalogue.committed_liberty(spec.default_corners()[0])))
    for name in names:
        catalogue.cell_json(name)
    command = " ".join([COMMAND] + (sys.argv[1:] if argv is None else list(argv)))
    results = {name: Path(args.sweep) / f"{name}.json" if args.sweep else sweep_path(name) for name in names}
    run = run_now(names, command, results)      # before anything is written
    for name in names:
        if args.sweep:
            print(take_sweep(name, Path(args.sweep)))
        print(write_datasheet(name, run, workers=pool.cores()))
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
