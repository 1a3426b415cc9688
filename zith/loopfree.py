"""A loop-free timing view of a routed netlist, and OpenSTA on it.

OpenSTA levelizes a netlist with loops by cutting each loop where its depth-first search happens to
close it; `set_disable_timing` does not move that cut (in an NCL block of 92 TH22, OpenSTA 3.1.0 cut
15 arcs of its own past the SDC's disables, measured when this view was written). In an NCL pipeline the cuts land
inside data paths, which then go untimed without a word. The view removes the loops before OpenSTA
sees them, at pins the designer names (block/<design>/loops.json): each loop-closing pin leaves its net
for an input port of its own, and the net it left becomes an output port carrying the same load. The
view then has no loop, so OpenSTA cuts nothing, and the order of the netlist no longer matters.

What is timed on the view (zith.block writes the script, `judge_view` reads the report):
- data paths: from the block's inputs and the registers' outputs to the registers' data pins and the
  block's outputs, each segment one register stage long, against the block's path budget;
- loops: from a net's cut ports round to the net's own port (the forward segment), for a rising and a
  falling start; a handshake cycle is both forward segments plus the net's wire back to the cut pins
  (the acknowledge segment), against the block's cycle budget (spec/sdc.json).
"""
import json
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from zith import cost, spec, ZithError
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict

# ---- the netlist ---------------------------------------------------------------------------------
_IDENT = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
_CONN = re.compile(r"\.(" + _IDENT + r")\s*\(\s*([^()]*?)\s*\)", re.S)


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict            # pin -> net ('' when open)


@dataclass
class Netlist:
    module: str
    ports: list           # (direction, name), in header order
    wires: list
    instances: list
    assigns: list = field(default_factory=list)   # the text of each assign statement

    def instance(self, name: str) -> Instance:
        for inst in self.instances:
            if inst.name == name:
                return inst
        raise KeyError(f"no instance {name!r} in {self.module}")

    def port_names(self, direction: str) -> list:
        return [n for d, n in self.ports if d == direction]


def _clean(name: str) -> str:
    return name.strip()


def read_netlist(text: str) -> Netlist:
    """The one module of a flat structural netlist (as OpenROAD's write_verilog or a hand netlist)."""
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    head = re.search(r"\bmodule\s+(" + _IDENT + r")\s*\((.*?)\)\s*;", text, re.S)
    if not head:
        raise ValueError("no module header")
    body = text[head.end():text.index("endmodule", head.end())]
    module = _clean(head.group(1))
    directions, wires, instances, assigns = {}, [], [], []
    header_ports = []
    for item in head.group(2).split(","):
        words = item.split()
        if not words:
            continue
        if words[0] in ("input", "output", "inout"):
            directions[words[-1]] = words[0]
        header_ports.append(words[-1])
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        word = statement.split()[0]
        if word in ("input", "output", "inout", "wire"):
            names = [n.strip() for n in re.sub(r"\[[^\]]*\]", "", statement[len(word):]).split(",")]
            if word == "wire":
                wires += [n for n in names if n]
            else:
                directions.update({n: word for n in names if n})
        elif word == "assign":
            assigns.append(statement)
        else:
            m = re.match(r"(" + _IDENT + r")\s*(" + _IDENT + r")\s*\((.*)\)\s*$", statement, re.S)
            if not m:
                raise ValueError(f"cannot read statement: {statement[:80]}")
            pins = {_clean(p): _clean(n) for p, n in _CONN.findall(m.group(3))}
            instances.append(Instance(_clean(m.group(1)), _clean(m.group(2)), pins))
    ports = [(directions[p], p) for p in header_ports]
    return Netlist(module, ports, [w for w in wires if w not in directions], instances, assigns)


def _name(n: str) -> str:
    return n if re.fullmatch(r"[A-Za-z_][\w$]*", n) else (n if n.startswith("\\") else "\\" + n) + " "


