"""Hold benches: does a TH cell keep a held state against a stated disturbance current?

A TH cell holds its output while its inputs alone do not decide it:
    held NULL: Y=0 where the same inputs would also keep Y=1 (a TH22 with one input DATA);
    held DATA: Y=1 where the same inputs would also keep Y=0 (a TH22 with one input still DATA).
Leakage alone drifts the held node one way or the other depending on the corner (a schematic TH22
without its hold0 branch kept its held 0 for 100 us at tt, ss and ff at 125 C, and lost it in about
2 us at fs, in a bench run before this module was written), so
each bench draws a stated current (spec/hold.json) from the state node against the held state over
the stated interval, and the cell must keep its output on its side of VDD/2.

The bench drives every input of the cell (a reset pin held inactive, cell.json "reset") and reaches
the held state from all inputs 0 by single-input steps (zith.logic). The context of each held
level: of the reachable stable states that hold it, the one the fewest steps from all inputs 0,
ties to the earlier pin in cell.json (the first in zith.logic's breadth-first order). `context`
names it for the datasheet.

The state node is the gate of the output stage's nMOS: the device between the output and VSS gated
by neither the output nor an input pin (th22n's NOR also has RST there). Current pushed into it
pulls Y low (against held DATA); current drawn out of it lets Y rise (against held NULL). The deck
pieces take the subcircuit and its state net too, so that the same benches run on another netlist of
the cell (the kit-built equivalent kit_<cell>, zith.char.kit_built, whose state net cell.json names),
and a tag, so that one deck holds several instances, each on nets of its own (zith.char.hysteresis).

`max_disturbance` finds the largest DC current a held state survives (a DC sweep that follows the
held branch up to its fold), a figure of the sweep (zith.char.sweep) at every corner.

`cut_hold(text, cell, "hold0"|"hold1")` removes the device of one hold chain that the output gates,
so that chain never conducts: hold0 = set' (pMOS, keeps NULL), hold1 = reset' (nMOS, keeps DATA),
the paper's naming. These are the damaged copies the benches must catch; the committed ones,
cells/<cell>/<cell>.hold{0,1}_cut.cdl, are cut_copy of the hand CDL, and each copy's header says so.
"""
import re
from pathlib import Path

from zith import catalogue, logic, pool, spec, ZithError
from zith.char import deck, ngspice as ng
from zith.netlist import (cdl_to_spice, devices, joined, line_groups, net_of, select_subckts, subckt_body,
                          subckt_ports, with_subckt_line)

DISTURBANCE = spec.value("hold", "disturbance_A")
HOLD_INTERVAL = spec.value("hold", "interval_s")
HOLD_TEMPERATURE = spec.value("hold", "temperature_C")
DC_STEP = spec.value("hold", "dc_step_A")
DC_LIMIT = spec.value("hold", "dc_limit_A")
TRAN_POINTS = spec.value("hold", "tran_points")
SETUP_STEP = spec.value("hold", "setup_step_s")
EDGE = spec.value("hold", "edge_s")

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
HELD_Y = {"null": 0, "data": 1}                  # held state -> the output level it keeps
STATES = tuple(HELD_Y)
HOLD_CUTS = {"hold0": PMOS, "hold1": NMOS}      # cut -> model of its output-gated device
LOSES = {"hold0": "null", "hold1": "data"}      # the held state each cut's chain keeps
STATE_NET = "zstate"                            # the bench's net on the state node


class HoldError(ZithError, RuntimeError):
    """The cell or netlist is not one these benches understand (no held state, no single state
    node or output-gated hold device)."""


# ---------------------------------------------------------------- the held states (zith.logic)

def th_cells() -> list:
    """The catalogue cells that hold state (a `statetable` in cell.json)."""
    return [n for n in catalogue.names() if "statetable" in catalogue.cell(n)]


def inactive_resets(cell: str) -> dict:
    """{reset pin: its inactive level} from cell.json "reset" (absent, one entry or a list)."""
    entries = catalogue.cell(cell).get("reset") or []
    entries = entries if isinstance(entries, list) else [entries]
    return {e["pin"]: 0 if e["active"] == "high" else 1 for e in entries}


def held_states(cell: str, state: str) -> list:
    """The reachable stable states that keep the output at `state`'s level while the same inputs
    would also keep the other level, resets inactive; in zith.logic's breadth-first order."""
    cl = logic.of(cell)
    stable, level = set(cl.stable_states()), HELD_Y[state]
    resets = inactive_resets(cell)
    return [s for s in cl.reachable_states()
            if s[1] == (level,) and (s[0], (1 - level,)) in stable
            and all(cl.level(s, pin) == v for pin, v in resets.items())]


