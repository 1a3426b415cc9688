"""The writer of the characteriser's ngspice decks, and of the pieces every bench of zith.char puts in
its decks (the head, the netlist text); zith.char.ngspice runs decks and writes nothing of one. (The
hold benches, zith.char.hold, put their bodies together from these pieces.)

Netlist text is read by zith.netlist (`cdl_to_spice` turns kit-style CDL M-lines, and those of an
extracted netlist, into the X-instances the kit's ngspice models need); `flatten` expands a cell's subcircuit (and any subcircuit it
instantiates, as in a kit-built equivalent) onto bench nets with plain node names n0, n1, ..., so that
a bench can read and set every node.

The characteriser's benches (zith.char.characterise) are three kinds of deck:
- the state walk: from all inputs 0, single-input steps that visit every reachable stable state; the
  voltage of every node is read at the end of each step (the cell settled);
- edge decks: each run starts from one of those states (`.ic` on every node, released after the DC
  point) and makes one input edge; ngspice writes the run's waveforms (`wrdata`), which
  zith.char.waveform measures. Inputs, loads and the start state change between runs by `alter`,
  `alterparam` and `reset`, so one process runs many edges;
- the leakage walk: every reachable stable state held long enough for floating nodes to settle.

Charges are read from integrators in the circuit: a current-controlled current source copies a
source's current into a capacitor, whose voltage is the charge so far. The simulator integrates that
capacitor with the same formula as every other charge, so the charge of a window does not depend on
the time steps. A post-processed integral of the current does: ngspice's `meas integ` read the input
charge of zith_th22_1 0.5 % off with 2 ps steps and up to 9 % off where the steps grow, because the
first step after a breakpoint is integrated by another formula than the trapezoids `meas` assumes.
"""
from dataclasses import dataclass, field

from zith import kit, spec
from zith.netlist import KIT_SUBCKT_DEVICES, NetlistError, subckt_ports, subckts

GROUND = "0"
SUPPLY_NET = "vdd"
GROUND_NET = "vss"          # the cell's VSS: a 0 V source, so that its current can be integrated
INTEGRATOR_F = 1e-12        # an integrator's capacitor: 1 V is 1 pC
STOP_MARGIN = 1e-12         # a run goes this far past its last reading, so readings stay inside it


class DeckError(NetlistError):
    """A netlist this writer cannot turn into a bench (a missing subcircuit or port, an unknown
    device model, an instance with parameters it cannot expand)."""


# ---------------------------------------------------------------- corners and the deck head

def corner(name: str) -> dict:
    """A corner of spec/corners.json (named or sweep, via zith.spec) with its name added."""
    return {"name": name, **spec.corner(name)}


def models_line(model_section: str) -> str:
    return f".lib '{kit.mos_models_lib()}' {model_section}\n"


def header(title: str, corner_: dict) -> str:
    """Title line, models of the corner's process section and its temperature."""
    return (f"* {title}\n"
            f"{models_line(corner_['model_section'])}"
            f".temp {corner_['temperature']}\n")


# ---------------------------------------------------------------- a cell on bench nets

def instance_line(instance: str, cell: str, spice_text: str, nets: dict) -> str:
    """'X<instance> <nets in the subckt's own port order> <cell>'; nets maps port name -> net."""
    ports = subckt_ports(spice_text, cell)
    lowered = {k.lower(): v for k, v in nets.items()}
    missing = [p for p in ports if p.lower() not in lowered]
    if missing:
        raise DeckError(f"ports {missing} of {cell} are not connected by the bench")
    return f"X{instance} " + " ".join(lowered[p.lower()] for p in ports) + f" {cell}\n"


