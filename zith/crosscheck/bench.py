"""Benches of the independent check: many instances ("probes") of the cell in one deck, one per
context and edge, each with its own supply, input sources, load and charge integrators; every
measured edge of a deck at one fixed time; `.meas` cards; leakage from a DC operating point with
the outputs held by sources.

Each probe reaches its context from the all-inputs-low state by single-input toggles (the shortest
walk, pins in cell.json order), as the Liberty conventions define the context. A walk runs with
the smallest table load; the probe's own load joins through a switch just before the
measured edge, precharged to the output's level, so walks take a few ns whatever the load.

    benches = measure([(cell, corner, netlist)])
    entry = benches[0].switching[("A", "Y", "rise")]
    entry.points[entry.chosen][(3, 3)]["delay"]                 # seconds
"""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from zith import catalogue, spec
from zith.crosscheck import spice
from zith.crosscheck.cell_logic import Logic
from zith.crosscheck.library import unit

POINTS = ((0, 6), (6, 0), (3, 3), (0, 0))   # (slew index, load index) compared; at (0, 0) the
#                                            abs part of the time tolerance binds
CHOICE = tuple(spec.value("limits", "side_input_selection_point"))   # where the slowest context is chosen
HIDDEN_SLEWS = sorted({i for i, _ in POINTS})   # slew indices of the hidden-power comparison
EDGE_AT = 0.2e-9                    # the first edge of a probe (it starts from a DC point)
SETTLE = 3e-9                       # window: the ramp, then SETTLE plus SETTLE_PER_FARAD of the
SETTLE_PER_FARAD = 60e-9 / 1e-12    # load (outputs within 0.1 % of the rail up to 0.3 pF at ss)
WALK_SETTLE = 1e-9                  # a walk step: the fastest ramp, then this (the smallest load
#                                     settles within 0.1 % of its rail in a tenth of it)
JOIN_RAMP = 1e-12                   # the load switch closes over this time
JOIN_OHM = 1e-3                     # and adds this in series with the load (1e-15 s at 0.3 pF)
FINE_STEP = 1e-11                   # largest time step of a deck timing output edges (figures
#                                     within 0.2 % of a 1 ps step's)
QUIET_STEP = 5e-11                  # of a deck of quiet edges, or a 20th of its ramp if longer
STEPS_PER_RAMP = 20                 # (energies within 0.3 %, charges 0.06 % of a 1 ps step's)
MAX_PROBES = 30                     # probes in one deck, so the work splits over processes
INTEGRATOR_FARAD = 1e-12            # charge integrators: 1 V per pC
INTEGRATOR_OHM = 1e15               # their DC path only (time constant 1000 s)
SUPPLY, GROUND = "VDD", "VSS"       # the kit's supply port names
FOLDER = catalogue.BUILD / "crosscheck"


@dataclass
class Probe:
    kind: str            # "switch": the pin's edge moves an output; "quiet": it moves none
    pin: str
    state: tuple         # the stable state before the measured edge
    point: tuple         # (slew index, load index)
    output: str = None   # switch: the output it moves
    walk: tuple = ()     # pins toggled from the all-low start to reach `state`


@dataclass
class Switching:
    """One output edge of one arc: every context's delay at CHOICE; the worst context, and the
    contexts tied with it (within the spec's `worst_context` tolerance), measured at every point."""
    delays: dict                                     # context state -> delay at CHOICE (s)
    chosen: tuple                                    # the slowest
    tied: list                                       # the slowest and those the bench cannot tell from it
    points: dict = field(default_factory=dict)       # state -> (i, j) -> {"delay", "transition", "energy", "cap"}


@dataclass
class Bench:
    cell: str
    corner: str
    vdd: float
    slews: list                     # the spec's table index in seconds and farads
    loads: list
    logic: Logic
    leakage: dict = field(default_factory=dict)      # state -> W
    measured: list = field(default_factory=list)     # (probe, figures)
    switching: dict = field(default_factory=dict)    # (pin, output, output edge) -> Switching
    senses: dict = field(default_factory=dict)       # (pin, output) -> {"positive_unate", ...}
    hidden: dict = field(default_factory=dict)       # (pin, input edge) -> {slew index: J}
    caps: dict = field(default_factory=dict)         # (pin, input edge) -> [(kind, point, F)]


