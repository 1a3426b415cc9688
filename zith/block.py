"""The routed blocks under block/ through ORFS (platform ihp-sg13g2), and their sign-off.

A design is a folder block/<name>/ holding config.mk, constraint.sdc, <name>.v and, where the netlist
has loops, loops.json (the loop-closing pins, zith.loopfree). Each step runs in a run folder under
build/block/ (ORFS's WORK_HOME) and is judged from its reports:
  run_flow               the ORFS make targets synth..finish, timed (run_flows: several flows at once,
                         each step on its share of the cores)
  route_verdict          the detailed router's DRC report and metric
  write_lvs_netlist      write_cdl -include_fillers from 6_final.odb, with the masters prepended
  drc / lvs              the kit's decks on the merged GDS (zith.signoff.drc / .lvs; drc_together: several
                         designs' merged GDS in one DRC run)
  sta                    OpenSTA on the loop-free view of the routed netlist at one corner
  kit_built              the same netlist with each of our cells built from kit cells instead

    python -m zith.block DESIGN RUN_DIR [--cores N] [--variant kit_built]
"""
import json
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Optional

from zith import catalogue, cli, cost, kit, loopfree, pool, spec, ZithError
from zith.char import kit_built as kit_equivalents
from zith.char.characterise import kit_liberty_of
from zith.signoff import drc as drc_signoff
from zith.signoff import lvs as lvs_signoff
from zith.signoff import pin_access
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict

PLATFORM = "ihp-sg13g2"
BLOCKS = catalogue.BLOCKS
# ORFS make targets in order; global routing apart from the rest of `route`, so that detailed routing
# starts on the cores the other flows have left by then (run_flows)
STAGES = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")
KIT_BUILT = "kit_built"


class NoFlow(ZithError, RuntimeError):
    """ORFS (FLOW_HOME) is missing, or a flow stage stopped."""


@dataclass(frozen=True)
class Design:
    """An ORFS design folder block/<name>/, or a variant of it run with another netlist."""
    name: str
    variant: str = "base"
    netlist: Optional[Path] = None      # replaces block/<name>/<name>.v (FLOW_VARIANT `variant`)
    loops_file: Optional[Path] = None   # replaces block/<name>/loops.json

    @property
    def folder(self) -> Path:
        return BLOCKS / self.name

    @property
    def variables(self) -> dict:
        return _config_variables(self.config)

    @property
    def top(self) -> str:
        """The top module (DESIGN_NAME), the top cell of the merged GDS."""
        return self.variables["DESIGN_NAME"]

    @property
    def nickname(self) -> str:
        """The name ORFS files the results under (DESIGN_NICKNAME, else DESIGN_NAME)."""
        return self.variables.get("DESIGN_NICKNAME", self.top)

    @property
    def tag(self) -> str:
        """name_variant: names this design's logs and sign-off folders inside a shared run folder."""
        return f"{self.name}_{self.variant}"

    @property
    def verilog(self) -> Path:
        return Path(self.netlist) if self.netlist else self.folder / f"{self.name}.v"

    @property
    def config(self) -> Path:
        return self.folder / "config.mk"

    @property
    def sdc(self) -> Path:
        return self.folder / "constraint.sdc"

    @property
    def loops(self) -> Path:
        return Path(self.loops_file) if self.loops_file else self.folder / "loops.json"


@lru_cache(maxsize=None)
def _config_variables(config: Path) -> dict:
    return spec.make_variables(config.read_text())


def design_names() -> list:
    return catalogue.designs()


# ---- our cells and their views -------------------------------------------------------------------

def instance_cells(design: Design) -> dict:
    """instance -> cell of every instance the design's Verilog makes: the design names its cells.
    A design whose Verilog is not in its folder (RTL read from ORFS) names none."""
    if not design.verilog.exists():
        return {}
    netlist = loopfree.read_netlist(design.verilog.read_text())
    return {i.name: i.cell for i in netlist.instances}