@dataclass
class Flat:
    """A cell's netlist expanded onto bench nets: element lines, and the cell's own nodes (every
    node that is not a bench net) in order of first use."""
    lines: list
    nodes: list = field(default_factory=list)

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def flatten(spice_text: str, cell: str, nets: dict) -> Flat:
    """Subcircuit `cell` of `spice_text` with its ports on bench nets (`nets`: port -> net, any
    case) and every subcircuit it instantiates expanded; the kit's MOS models stay instances. Node
    names become n0, n1, ... in order of first use, element names keep their kind letter and a
    running number."""
    blocks = subckts(spice_text)
    if cell.lower() not in blocks:
        raise DeckError(f"no '.subckt {cell}' in the netlist given")
    ports = blocks[cell.lower()][0]
    lowered = {k.lower(): v for k, v in nets.items()}
    missing = [p for p in ports if p.lower() not in lowered]
    if missing:
        raise DeckError(f"ports {missing} of {cell} are not connected by the bench")
    flat, count, names = Flat([]), {}, {}
    bench = set(lowered.values())

    def node(scope: str, name: str, mapping: dict) -> str:
        if name.lower() in mapping:
            return mapping[name.lower()]
        if name == GROUND:
            return GROUND
        key = (scope, name.lower())          # ngspice's node names know no case
        if key not in names:
            names[key] = f"n{len(names)}"
            flat.nodes.append(names[key])
        return names[key]

    def element(kind: str) -> str:
        count[kind] = count.get(kind, 0) + 1
        return f"{kind}{count[kind]}"

    def expand(name: str, scope: str, mapping: dict, depth: int):
        if depth > 20:
            raise DeckError(f"subcircuit {cell} nests deeper than 20 levels")
        for fields in blocks[name][1]:
            kind = fields[0][0].upper()
            if kind in "RC":
                a, b = (node(scope, f, mapping) for f in fields[1:3])
                flat.lines.append(" ".join([element(kind), a, b] + fields[3:]))
            elif kind == "X":
                params = [f for f in fields[1:] if "=" in f]
                plain = [f for f in fields[1:] if "=" not in f]
                model, terminals = plain[-1], plain[:-1]
                if model.lower() in KIT_SUBCKT_DEVICES:
                    wired = [node(scope, t, mapping) for t in terminals]
                    flat.lines.append(" ".join([element("X")] + wired + [model] + params))
                elif model.lower() in blocks:
                    if params:
                        raise DeckError(f"instance {fields[0]} of {model} passes parameters {params}")
                    inner_ports = blocks[model.lower()][0]
                    if len(inner_ports) != len(terminals):
                        raise DeckError(f"instance {fields[0]} gives {len(terminals)} nets to "
                                        f"{model}'s {len(inner_ports)} ports")
                    inner = {p.lower(): node(scope, t, mapping) for p, t in zip(inner_ports, terminals)}
                    expand(model.lower(), f"{scope}/{fields[0]}", inner, depth + 1)
                else:
                    raise DeckError(f"instance {fields[0]} of {model}: neither a kit device nor a "
                                    f"subcircuit of the netlist")
            else:
                raise DeckError(f"element {fields[0]} of {name}: only R, C and X lines are expanded")

    expand(cell.lower(), "", {p.lower(): lowered[p.lower()] for p in ports}, 0)
    clash = bench & set(flat.nodes)
    if clash:
        raise DeckError(f"bench nets {sorted(clash)} clash with the expanded node names")
    return flat


# ---------------------------------------------------------------- bench pieces

def net(pin: str) -> str:
    """The bench's net of a cell pin."""
    return pin.lower()


def source(pin: str) -> str:
    return f"v{net(pin)}"


def charge_net(pin_or_supply: str) -> str:
    """The integrator node holding the charge a source has delivered."""
    return f"q{net(pin_or_supply)}"


def _integrator(source_name: str, node: str) -> str:
    # F pushes the source's current into the capacitor: v(node) * INTEGRATOR_F = its charge
    return (f"f{node} {GROUND} {node} {source_name} 1\n"
            f"c{node} {node} {GROUND} {INTEGRATOR_F:g}\n")


def bench_nets(inputs: list, outputs: list) -> dict:
    """Port -> bench net for a cell's pins and its supplies."""
    return {**{p: net(p) for p in inputs + outputs}, "VDD": SUPPLY_NET, "VSS": GROUND_NET}


def supplies(vdd: float) -> str:
    """The VDD source and the 0 V source of VSS."""
    return f"vdd {SUPPLY_NET} {GROUND} {vdd:g}\nvvss {GROUND_NET} {GROUND} 0\n"


