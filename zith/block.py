"""The routed block block/spine through ORFS (platform ihp-sg13g2) and its sign-off.

Each step runs in a run folder under build/block/ (ORFS's WORK_HOME) and is judged from its reports:
  run_stage / run_flow   the ORFS make targets, timed
  route_verdict          the detailed router's DRC report and metric
  write_lvs_netlist      write_cdl -include_fillers from 6_final.odb, with the masters prepended
  drc / lvs              the kit's decks on the merged GDS (zith.signoff.drc / .lvs)
  sta_ring               OpenSTA on the routed netlist: where the loops are cut, and the ring path

    python -m zith.block RUN_DIR [--cores N]
"""
import argparse
import json
import os
import re
import subprocess
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from zith import catalogue, kit, spec
from zith.signoff import drc as drc_signoff
from zith.signoff import lvs as lvs_signoff
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict

DESIGN = "spine"
PLATFORM = "ihp-sg13g2"
BLOCK = catalogue.ROOT / "block" / DESIGN
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

# The ring as spine.v draws it: the C-element instances in ring order, and where the forward ring is
# cut (gate0 B->X): the ring path runs from the cut arc's output pin back to its input pin.
RING = ("c0", "c1", "c2")
RING_FROM, RING_TO = "gate0/X", "gate0/B"
TYP_CORNER = "typ_1p20V_25C"


class NoFlow(RuntimeError):
    """ORFS (FLOW_HOME) is missing, or a flow stage stopped."""


# ---- our cells and their views -------------------------------------------------------------------

_INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(", re.MULTILINE)


def instance_cells() -> dict:
    """instance -> cell of every instance the block's Verilog makes: the design names its cells."""
    text = (BLOCK / f"{DESIGN}.v").read_text()
    return {inst: cell for cell, inst in _INSTANCE.findall(text) if cell != "module"}


def our_cells() -> list:
    """The catalogue cells the block instantiates, in catalogue order."""
    used = set(instance_cells().values())
    return [name for name in catalogue.names() if name in used]


def cell_views() -> dict:
    """The views of our cells the block needs: name -> path (the same paths block/spine/config.mk uses)."""
    return {**{f"gds {name}": catalogue.gds(name) for name in our_cells()},
            "lef": catalogue.ROOT / "views" / "zith.lef",
            "lib": catalogue.ROOT / "views" / "zith_tt_1p20V_27C.lib"}


def missing_views() -> list:
    return [name for name, path in cell_views().items() if not path.exists()]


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


def footprint_clashes(our_liberty: Path) -> list:
    """Our cells whose cell_footprint is missing or a kit cell's: the flow may swap those for a kit cell
    (MATCH_CELL_FOOTPRINT=1 on this platform)."""
    kit_prints = set(cell_footprints(kit.stdcell_lib(TYP_CORNER).read_text()).values())
    ours = cell_footprints(Path(our_liberty).read_text())
    return [(cell, fp) for cell, fp in ours.items() if fp is None or fp in kit_prints]


def sdc_file() -> Path:
    return BLOCK / "constraint.sdc"


# ---- the flow ------------------------------------------------------------------------------------

def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise NoFlow(f"noflow: FLOW_HOME={home!r} holds no ORFS Makefile")
    return Path(home)


@dataclass(frozen=True)
class Run:
    """ORFS's folders inside one run folder (WORK_HOME)."""
    root: Path

    def _part(self, kind: str) -> Path:
        return Path(self.root) / kind / PLATFORM / DESIGN / "base"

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


def make_args(run_dir: Path, target: str, cores: int) -> list:
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
            f"WORK_HOME={Path(run_dir).resolve()}", f"FLOW_HOME={flow_home()}",
            f"NUM_CORES={int(cores)}", target]


def run_stage(run_dir: Path, stage: str, cores: int) -> float:
    """One ORFS make target in run_dir; returns its wall time in seconds. Its log: run_dir/make_<stage>.log."""
    if missing_views():
        raise FileNotFoundError(f"views of {', '.join(our_cells())} missing: {', '.join(missing_views())} "
                                f"({', '.join(str(p) for p in cell_views().values())})")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")   # yosys-abc hangs with a long TMPDIR
    start = time.monotonic()
    with open(run_dir / f"make_{stage}.log", "w") as log:
        done = subprocess.run(make_args(run_dir, stage, cores), cwd=run_dir, env=env,
                              stdout=log, stderr=subprocess.STDOUT, check=False)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        raise NoFlow(f"ORFS stage {stage} stopped (make exit {done.returncode}); see {log.name}")
    return seconds