def our_cells(design: Design) -> list:
    """The catalogue cells the design instantiates, in catalogue order."""
    used = set(instance_cells(design).values())
    return [name for name in catalogue.names() if name in used]


def cell_views(design: Design) -> dict:
    """The views of our cells the design needs: name -> path (the paths the config.mk files use)."""
    return {**{f"gds {name}": catalogue.gds(name) for name in our_cells(design)},
            "lef": catalogue.committed_lef(),
            "lib": catalogue.committed_liberty(spec.default_corners()[0])}


def missing_views(design: Design) -> list:
    return [name for name, path in cell_views(design).items() if not path.exists()]


_CELL_HEAD = re.compile(r"^\s*cell\s*\(\s*\"?([^\")\s]+)\"?\s*\)", re.MULTILINE)
_FOOTPRINT = re.compile(r"^\s*cell_footprint\s*:\s*\"?([^\";\s]+)\"?\s*;", re.MULTILINE)


def cell_footprints(liberty_text: str) -> dict:
    """cell -> its cell_footprint (None when it has none), in the order the Liberty lists the cells."""
    heads = list(_CELL_HEAD.finditer(liberty_text))
    footprints = {}
    for head, after in zip(heads, heads[1:] + [None]):
        body = liberty_text[head.end():after.start() if after else len(liberty_text)]
        found = _FOOTPRINT.search(body)
        footprints[head.group(1)] = found.group(1) if found else None
    return footprints


def kit_liberty(corner: str) -> Path:
    """The kit Liberty that goes with one of our corners (named or sweep)."""
    return kit.stdcell_lib(kit_liberty_of(spec.corner(corner)))


def footprint_clashes(liberty: Path) -> list:
    """Our cells whose cell_footprint is missing or a kit cell's: the flow may swap those for a kit cell
    (MATCH_CELL_FOOTPRINT=1 on this platform)."""
    kit_prints = set(cell_footprints(kit_liberty(spec.default_corners()[0]).read_text()).values())
    ours = cell_footprints(Path(liberty).read_text())
    return [(cell, fp) for cell, fp in ours.items() if fp is None or fp in kit_prints]


# ---- the kit-built variant -----------------------------------------------------------------------

def kit_built(design: Design) -> tuple:
    """(netlist, loops dict) of the design with each instance of our cells replaced by its kit-built
    equivalent (cells/<cell>/cell.json "kit_equivalent"): instance u becomes u_<part> for each kit
    cell, internal nets u_<net>. The loop list follows: a loop-closing pin or register pin of u becomes
    every kit pin on that port, and each equivalent's own feedback pins close `hold` loops."""
    netlist = loopfree.read_netlist(design.verilog.read_text())
    data = json.loads(design.loops.read_text()) if design.loops.exists() else {"loops": []}
    ours = set(catalogue.names())
    instances, wires, parts = [], list(netlist.wires), {}
    for inst in netlist.instances:
        if inst.cell not in ours:
            instances.append(inst)
            continue
        ports = set(inst.pins)
        parts[inst.name] = inst.cell
        for part in kit_equivalents.instances(catalogue.cell(inst.cell)):
            pins = {p: (inst.pins[n] if n in ports else f"{inst.name}_{n}") for p, n in part["pins"].items()}
            instances.append(loopfree.Instance(part["cell"], f"{inst.name}_{part['name']}", pins))
        wires += sorted({f"{inst.name}_{n}" for part in kit_equivalents.instances(catalogue.cell(inst.cell))
                         for n in part["pins"].values() if n not in ports})

    def mapped(pin: str, direction: str) -> list:
        name, port = loopfree.split_pin(pin)
        if name not in parts:
            return [pin]
        return [f"{name}_{part['name']}/{p}" for part in kit_equivalents.instances(catalogue.cell(parts[name]))
                for p, n in part["pins"].items()
                if n == port and kit_equivalents.pin_direction(part["cell"], p) == direction]

    loops = [{"kind": g["kind"], "why": g.get("why", ""),
              "pins": [q for pin in g["pins"] for q in mapped(pin, "input")]} for g in data["loops"]]
    holds = [f"{name}_{part}/{pin}" for name, cell in parts.items()
             for part, pin in kit_equivalents.feedback_pins(catalogue.cell(cell))]
    if holds:
        loops.append({"kind": "hold", "why": "the kit-built threshold gates' own feedback", "pins": holds})
    regs = data.get("registers")
    out = {"why": f"{design.name} with kit-built threshold gates (zith.block.kit_built)", "loops": loops}
    if regs:
        out["register_pins"] = {
            "data": [q for i in regs["instances"] for q in mapped(f"{i}/{regs['data_pin']}", "input")],
            "output": [q for i in regs["instances"] for q in mapped(f"{i}/{regs['output_pin']}", "output")]}
    return loopfree.Netlist(netlist.module, netlist.ports, wires, instances, netlist.assigns), out