# ------------------------------------------------------------------ conventions from spec

def indices() -> tuple:
    """(slews, loads) of the spec's table index in seconds and farads."""
    limits = spec.load("limits")
    ts = unit("1" + limits["units"]["time"])
    cs = unit("1" + limits["units"]["capacitance"])
    return ([v * ts for v in limits["index_slew_ns"]["value"]],
            [v * cs for v in limits["index_load_pf"]["value"]])


def thresholds() -> dict:
    """Delay and slew thresholds as fractions of VDD."""
    th = spec.load("limits")["thresholds_pct"]
    return {k: th[k] / 100 for k in ("delay", "slew_lower", "slew_upper")}


def ramp(slew: float) -> float:
    """The full 0-100 % input ramp whose 20-80 % time is the table slew."""
    th = thresholds()
    return slew / (th["slew_upper"] - th["slew_lower"])


def settle(load: float) -> float:
    return SETTLE + SETTLE_PER_FARAD * load


def window(slew: float, load: float) -> float:
    return ramp(slew) + settle(load)


def edge_of(level: int) -> str:
    """The edge a node at `level` makes when it toggles."""
    return "rise" if level == 0 else "fall"


# ------------------------------------------------------------------ what to probe

def switching_probes(logic: Logic, point: tuple, only: dict = None) -> list:
    """A probe per context of every (pin, output, output edge) at `point`; with `only`
    ({(pin, output, output edge): [states]}) just those contexts."""
    paths, out = logic.paths(), []
    for pin in logic.inputs:
        for output in logic.outputs:
            for edge in ("rise", "fall"):
                states = logic.switching(pin, output, edge)
                if only is not None:
                    states = only.get((pin, output, edge), [])
                out += [Probe("switch", pin, s, point, output, tuple(paths[s])) for s in states]
    return out


def quiet_probes(logic: Logic, slew_index: int) -> list:
    """A probe per state and edge of a pin that moves no output, at the smallest load."""
    paths = logic.paths()
    return [Probe("quiet", pin, s, (slew_index, 0), walk=tuple(paths[s]))
            for pin in logic.inputs for edge in ("rise", "fall") for s in logic.quiet(pin, edge)]


# ------------------------------------------------------------------ deck text

def walk_slot(slews: list, loads: list) -> float:
    """Time of one walk step: the fastest ramp, then the settling of the smallest load (a walk
    runs with that load; the table load joins just before the measured edge, see load_lines)."""
    return ramp(slews[0]) + WALK_SETTLE + SETTLE_PER_FARAD * loads[0]


def edge_time(probes: list, slews: list, loads: list) -> float:
    """When the measured edges of a deck start: after the longest walk."""
    return EDGE_AT + walk_slot(slews, loads) * max(len(p.walk) for p in probes)


def load_lines(k: int, out: str, level: int, probe: Probe, loads: list, vdd: float) -> list:
    """The load of output `out` of probe k: the table load; for a walking probe the smallest
    load, and the rest behind a switch that closes WALK_SETTLE / 2 before the measured edge,
    precharged (.ic) to `level`, the output's level there, so that the walk settles as fast as
    the smallest load allows."""
    node, load = f"o{k}_{out}", loads[probe.point[1]]
    if not probe.walk or load <= loads[0]:
        return [f"c{k}_{out} {node} 0 {load:.6e}"]
    rest = f"l{k}_{out}"
    return [f"c{k}_{out} {node} 0 {loads[0]:.6e}", f"c{k}_{out}x {rest} 0 {load - loads[0]:.6e}",
            f"s{k}_{out} {node} {rest} join 0 joinsw", f".ic v({rest})={level * vdd:.6g}"]


