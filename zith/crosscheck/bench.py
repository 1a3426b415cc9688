"""Benches of the independent check: many instances ("probes") of the cell in one deck, one per
context and edge, each with its own supply, ground, input sources, load and charge integrators;
every measured edge of a deck at one fixed time; `.meas` cards; leakage from a DC operating point
with the outputs held by sources.

Each probe reaches its context from the all-inputs-low state by single-input toggles (the shortest
walk, pins in cell.json order), as the Liberty conventions define the context. A walk runs with
the smallest table load; the probe's own load joins through a switch just before the
measured edge, precharged to the output's level, so walks take a few ns whatever the load.

The conventions the bench measures (issue 15, the kit Liberty's own):
- inputs are linear ramps, 0-100 % in the table slew over (slew_upper - slew_lower);
- leakage of a reachable stable state: VDD x the current drawn from VDD, plus VDD x the current
  drawn from every input source held high (gate leakage through inputs at 1), plus the power of a
  source holding an output high (it carries what the output stage would draw from VDD: the DC
  point holds the outputs by sources so that a state-holding cell stays in its state);
  cell_leakage_power is the mean over the states;
- pin capacitance: the charge the input's source delivers from the start of its ramp until the
  input reaches 50 % of VDD, over 0.5 VDD (positive on both edges); its samples are every switching
  edge of the pin in every side-input case at every table point and every hidden edge at every
  slew (smallest load); rise/fall_capacitance the mean, the range (min, max);
- internal energy of an edge (rise_power/fall_power of arcs, hidden power of input pins):
  VDD x (Q_high + Q_vss) / 2 - 1/2 C_load VDD^2 for each output that moved - the mean leakage of the
  states before and after x the window, where Q_high is the charge delivered by VDD and by every
  input source held high (not the toggling one) and Q_vss the charge out of the cell's VSS pin into
  ground (VSS sits on its own net behind a 0 V source); the same formula on both edges;
- every side-input case of an arc edge is measured at every compared point: the Liberty holds a
  `when` group per case of an edge that several cases sensitise (with the tables of every edge
  that case sensitises) and a default group with every edge, whose timing tables are the
  pointwise maximum over the edge's cases, its power tables the pointwise mean.

    benches = measure([(cell, corner, netlist)])
    contexts = benches[0].switching[("A", "Y", "rise")]     # {state: {(i, j): figures}}
    contexts[state][(3, 3)]["delay"]                         # seconds
"""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from zith import catalogue, spec
from zith.crosscheck import spice
from zith.crosscheck.cell_logic import Logic
from zith.crosscheck.library import unit

POINTS = tuple(map(tuple, spec.value("limits", "resimulation_points")))    # (slew, load) index
HIDDEN_SLEWS = tuple(spec.value("limits", "resimulation_hidden_slews"))   # slew indices, quiet edges
EDGE_AT = 0.2e-9                    # the first edge of a probe (it starts from a DC point)
SETTLE = 3e-9                       # window: the ramp, then SETTLE plus SETTLE_PER_FARAD of the
SETTLE_PER_FARAD = 120e-9 / 1e-12   # load (outputs within 0.1 % of the rail up to 0.3 pF at ss 125 C:
#                                     zith_nor5_1's five pMOS in series, the slowest, reach 99 % 24.7 ns
#                                     after the ramp at 0.3 pF with a 4 ns time constant left)
WALK_SETTLE = 1e-9                  # a walk step: the fastest ramp, then this (the smallest load
#                                     settles within 0.1 % of its rail in a tenth of it)
JOIN_RAMP = 1e-12                   # the load switch closes over this time
JOIN_OHM = 1e-3                     # and adds this in series with the load (1e-15 s at 0.3 pF)
FINE_STEP = 1e-11                   # largest time step of a deck timing output edges, or
STEP_PER_FARAD = 30e-12 / 0.3e-12   # this times its load if longer (30 ps at 0.3 pF, where the
#                                     output edge takes about 1 ns)
FAST_RAMP = 0.1e-9                  # after an input ramp this fast (the table's fastest slew),
EDGE_SPAN = 0.6e-9                  # for this long, time steps of at most DENSE_STEP: the output
DENSE_STEP = 5e-12                  # edge at the smallest load takes 20-60 ps, and internal nodes
#                                     switch as fast at any load
QUIET_STEP = 5e-11                  # largest time step of a deck of quiet edges
# with these steps, against steps 10 times finer (zith_th22_1, th22n_1, th23_1 at tt): delays
# within 0.07 %, transitions 0.54 % (at (6,0)), energies 3e-5 pJ, capacitances 0.04 % (quiet
# edges at the slowest slew 1 %)
MAX_PROBES = 30                     # probes in one deck, so the work splits over processes
SOLVER = ".options klu"             # ngspice's KLU for a deck's sparse matrix, not the default
#                                     Sparse 1.3: the ten cells of c77468c at both default corners
#                                     took 1577 core-s against 2120, delays, transitions and input
#                                     charges within 1e-6 of their value, energies within 0.01 %,
#                                     leakage within 0.11 % (4 processes each, two runs side by side)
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
class Bench:
    cell: str
    corner: str
    vdd: float
    slews: list                     # the spec's table index in seconds and farads
    loads: list
    logic: Logic
    leakage: dict = field(default_factory=dict)      # state -> W (every part below)
    leakage_parts: dict = field(default_factory=dict)  # state -> {"supply", "inputs", "outputs": W}
    measured: list = field(default_factory=list)     # (probe, figures)
    # (pin, output, output edge) -> {context state: {(i, j): figures}}
    switching: dict = field(default_factory=dict)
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