def write_netlist(netlist: Netlist) -> str:
    lines = [f"module {_name(netlist.module)}({', '.join(_name(n) for _, n in netlist.ports)});"]
    lines += [f"  {d} {_name(n)};" for d, n in netlist.ports]
    lines += [f"  wire {_name(w)};" for w in netlist.wires]
    lines += [f"  {a};" for a in netlist.assigns]
    for inst in netlist.instances:
        conns = ", ".join(f".{_name(p)}({_name(n) if n else ''})" for p, n in inst.pins.items())
        lines.append(f"  {inst.cell} {_name(inst.name)} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ---- the loop-closing pins (block/<design>/loops.json) ---------------------------------------------
@dataclass(frozen=True)
class Loops:
    pins: tuple               # (kind, "inst/pin") of every loop-closing pin
    data_pins: tuple          # "inst/pin" of every register data input
    output_pins: tuple        # "inst/pin" of every register output


def read_loops(path: Path) -> Loops:
    """The list as a block folder keeps it: loop groups, and the registers by instance (data_pin,
    output_pin, instances) or, for a derived netlist, by pin (register_pins: data, output)."""
    data = json.loads(Path(path).read_text())
    regs = data.get("registers", {})
    instances = regs.get("instances", [])
    pins = data.get("register_pins", {"data": [f"{i}/{regs.get('data_pin')}" for i in instances],
                                      "output": [f"{i}/{regs.get('output_pin')}" for i in instances]})
    return Loops(pins=tuple((group["kind"], pin) for group in data["loops"] for pin in group["pins"]),
                 data_pins=tuple(pins["data"]), output_pins=tuple(pins["output"]))


def split_pin(pin: str) -> tuple:
    inst, _, name = pin.rpartition("/")
    return inst, name


# ---- the view ------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Cut:
    kind: str
    pin: str                  # inst/pin that left its net
    net: str                  # the net it left, now also an output port
    port: str                 # the input port that drives it in the view
    cell: str                 # the master of its instance (for the pin's capacitance)


class LoopListError(ZithError, ValueError):
    """A loop-closing pin that is not in the netlist, or not on a net that the block drives."""


def cut_port_name(pin: str) -> str:
    return "cut__" + re.sub(r"\W", "_", pin)


def loop_free_view(netlist: Netlist, loops: Loops) -> tuple:
    """(view netlist, cuts): each loop-closing pin on an input port of its own, each net it left an
    output port. Raises LoopListError for a pin the netlist lacks or a net the block does not drive."""
    inputs = set(netlist.port_names("input"))
    instances = {i.name: Instance(i.cell, i.name, dict(i.pins)) for i in netlist.instances}
    cuts = []
    for kind, pin in loops.pins:
        inst, name = split_pin(pin)
        if inst not in instances or name not in instances[inst].pins:
            raise LoopListError(f"loop-closing pin {pin} is not in {netlist.module}")
        net = instances[inst].pins[name]
        if not net or net in inputs:
            raise LoopListError(f"loop-closing pin {pin} is on {net or 'no net'}, which no cell drives")
        port = cut_port_name(pin)
        instances[inst].pins[name] = port
        cuts.append(Cut(kind, pin, net, port, instances[inst].cell))
    cut_nets = list(dict.fromkeys(c.net for c in cuts))
    outputs = set(netlist.port_names("output"))
    ports = list(netlist.ports) + [("input", c.port) for c in cuts]
    ports += [("output", n) for n in cut_nets if n not in outputs]
    wires = [w for w in netlist.wires if w not in set(cut_nets)]
    view = Netlist(netlist.module, ports, wires, [instances[i.name] for i in netlist.instances],
                   list(netlist.assigns))
    return view, cuts


# ---- OpenSTA on the view -------------------------------------------------------------------------
def own_ports_sdc(sdc_text: str, netlist: Netlist) -> str:
    """The block's SDC with [all_inputs] / [all_outputs] spelt out as the block's own ports, so that
    the ports of the view (cut pins, cut nets) take none of the block's environment."""
    def ports(direction):
        return "[get_ports {" + " ".join(netlist.port_names(direction)) + "}]"
    return sdc_text.replace("[all_inputs]", ports("input")).replace("[all_outputs]", ports("output"))


def _pins(names) -> str:
    return "[get_pins {" + " ".join(names) + "}]"


def _ports(names) -> str:
    return "[get_ports {" + " ".join(names) + "}]"


def cut_groups(cuts: list) -> dict:
    """net -> its cuts, in list order."""
    groups = {}
    for c in cuts:
        groups.setdefault(c.net, []).append(c)
    return groups


def view_constraints(cuts: list, loops: Loops, netlist: Netlist, budgets: dict) -> str:
    """Tcl after read_sdc: the view's own ports, the budgets, and the reports (== markers)."""
    groups = cut_groups(cuts)
    lines = [f"set_input_delay 0 {_ports(c.port for c in cuts)}",
             f"set_output_delay 0 {_ports(groups)}"]
    for net, group in groups.items():
        lines.append(f"set_load [expr {' + '.join(_cap(c) for c in group)}] [get_ports {{{net}}}]")
    # a cut port takes the slew its net's driver gives it (read once the loads are in)
    for net, group in groups.items():
        driver = f"[get_pins -of_objects [get_nets {{{net}}}] -filter \"direction == output\"]"
        lines.append(f"set slew [get_property {driver} slew_max]")
        lines.append(f"set_input_transition $slew {_ports(c.port for c in group)}")
    for net, group in groups.items():
        lines.append(f"set_max_delay {budgets['cycle_ns']} -from {_ports(c.port for c in group)} "
                     f"-to [get_ports {{{net}}}]")
    lines += ["puts \"== disabled edges\"", "report_disabled_edges"]
    for net, group in groups.items():
        for edge in ("rise", "fall"):
            lines += [f"puts \"== loop {group[0].kind} {net} {edge}\"",
                      f"report_checks -path_delay max -{edge}_from {_ports(c.port for c in group)} "
                      f"-to [get_ports {{{net}}}] -format full -fields {{input_pin}} -digits 4"]
    starts = [p for p in netlist.port_names("input") if p not in {c.port for c in cuts}]
    ends = [p for p in netlist.port_names("output") if p not in groups]
    registers = sorted({split_pin(p)[0] for p in loops.data_pins + loops.output_pins})
    if registers:
        lines.append(f"set_disable_timing [get_cells {{{' '.join(registers)}}}]")
    span = (f"-from [concat {_ports(starts)} {_pins(loops.output_pins) if loops.output_pins else ''}] "
            f"-to [concat {_pins(loops.data_pins) if loops.data_pins else ''} {_ports(ends)}]")
    lines.append(f"set_max_delay {budgets['path_ns']} {span}")
    lines += ["puts \"== data endpoints\"",
              "report_checks -path_delay max -format end -group_path_count 100000 -endpoint_path_count 1 "
              "-digits 4",
              "puts \"== worst data path\"",
              f"report_checks -path_delay max {span} -format full -fields {{input_pin}} -digits 4",
              "puts \"== end\""]
    return "\n".join(lines) + "\n"


def _cap(cut: Cut) -> str:
    return f"[get_property [get_lib_pins {cut.cell}/{split_pin(cut.pin)[1]}] capacitance]"


def read_design(libs: list, verilog: Path, module: str, spef: Path = None) -> str:
    """Tcl that reads the Liberty files, links the netlist and reads its parasitics."""
    lines = [f"read_liberty {lib}" for lib in libs]
    lines += [f"read_verilog {verilog}", f"link_design {module}", 'puts "== design [current_design]"']
    if spef:
        lines.append(f"read_spef {spef}")
    return "\n".join(lines) + "\n"


def wire_max_delay_ns() -> float:
    """The constraint that makes OpenSTA report each acknowledge wire (spec/sdc.json)."""
    return spec.load("sdc")["loop_free_view"]["wire_max_delay_ns"]["value"]


def wire_reports(cuts: list) -> str:
    """Tcl for the routed netlist itself: the wire of each cut net from its driver to each cut pin,
    rising and falling (a wire has no loop to cut)."""
    lines = []
    for c in cuts:
        driver = f"[get_pins -of_objects [get_nets {{{c.net}}}] -filter \"direction == output\"]"
        lines.append(f"set_max_delay {wire_max_delay_ns()} -from {driver} -to [get_pins {{{c.pin}}}]")
    for c in cuts:
        driver = f"[get_pins -of_objects [get_nets {{{c.net}}}] -filter \"direction == output\"]"
        for edge in ("rise", "fall"):
            lines += [f"puts \"== wire {c.pin} {edge}\"",
                      f"report_checks -path_delay max -from {driver} -{edge}_to [get_pins {{{c.pin}}}] "
                      "-format full -digits 4"]
    lines.append('puts "== end"')
    return "\n".join(lines) + "\n"


# ---- reading the reports -------------------------------------------------------------------------
@lru_cache(maxsize=1)
def sta_version() -> str:
    done = cost.run(["sta", "-version"], cost.SHARED, capture_output=True, text=True, check=False)
    return "OpenSTA " + (done.stdout.strip() or "(version unknown)")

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
    pin: str         # instance/pin or port
    cell: str
    delay_ns: float
    time_ns: float


def sections(text: str) -> dict:
    """The report split at the `== name` markers the script prints; `== design X` gives design -> X."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("== design "):
            found["design"], name = line[len("== design "):].strip(), None
        elif line.startswith("== "):
            name = line[3:].strip()
            found[name] = ""
        elif name:
            found[name] += line + "\n"
    return found


def disabled_edges(text: str) -> list:
    """report_disabled_edges lines: `inst from to [when: cond] reason[, reason]`."""
    edges = []
    for line in text.splitlines():
        line = re.sub(r"\bwhen: \S+", "", line).strip()
        parts = line.split(None, 3)
        if len(parts) == 4:
            edges.append(DisabledEdge(parts[0], parts[1], parts[2], tuple(r.strip() for r in parts[3].split(","))))
    return edges


def loop_cuts(text: str) -> list:
    """The edges of report_disabled_edges OpenSTA disabled to break a loop, one per instance pin pair:
    a pin with side-input cases has a timing group per case (`when`) and a default one, each listed."""
    found = {}
    for edge in disabled_edges(text):
        if "loop" in edge.reasons:
            found.setdefault((edge.instance, edge.from_pin, edge.to_pin), edge)
    return list(found.values())


_POINT = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[\^v]\s+(\S+)\s+\((\S+)\)")


def path_points(text: str) -> list:
    """The points of a reported path, start to end (pins and ports, not the required-time lines)."""
    points = []
    for line in text.splitlines():
        if "data arrival time" in line:
            break
        m = _POINT.match(line)
        if m:
            points.append(PathPoint(m.group(3), m.group(4), float(m.group(1)), float(m.group(2))))
    return points


def arrival_ns(text: str):
    """The data arrival time of a reported path, or None when no path was found."""
    m = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time", text, re.M)
    return float(m.group(1)) if m else None


_END = re.compile(r"^(\S+)(?:\s+\([^)]*\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s*(?:\(\w+\))?\s*$")


def endpoint_slacks(text: str) -> dict:
    """endpoint -> slack of `report_checks -format end`."""
    return {m.group(1): float(m.group(4)) for m in map(_END.match, text.splitlines()) if m}


@dataclass
class ViewTiming:
    verdict: Verdict
    cycles: dict                    # net -> {kind, forward_rise, forward_fall, wire_rise, wire_fall, total}
    endpoints: dict                 # endpoint -> slack (data paths)
    worst_path: list                # PathPoints of the worst data path

    @classmethod
    def unknown(cls, design: str, report: Path, detail: str) -> "ViewTiming":
        return cls(Verdict(UNKNOWN, "OpenSTA", sta_version(), design, {}, report, detail), {}, {}, [])

    def worst_cycle(self, kind: str = "handshake"):
        cycles = [c for c in self.cycles.values() if c["kind"] == kind]
        return max(cycles, key=lambda c: c["total"]) if cycles else None

    def figures(self) -> dict:
        worst = self.worst_cycle()
        return {"worst_path_ns": self.worst_path[-1].time_ns if self.worst_path else None,
                "worst_slack_ns": min(self.endpoints.values()) if self.endpoints else None,
                "worst_cycle_ns": worst["total"] if worst else None,
                "worst_cycle_closed_at": f"{worst['pins'][0]} and {len(worst['pins']) - 1} more on {worst['net']}"
                if worst else None,
                "timed_endpoints": len(self.endpoints), "cycles": len(self.cycles)}


def judge_view(report: Path, wires: Path, design: str, cuts: list, loops: Loops, view: Netlist,
               budgets: dict) -> ViewTiming:
    """PASS when OpenSTA cut no loop of the view, every loop's forward segment is timed both ways and
    every handshake cycle (forward rising + falling, plus the wire back both ways) fits the cycle
    budget, and every register data pin and block output has a data path within the path budget."""
    text = Path(report).read_text(errors="replace") if Path(report).exists() else ""
    wire_text = Path(wires).read_text(errors="replace") if Path(wires).exists() else ""
    found, wire_found = sections(text), sections(wire_text)

    def verdict(status, counts=None, detail=""):
        return Verdict(status, "OpenSTA", sta_version(), design, counts or {}, Path(report), detail)

    for name, got in (("view", found), ("wires", wire_found)):
        if "end" not in got:
            return ViewTiming(verdict(UNKNOWN, detail=f"no complete {name} report"), {}, {}, [])
        if got.get("design") != design:
            return ViewTiming(verdict(UNKNOWN, detail=f"{name} report is for {got.get('design')!r}"), {}, {}, [])
    errors = [line for line in (text + wire_text).splitlines() if line.startswith("Error")]
    if errors:
        return ViewTiming(verdict(UNKNOWN, detail="; ".join(errors[:3])), {}, {}, [])
    cut_edges = loop_cuts(found["disabled edges"])
    cycles, untimed = {}, []
    for net, group in cut_groups(cuts).items():
        kind = group[0].kind
        forward = {edge: arrival_ns(found.get(f"loop {kind} {net} {edge}", "")) for edge in ("rise", "fall")}
        wire = {edge: [arrival_ns(wire_found.get(f"wire {c.pin} {edge}", "")) for c in group]
                for edge in ("rise", "fall")}
        if None in forward.values() or any(None in w for w in wire.values()):
            untimed.append(net)
            continue
        cycle = {"net": net, "kind": kind, "pins": [c.pin for c in group],
                 "forward_rise": forward["rise"], "forward_fall": forward["fall"],
                 "wire_rise": max(wire["rise"]), "wire_fall": max(wire["fall"])}
        cycle["total"] = round(sum(cycle[k] for k in ("forward_rise", "forward_fall", "wire_rise", "wire_fall")), 4)
        cycles[net] = cycle
    endpoints = endpoint_slacks(found.get("data endpoints", ""))
    cut_nets = set(cut_groups(cuts))
    wanted = list(loops.data_pins) + [p for p in view.port_names("output") if p not in cut_nets]
    untimed_ends = [e for e in wanted if e not in endpoints]
    over_cycles = [c["net"] for c in cycles.values() if c["kind"] == "handshake" and c["total"] > budgets["cycle_ns"]]
    late = [e for e, s in endpoints.items() if s < 0]
    counts = {"loop_cuts": len(cut_edges), "untimed_loops": len(untimed), "untimed_endpoints": len(untimed_ends),
              "cycles_over_budget": len(over_cycles), "paths_over_budget": len(late),
              "timed_endpoints": len(endpoints), "handshake_cycles": sum(c["kind"] == "handshake" for c in cycles.values())}
    detail = "; ".join(filter(None, [
        f"loop cuts: {', '.join(map(str, cut_edges[:5]))}" if cut_edges else "",
        f"untimed loops: {', '.join(untimed[:5])}" if untimed else "",
        f"untimed endpoints: {', '.join(untimed_ends[:5])}" if untimed_ends else "",
        f"cycles over {budgets['cycle_ns']} ns: {', '.join(over_cycles)}" if over_cycles else "",
        f"paths over {budgets['path_ns']} ns: {', '.join(late[:5])}" if late else ""]))
    failed = cut_edges or untimed or untimed_ends or over_cycles or late
    return ViewTiming(verdict(FAIL if failed else PASS, counts, detail), cycles, endpoints,
                      path_points(found.get("worst data path", "")))