def run_flow(run_dir: Path, cores: int) -> dict:
    """All stages, synth to finish (the merged GDS); stage -> seconds."""
    return {stage: run_stage(run_dir, stage, cores) for stage in STAGES}


def block_figures(run_dir: Path) -> dict:
    """Area and cell counts from the flow's final metrics (6_report.json)."""
    metrics = _metrics(Run(run_dir).logs / "6_report.json")
    return {"die_area_um2": metrics.get("finish__design__die__area"),
            "core_area_um2": metrics.get("finish__design__core__area"),
            "cell_area_um2": metrics.get("finish__design__instance__area__stdcell"),
            "cells": metrics.get("finish__design__instance__count__stdcell"),
            "fill_cells": metrics.get("finish__design__instance__count__class:fill_cell")}


def _metrics(path: Path) -> dict:
    return json.loads(path.read_text()) if path.exists() else {}


# ---- routing -------------------------------------------------------------------------------------

ROUTE_DRC_METRIC = "detailedroute__route__drc_errors"


def route_verdict(run_dir: Path) -> Verdict:
    """The detailed router's own check: 5_route_drc.rpt (empty when clean) and its error metric agree on 0."""
    run = Run(run_dir)
    report, metric_file = run.reports / "5_route_drc.rpt", run.logs / "5_2_route.json"
    if not report.exists() or not metric_file.exists():
        return Verdict(UNKNOWN, "detailed_route", openroad_version(), DESIGN, {}, report,
                       f"missing {report.name if not report.exists() else metric_file.name}")
    listed = route_drc_violations(report.read_text(errors="replace"))
    metric = _metrics(metric_file).get(ROUTE_DRC_METRIC)
    counts = {"report_violations": listed, "metric_violations": metric if metric is not None else -1}
    if metric is None:
        return Verdict(UNKNOWN, "detailed_route", openroad_version(), DESIGN, counts, report,
                       f"no {ROUTE_DRC_METRIC} in {metric_file.name}")
    status = PASS if listed == 0 and metric == 0 else FAIL
    return Verdict(status, "detailed_route", openroad_version(), DESIGN, counts, report)


def route_drc_violations(text: str) -> int:
    """Entries of a detailed-route DRC report (one `violation type:` line each)."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


@lru_cache(maxsize=1)
def openroad_version() -> str:
    done = subprocess.run(["openroad", "-version"], capture_output=True, text=True, check=False)
    return "OpenROAD " + (done.stdout.strip().splitlines() or ["(version unknown)"])[-1]


# ---- sign-off of the merged GDS ------------------------------------------------------------------

def cdl_masters() -> list:
    """The subcircuits the routed netlist instantiates: the kit's CDL and ours."""
    return [kit.stdcell_cdl()] + [catalogue.cdl(name) for name in our_cells()]


def write_lvs_netlist(run_dir: Path) -> Path:
    """write_cdl -include_fillers from 6_final.odb, then the masters' subcircuits put in front of it.

    The flow's `make lvs` does nothing on this platform; LVS needs fillers (their ties) and masters.
    """
    run_dir = Path(run_dir).resolve()
    run, out_dir = Run(run_dir), run_dir / "lvs"
    out_dir.mkdir(parents=True, exist_ok=True)
    routed, script = out_dir / f"{DESIGN}.routed.cdl", out_dir / "write_cdl.tcl"
    masters = cdl_masters()
    script.write_text(f"read_db {run.results / '6_final.odb'}\n"
                      f"write_cdl -include_fillers -masters [list {' '.join(map(str, masters))}] {routed}\n")
    with open(out_dir / "write_cdl.log", "w") as log:
        subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=out_dir,
                       stdout=log, stderr=subprocess.STDOUT, check=False)
    if not routed.exists() or f".SUBCKT {DESIGN} " not in routed.read_text():
        raise NoFlow(f"write_cdl wrote no {DESIGN} subcircuit; see {out_dir / 'write_cdl.log'}")
    netlist = out_dir / f"{DESIGN}.cdl"
    netlist.write_text("".join(Path(m).read_text() + "\n" for m in masters) + routed.read_text())
    return netlist