def context(cell: str, state: str) -> dict:
    """The bench's held `state`: {"inputs": {pin: level}, "walk": [pins toggled from all inputs 0],
    "text": "A=1 B=0"}; the first of held_states (fewest steps, then pin order)."""
    cl = logic.of(cell)
    found = held_states(cell, state)
    if not found:
        raise HoldError(f"{cell}: no reachable held {state} with the resets inactive")
    start, resets = cl.initial(), inactive_resets(cell)
    if any(cl.level(start, pin) != v for pin, v in resets.items()):
        raise HoldError(f"{cell}: all inputs 0 assert a reset {sorted(resets)}")
    walk = cl.walk(start, [found[0]])
    if set(walk) & set(resets):
        raise HoldError(f"{cell}: the walk {walk} to held {state} toggles a reset")
    return {"inputs": dict(zip(cl.inputs, found[0][0])), "walk": walk, "text": cl.describe(found[0])}


def setup_edges(cell: str, state: str) -> list:
    """[(pin, time, level after)] of the single-input steps that set up held `state`."""
    levels = dict(zip(logic.of(cell).inputs, logic.of(cell).initial()[0]))
    edges = []
    for k, pin in enumerate(context(cell, state)["walk"]):
        levels[pin] = 1 - levels[pin]
        edges.append((pin, (k + 1) * SETUP_STEP, levels[pin]))
    return edges


def disturbance_start(cell: str, state: str) -> float:
    """The held state is set by then (one set-up step after the last input step)."""
    return (len(context(cell, state)["walk"]) + 1) * SETUP_STEP


# ---------------------------------------------------------------- netlist surgery

def _fields(group: list) -> list:
    return joined(group).split()


def _net(node: str) -> str:
    return net_of(node).upper()


def _is_mos(fields: list) -> bool:
    return len(fields) >= 6 and fields[0][0] in "MmXx" and fields[5].startswith("sg13_")


def output_net(cell: str) -> str:
    """The net of the TH cell's one output (cell.json), upper case."""
    return catalogue.cell(cell)["outputs"][0].upper()


HAND_LINE = re.compile(r"^\* Written by hand\b.*\n", re.M)   # the hand CDL's line saying how it was made
LAYOUT_LINE = re.compile(r"^\* Layout:.*\n", re.M)           # and the one naming the layout of the intact gate


def cut_hold(text: str, cell: str, cut: str) -> str:
    """The CDL/SPICE text with the output-gated device of hold chain `cut` removed: the one device
    of the cut's model whose gate is on the output net. A comment line stands where it was, and a
    header says the copy was generated here as a deliberately damaged copy: in place of the hand
    CDL's "Written by hand" line (which the copy no longer is), or as the first line of any other
    netlist (an extracted one)."""
    out_net = output_net(cell)
    groups = line_groups(text)
    feet = [k for k, g in enumerate(groups) if _is_mos(_fields(g))
            and _fields(g)[5] == HOLD_CUTS[cut] and _net(_fields(g)[2]) == out_net]
    if len(feet) != 1:
        raise HoldError(f"{cell}: expected one {HOLD_CUTS[cut]} gated by {out_net} for {cut}, "
                        f"found {len(feet)}")
    k = feet[0]
    device = _fields(groups[k])[0]
    groups[k] = [f"* {cut} cut: {device} removed (zith.char.hold.cut_hold)\n"]
    return _cut_header("".join(line for g in groups for line in g), cell, cut, device)


def _cut_header(text: str, cell: str, cut: str, device: str) -> str:
    """The cut text with its header: where the hand CDL says it was written by hand, that line is
    replaced (and its line naming the layout goes: no layout is drawn of a cut copy); otherwise the
    header goes first."""
    hand = HAND_LINE.search(text)
    source = f"the hand CDL (cells/{cell}/{cell}.cdl)" if hand else f"a netlist of {cell}"
    header = (f"* Generated by zith.char.hold.cut_hold from {source} as a deliberately damaged copy: "
              f"{device} of the {cut} chain removed, so it loses its held {LOSES[cut].upper()}.\n")
    if hand:
        return LAYOUT_LINE.sub("", text[:hand.start()] + header + text[hand.end():], count=1)
    return header + text