def write_kit_built(design: Design, folder: Path) -> Design:
    """The kit-built variant's netlist and loop list written into `folder`; the Design that runs them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, loops = kit_built(design)
    verilog, loop_file = folder / f"{design.name}.{KIT_BUILT}.v", folder / f"{design.name}.{KIT_BUILT}.loops.json"
    verilog.write_text(loopfree.write_netlist(netlist))
    loop_file.write_text(json.dumps(loops, indent=1) + "\n")
    return Design(design.name, KIT_BUILT, verilog, loop_file)


# ---- the flow ------------------------------------------------------------------------------------

def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise NoFlow(f"noflow: FLOW_HOME={home!r} holds no ORFS Makefile")
    return Path(home)


@dataclass(frozen=True)
class Run:
    """ORFS's folders inside one run folder (WORK_HOME) for one design."""
    root: Path
    design: Design

    def _part(self, kind: str) -> Path:
        return Path(self.root) / kind / PLATFORM / self.design.nickname / self.design.variant

    @property
    def results(self) -> Path:
        return self._part("results")

    @property
    def reports(self) -> Path:
        return self._part("reports")

    @property
    def logs(self) -> Path:
        return self._part("logs")

    @property
    def gds(self) -> Path:
        return self.results / "6_final.gds"


def make_args(design: Design, run_dir: Path, target: str, cores: int) -> list:
    args = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={design.config}",
            f"WORK_HOME={Path(run_dir).resolve()}", f"FLOW_HOME={flow_home()}",
            f"NUM_CORES={int(cores)}", f"FLOW_VARIANT={design.variant}"]
    if design.netlist:
        args.append(f"VERILOG_FILES={Path(design.netlist).resolve()}")
    return args + [target]


def run_stage(design: Design, run_dir: Path, stage: str, cores: int) -> float:
    """One ORFS make target; returns its wall time in seconds. Its log: run_dir/make_<tag>_<stage>.log."""
    if missing_views(design):
        raise FileNotFoundError(f"views of {', '.join(our_cells(design))} missing: "
                                f"{', '.join(missing_views(design))}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")   # yosys-abc hangs with a long TMPDIR
    start = time.monotonic()
    log_path = run_dir / f"make_{design.tag}_{stage}.log"
    with open(log_path, "w") as log:
        done = cost.run(make_args(design, run_dir, stage, cores), design.name, cwd=run_dir, env=env,
                        stdout=log, stderr=subprocess.STDOUT, check=False)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        raise NoFlow(f"ORFS stage {stage} of {design.name}/{design.variant} stopped "
                     f"(make exit {done.returncode}); see {log_path}")
    return seconds


def run_flow(design: Design, run_dir: Path, cores: int) -> dict:
    """All stages, synth to finish (the merged GDS); stage -> seconds."""
    return {stage: run_stage(design, run_dir, stage, cores) for stage in STAGES}