@dataclass
class Bench:
    """What a deck needs of the cell: its expanded netlist on bench nets, pins and corner."""
    title: str
    flat: Flat
    inputs: list
    outputs: list
    corner: dict

    @property
    def vdd(self) -> float:
        return self.corner["voltage"]

    def nodes(self) -> list:
        """Every node a state holds: the cell's own nodes and its outputs."""
        return self.flat.nodes + [net(o) for o in self.outputs]


def _options(lte: dict) -> str:
    return f".option klu reltol={lte['reltol']:g} trtol={lte['trtol']:g}\n"


# ---------------------------------------------------------------- the state walk

def state_walk_deck(bench: Bench, start: dict, pins: list, ramp: float, load: float, window: float,
                    lead: float, lte: dict, max_step: float) -> str:
    """From the input levels `start` ({pin: 0/1}), toggle `pins` one at a time, one every `window`
    from `lead` on; read every node just before the first toggle (zm_v<k>_s0) and at the end of each
    window (zm_v<k>_s<step>, node k of bench.nodes())."""
    vdd, nodes = bench.vdd, bench.nodes()
    lines = [header(bench.title, bench.corner), bench.flat.text(), supplies(vdd)]
    for pin in bench.inputs:
        level, points = start[pin], [f"0 {start[pin] * vdd:g}"]
        for k, toggled in enumerate(pins):
            if toggled == pin:
                t = lead + k * window
                points += [f"{t:.9e} {level * vdd:g}", f"{t + ramp:.9e} {(1 - level) * vdd:g}"]
                level = 1 - level
        lines.append(f"{source(pin)} {net(pin)} {GROUND} pwl({' '.join(points)})\n")
    lines += [f"c{net(o)} {net(o)} {GROUND} {load:.6e}\n" for o in bench.outputs]
    stop = lead + len(pins) * window
    lines += [_options(lte), ".control\n",
              f"tran {max_step:.4e} {stop + STOP_MARGIN:.9e} 0 {max_step:.4e}\n"]
    for step in range(len(pins) + 1):
        at = lead if step == 0 else lead + step * window
        lines += [f"meas tran zm_v{k}_s{step} find v({n}) at={at:.9e}\n" for k, n in enumerate(nodes)]
    lines.append(".endc\n.end\n")
    return "".join(lines)


def state_walk_measures(bench: Bench, steps: int) -> list:
    return [f"zm_v{k}_s{s}" for s in range(steps + 1) for k in range(len(bench.nodes()))]


# ---------------------------------------------------------------- edge decks

@dataclass
class EdgeRun:
    """One run of an edge deck: from the group's start state, `pin` ramps to its other level over
    `ramp` (0..100 %) after `lead`; the outputs carry `load`; the run lasts `lead + window` with
    time steps of at most `max_step`."""
    dump: str              # file name of the run's waveforms, in the deck's folder
    pin: str
    ramp: float
    load: float
    window: float
    max_step: float


@dataclass
class StartGroup:
    """Runs that start from one stable state: its input levels and every node's voltage."""
    levels: dict           # pin -> 0/1
    voltages: list         # in the order of Bench.nodes()
    runs: list


def charged(bench: Bench) -> list:
    """The sources whose charge an edge deck integrates: the supplies and every input."""
    return ["VDD", "VSS"] + bench.inputs


def dump_columns(bench: Bench) -> list:
    """The vectors of every run's waveform file, after its time column."""
    return ([f"v({net(p)})" for p in bench.inputs] + [f"v({net(o)})" for o in bench.outputs]
            + [f"v({charge_net(p)})" for p in charged(bench)])


def _pwl_vector(level: int, to: int, lead: float, ramp: float, vdd: float) -> str:
    if lead <= 0:
        return f"[ 0 {level * vdd:g} {ramp:.9e} {to * vdd:g} ]"
    return f"[ 0 {level * vdd:g} {lead:.9e} {level * vdd:g} {lead + ramp:.9e} {to * vdd:g} ]"