def switching_probes(logic: Logic, point: tuple) -> list:
    """A probe per side-input case (context) of every (pin, output, output edge) at `point`."""
    paths, out = logic.paths(), []
    for pin in logic.inputs:
        for output in logic.outputs:
            for edge in ("rise", "fall"):
                out += [Probe("switch", pin, s, point, output, tuple(paths[s]))
                        for s in logic.switching(pin, output, edge)]
    return out


def quiet_probes(logic: Logic, slew_index: int) -> list:
    """A probe per state and edge of a pin that moves no output, at the smallest load."""
    paths = logic.paths()
    return [Probe("quiet", pin, s, (slew_index, 0), walk=tuple(paths[s]))
            for pin in logic.inputs for edge in ("rise", "fall") for s in logic.quiet(pin, edge)]


def all_probes(logic: Logic) -> list:
    """Every context at every compared point; every quiet edge at the compared slews."""
    probes = [p for point in POINTS for p in switching_probes(logic, point)]
    return probes + [p for i in HIDDEN_SLEWS for p in quiet_probes(logic, i)]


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


def time_step(probes: list, loads: list) -> float:
    """The largest time step of a deck: output edges are as slow as their smallest load allows."""
    if any(p.kind == "switch" for p in probes):
        return max(FINE_STEP, STEP_PER_FARAD * min(loads[p.point[1]] for p in probes))
    return QUIET_STEP


def dense_lines(probes: list, t_edge: float, slews: list) -> list:
    """After fast input edges, a source with a corner every DENSE_STEP over EDGE_SPAN: the
    simulator stops at every corner, so the output edge and the internal nodes switching after the
    input get steps as fine as that wherever they fall in the span, and the rest of the window
    keeps the deck's largest step."""
    if any(p.kind != "switch" or ramp(slews[p.point[0]]) > FAST_RAMP for p in probes):
        return []
    count = int(round(EDGE_SPAN / DENSE_STEP))
    corners = " ".join(f"{t_edge + k * DENSE_STEP:.6e} {k % 2}" for k in range(count + 1))
    return [f"vdense dense 0 pwl(0 0 {corners})", f"rdense dense 0 {INTEGRATOR_OHM:g}"]


def _pwl(level: int, edges: list, vdd: float) -> str:
    """A source from `level` through the ramps [(start, width)] of `edges`, each a toggle. Each
    ramp has a corner at its middle, on the line, so that the simulator steps exactly onto the
    time the input passes 50 % (where its charge is read)."""
    points = [(0.0, level)]
    for start, width in edges:
        points += [(start, level), (start + width / 2, 0.5), (start + width, 1 - level)]
        level = 1 - level
    return " ".join(f"{t:.6e} {v * vdd:.6g}" for t, v in points)


def _edges(probe: Probe, pin: str, slot: float, t_edge: float, slews: list) -> list:
    """The ramps of one input of a probe: its walk toggles, then the measured edge."""
    out = [(EDGE_AT + k * slot, ramp(slews[0])) for k, p in enumerate(probe.walk) if p == pin]
    if pin == probe.pin:
        out.append((t_edge, ramp(slews[probe.point[0]])))
    return out


