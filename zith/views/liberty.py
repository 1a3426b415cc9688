"""Liberty: the writer of our library (one file per corner, from the characteriser's results,
zith.char.characterise), and the checks that tools read what it wrote (OpenSTA, OpenROAD, Yosys, reset
arcs). The reader is zith.libertyfile.

    python -m zith.views.liberty --assemble zith_C.lib P1.json P2.json ...   (make liberty: from parts)
    python -m zith.views.liberty --corner C1 C2 --out-dir D [--netlist extracted|cdl] [--cells ...]
    python -m zith.views.liberty --sweep build/sweep      (make sweep: the sweep's Liberty per corner)

`--out-dir` characterises every cell at each corner in one pool, on the extractions `make pex`
wrote (or the hand CDL), and writes zith_<corner>.lib of each into D.
"""
import re
import sys
import time
from pathlib import Path

from zith import catalogue, cli, cost, pool, spec
from zith.char import characterise
from zith.char.characterise import CharError
from zith.libertyfile import THRESHOLDS, characterised, read_liberty

# ------------------------------------------------------------------ writing

def _fmt(value: float) -> str:
    return f"{value:.6g}"


def _row(values) -> str:
    return ", ".join(_fmt(v) for v in values)


class _Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text: str):
        self.lines.append("  " * self.depth + text)

    def attr(self, name: str, value, quote=False):
        text = f'"{value}"' if quote else (_fmt(value) if isinstance(value, float) else value)
        self.line(f"{name} : {text};")

    def open(self, head: str):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind: str, template: str, index_1, values, index_2=None):
        self.open(f"{kind} ({template})")
        self.line(f'index_1 ("{_row(index_1)}");')
        if index_2 is not None:
            self.line(f'index_2 ("{_row(index_2)}");')
        rows = values if index_2 is not None else [values]
        self.line("values ( \\")
        for k, row in enumerate(rows):
            end = ", \\" if k < len(rows) - 1 else " \\"
            self.line(f'  "{_row(row)}"{end}')
        self.line(");")
        self.close()


_TEMPLATES = spec.value("limits", "table_templates")
DELAY_TEMPLATE, POWER_TEMPLATE, PASSIVE_TEMPLATE = _TEMPLATES["delay"], _TEMPLATES["power"], _TEMPLATES["passive"]


def _header(w: _Writer, lib: dict):
    conv, corner = lib["conventions"], lib["corner"]
    units = conv["units"]
    w.attr("comment", f"Zith cells, characterised with ngspice on {lib['netlist_kind']} netlists",
           quote=True)
    w.attr("delay_model", "table_lookup")
    w.attr("time_unit", units["time"], quote=True)
    w.attr("voltage_unit", units["voltage"], quote=True)
    w.attr("current_unit", units["current"], quote=True)
    w.attr("leakage_power_unit", units["leakage_power"], quote=True)
    w.attr("pulling_resistance_unit", units["resistance"], quote=True)
    value, unit = re.fullmatch(r"([0-9.]+)\s*(\w+)", units["capacitance"]).groups()
    w.line(f"capacitive_load_unit ({value}, {unit.lower()});")
    for key in THRESHOLDS:
        w.attr(key, float(conv["thresholds"][key]))
    w.attr("slew_derate_from_library", float(conv["slew_derate_from_library"]))
    w.attr("default_max_transition", float(conv["default_max_transition"]))
    for key, value in conv["defaults"].items():
        w.attr(key, float(value))
    w.attr("default_cell_leakage_power", 0.0)
    w.attr("default_leakage_power_density", 0.0)
    w.attr("in_place_swap_mode", "match_footprint")
    w.attr("nom_process", 1.0)
    w.attr("nom_temperature", float(corner["temperature"]))
    w.attr("nom_voltage", float(corner["voltage"]))
    w.line(f"voltage_map (VDD, {_fmt(float(corner['voltage']))});")
    w.line("voltage_map (VSS, 0);")
    w.open(f"operating_conditions ({lib['name']})")
    w.attr("process", 1.0)
    w.attr("temperature", float(corner["temperature"]))
    w.attr("voltage", float(corner["voltage"]))
    w.close()
    w.attr("default_operating_conditions", lib["name"])
    for name, kind, variables, n in (
            (DELAY_TEMPLATE, "lu_table_template",
             ("input_net_transition", "total_output_net_capacitance"), 2),
            (POWER_TEMPLATE, "power_lut_template",
             ("input_transition_time", "total_output_net_capacitance"), 2),
            (PASSIVE_TEMPLATE, "power_lut_template", ("input_transition_time",), 1)):
        w.open(f"{kind} ({name})")
        for k, var in enumerate(variables, 1):
            w.attr(f"variable_{k}", var)
        w.line(f'index_1 ("{_row(lib["slews"])}");')
        if n == 2:
            w.line(f'index_2 ("{_row(lib["loads"])}");')
        w.close()