def edge_deck(bench: Bench, groups: list, lead: float, lte: dict) -> str:
    """Every run of every group, one process: the start state's voltages are parameters of one
    `.ic` card (changed with alterparam and reset between groups); each run alters the input
    sources and loads, runs from the DC point with the state held, and writes its waveforms."""
    vdd, nodes = bench.vdd, bench.nodes()
    first = groups[0]
    ic_params = " ".join(f"zic{k}={v:.9g}" for k, v in enumerate(first.voltages))
    charges = [charge_net(p) for p in charged(bench)]
    lines = [header(bench.title, bench.corner), bench.flat.text(), supplies(vdd),
             _integrator("vdd", charge_net("VDD")), _integrator("vvss", charge_net("VSS"))]
    for pin in bench.inputs:
        level = first.levels[pin]
        # the same number of vertices as every run's `alter` gives it
        steady = _pwl_vector(level, level, lead, 1e-9, vdd).strip("[] ")
        lines.append(f"{source(pin)} {net(pin)} {GROUND} pwl({steady})\n")
        lines.append(_integrator(source(pin), charge_net(pin)))
    lines += [f"c{net(o)} {net(o)} {GROUND} 1e-15\n" for o in bench.outputs]
    lines.append(f".param {ic_params}\n")
    lines.append(".ic " + " ".join(f"v({n})={{zic{k}}}" for k, n in enumerate(nodes))
                 + " " + " ".join(f"v({q})=0" for q in charges) + "\n")
    lines += [_options(lte), ".control\nset wr_singlescale\nset wr_vecnames\n"]
    columns = " ".join(dump_columns(bench))
    for g, group in enumerate(groups):
        if g:
            lines += [f"alterparam zic{k}={v:.9g}\n" for k, v in enumerate(group.voltages)]
            lines.append("reset\n")
        for run in group.runs:
            for pin in bench.inputs:
                level = group.levels[pin]
                to = 1 - level if pin == run.pin else level
                lines.append(f"alter @{source(pin)}[pwl] = {_pwl_vector(level, to, lead, run.ramp, vdd)}\n")
            lines += [f"alter c{net(o)} = {run.load:.6e}\n" for o in bench.outputs]
            lines.append(f"tran {run.max_step:.4e} {lead + run.window + STOP_MARGIN:.9e} 0 "
                         f"{run.max_step:.4e}\n")
            lines.append(f"wrdata {run.dump} {columns}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


# ---------------------------------------------------------------- the leakage walk

def leakage_deck(bench: Bench, start: dict, pins: list, hold: float, edge: float,
                 max_step: float, guard: float) -> str:
    """A transient through the states of the walk `pins`, holding each `hold`; the currents of
    VDD and of every input source, and the outputs, are read `guard` before the end of each hold,
    when the floating stack nodes have settled."""
    vdd = bench.vdd
    lines = [header(bench.title, bench.corner), bench.flat.text(), supplies(vdd)]
    for pin in bench.inputs:
        level = start[pin]
        wave = [f"0 {level * vdd:g}"]
        for k, toggled in enumerate(pins):
            if toggled == pin:
                t = (k + 1) * hold
                wave += [f"{t:.12e} {level * vdd:g}", f"{t + edge:.12e} {(1 - level) * vdd:g}"]
                level = 1 - level
        lines.append(f"{source(pin)} {net(pin)} {GROUND} pwl({' '.join(wave)})\n")
    stop = (len(pins) + 1) * hold
    # Gear: trapezoidal integration rings at the long steps of the holds
    lines.append(f".option method=gear\n.control\n"
                 f"tran {edge:.4e} {stop + STOP_MARGIN:.6e} 0 {max_step:.4e}\n")
    for step in range(len(pins) + 1):
        end = (step + 1) * hold - guard
        lines.append(f"meas tran zm_leak{step} find i(vdd) at={end:.12e}\n")
        lines += [f"meas tran zm_i{net(p)}{step} find i({source(p)}) at={end:.12e}\n"
                  for p in bench.inputs]
        lines += [f"meas tran zm_{net(o)}state{step} find v({net(o)}) at={end:.12e}\n"
                  for o in bench.outputs]
    lines.append(".endc\n.end\n")
    return "".join(lines)


def leakage_measures(bench: Bench, steps: int) -> list:
    return [f"zm_{k}{s}" for s in range(steps + 1)
            for k in ["leak"] + [f"i{net(p)}" for p in bench.inputs] + [f"{net(o)}state" for o in bench.outputs]]