def integrator(node: str, sources: list) -> list:
    """A node whose voltage is the charge through the voltage sources `sources` (summed) over
    INTEGRATOR_FARAD, from 0 at the start: the simulator integrates it with the same steps as the
    cell's own charges, so a window's charge agrees with them (a `.meas integ` of the current is
    off by up to a few % on fast input ramps, where the steps restart after each breakpoint)."""
    return ([f"f{node}_{n} 0 {node} {source} 1" for n, source in enumerate(sources)]
            + [f"c{node} {node} 0 {INTEGRATOR_FARAD:g}", f"r{node} {node} 0 {INTEGRATOR_OHM:g}",
               f".ic v({node})=0"])


def held_high(logic: Logic, probe: Probe) -> list:
    """The inputs at 1 that do not toggle in the probe's window."""
    return [p for p in logic.inputs if p != probe.pin and logic.level(probe.state, p) == 1]


def _find(name: str, node: str, t: float) -> str:
    return f".meas tran {name} find v({node}) at={t:.6e}"


def _measures(k: int, probe: Probe, logic: Logic, span: tuple, half_ramp: float,
              vdd: float) -> tuple:
    """.meas cards of probe k and the names they print (p<k>...): the charges of VDD (e), VSS
    (g) and the inputs held high (h), and the output levels, at both ends of the window; the
    toggling input's charge (i) at the start of its ramp and where it passes 50 %; for a
    switching edge its delay and output transition."""
    th = thresholds()
    tag = f"p{k}"
    cards, names = [], []
    for end, t in enumerate(span):
        for q in "egh":
            cards.append(_find(f"{tag}{q}{end}", f"q{q}{k}", t))
            names.append(f"{tag}{q}{end}")
        for m, out in enumerate(logic.outputs):
            cards.append(_find(f"{tag}y{m}{end}", f"o{k}_{out}", t))
            names.append(f"{tag}y{m}{end}")
    for end, t in enumerate((span[0], span[0] + half_ramp)):
        cards.append(_find(f"{tag}i{end}", f"qi{k}", t))
        names.append(f"{tag}i{end}")
    if probe.kind == "switch":
        t0 = span[0]
        going = edge_of(logic.level(probe.state, probe.pin))
        out_going = edge_of(logic.level(probe.state, probe.output))
        lo, hi = th["slew_lower"] * vdd, th["slew_upper"] * vdd
        first, second = (lo, hi) if out_going == "rise" else (hi, lo)
        node, mid = f"v(o{k}_{probe.output})", th["delay"] * vdd
        cards += [f".meas tran {tag}d trig v(i{k}_{probe.pin}) val={mid:.6g} td={t0:.6e} {going}=1 "
                  f"targ {node} val={mid:.6g} td={t0:.6e} cross=1",
                  f".meas tran {tag}s trig {node} val={first:.6g} td={t0:.6e} {out_going}=1 "
                  f"targ {node} val={second:.6g} td={t0:.6e} {out_going}=1"]
        names += [f"{tag}d", f"{tag}s"]
    return cards, names


def probe_lines(bench: Bench, subckt: str, k: int, probe: Probe, slot: float,
                t_edge: float) -> list:
    """Probe k's instance: its supply, its ground behind a 0 V source, its input sources (walk
    and measured edge), its loads and its charge integrators."""
    logic, vdd = bench.logic, bench.vdd
    first = logic.start()
    nets = {SUPPLY: f"s{k}", GROUND: f"g{k}"}
    lines = [f"vdd{k} s{k} 0 {vdd}", f"vss{k} g{k} 0 0"]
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
    high = [f"v{k}_{p}" for p in held_high(logic, probe)]
    return (lines + integrator(f"qe{k}", [f"vdd{k}"]) + integrator(f"qg{k}", [f"vss{k}"])
            + integrator(f"qh{k}", high) + integrator(f"qi{k}", [f"v{k}_{probe.pin}"]))