def _statetable(w: _Writer, table: dict):
    rows = [" ".join(r[:len(table["inputs"])]) + " : " + r[len(table["inputs"])] + " : " + r[-1]
            for r in table["rows"]]
    w.open(f'statetable ("{" ".join(table["inputs"])}", "{table["state"]}")')
    w.line('table : "' + ", \\\n".join(rows) + '";')
    w.close()


def _leakage_and_supplies(w: _Writer, cell: dict):
    w.attr("cell_leakage_power", float(cell["cell_leakage_power"]))
    for state in cell["leakage"]:
        w.open("leakage_power ()")
        w.attr("value", float(state["value"]))
        w.attr("when", state["when"], quote=True)
        w.close()
    for pg, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        w.open(f"pg_pin ({pg})")
        w.attr("voltage_name", pg)
        w.attr("pg_type", kind)
        w.close()


def when_text(levels: dict) -> str:
    """The kit's `when` of a side-input case: {A1: 1, A2: 0} -> '(A1 * !A2)'."""
    return "(" + " * ".join(("" if v else "!") + p for p, v in levels.items()) + ")"


def sdf_cond_text(levels: dict) -> str:
    """The kit's `sdf_cond` of the same case: "(A1 == 1'b1 && A2 == 1'b0)"."""
    return "(" + " && ".join(f"{p} == 1'b{v}" for p, v in levels.items()) + ")"


EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def _edges_run(tables: dict) -> list:
    """The edges whose tables hold figures (an edge no case sensitises has none)."""
    return [e for e, (delay, _) in EDGE_TABLES.items()
            if delay in tables and all(v is not None for row in tables[delay] for v in row)]


def _timing(w: _Writer, lib: dict, related: str, sense: str, tables: dict, levels: dict = None):
    w.open("timing ()")
    w.attr("related_pin", related, quote=True)
    if levels:
        w.attr("sdf_cond", sdf_cond_text(levels), quote=True)
    w.attr("timing_sense", sense)
    w.attr("timing_type", "combinational")
    if levels:
        w.attr("when", when_text(levels), quote=True)
    for edge in _edges_run(tables):
        for kind in EDGE_TABLES[edge]:
            w.table(kind, DELAY_TEMPLATE, lib["slews"], tables[kind], lib["loads"])
    w.close()


def _internal_power(w: _Writer, lib: dict, related: str, tables: dict, levels: dict = None):
    w.open("internal_power ()")
    w.attr("related_pin", related, quote=True)
    w.attr("related_pg_pin", "VDD", quote=True)
    if levels:
        w.attr("when", when_text(levels), quote=True)
    for edge in _edges_run(tables):
        w.table(f"{edge}_power", POWER_TEMPLATE, lib["slews"], tables[f"{edge}_power"], lib["loads"])
    w.close()


def _output_pin(w: _Writer, lib: dict, cell: dict, out: str):
    w.open(f"pin ({out})")
    w.attr("direction", "output")
    w.attr("related_power_pin", "VDD", quote=True)
    w.attr("related_ground_pin", "VSS", quote=True)
    if "statetable" in cell:
        w.attr("state_function", cell["statetable"]["state"], quote=True)
    else:
        w.attr("function", cell["function"][out], quote=True)
    w.attr("min_capacitance", float(lib["loads"][0]))
    w.attr("max_capacitance", float(cell["max_capacitance"]))
    arcs = [a for a in cell["arcs"] if a["output"] == out]
    # the kit's order: each related pin's conditional groups, then its default group
    for arc in arcs:
        for case in arc["conditions"]:
            _timing(w, lib, arc["related_pin"], arc["timing_sense"], case["tables"], case["side_inputs"])
        _timing(w, lib, arc["related_pin"], arc["timing_sense"], arc)
    for arc in arcs:
        for case in arc["conditions"]:
            _internal_power(w, lib, arc["related_pin"], case["tables"], case["side_inputs"])
        _internal_power(w, lib, arc["related_pin"], arc)
    w.close()