def join_lines(t_edge: float) -> list:
    """The control of the load switches (see load_lines)."""
    t_close = t_edge - WALK_SETTLE / 2
    return [f"vjoin join 0 pwl(0 0 {t_close:.6e} 0 {t_close + JOIN_RAMP:.6e} 1)",
            f".model joinsw sw(vt=0.5 vh=0 ron={JOIN_OHM:g} roff={INTEGRATOR_OHM:g})"]


def span_of(probe: Probe, t_edge: float, slews: list, loads: list) -> tuple:
    """(start, end) of the probe's measured window."""
    return t_edge, t_edge + window(slews[probe.point[0]], loads[probe.point[1]])


def time_step(probes: list, slews: list) -> float:
    if any(p.kind == "switch" for p in probes):
        return FINE_STEP
    return max(QUIET_STEP, min(ramp(slews[p.point[0]]) for p in probes) / STEPS_PER_RAMP)


def _pwl(level: int, edges: list, vdd: float) -> str:
    """A source from `level` through the ramps [(start, width)] of `edges`, each a toggle."""
    points = [(0.0, level)]
    for start, width in edges:
        points += [(start, level), (start + width, 1 - level)]
        level = 1 - level
    return " ".join(f"{t:.6e} {v * vdd:.6g}" for t, v in points)


def _edges(probe: Probe, pin: str, slot: float, t_edge: float, slews: list) -> list:
    """The ramps of one input of a probe: its walk toggles, then the measured edge."""
    out = [(EDGE_AT + k * slot, ramp(slews[0])) for k, p in enumerate(probe.walk) if p == pin]
    if pin == probe.pin:
        out.append((t_edge, ramp(slews[probe.point[0]])))
    return out


def integrator(node: str, source: str) -> list:
    """A node whose voltage is the charge through `source` over INTEGRATOR_FARAD, from 0 at the
    start: the simulator integrates it with the same steps as the cell's own charges, so a
    window's charge agrees with them (a `.meas integ` of the current is off by up to a few % on
    fast input ramps, where the steps restart after each breakpoint)."""
    return [f"f{node} 0 {node} {source} 1", f"c{node} {node} 0 {INTEGRATOR_FARAD:g}",
            f"r{node} {node} 0 {INTEGRATOR_OHM:g}", f".ic v({node})=0"]


def _measures(k: int, probe: Probe, logic: Logic, span: tuple, vdd: float) -> tuple:
    """.meas cards of probe k and the names they print: integrator and output levels at both
    ends of the window; for a switching edge its delay and output transition."""
    th = thresholds()
    cards, names = [], []
    for end, t in enumerate(span):
        cards += [f".meas tran p{k}e{end} find v(e{k}) at={t:.6e}",
                  f".meas tran p{k}q{end} find v(q{k}) at={t:.6e}"]
        names += [f"p{k}e{end}", f"p{k}q{end}"]
        for m, out in enumerate(logic.outputs):
            cards.append(f".meas tran p{k}y{m}{end} find v(o{k}_{out}) at={t:.6e}")
            names.append(f"p{k}y{m}{end}")
    if probe.kind == "switch":
        t0 = span[0]
        going = edge_of(logic.level(probe.state, probe.pin))
        out_going = edge_of(logic.level(probe.state, probe.output))
        lo, hi = th["slew_lower"] * vdd, th["slew_upper"] * vdd
        first, second = (lo, hi) if out_going == "rise" else (hi, lo)
        node, mid = f"v(o{k}_{probe.output})", th["delay"] * vdd
        cards += [f".meas tran p{k}d trig v(i{k}_{probe.pin}) val={mid:.6g} td={t0:.6e} {going}=1 "
                  f"targ {node} val={mid:.6g} td={t0:.6e} cross=1",
                  f".meas tran p{k}s trig {node} val={first:.6g} td={t0:.6e} {out_going}=1 "
                  f"targ {node} val={second:.6g} td={t0:.6e} {out_going}=1"]
        names += [f"p{k}d", f"p{k}s"]
    return cards, names