def cut_copy(netlist: Path, cell: str, cut: str, folder: Path) -> Path:
    """folder/<cell>.<cut>_cut<the netlist's suffixes>: cut_hold of the netlist, written."""
    path = Path(folder) / f"{cell}.{cut}_cut{''.join(Path(netlist).suffixes)}"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cut_hold(Path(netlist).read_text(), cell, cut))
    return path


def state_node(spice: str, cell: str, subckt: str = None) -> str:
    """The node at the gate of the output stage's nMOS (between the output and VSS, gated by
    neither the output nor an input pin) of subcircuit `subckt` (default: the cell's own): the
    node a disturbance acts on."""
    out_net = output_net(cell)
    pins = {p.upper() for p in catalogue.cell(cell)["inputs"]} | {out_net}
    gates = [g for _, (d, g, s, _), model in devices(subckt_body(spice, subckt or cell))
             if model == NMOS and {_net(d), _net(s)} == {out_net, "VSS"} and _net(g) not in pins]
    if len(gates) != 1:
        raise HoldError(f"{cell}: expected one output-stage nMOS, found {len(gates)}")
    return gates[0]


def _inner_nets(body: str) -> set:
    """The nets (lower case) the elements of a subcircuit body connect, its ports included."""
    nets = set()
    for line in body.splitlines()[1:-1]:
        fields = [f for f in line.split() if "=" not in f]
        if fields and fields[0][0] in "XxRrCc":
            nets.update(f.lower() for f in (fields[1:-1] if fields[0][0] in "Xx" else fields[1:3]))
    return nets


def probe_subckt(spice: str, cell: str, subckt: str = None, state_net: str = None) -> tuple:
    """(text, ports) of a copy of subcircuit `subckt` (default: the cell's own) named
    <subckt>_probe with its state node as a last port: `state_net` (an internal net of that
    subcircuit, as cell.json names the kit-built equivalent's), or where it is None the node
    state_node finds. Every other subcircuit of the text (the kit cells a kit-built equivalent
    instantiates) follows unchanged."""
    name = subckt or cell
    body = subckt_body(spice, name)
    ports = subckt_ports(spice, name)
    if state_net is None:
        node = state_node(spice, cell, name)
    elif state_net.lower() in {p.lower() for p in ports} or state_net.lower() not in _inner_nets(body):
        raise HoldError(f"{cell}: state net {state_net!r} is not an internal net of {name}")
    else:
        node = state_net
    text = with_subckt_line(body, name, f".subckt {name}_probe " + " ".join(ports + [node]))
    heads = [l.split() for l in spice.splitlines() if l.split()[:1] and l.split()[0].lower() == ".subckt"]
    others = [h[1] for h in heads if len(h) > 1 and h[1].lower() != name.lower()]
    return (text + select_subckts(spice, others) if others else text), ports + [node]


# ---------------------------------------------------------------- benches

def bench_nets(cell: str, tag: str = "") -> dict:
    """Port (upper case) -> bench net: each pin its own name in lower case (with the instance's
    `tag` after it), VDD the one supply, VSS ground."""
    data = catalogue.cell(cell)
    nets = {p.upper(): p.lower() + tag for p in data["outputs"] + data["inputs"]}
    nets.update(VDD="vdd", VSS="0")
    return nets


def state_bench_net(tag: str = "") -> str:
    """The bench net on the state node of the instance with `tag`."""
    return STATE_NET + tag


def _dut(spice: str, cell: str, subckt: str = None, state_net: str = None, tags=("",)) -> str:
    """The probe copy of the cell (probe_subckt) and one instance of it per tag, `cell<tag>`, on
    the bench nets of that tag."""
    probe, ports = probe_subckt(spice, cell, subckt, state_net)
    if sorted(p.upper() for p in ports[:-1]) != sorted(bench_nets(cell)):
        raise HoldError(f"{cell}: netlist ports {ports[:-1]} are not cell.json's pins and VDD VSS")
    lines = [probe]
    for tag in tags:
        nets = bench_nets(cell, tag)
        wiring = {p: nets[p.upper()] for p in ports[:-1]}
        wiring[ports[-1]] = state_bench_net(tag)
        lines.append(deck.instance_line(f"cell{tag}", f"{subckt or cell}_probe", probe, wiring))
    return "".join(lines)


def _pwl(edges: list, pin: str, start: int, vdd: float) -> str:
    """PWL points of `pin`: from level `start`, an EDGE-long ramp at each of its (pin, time, level
    after) edges."""
    points, level = [f"0 {start * vdd:g}"], start
    for p, t, to in edges:
        if p == pin:
            points += [f"{t:.12g} {level * vdd:g}", f"{t + EDGE:.12g} {to * vdd:g}"]
            level = to
    return " ".join(points)