def _input_pin(w: _Writer, lib: dict, cell: dict, pin: str):
    caps = cell["pin_caps"][pin]
    w.open(f"pin ({pin})")
    w.attr("direction", "input")
    w.attr("related_power_pin", "VDD", quote=True)
    w.attr("related_ground_pin", "VSS", quote=True)
    w.attr("max_transition", float(lib["conventions"]["default_max_transition"]))
    w.attr("capacitance", float(caps["capacitance"]))
    w.attr("rise_capacitance", float(caps["rise"]))
    w.line(f"rise_capacitance_range ({_fmt(caps['rise_range'][0])}, {_fmt(caps['rise_range'][1])});")
    w.attr("fall_capacitance", float(caps["fall"]))
    w.line(f"fall_capacitance_range ({_fmt(caps['fall_range'][0])}, {_fmt(caps['fall_range'][1])});")
    hidden = cell["hidden_power"].get(pin)
    if hidden and all(v is not None for kind in ("rise_power", "fall_power") for v in hidden[kind]):
        w.open("internal_power ()")
        w.attr("related_pg_pin", "VDD", quote=True)
        for kind in ("rise_power", "fall_power"):
            w.table(kind, PASSIVE_TEMPLATE, lib["slews"], hidden[kind])
        w.close()
    w.close()


def _cell_group(w: _Writer, lib: dict, cell: dict):
    w.open(f"cell ({cell['name']})")
    w.attr("area", float(cell["area"]))
    w.attr("cell_footprint", cell["footprint"], quote=True)
    _leakage_and_supplies(w, cell)
    if "statetable" in cell:
        _statetable(w, cell["statetable"])
        state = cell["statetable"]["state"]
        w.open(f"pin ({state})")
        w.attr("direction", "internal")
        w.attr("internal_node", state, quote=True)
        w.close()
    for out in cell["outputs"]:
        _output_pin(w, lib, cell, out)
    for pin in cell["inputs"]:
        _input_pin(w, lib, cell, pin)
    w.close()


def liberty_text(lib: dict) -> str:
    """Liberty text of a library description:
    {"name", "corner": {temperature, voltage, ...}, "conventions": kit units/thresholds,
     "netlist_kind", "slews", "loads", "cells": [cell, ...]}
    with cell = {"name", "area", "footprint", "outputs", "inputs", "statetable" or "function"
    ({output: expression}), "max_capacitance", "cell_leakage_power", "leakage", "arcs", "pin_caps",
    "hidden_power"} as zith.char.characterise.liberty_cell makes it."""
    w = _Writer()
    w.open(f"library ({lib['name']})")
    _header(w, lib)
    for cell in lib["cells"]:
        _cell_group(w, lib, cell)
    w.close()
    return "\n".join(w.lines) + "\n"


def write_liberty(path, lib: dict) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty_text(lib))
    return path


# ------------------------------------------------------------------ libraries of characterisation results

def liberty_file(out_dir: Path, corner: str) -> Path:
    return Path(out_dir) / f"{characterise.LIBRARY_PREFIX}{corner}.lib"


def write_library(path: Path, results: list, netlist_kind: str) -> Path:
    """The Liberty of one corner's results (one per cell, zith.char.characterise), with the areas of
    the cells' layouts."""
    areas = {r["cell"]: characterise.layout_area(r["cell"]) for r in results}
    return write_liberty(Path(path), characterise.library(results, areas, netlist_kind))


def write_views(results: dict, netlist_kind: str, out_dir: Path) -> list:
    """One Liberty per corner of `results` ({corner: [result per cell]}) in out_dir, by the writer
    `make regen` uses; returns the paths."""
    return [write_library(liberty_file(out_dir, corner), found, netlist_kind) for corner, found in results.items()]