def drc(run_dir: Path, cores: int) -> Verdict:
    """The kit's full DRC decks (no density) on the merged GDS."""
    return drc_signoff.run_drc(Run(run_dir).gds, DESIGN, Path(run_dir) / "drc", cores)


def lvs(run_dir: Path, netlist: Path, run_name: str = "lvs_run") -> Verdict:
    """The kit's LVS, deep mode, of the merged GDS against `netlist` (from write_lvs_netlist)."""
    return lvs_signoff.run_lvs(Run(run_dir).gds, DESIGN, netlist, Path(run_dir) / run_name, deep=True)


# ---- OpenSTA on the routed ring ------------------------------------------------------------------
# OpenSTA levelizes without looking at set_disable_timing: it cuts each loop at the edge into the first
# vertex of the loop its depth-first search reaches (from the input ports, by name; a net's loads in
# netlist order). The SDC disables the arcs we choose; this check passes only when every arc OpenSTA
# cut for a loop is one of them, so the timed graph is the one we chose and no arc of the ring path
# is silently dropped.

@dataclass(frozen=True)
class DisabledEdge:
    instance: str
    from_pin: str
    to_pin: str
    reasons: tuple

    def __str__(self) -> str:
        return f"{self.instance} {self.from_pin}->{self.to_pin} ({', '.join(self.reasons)})"


@dataclass(frozen=True)
class PathPoint:
    pin: str         # instance/pin
    cell: str
    delay_ns: float
    time_ns: float


def sta_script(run_dir: Path, netlist: Path = None) -> str:
    run = Run(Path(run_dir).resolve())
    libs = [kit.stdcell_lib(TYP_CORNER), cell_views()["lib"]]
    spef = run.results / "6_final.spef"
    lines = [f"read_liberty {lib}" for lib in libs]
    verilog = Path(netlist).resolve() if netlist else run.results / "6_final.v"
    lines += [f"read_verilog {verilog}", f"link_design {DESIGN}",
              f"puts \"== design [current_design]\""]
    if spef.exists():
        lines.append(f"read_spef {spef}")
    lines += [f"read_sdc {sdc_file()}",
              f"set_max_delay {spec.sdc()['max_delay_ns']} -from [get_pins {RING_FROM}] -to [get_pins {RING_TO}]",
              "puts \"== disabled edges\"", "report_disabled_edges",
              "puts \"== ring path\"",
              f"report_checks -path_delay max -from [get_pins {RING_FROM}] -to [get_pins {RING_TO}] "
              "-format full -fields {input_pin} -digits 4",
              "puts \"== end\""]
    return "\n".join(lines) + "\n"


def run_sta_ring(run_dir: Path, netlist: Path = None, out_name: str = "sta") -> Path:
    """Run OpenSTA on the routed netlist (with SPEF); returns the report it printed."""
    run_dir = Path(run_dir).resolve()
    out_dir = run_dir / out_name
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / "ring.rpt"
    if report.exists():
        report.unlink()
    script = out_dir / "ring.tcl"
    script.write_text(sta_script(run_dir, netlist))
    with open(report, "w") as out:
        subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=out_dir,
                       stdout=out, stderr=subprocess.STDOUT, check=False)
    return report


def sta_ring(run_dir: Path, netlist: Path = None, out_name: str = "sta") -> Verdict:
    report = run_sta_ring(run_dir, netlist, out_name)
    return judge_sta_ring(report, DESIGN)