def _inputs_stepped(cell: str, state: str, vdd: float) -> str:
    """A source on every input: all at their start level, stepped one at a time to the held state
    (a pin that never steps, a reset among them, is a DC source)."""
    cl, edges = logic.of(cell), setup_edges(cell, state)
    stepped = {pin for pin, _, _ in edges}
    return "".join(f"V{pin} {pin.lower()} 0 PWL({_pwl(edges, pin, level, vdd)})\n" if pin in stepped
                   else f"V{pin} {pin.lower()} 0 {level * vdd:g}\n"
                   for pin, level in zip(cl.inputs, cl.initial()[0]))


def _inputs_held(cell: str, state: str, vdd: float, tag: str = "") -> str:
    """A DC source on every input (of the instance with `tag`) at its level in the held state."""
    nets = bench_nets(cell, tag)
    return "".join(f"V{pin}{tag} {nets[pin.upper()]} 0 {level * vdd:g}\n"
                   for pin, level in context(cell, state)["inputs"].items())


def _current_source(state: str, amps: str, tag: str = "") -> str:
    """'<from> <to> <value>': SPICE pushes the current from the first node through the source to
    the second, so 'zstate 0' draws it out of the state node (against held NULL) and '0 zstate'
    pushes it in (against held DATA); a negative value acts the other way."""
    node = state_bench_net(tag)
    return f"0 {node} {amps}" if HELD_Y[state] else f"{node} 0 {amps}"


def _output(cell: str, tag: str = "") -> str:
    return bench_nets(cell, tag)[output_net(cell)]


def hold_deck(spice: str, cell: str, corner: dict, state: str, current: float, interval: float) -> str:
    vdd, y = corner["voltage"], _output(cell)
    start = disturbance_start(cell, state)
    end = start + interval
    ramp = f"PWL(0 0 {start:g} 0 {start + EDGE:g} {current:g})"
    step = interval / TRAN_POINTS
    # the run goes one step past the interval: ngspice may find a measurement AT its last time
    # point out of interval. KLU, as the characteriser's decks: with the default Sparse 1.3 the
    # extracted hold0-cut copy of zith_th22d_1 at sf 125 C stopped ("timestep too small") where
    # its output flips, 0.78 us into the held NULL; with KLU it runs and loses NULL at 0.77 us
    return (deck.header(f"hold {state} of {cell}", corner) + _dut(spice, cell) +
            f"VDD vdd 0 {vdd}\n" + _inputs_stepped(cell, state, vdd) +
            f"Idist {_current_source(state, ramp)}\n"
            ".option klu\n"
            f".tran {step:g} {end + step:g}\n"
            f".meas tran zm_ymin min v({y}) from={start:g} to={end:g}\n"
            f".meas tran zm_ymax max v({y}) from={start:g} to={end:g}\n"
            f".meas tran zm_zstart find v({STATE_NET}) at={start:g}\n"
            f".meas tran zm_zend find v({STATE_NET}) at={end:g}\n"
            f".meas tran zm_tlost when v({y})={vdd / 2:g} cross=1 td={start:g} to={end:g}\n")


def hold_run(netlist: Path, cell: str, process: str, temperature: float, state: str,
             folder: Path, current: float = DISTURBANCE, interval: float = HOLD_INTERVAL) -> dict:
    """Hold `state` at the corner for `interval` with `current` against it. Returns
    {lost, t_lost (s after the disturbance starts, None if kept), y_min, y_max, z_drift (V)}."""
    corner = sweep_corner(process, temperature)
    text = hold_deck(cdl_to_spice(netlist), cell, corner, state, current, interval)
    # lenient: zm_tlost fails when the state is kept; the other measurements must be there
    values = ng.run(text, folder, name=state, lenient=True, subject=cell)
    missing = [k for k in ("zm_ymin", "zm_ymax", "zm_zstart", "zm_zend") if k not in values]
    if missing:
        raise HoldError(f"{cell}: hold run in {folder} gave no {missing}")
    vdd = corner["voltage"]
    worst = values["zm_ymin"] if HELD_Y[state] else values["zm_ymax"]
    lost = abs(worst - HELD_Y[state] * vdd) > vdd / 2
    if lost != ("zm_tlost" in values):
        raise HoldError(f"{cell}: hold run in {folder}: output extreme {worst} V and crossing "
                        f"{values.get('zm_tlost')} disagree")
    return {"lost": lost, "t_lost": values["zm_tlost"] - disturbance_start(cell, state) if lost else None,
            "y_min": values["zm_ymin"], "y_max": values["zm_ymax"],
            "z_drift": values["zm_zend"] - values["zm_zstart"]}