def assemble(lib: Path, part_paths: list) -> Path:
    """The Liberty `lib` of one corner from parts of that corner (zith.char.characterise --part),
    cells in catalogue order."""
    parts = [characterise.read_part(p) for p in part_paths]
    if not parts:
        raise CharError(f"{lib}: no parts to assemble")
    for key in ("corner", "netlist_kind"):
        seen = sorted({p[key] for p in parts})
        if len(seen) != 1:
            raise CharError(f"{lib}: the parts differ in {key}: {', '.join(seen)}")
    cells = [p["cell"] for p in parts]
    for cell in cells:
        catalogue.cell_json(cell)
    if len(set(cells)) != len(cells):
        raise CharError(f"{lib}: a cell has two parts: {', '.join(sorted(cells))}")
    order = catalogue.names()
    results = [p["result"] for p in sorted(parts, key=lambda p: order.index(p["cell"]))]
    return write_library(lib, results, parts[0]["netlist_kind"])


def write_sweep_libraries(out: Path, cells: list = None) -> list:
    """<out>/zith_<corner>.lib of every sweep corner, from the Liberty jobs' stored results of the
    sweep in `out` (zith.char.sweep; every one of them must be there and current)."""
    from zith.char import sweep   # here, not above: `make liberty`'s assembly reads none of the sweep
    found = sweep.results_of(sweep.jobs(cells, kinds=["liberty"]), out)
    by_corner = {}
    for job, result in found.items():
        by_corner.setdefault(job.corner, []).append(result)
    order = catalogue.names()
    return write_views({c: sorted(rs, key=lambda r: order.index(r["cell"])) for c, rs in by_corner.items()},
                       "extracted", Path(out))


# ------------------------------------------------------------------ tool checks

def _run_tool(args: list, folder: Path, log_name: str, subject: str = cost.SHARED) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    proc = cost.run(args, subject, cwd=folder, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (folder / log_name).write_text(f"$ {' '.join(map(str, args))}\nrc={proc.returncode}\n{text}")
    return text if proc.returncode == 0 else text + f"\nError: exit code {proc.returncode}"


def sta_findings(path, folder) -> list:
    """OpenSTA's warnings and errors on reading the library, and every cell of the file whose
    report does not come back with its timing arcs. Empty means clean."""
    path, folder = Path(path).resolve(), Path(folder).resolve()
    lib = read_liberty(path)
    lines = [f"read_liberty {path}"] + [f"report_lib_cell {lib['name']}/{c}" for c in lib["cells"]]
    (folder / "sta").mkdir(parents=True, exist_ok=True)
    script = folder / "sta" / f"{path.stem}.tcl"
    script.write_text("\n".join(lines + ["exit"]) + "\n")
    text = _run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder / "sta",
                     f"{path.stem}.log")
    found = [l.strip() for l in text.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    for name, cell in lib["cells"].items():
        if f"Cell {name}" not in text:
            found.append(f"sta reported no cell {name}")
        for pin, data in cell["pins"].items():
            for arc in data["timing"]:
                if f"{arc.get('related_pin')} -> {pin}" not in text:
                    found.append(f"sta shows no arc {arc.get('related_pin')} -> {pin} of {name}")
    return found


def yosys_findings(path, folder) -> list:
    """Yosys `read_liberty -lib` errors and warnings; it must import every cell of the file."""
    path, folder = Path(path).resolve(), Path(folder).resolve()
    text = _run_tool(["yosys", "-p", f"read_liberty -lib {path}"], folder / "yosys", f"{path.stem}.log")
    found = [l.strip() for l in text.splitlines() if re.match(r"\s*(ERROR|Warning|Error)", l)]
    expected = len(read_liberty(path)["cells"]) if not found else None
    if expected is not None and f"Imported {expected} cell types" not in text:
        found.append(f"yosys did not say it imported {expected} cell types")
    return found


def openroad_findings(path, folder) -> list:
    """OpenROAD's warnings and errors on reading the library (its own Liberty reader, the one the
    flow uses). Empty means clean."""
    path, folder = Path(path).resolve(), Path(folder).resolve()
    (folder / "openroad").mkdir(parents=True, exist_ok=True)
    script = folder / "openroad" / f"{path.stem}.tcl"
    script.write_text(f"read_liberty {path}\nputs \"read [llength [get_lib_cells */*]] cells\"\nexit\n")
    text = _run_tool(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder / "openroad",
                     f"{path.stem}.log")
    found = [l.strip() for l in text.splitlines() if re.match(r"\s*\[?(WARNING|ERROR|Warning|Error)", l)]
    expected = len(read_liberty(path)["cells"])
    if f"read {expected} cells" not in text:
        found.append(f"openroad did not report {expected} cells read")
    return found


def _reset_netlist(cell: str, data: dict) -> str:
    pins = data["outputs"] + data["inputs"]
    ports = ", ".join(p.lower() for p in pins)
    decl = [f"  output {p.lower()};" for p in data["outputs"]] + [f"  input {p.lower()};" for p in data["inputs"]]
    conns = ", ".join(f".{p}({p.lower()})" for p in pins)
    return "\n".join([f"module reset_top ({ports});", *decl, f"  {cell} dut ({conns});", "endmodule", ""])


def reset_arc_findings(path, folder) -> list:
    """For every cell of the library whose cell.json names a reset pin: OpenSTA (default settings)
    must time a path from that pin through the cell to each output. A reset arc typed `clear` or
    `preset` is disabled by default and shows as "No paths found"."""
    path, folder = Path(path).resolve(), Path(folder).resolve()
    lib = read_liberty(path)
    found = []
    for name in characterised(lib):
        data = catalogue.cell(name)
        if "reset" not in data:
            continue
        pin = data["reset"]["pin"]
        run = folder / "sta_reset" / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "top.v").write_text(_reset_netlist(name, data))
        lines = [f"read_liberty {path}", "read_verilog top.v", "link_design reset_top"]
        for out in data["outputs"]:
            lines.append(f"report_checks -unconstrained -from [get_ports {pin.lower()}] "
                         f"-to [get_ports {out.lower()}] -format full")
        (run / "reset.tcl").write_text("\n".join(lines + ["exit"]) + "\n")
        text = _run_tool(["sta", "-no_init", "-no_splash", "-exit", "reset.tcl"], run, "reset.log",
                         cost.owner(name))
        for out in data["outputs"]:
            if not re.search(rf"dut/{out}\s+\(\s*{name}\s*\)", text):
                found.append(f"{name}: OpenSTA times no path {pin} -> {out} (see {run / 'reset.log'})")
        found += [f"{name}: {l.strip()}" for l in text.splitlines() if re.match(r"\s*(Warning|Error)", l)]
    return found