def transient_deck(bench: Bench, subckt: str, corner: dict, probes: list) -> tuple:
    """(deck text, printed names) of one deck holding `probes`."""
    slot = walk_slot(bench.slews, bench.loads)
    t_edge = edge_time(probes, bench.slews, bench.loads)
    lines = [f"* zith.crosscheck: {bench.cell} {bench.corner}, {len(probes)} probes",
             models_line(corner), f".temp {corner['temperature']}", SOLVER, subckt.strip()]
    names, stop = [], 0.0
    for k, probe in enumerate(probes):
        span = span_of(probe, t_edge, bench.slews, bench.loads)
        stop = max(stop, span[1])
        lines += probe_lines(bench, subckt, k, probe, slot, t_edge)
        cards, printed = _measures(k, probe, bench.logic, span,
                                   ramp(bench.slews[probe.point[0]]) / 2, bench.vdd)
        lines += cards
        names += printed
    lines += join_lines(t_edge)
    step = time_step(probes, bench.loads)
    lines += dense_lines(probes, t_edge, bench.slews)
    lines += [f".tran {step:.4e} {stop + step:.6e}", ".end"]     # `find at=` the stop time fails
    return "\n".join(lines) + "\n", names


def leakage_deck(bench: Bench, subckt: str, corner: dict, states: list) -> tuple:
    """DC operating point of one instance per state, inputs and outputs held by sources; prints
    the current of VDD (l<k>s), of each input source (l<k>i<n>) and of each output source
    (l<k>o<m>)."""
    logic, vdd = bench.logic, bench.vdd
    lines = [f"* zith.crosscheck leakage: {bench.cell} {bench.corner}", models_line(corner),
             f".temp {corner['temperature']}", SOLVER, subckt.strip()]
    names = []
    for k, (ins, outs) in enumerate(states):
        nets = {SUPPLY: f"s{k}", GROUND: "0"}
        lines.append(f"vdd{k} s{k} 0 {vdd}")
        names.append(f"l{k}s")
        for n, (pin, v) in enumerate(zip(logic.inputs, ins)):
            nets[pin] = f"i{k}_{pin}"
            lines.append(f"v{k}_{n} i{k}_{pin} 0 {v * vdd:.6g}")
            names.append(f"l{k}i{n}")
        for m, (out, v) in enumerate(zip(logic.outputs, outs)):
            nets[out] = f"o{k}_{out}"
            lines.append(f"vo{k}_{m} o{k}_{out} 0 {v * vdd:.6g}")
            names.append(f"l{k}o{m}")
        lines.append(instance(k, bench.cell, subckt, nets))
    sources = {f"l{k}s": f"vdd{k}" for k in range(len(states))}
    for k in range(len(states)):
        sources.update({f"l{k}i{n}": f"v{k}_{n}" for n in range(len(logic.inputs))})
        sources.update({f"l{k}o{m}": f"vo{k}_{m}" for m in range(len(logic.outputs))})
    lets = [f"let {name} = i({sources[name]})" for name in names]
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


def _charge(values: dict, name: str) -> float:
    """The charge an integrator gathered between its two readings (C)."""
    return INTEGRATOR_FARAD * (values[f"{name}1"] - values[f"{name}0"])


def _moved_load_energy(bench: Bench, probe: Probe, values: dict, k: int, where: str) -> float:
    """1/2 C_load VDD^2 for each output that moved; raises where an output is not where the
    logic says at either end of the window."""
    logic, vdd = bench.logic, bench.vdd
    before, after = probe.state, logic.toggled(probe.state, probe.pin)
    energy = 0.0
    for m, out in enumerate(logic.outputs):
        seen = tuple(_rail(values[f"p{k}y{m}{end}"], vdd, where) for end in (0, 1))
        if seen != (logic.level(before, out), logic.level(after, out)):
            raise spice.BenchError(f"{where}: {out} went {seen[0]}->{seen[1]}, the cell's logic "
                                   f"says {logic.level(before, out)}->{logic.level(after, out)}")
        if seen[0] != seen[1]:
            energy += 0.5 * bench.loads[probe.point[1]] * vdd * vdd
    return energy