class CoreShare:
    """The cores of a stage split equally among the flows still running (at least one each)."""

    def __init__(self, cores: int, flows):
        self.cores, self.running, self.lock = cores, set(flows), threading.Lock()

    def share(self) -> int:
        with self.lock:
            return max(1, self.cores // max(1, len(self.running)))

    def finished(self, flow) -> None:
        with self.lock:
            self.running.discard(flow)


def run_flows(flows: dict, run_dir: Path, cores: int) -> dict:
    """{tag: {stage: (seconds, cores)}} of every flow of `flows` ({tag: (design, stages)}) at once.
    Each stage starts on its CoreShare of `cores`, so a long flow's last stages (gcd_zith's route)
    take the cores that the finished flows leave free."""
    shares = CoreShare(cores, flows)

    def flow(tag):
        design, stages = flows[tag]
        done = {}
        try:
            for stage in stages:
                share = shares.share()
                done[stage] = (run_stage(design, run_dir, stage, share), share)
        finally:
            shares.finished(tag)
        return done

    return dict(zip(flows, pool.in_parallel(flow, [(tag,) for tag in flows], workers=len(flows))))


def block_figures(design: Design, run_dir: Path) -> dict:
    """Area, cell counts and routed wirelength from the flow's metrics."""
    logs = Run(run_dir, design).logs
    final, route = _metrics(logs / "6_report.json"), _metrics(logs / "5_2_route.json")
    return {"die_area_um2": final.get("finish__design__die__area"),
            "core_area_um2": final.get("finish__design__core__area"),
            "cell_area_um2": final.get("finish__design__instance__area__stdcell"),
            "cells": final.get("finish__design__instance__count__stdcell"),
            "wirelength_um": route.get("detailedroute__route__wirelength")}


def synth_figures(design: Design, run_dir: Path) -> dict:
    """Cells, cell area and cell -> count of the synthesised netlist (yosys's synth_stat.txt)."""
    text = (Run(run_dir, design).reports / "synth_stat.txt").read_text()
    counts = {cell: int(n) for n, cell in re.findall(r"^\s+(\d+)\s+\S+\s+(sg13g2_\w+|zith_\w+)\s*$", text, re.M)}
    area = re.findall(r"Chip area for (?:top )?module '\\?\S+': ([\d.]+)", text)
    return {"cells": sum(counts.values()), "cell_area_um2": float(area[-1]) if area else None, "by_cell": counts}


def _metrics(path: Path) -> dict:
    return json.loads(path.read_text()) if path.exists() else {}


# ---- routing -------------------------------------------------------------------------------------

ROUTE_DRC_METRIC = "detailedroute__route__drc_errors"


def route_verdict(design: Design, run_dir: Path) -> Verdict:
    """The detailed router's own check: 5_route_drc.rpt (empty when clean) and its error metric agree on 0."""
    run = Run(run_dir, design)
    report, metric_file = run.reports / "5_route_drc.rpt", run.logs / "5_2_route.json"
    if not report.exists() or not metric_file.exists():
        return Verdict(UNKNOWN, "detailed_route", pin_access.openroad_version(), design.top, {}, report,
                       f"missing {report.name if not report.exists() else metric_file.name}")
    listed = route_drc_violations(report.read_text(errors="replace"))
    metric = _metrics(metric_file).get(ROUTE_DRC_METRIC)
    counts = {"report_violations": listed, "metric_violations": metric if metric is not None else -1}
    if metric is None:
        return Verdict(UNKNOWN, "detailed_route", pin_access.openroad_version(), design.top, counts, report,
                       f"no {ROUTE_DRC_METRIC} in {metric_file.name}")
    status = PASS if listed == 0 and metric == 0 else FAIL
    return Verdict(status, "detailed_route", pin_access.openroad_version(), design.top, counts, report)


def route_drc_violations(text: str) -> int:
    """Entries of a detailed-route DRC report (one `violation type:` line each)."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


# ---- sign-off of the merged GDS ------------------------------------------------------------------

def routed_cells(design: Design, run_dir: Path) -> dict:
    """cell -> instances of it in the routed netlist (6_final.v)."""
    netlist = loopfree.read_netlist((Run(run_dir, design).results / "6_final.v").read_text())
    counts = {}
    for inst in netlist.instances:
        counts[inst.cell] = counts.get(inst.cell, 0) + 1
    return counts


def cdl_masters(design: Design, run_dir: Path) -> list:
    """The subcircuits the routed netlist instantiates: the kit's CDL and those of our cells it uses."""
    used = routed_cells(design, run_dir)
    return [kit.stdcell_cdl()] + [catalogue.cdl(name) for name in catalogue.names() if name in used]


def write_lvs_netlist(design: Design, run_dir: Path) -> Path:
    """write_cdl -include_fillers from 6_final.odb, then the masters' subcircuits put in front of it.

    The flow's `make lvs` does nothing on this platform; LVS needs fillers (their ties) and masters.
    """
    run_dir = Path(run_dir).resolve()
    run, out_dir = Run(run_dir, design), run_dir / f"lvs_{design.tag}"
    out_dir.mkdir(parents=True, exist_ok=True)
    routed, script = out_dir / f"{design.name}.routed.cdl", out_dir / "write_cdl.tcl"
    masters = cdl_masters(design, run_dir)
    script.write_text(f"read_db {run.results / '6_final.odb'}\n"
                      f"write_cdl -include_fillers -masters [list {' '.join(map(str, masters))}] {routed}\n")
    with open(out_dir / "write_cdl.log", "w") as log:
        cost.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], design.name, cwd=out_dir,
                 stdout=log, stderr=subprocess.STDOUT, check=False)
    if not routed.exists() or f".SUBCKT {design.top} " not in routed.read_text():
        raise NoFlow(f"write_cdl wrote no {design.top} subcircuit; see {out_dir / 'write_cdl.log'}")
    netlist = out_dir / f"{design.top}.cdl"
    netlist.write_text("".join(Path(m).read_text() + "\n" for m in masters) + routed.read_text())
    return netlist