def transient_deck(bench: Bench, subckt: str, corner: dict, probes: list) -> tuple:
    """(deck text, printed names) of one deck holding `probes`."""
    logic, vdd = bench.logic, bench.vdd
    slot = walk_slot(bench.slews, bench.loads)
    t_edge = edge_time(probes, bench.slews, bench.loads)
    lines = [f"* zith.crosscheck: {bench.cell} {bench.corner}, {len(probes)} probes",
             models_line(corner), f".temp {corner['temperature']}", subckt.strip()]
    names, stop = [], 0.0
    for k, probe in enumerate(probes):
        span = span_of(probe, t_edge, bench.slews, bench.loads)
        stop = max(stop, span[1])
        first = logic.start()
        nets = {SUPPLY: f"s{k}", GROUND: "0"}
        lines.append(f"vdd{k} s{k} 0 {vdd}")
        for pin in logic.inputs:
            nets[pin] = f"i{k}_{pin}"
            edges = _edges(probe, pin, slot, t_edge, bench.slews)
            level = logic.level(first, pin)
            shape = f"pwl({_pwl(level, edges, vdd)})" if edges else f"{level * vdd:.6g}"
            lines.append(f"v{k}_{pin} i{k}_{pin} 0 {shape}")
        for out in logic.outputs:
            nets[out] = f"o{k}_{out}"
            lines += load_lines(k, out, logic.level(probe.state, out), probe, bench.loads, vdd)
            lines.append(f".ic v(o{k}_{out})={logic.level(first, out) * vdd:.6g}")
        lines.append(instance(k, bench.cell, subckt, nets))
        lines += integrator(f"e{k}", f"vdd{k}") + integrator(f"q{k}", f"v{k}_{probe.pin}")
        cards, printed = _measures(k, probe, logic, span, vdd)
        lines += cards
        names += printed
    lines += join_lines(t_edge)
    step = time_step(probes, bench.slews)
    lines += [f".tran {step:.4e} {stop + step:.6e}", ".end"]     # `find at=` the stop time fails
    return "\n".join(lines) + "\n", names