# ------------------------------------------------------------------ command line

def main(argv=None) -> int:
    parser = cli.ArgumentParser(prog="python -m zith.views.liberty", description=__doc__.split("\n")[0])
    what = parser.add_mutually_exclusive_group(required=True)
    what.add_argument("--assemble", type=Path, metavar="LIB", help="write LIB from the PARTs of one corner")
    what.add_argument("--out-dir", type=Path, help="characterise and write zith_<corner>.lib of each --corner here")
    what.add_argument("--sweep", type=Path, metavar="DIR",
                      help="write DIR/zith_<corner>.lib of every sweep corner from the sweep's stored results")
    parser.add_argument("parts", nargs="*", metavar="PART", help="with --assemble: the parts")
    parser.add_argument("--corner", nargs="+", help="with --out-dir: corners of spec/corners.json")
    parser.add_argument("--cells", nargs="*", default=None, help="default: every catalogue cell")
    parser.add_argument("--netlist", default="extracted", choices=("extracted", "cdl"),
                        help="with --out-dir: `make pex`'s extractions (extracted) or the hand CDL")
    characterise.add_run_options(parser)
    args = parser.parse_args(argv)
    if args.assemble:
        print(f"{assemble(args.assemble, args.parts)} written ({len(args.parts)} part(s))")
        return 0
    cells = args.cells or catalogue.names()
    for cell in cells:
        catalogue.cell_json(cell)
    if args.sweep:
        for path in write_sweep_libraries(args.sweep, cells):
            print(f"{path} written")
        return 0
    if not args.corner:
        parser.error("--out-dir needs --corner")
    for corner in args.corner:
        spec.corner(corner)
    processes = args.processes or pool.cores()
    started = time.monotonic()
    netlists = {c: characterise.netlist_path(args.netlist, c) for c in cells}
    results = characterise.characterise_cells(cells, netlists, args.corner, worker=args.worker, processes=processes,
                                              report=None if args.quiet else (lambda line: print(line, flush=True)))
    for path in write_views(results, args.netlist, args.out_dir):
        print(f"{path} written ({', '.join(cells)})")
    print(f"{len(cells)} cell(s) x {len(args.corner)} corner(s) in {time.monotonic() - started:.1f} s "
          f"on {processes} process(es)")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