def drc(design: Design, run_dir: Path, cores: int) -> Verdict:
    """The kit's full DRC decks (no density) on the merged GDS."""
    return drc_signoff.run_drc(Run(run_dir, design).gds, design.top,
                               Path(run_dir) / f"drc_{design.tag}", cores, subject=design.name)


def drc_together(designs: list, run_dir: Path, more: dict = None) -> dict:
    """{tag: Verdict} of every design's merged GDS and of `more` ({tag: (gds, top cell, design)},
    e.g. a damaged copy) from one flat kit DRC run in run_dir/drc_together (zith.signoff.drc.run_drc_batch),
    its core-seconds split among the designs."""
    copies = [(drc_signoff.Copy(d.tag, Run(run_dir, d).gds, d.top), d.name) for d in designs]
    copies += [(drc_signoff.Copy(tag, gds, top), d.name) for tag, (gds, top, d) in (more or {}).items()]
    return drc_signoff.run_drc_batch([c for c, _ in copies], Path(run_dir) / "drc_together",
                                     subjects=[name for _, name in copies])


def lvs(design: Design, run_dir: Path, netlist: Path, run_name: str = None) -> Verdict:
    """The kit's LVS, deep mode, of the merged GDS against `netlist` (from write_lvs_netlist)."""
    folder = Path(run_dir) / (run_name or f"lvs_run_{design.tag}")
    return lvs_signoff.run_lvs(Run(run_dir, design).gds, design.top, netlist, folder, deep=True,
                               subject=design.name)


# ---- OpenSTA on the loop-free view ---------------------------------------------------------------

def budgets(design: Design) -> dict:
    """The design's path and handshake-cycle budgets (spec/sdc.json "blocks")."""
    return {k: v["value"] for k, v in spec.load("sdc")["blocks"][design.name].items() if isinstance(v, dict)}