def leakage_deck(bench: Bench, subckt: str, corner: dict, states: list) -> tuple:
    """DC operating point of one instance per state, inputs and outputs held by sources."""
    logic, vdd = bench.logic, bench.vdd
    lines = [f"* zith.crosscheck leakage: {bench.cell} {bench.corner}", models_line(corner),
             f".temp {corner['temperature']}", subckt.strip()]
    names, lets = [], []
    for k, (ins, outs) in enumerate(states):
        nets = {SUPPLY: f"s{k}", GROUND: "0"}
        lines.append(f"vdd{k} s{k} 0 {vdd}")
        lets.append(f"let l{k}s = i(vdd{k})")
        names.append(f"l{k}s")
        for pin, v in zip(logic.inputs, ins):
            nets[pin] = f"i{k}_{pin}"
            lines.append(f"v{k}_{pin} i{k}_{pin} 0 {v * vdd:.6g}")
        for m, (out, v) in enumerate(zip(logic.outputs, outs)):
            nets[out] = f"o{k}_{out}"
            lines.append(f"vo{k}_{m} o{k}_{out} 0 {v * vdd:.6g}")
            lets.append(f"let l{k}o{m} = i(vo{k}_{m})")
            names.append(f"l{k}o{m}")
        lines.append(instance(k, bench.cell, subckt, nets))
    lines += [".control", "op"] + lets + ["print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def models_line(corner: dict) -> str:
    return spice.models_line(corner["model_section"])


def instance(k: int, cell: str, subckt: str, nets: dict) -> str:
    order = spice.ports(subckt)
    unknown = [p for p in order if p not in nets]
    if unknown:
        raise spice.BenchError(f"{cell}: ports {unknown} are neither pins of cell.json nor "
                               f"{SUPPLY}/{GROUND}")
    return f"x{k} " + " ".join(nets[p] for p in order) + f" {cell}"


# ------------------------------------------------------------------ figures from values

def _rail(value: float, vdd: float, where: str) -> int:
    for level in (0, 1):
        if abs(value - level * vdd) <= spec.value("limits", "settled_level_fraction") * vdd:
            return level
    raise spice.BenchError(f"{where}: a node at {value:.4g} V is at neither rail (not settled)")


def figures(bench: Bench, probe: Probe, values: dict, k: int, span: tuple) -> dict:
    """Of probe k: energy from VDD (J) less the load's charge when an output rises and less the
    leakage (mean of the states before and after) over the window; the input's charge over VDD
    (F); for a switching edge its delay and transition (s)."""
    vdd, logic = bench.vdd, bench.logic
    before, after = probe.state, logic.toggled(probe.state, probe.pin)
    where = f"{bench.cell} {bench.corner} {probe.kind} {probe.pin} from {before} at {probe.point}"
    charge = {q: INTEGRATOR_FARAD * (values[f"p{k}{q}1"] - values[f"p{k}{q}0"]) for q in "eq"}
    energy = -vdd * charge["e"]
    for m, out in enumerate(logic.outputs):
        seen = tuple(_rail(values[f"p{k}y{m}{end}"], vdd, where) for end in (0, 1))
        if seen != (logic.level(before, out), logic.level(after, out)):
            raise spice.BenchError(f"{where}: {out} went {seen[0]}->{seen[1]}, the cell's logic "
                                   f"says {logic.level(before, out)}->{logic.level(after, out)}")
        if seen == (0, 1):
            energy -= vdd * vdd * bench.loads[probe.point[1]]
    energy -= (bench.leakage[before] + bench.leakage[after]) / 2 * (span[1] - span[0])
    sign = -1 if logic.level(before, probe.pin) == 0 else 1
    out = {"energy": energy, "cap": sign * charge["q"] / vdd}
    if probe.kind == "switch":
        out["delay"], out["transition"] = values[f"p{k}d"], values[f"p{k}s"]
    return out


def _leakage(values: dict, states: list, vdd: float) -> dict:
    """Power drawn in each state: from VDD, and from each source holding an output high (it
    carries the current the output stage would carry between VDD and the output)."""
    return {(ins, outs): -vdd * values[f"l{k}s"]
            - sum(v * vdd * values[f"l{k}o{m}"] for m, v in enumerate(outs))
            for k, (ins, outs) in enumerate(states)}


def _output_edge(bench: Bench, probe: Probe) -> str:
    return edge_of(bench.logic.level(probe.state, probe.output))


def _choose(bench: Bench) -> dict:
    """{(pin, output, output edge): [the slowest context at CHOICE and the contexts tied with it]}."""
    delays = {}
    for probe, f in bench.measured:
        if probe.kind == "switch" and probe.point == CHOICE:
            key = (probe.pin, probe.output, _output_edge(bench, probe))
            delays.setdefault(key, {})[probe.state] = f["delay"]
    tie = spec.tolerance("worst_context")
    tie_abs = tie.abs * unit("1" + spec.load("limits")["tolerances"]["worst_context"]["unit"])
    for key, by_state in delays.items():
        slowest = max(by_state, key=by_state.get)
        tied = [s for s, d in sorted(by_state.items(), key=lambda x: -x[1])
                if spec.Tolerance(tie.rel, tie_abs).allows(d, by_state[slowest])]
        bench.switching[key] = Switching(by_state, slowest, tied)
    return {key: entry.tied for key, entry in bench.switching.items()}


def _summarise(bench: Bench) -> None:
    """Senses, the chosen contexts' figures per point, hidden energies, capacitance samples."""
    for probe, f in bench.measured:
        edge = edge_of(bench.logic.level(probe.state, probe.pin))
        if probe.kind == "quiet":
            bench.hidden.setdefault((probe.pin, edge), {}).setdefault(probe.point[0], []).append(
                f["energy"])
            bench.caps.setdefault((probe.pin, edge), []).append(("quiet", probe.point, f["cap"]))
            continue
        out_edge = _output_edge(bench, probe)
        bench.senses.setdefault((probe.pin, probe.output), set()).add(
            "positive_unate" if edge == out_edge else "negative_unate")
        entry = bench.switching[(probe.pin, probe.output, out_edge)]
        if probe.state in entry.tied:
            entry.points.setdefault(probe.state, {})[probe.point] = f
        if probe.state == entry.chosen:
            bench.caps.setdefault((probe.pin, edge), []).append(("switch", probe.point, f["cap"]))
    for key, per_slew in bench.hidden.items():
        bench.hidden[key] = {i: sum(v) / len(v) for i, v in per_slew.items()}


# ------------------------------------------------------------------ running

@dataclass
class Job:
    bench: Bench
    subckt: str
    corner: dict
    folder: Path


def new_job(cell: str, corner_name: str, netlist, worker: str) -> Job:
    c = spec.corner(corner_name)
    slews, loads = indices()
    bench = Bench(cell, corner_name, c["voltage"], slews, loads, Logic(catalogue.cell(cell)))
    return Job(bench, spice.subcircuit_text(netlist, cell), c, FOLDER / worker / cell / corner_name)


def _decks(job: Job, probes: list, phase: str) -> list:
    """[(folder, deck, names, probes)]: probes grouped by kind and point, at most MAX_PROBES a deck."""
    groups = {}
    for p in probes:
        groups.setdefault((p.kind, p.point), []).append(p)
    out = []
    for (kind, (i, j)), group in sorted(groups.items()):
        count = -(-len(group) // MAX_PROBES)
        for c in range(count):
            part = group[c::count]
            deck, names = transient_deck(job.bench, job.subckt, job.corner, part)
            out.append((job.folder / f"{phase}_{kind}_{i}_{j}_{c}", deck, names, part))
    return out


def _run_all(tasks: list, processes: int) -> list:
    """tasks: [(job, (folder, deck, names, ...))]; at most `processes` ngspice at once, each charged
    to its job's cell; values in order."""
    with ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        return list(pool.map(lambda jt: spice.run(jt[1][1], jt[1][0], jt[1][2], subject=jt[0].bench.cell),
                             tasks))


def _record(job: Job, task: tuple, values: dict) -> None:
    probes, bench = task[3], job.bench
    t_edge = edge_time(probes, bench.slews, bench.loads)
    for k, probe in enumerate(probes):
        span = span_of(probe, t_edge, bench.slews, bench.loads)
        bench.measured.append((probe, figures(bench, probe, values, k, span)))


def measure(requests: list, processes: int = 3, worker: str = "bench") -> list:
    """A Bench for every (cell, corner name, netlist path) of `requests`, at most `processes`
    ngspice at once. Run folders: build/crosscheck/<worker>/<cell>/<corner>/."""
    jobs = [new_job(cell, corner, netlist, worker) for cell, corner, netlist in requests]
    # phase 1: leakage, every context at CHOICE, every quiet edge at the slews compared
    leakage, tasks = [], []
    for job in jobs:
        states = list(job.bench.logic.paths())
        deck, names = leakage_deck(job.bench, job.subckt, job.corner, states)
        leakage.append((job, (job.folder / "leakage", deck, names, states)))
        probes = switching_probes(job.bench.logic, CHOICE)
        for i in HIDDEN_SLEWS:
            probes += quiet_probes(job.bench.logic, i)
        tasks += [(job, t) for t in _decks(job, probes, "choice")]
    values = _run_all(leakage + tasks, processes)
    for (job, task), v in zip(leakage, values):      # first: every window's energy needs them
        job.bench.leakage = _leakage(v, task[3], job.bench.vdd)
    for (job, task), v in zip(tasks, values[len(leakage):]):
        _record(job, task, v)
    # phase 2: the slowest contexts (and their ties) at the other points
    tasks = []
    for job in jobs:
        chosen = _choose(job.bench)
        probes = [p for point in POINTS if point != CHOICE
                  for p in switching_probes(job.bench.logic, point, chosen)]
        tasks += [(job, t) for t in _decks(job, probes, "points")]
    for (job, task), v in zip(tasks, _run_all(tasks, processes)):
        _record(job, task, v)
    for job in jobs:
        _summarise(job.bench)
    return [job.bench for job in jobs]