def judge_sta_ring(report: Path, design: str) -> Verdict:
    """PASS when the arcs OpenSTA cut for loops are exactly the arcs the SDC disabled, and the ring
    path it reports runs through every C-element of RING in order, each adding delay."""
    def verdict(status, counts=None, detail=""):
        return Verdict(status, "OpenSTA", sta_version(), design, counts or {}, report, detail)

    text = report.read_text(errors="replace") if Path(report).exists() else ""
    sections = sta_sections(text)
    if not text or "end" not in sections:
        return verdict(UNKNOWN, detail=f"no complete STA report at {report}")
    if sections.get("design") != design:
        return verdict(UNKNOWN, detail=f"report is for design {sections.get('design')!r}, not {design!r}")
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        return verdict(UNKNOWN, detail="; ".join(errors[:3]))
    edges = disabled_edges(sections["disabled edges"])
    path = ring_path(sections["ring path"])
    if not path:
        return verdict(UNKNOWN, detail="no ring path in the report")
    unchosen = [e for e in edges if "loop" in e.reasons and "constraint" not in e.reasons]
    uncut = [e for e in edges if "constraint" in e.reasons and "loop" not in e.reasons]
    cuts = [e for e in edges if "loop" in e.reasons]
    missing = [c for c in RING if not _c2_delay(path, c) > 0]
    out_of_order = _ring_order(path) != list(RING)
    counts = {"loop_cuts_not_chosen": len(unchosen), "chosen_arcs_not_cut": len(uncut),
              "ring_cells_without_delay": len(missing),
              "ring_out_of_order": int(out_of_order), "loop_cuts": len(cuts)}
    detail = (f"ring path {path[-1].time_ns:.4f} ns {RING_FROM} -> {RING_TO} through "
              f"{' '.join(p.pin for p in path)}; loop cuts: {'; '.join(map(str, cuts))}")
    failed = unchosen or uncut or missing or out_of_order
    return verdict(FAIL if failed else PASS, counts, detail)


def ring_delay_ns(report: Path) -> float:
    path = ring_path(sta_sections(Path(report).read_text(errors="replace")).get("ring path", ""))
    if not path:
        raise ValueError(f"no ring path in {report}")
    return path[-1].time_ns


def sta_sections(text: str) -> dict:
    """The report split at the `== name` markers the script prints; `== design X` gives design -> X."""
    sections, name = {}, None
    for line in text.splitlines():
        if line.startswith("== design "):
            sections["design"], name = line[len("== design "):].strip(), None
        elif line.startswith("== "):
            name = line[3:].strip()
            sections[name] = ""
        elif name:
            sections[name] += line + "\n"
    return sections


def disabled_edges(text: str) -> list:
    """report_disabled_edges lines: `inst from to [when: cond] reason[, reason]`."""
    edges = []
    for line in text.splitlines():
        line = re.sub(r"\bwhen: \S+", "", line).strip()
        parts = line.split(None, 3)
        if len(parts) == 4:
            reasons = tuple(r.strip() for r in parts[3].split(","))
            edges.append(DisabledEdge(parts[0], parts[1], parts[2], reasons))
    return edges


_POINT = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[\^v]\s+(\S+)\s+\((\S+)\)")


def ring_path(text: str) -> list:
    """The points of the reported path, start to end (pins only, not the required-time lines)."""
    points = []
    for line in text.splitlines():
        if "data arrival time" in line:
            break
        m = _POINT.match(line)
        if m:
            points.append(PathPoint(m.group(3), m.group(4), float(m.group(1)), float(m.group(2))))
    return points


def ring_member(pin: str) -> str:
    """c0 for c0/Y."""
    return pin.split("/", 1)[0]


def _c2_delay(path: list, member: str) -> float:
    return sum(p.delay_ns for p in path if ring_member(p.pin) == member)


def _ring_order(path: list) -> list:
    order = []
    for point in path:
        member = ring_member(point.pin)
        if member in RING and (not order or order[-1] != member):
            order.append(member)
    return order


@lru_cache(maxsize=1)
def sta_version() -> str:
    done = subprocess.run(["sta", "-version"], capture_output=True, text=True, check=False)
    return "OpenSTA " + (done.stdout.strip() or "(version unknown)")


# ---- the command line ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    times = {}
    for stage in STAGES:
        times[stage] = run_stage(args.run_dir, stage, args.cores)
        print(f"{stage:10s} {times[stage]:6.1f} s")
    verdicts = [route_verdict(args.run_dir)]
    start = time.monotonic()
    verdicts.append(drc(args.run_dir, args.cores))
    times["drc"] = time.monotonic() - start
    start = time.monotonic()
    verdicts.append(lvs(args.run_dir, write_lvs_netlist(args.run_dir)))
    times["lvs"] = time.monotonic() - start
    verdicts.append(sta_ring(args.run_dir))
    for verdict in verdicts:
        print(verdict)
    print("figures:", block_figures(args.run_dir))
    print("seconds:", {k: round(v, 1) for k, v in times.items()})
    return 0 if all(v.ok for v in verdicts) else 1


if __name__ == "__main__":
    raise SystemExit(main())