def read_loops(design: Design) -> loopfree.Loops:
    """The design's loop list; none for a design without loops.json, whose view is then its routed
    netlist as it is (a loop it has after all is one OpenSTA cuts, and judge_view fails on that cut)."""
    if not design.loops.exists():
        return loopfree.Loops((), (), ())
    return loopfree.read_loops(design.loops)


def sta(design: Design, run_dir: Path, corner: str, netlist: Path = None, loops: loopfree.Loops = None,
        out_name: str = None) -> loopfree.ViewTiming:
    """OpenSTA on the loop-free view of the routed netlist (or `netlist`) with the flow's SPEF, at one
    of spec/corners.json's corners: the acknowledge wires first on the netlist itself, then the view."""
    run = Run(Path(run_dir).resolve(), design)
    source = Path(netlist).resolve() if netlist else run.results / "6_final.v"
    out_dir = Path(run_dir).resolve() / (out_name or f"sta_{design.tag}_{corner}")
    out_dir.mkdir(parents=True, exist_ok=True)
    spef = run.results / "6_final.spef"
    if not source.exists():
        return loopfree.ViewTiming.unknown(design.top, out_dir / "view.rpt", f"no routed netlist {source}")
    routed = loopfree.read_netlist(source.read_text())
    loops = loops or read_loops(design)
    view, cuts = loopfree.loop_free_view(routed, loops)
    (out_dir / "view.v").write_text(loopfree.write_netlist(view))
    (out_dir / "view.sdc").write_text(loopfree.own_ports_sdc(design.sdc.read_text(), routed))
    head = loopfree.read_design([kit_liberty(corner), catalogue.committed_liberty(corner)], source, routed.module,
                                spef if spef.exists() else None)
    (out_dir / "wires.tcl").write_text(head + loopfree.wire_reports(cuts))
    wires = _run_sta(out_dir, "wires.tcl", "wires.rpt", design.name)
    view_head = loopfree.read_design([kit_liberty(corner), catalogue.committed_liberty(corner)], out_dir / "view.v",
                                     routed.module, spef if spef.exists() else None)
    (out_dir / "view.tcl").write_text(view_head + f"read_sdc {out_dir / 'view.sdc'}\n"
                                      + loopfree.view_constraints(cuts, loops, view, budgets(design)))
    report = _run_sta(out_dir, "view.tcl", "view.rpt", design.name)
    return loopfree.judge_view(report, wires, design.top, cuts, loops, view, budgets(design))


def _run_sta(out_dir: Path, script: str, report_name: str, subject: str) -> Path:
    report = out_dir / report_name
    with open(report, "w") as out:
        cost.run(["sta", "-no_splash", "-exit", script], subject, cwd=out_dir,
                 stdout=out, stderr=subprocess.STDOUT, check=False)
    return report


# ---- the command line ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = cli.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("design", choices=design_names())
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--variant", choices=("base", KIT_BUILT), default="base")
    args = parser.parse_args(argv)
    design = Design(args.design)
    if args.variant == KIT_BUILT:
        design = write_kit_built(design, args.run_dir)
    times = run_flow(design, args.run_dir, args.cores)
    for stage, seconds in times.items():
        print(f"{stage:10s} {seconds:6.1f} s")
    verdicts = [route_verdict(design, args.run_dir), drc(design, args.run_dir, args.cores),
                lvs(design, args.run_dir, write_lvs_netlist(design, args.run_dir))]
    timing = [sta(design, args.run_dir, corner) for corner in spec.default_corners()] if design.sdc.exists() else []
    for verdict in verdicts + [t.verdict for t in timing]:
        print(verdict)
    for corner, t in zip(spec.default_corners(), timing):
        print(corner, json.dumps(t.figures()))
    print("figures:", block_figures(design, args.run_dir))
    return 0 if all(v.ok for v in verdicts + [t.verdict for t in timing]) else 1


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