def sweep_corner(process: str, temperature: float) -> dict:
    voltage = spec.load("corners")["sweep"]["processes"][process]["voltage"]
    return deck.corner(spec.corner_name(process, voltage, temperature))


def max_disturbance_deck(spice: str, cell: str, corner: dict, state: str, subckt: str = None,
                         state_net: str = None) -> str:
    """Inputs at the held state's levels, the held state set by .nodeset, the current swept up."""
    vdd, y = corner["voltage"], _output(cell)
    held_y = HELD_Y[state] * vdd
    return (deck.header(f"largest disturbance of held {state} of {subckt or cell}", corner) +
            _dut(spice, cell, subckt, state_net) +
            f"VDD vdd 0 {vdd}\n" + _inputs_held(cell, state, vdd) +
            f"Idist {_current_source(state, 'DC 0')}\n"
            f".nodeset v({y})={held_y:g} v({STATE_NET})={vdd - held_y:g}\n"
            f".dc Idist 0 {DC_LIMIT:g} {DC_STEP:g}\n"
            f".meas dc zm_iflip when v({y})={vdd / 2:g} cross=1\n")


def max_disturbance(netlist: Path, cell: str, process: str, temperature: float, state: str,
                    folder: Path, subckt: str = None, state_net: str = None) -> float:
    """The DC current (A) against held `state` at which the output crosses VDD/2 (to DC_STEP), of
    subcircuit `subckt` (default: the cell's own) with its state net (probe_subckt)."""
    corner = sweep_corner(process, temperature)
    text = max_disturbance_deck(cdl_to_spice(netlist), cell, corner, state, subckt, state_net)
    return ng.run(text, folder, name=f"imax_{state}", expect=["zm_iflip"], subject=cell)["zm_iflip"]


# ---------------------------------------------------------------- matrices and figures

def processes() -> list:
    return list(spec.load("corners")["sweep"]["processes"])


def hold_matrices(netlists: dict, cell: str, run_dir: Path, temps: list, workers: int = 1) -> dict:
    """{tag: {temperature: {process: {state: hold_run result}}}} of each netlist {tag: path} with
    the stated disturbance, every run in one pool; run folders run_dir/<tag>/<process>_<T>C_<state>."""
    keys = [(tag, t, p, s) for tag in netlists for t in temps for p in processes() for s in STATES]
    jobs = [(netlists[tag], cell, p, t, s, Path(run_dir) / tag / f"{p}_{t:g}C_{s}")
            for tag, t, p, s in keys]
    out = {}
    for (tag, t, p, s), r in zip(keys, pool.in_parallel(hold_run, jobs, workers)):
        out.setdefault(tag, {}).setdefault(t, {}).setdefault(p, {})[s] = r
    return out


def losses(matrix: dict) -> dict:
    """{process: {"lost": [held states lost], "t_lost_s": {state: s after the disturbance starts}}}."""
    return {p: {"lost": [s for s in STATES if r[s]["lost"]],
                "t_lost_s": {s: r[s]["t_lost"] for s in STATES if r[s]["lost"]}}
            for p, r in matrix.items()}


def cut_summary(matrix: dict) -> dict:
    """What a cut copy loses, measured: {"loses": the held state lost in the most processes (None
    if none), "lost_after": {process: s until it was lost, None where kept}, "per_process": losses()}."""
    per = losses(matrix)
    counts = {s: sum(s in e["lost"] for e in per.values()) for s in STATES}
    loses = max(STATES, key=lambda s: counts[s]) if any(counts.values()) else None
    return {"loses": loses,
            "lost_after": {p: e["t_lost_s"].get(loses) for p, e in per.items()},
            "per_process": per}


def bench_statement(cell: str) -> dict:
    """The stated bench: current, interval, temperature of the gates, and the held contexts
    ("contexts": {state: "A=1 B=0"}; "setup": {state: context()} with the steps that reach it)."""
    return {"disturbance_A": DISTURBANCE, "interval_s": HOLD_INTERVAL,
            "temperature_C": HOLD_TEMPERATURE,
            "contexts": {s: context(cell, s)["text"] for s in STATES},
            "setup": {s: context(cell, s) for s in STATES}}