def figures(bench: Bench, probe: Probe, values: dict, k: int, span: tuple) -> dict:
    """Of probe k: the internal energy (J) of the
    conventions (module docstring); the input's charge to 50 % over 0.5 VDD (F); for a switching
    edge its delay and transition (s). The integrators read the current of each source, which is
    negative where the source delivers."""
    vdd, logic = bench.vdd, bench.logic
    before, after = probe.state, logic.toggled(probe.state, probe.pin)
    where = f"{bench.cell} {bench.corner} {probe.kind} {probe.pin} from {before} at {probe.point}"
    q_high = -(_charge(values, f"p{k}e") + _charge(values, f"p{k}h"))
    q_vss = _charge(values, f"p{k}g")
    energy = (vdd * (q_high + q_vss) / 2 - _moved_load_energy(bench, probe, values, k, where)
              - (bench.leakage[before] + bench.leakage[after]) / 2 * (span[1] - span[0]))
    rising = logic.level(before, probe.pin) == 0
    cap = (-1 if rising else 1) * _charge(values, f"p{k}i") / (0.5 * vdd)
    out = {"energy": energy, "cap": cap}
    if probe.kind == "switch":
        out["delay"], out["transition"] = values[f"p{k}d"], values[f"p{k}s"]
    return out


def _leakage_parts(values: dict, states: list, logic: Logic, vdd: float) -> dict:
    """{state: {"supply", "inputs", "outputs": W}}: the power each source delivers in the state,
    V x the current it draws (ngspice's source current is negative where it delivers)."""
    out = {}
    for k, (ins, outs) in enumerate(states):
        out[(ins, outs)] = {
            "supply": -vdd * values[f"l{k}s"],
            "inputs": -sum(v * vdd * values[f"l{k}i{n}"] for n, v in enumerate(ins)),
            "outputs": -sum(v * vdd * values[f"l{k}o{m}"] for m, v in enumerate(outs))}
    return out


def _output_edge(bench: Bench, probe: Probe) -> str:
    return edge_of(bench.logic.level(probe.state, probe.output))


def _summarise(bench: Bench) -> None:
    """Senses, every context's figures per point, hidden energies, capacitance samples."""
    for probe, f in bench.measured:
        edge = edge_of(bench.logic.level(probe.state, probe.pin))
        kind = "quiet" if probe.kind == "quiet" else "switch"
        bench.caps.setdefault((probe.pin, edge), []).append((kind, probe.point, f["cap"]))
        if probe.kind == "quiet":
            bench.hidden.setdefault((probe.pin, edge), {}).setdefault(probe.point[0], []).append(
                f["energy"])
            continue
        out_edge = _output_edge(bench, probe)
        bench.senses.setdefault((probe.pin, probe.output), set()).add(
            "positive_unate" if edge == out_edge else "negative_unate")
        contexts = bench.switching.setdefault((probe.pin, probe.output, out_edge), {})
        contexts.setdefault(probe.state, {})[probe.point] = f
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


def _work(job: Job, task: tuple) -> float:
    """A deck's rough cost: its probes times its time points at the largest step."""
    probes = task[3]
    if not probes or not isinstance(probes[0], Probe):
        return 0.0
    bench = job.bench
    t_edge = edge_time(probes, bench.slews, bench.loads)
    stop = max(span_of(p, t_edge, bench.slews, bench.loads)[1] for p in probes)
    return len(probes) * stop / time_step(probes, bench.loads)


def _run_all(tasks: list, processes: int) -> list:
    """tasks: [(job, (folder, deck, names, ...))]; at most `processes` ngspice at once, the
    costliest decks first (so that no long deck starts last), each charged to its job's cell;
    values in the order of `tasks`."""
    order = sorted(range(len(tasks)), key=lambda n: -_work(*tasks[n]))
    with ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        done = list(pool.map(lambda n: spice.run(tasks[n][1][1], tasks[n][1][0], tasks[n][1][2],
                                                 subject=tasks[n][0].bench.cell), order))
    values = [None] * len(tasks)
    for n, v in zip(order, done):
        values[n] = v
    return values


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
    leakage, edges = [], []
    for job in jobs:
        states = list(job.bench.logic.paths())
        deck, names = leakage_deck(job.bench, job.subckt, job.corner, states)
        leakage.append((job, (job.folder / "leakage", deck, names, states)))
        edges += [(job, t) for t in _decks(job, all_probes(job.bench.logic), "edges")]
    values = _run_all(leakage + edges, processes)
    for (job, task), v in zip(leakage, values):      # first: every window's energy needs them
        parts = _leakage_parts(v, task[3], job.bench.logic, job.bench.vdd)
        job.bench.leakage_parts = parts
        job.bench.leakage = {state: sum(p.values()) for state, p in parts.items()}
    for (job, task), v in zip(edges, values[len(leakage):]):
        _record(job, task, v)
    for job in jobs:
        _summarise(job.bench)
    return [job.bench for job in jobs]
