"""Hold benches: does the cell keep a held state against a stated disturbance current?

A TH gate holds its output while its inputs are partly DATA (held NULL) or partly NULL (held DATA).
Leakage alone drifts the held node one way or the other depending on the corner (KIT_NOTES §6), so
each bench draws a stated current DISTURBANCE from the state node against the held state, over the
stated interval HOLD_INTERVAL, and the cell must keep its output on the right side of VDD/2.

    held NULL: inputs A=1 B=0 after A rose from NULL; Y=0, the state node Z high; current drawn out of Z
    held DATA: inputs A=0 B=1 after A fell from DATA; Y=1, Z low; current pushed into Z

`max_disturbance` finds the largest such DC current the held state survives (a DC sweep that follows
the held branch up to its fold), a datasheet figure per temperature.

`cut_hold(text, cell, "hold0"|"hold1")` removes the device of one hold chain that the output Y
gates, so that chain never conducts: the damaged copies that the benches must catch.
"""
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zith import spec
from zith.char import ngspice as ng
from zith.signoff import pex

DISTURBANCE = 10e-9          # A: far above the leakage of the held node, far below the hold devices
HOLD_INTERVAL = 10e-6        # s, stated in the datasheet
HOLD_TEMPERATURE = 125       # degC of the pass/fail benches
TRAN_POINTS = 2000           # print step = interval / TRAN_POINTS, also the largest time step
SETTLE = 5e-9                # s: the held state is set by then, the disturbance starts
EDGE = 50e-12                # s: input ramps of the set-up sequence
DC_STEP = 0.5e-6             # A: resolution of max_disturbance
DC_LIMIT = 2e-3              # A: the sweep ends here (far past any _1 cell's hold strength)
HOLD_CUTS = {"hold0": "sg13_lv_pmos", "hold1": "sg13_lv_nmos"}   # cut -> model of its Y-gated device
# held state -> (set-up input edges [(pin, time, level)], held Y level, disturbance sign: +1 pushes
# current into the state node, -1 draws it out)
STATES = {
    "null": ([("A", 1e-9, 1)], 0, -1),
    "data": ([("A", 1e-9, 1), ("B", 2e-9, 1), ("A", 3e-9, 0)], 1, +1),
}
# which held state each cut is expected to lose
LOSES = {"hold0": "null", "hold1": "data"}


class HoldError(RuntimeError):
    """The netlist is not a cell these benches understand (no single state node or Y-gated hold device)."""


# ---------------------------------------------------------------- netlist surgery

def _groups(text: str) -> list:
    """The text's lines grouped as logical lines (a line and its '+' continuations)."""
    groups = []
    for line in text.splitlines(keepends=True):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _fields(group: list) -> list:
    return " ".join(l.strip().lstrip("+") for l in group).split()


def _net(node: str) -> str:
    return pex.net_of(node).upper()


def _is_mos(fields: list) -> bool:
    return len(fields) >= 6 and fields[0][0] in "MmXx" and fields[5].startswith("sg13_")


def _output_net(text: str, cell: str) -> str:
    """The first port of `cell` (outputs come first in the kit's pin order)."""
    for group in _groups(text):
        fields = _fields(group)
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return _net(fields[2])
    raise HoldError(f"no subcircuit {cell}")


def cut_hold(text: str, cell: str, cut: str) -> str:
    """The CDL/SPICE text with the Y-gated device of hold chain `cut` removed: the one device of
    the cut's model whose gate is on the output net. A comment line stands where it was."""
    out_net = _output_net(text, cell)
    groups = _groups(text)
    feet = [k for k, g in enumerate(groups) if _is_mos(_fields(g))
            and _fields(g)[5] == HOLD_CUTS[cut] and _net(_fields(g)[2]) == out_net]
    if len(feet) != 1:
        raise HoldError(f"{cell}: expected one {HOLD_CUTS[cut]} gated by {out_net} for {cut}, "
                        f"found {len(feet)}")
    k = feet[0]
    groups[k] = [f"* {cut} cut: {_fields(groups[k])[0]} removed (zith.char.hold.cut_hold)\n"]
    return "".join(line for g in groups for line in g)


def state_node(spice: str, cell: str) -> str:
    """The node at the gate of the output stage's NMOS (the device between the output and VSS that
    the output does not gate): the node a disturbance acts on."""
    out_net = _net(ng.subckt_ports(spice, cell)[0])
    gates = [g for _, (d, g, s, _), model in pex.devices(pex.subckt_body(spice, cell))
             if model == "sg13_lv_nmos" and {_net(d), _net(s)} == {out_net, "VSS"}
             and _net(g) != out_net]
    if len(gates) != 1:
        raise HoldError(f"{cell}: expected one output-stage NMOS, found {len(gates)}")
    return gates[0]


def probe_subckt(spice: str, cell: str) -> tuple:
    """(text, ports) of a copy of `cell` named <cell>_probe with its state node as a last port."""
    node = state_node(spice, cell)
    ports = ng.subckt_ports(spice, cell) + [node]
    head = re.compile(rf"^\.subckt\s+{re.escape(cell)}\b.*$", re.I | re.M)
    text = head.sub(f".subckt {cell}_probe " + " ".join(ports), pex.subckt_body(spice, cell), count=1)
    return text + "\n", ports


# ---------------------------------------------------------------- benches

def _pwl(edges: list, pin: str, vdd: float) -> str:
    points, level = ["0 0"], 0
    for p, t, to in edges:
        if p != pin:
            continue
        points += [f"{t:g} {level * vdd:g}", f"{t + EDGE:g} {to * vdd:g}"]
        level = to
    return " ".join(points)


def _levels(edges: list) -> dict:
    level = {"A": 0, "B": 0}
    for pin, _, to in edges:
        level[pin] = to
    return level


BENCH_NETS = ["y", "a", "b", "vdd", "0", "zn"]   # Y A B VDD VSS and the state node


def _dut(spice: str, cell: str) -> str:
    """The probe copy of the cell and its instance on the bench nets."""
    probe, ports = probe_subckt(spice, cell)
    if [p.upper() for p in ports[:5]] != ["Y", "A", "B", "VDD", "VSS"]:
        raise HoldError(f"{cell}: ports {ports[:5]} are not Y A B VDD VSS")
    return probe + ng.instance_line("cell", f"{cell}_probe", probe, dict(zip(ports, BENCH_NETS)))


def _bench(spice: str, cell: str, corner: dict, state: str, source: str) -> str:
    edges, vdd = STATES[state][0], corner["voltage"]
    return (ng.header(f"hold {state} of {cell}", corner) + _dut(spice, cell) +
            f"VDD vdd 0 {vdd}\n"
            f"VA a 0 PWL({_pwl(edges, 'A', vdd)})\n"
            f"VB b 0 PWL({_pwl(edges, 'B', vdd)})\n"
            f"Idist {source}\n")


def _current_source(state: str, amps: str) -> str:
    """'<from> <to> <value>': SPICE pushes the current from the first node through the source to
    the second, so 'zn 0' draws it out of the state node and '0 zn' pushes it in."""
    sign = STATES[state][2]
    return f"0 zn {amps}" if sign > 0 else f"zn 0 {amps}"


def hold_deck(spice: str, cell: str, corner: dict, state: str, current: float,
              interval: float, lost_time: bool = False) -> str:
    vdd = corner["voltage"]
    ramp = f"PWL(0 0 {SETTLE:g} 0 {SETTLE + EDGE:g} {current:g})"
    end = SETTLE + interval
    deck = _bench(spice, cell, corner, state, _current_source(state, ramp))
    deck += f".tran {interval / TRAN_POINTS:g} {end:g}\n"
    deck += (f".meas tran zm_ymin min v(y) from={SETTLE:g} to={end:g}\n"
             f".meas tran zm_ymax max v(y) from={SETTLE:g} to={end:g}\n"
             f".meas tran zm_zstart find v(zn) at={SETTLE:g}\n"
             f".meas tran zm_zend find v(zn) at={end:g}\n")
    if lost_time:
        deck += f".meas tran zm_tlost when v(y)={vdd / 2:g} cross=1 td={SETTLE:g}\n"
    return deck


def hold_run(netlist: Path, cell: str, process: str, temperature: float, state: str,
             folder: Path, current: float = DISTURBANCE, interval: float = HOLD_INTERVAL) -> dict:
    """Hold `state` at the corner for `interval` with `current` against it. Returns
    {lost, t_lost (s after the disturbance starts, None if kept), y_min, y_max, z_drift (V)}."""
    corner = sweep_corner(process, temperature)
    spice = ng.cdl_to_spice(netlist)
    values = ng.run(hold_deck(spice, cell, corner, state, current, interval), folder, name=state)
    held_y = STATES[state][1] * corner["voltage"]
    worst = values["zm_ymin"] if held_y else values["zm_ymax"]
    lost = abs(worst - held_y) > corner["voltage"] / 2
    result = {"lost": lost, "t_lost": None, "y_min": values["zm_ymin"], "y_max": values["zm_ymax"],
              "z_drift": values["zm_zend"] - values["zm_zstart"]}
    if lost:
        timed = ng.run(hold_deck(spice, cell, corner, state, current, interval, lost_time=True),
                       folder, name=f"{state}_lost", expect=["zm_tlost"])
        result["t_lost"] = timed["zm_tlost"] - SETTLE
    return result


def sweep_corner(process: str, temperature: float) -> dict:
    voltage = spec.load("corners")["sweep"]["processes"][process]["voltage"]
    return ng.corner(spec.corner_name(process, voltage, temperature))


def max_disturbance_deck(spice: str, cell: str, corner: dict, state: str) -> str:
    """Inputs at the held state's levels, the held state set by .nodeset, the current swept up."""
    edges, held, _ = STATES[state]
    vdd = corner["voltage"]
    level = _levels(edges)
    held_y = held * vdd
    return (ng.header(f"largest disturbance of held {state} of {cell}", corner) + _dut(spice, cell) +
            f"VDD vdd 0 {vdd}\nVA a 0 {level['A'] * vdd}\nVB b 0 {level['B'] * vdd}\n"
            f"Idist {_current_source(state, 'DC 0')}\n"
            f".nodeset v(y)={held_y:g} v(zn)={vdd - held_y:g}\n"
            f".dc Idist 0 {DC_LIMIT:g} {DC_STEP:g}\n"
            f".meas dc zm_iflip when v(y)={vdd / 2:g} cross=1\n")


def max_disturbance(netlist: Path, cell: str, process: str, temperature: float, state: str,
                    folder: Path) -> float:
    """The DC current (A) against held `state` at which the output crosses VDD/2 (to DC_STEP)."""
    corner = sweep_corner(process, temperature)
    deck = max_disturbance_deck(ng.cdl_to_spice(netlist), cell, corner, state)
    return ng.run(deck, folder, name=f"imax_{state}", expect=["zm_iflip"])["zm_iflip"]


# ---------------------------------------------------------------- figures for the datasheet

def processes() -> list:
    return list(spec.load("corners")["sweep"]["processes"])


def temperatures() -> list:
    return list(spec.load("corners")["sweep"]["temperatures"])


def _in_parallel(function, jobs: list, workers: int) -> list:
    """function(*job) for each job, `workers` at once; each job must have a run folder of its own
    (ngspice reads the folder's .spiceinit, which every run rewrites)."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def hold_matrix(netlist: Path, cell: str, run_dir: Path, workers: int = 1,
                temperature: float = HOLD_TEMPERATURE) -> dict:
    """{process: {state: hold_run result}} at `temperature` with the stated disturbance."""
    jobs = [(netlist, cell, p, temperature, s, Path(run_dir) / f"{p}_{temperature:g}C_{s}")
            for p in processes() for s in STATES]
    results = _in_parallel(hold_run, jobs, workers)
    matrix = {}
    for (_, _, p, _, s, _), r in zip(jobs, results):
        matrix.setdefault(p, {})[s] = r
    return matrix


def max_disturbance_table(netlist: Path, cell: str, run_dir: Path, workers: int = 1) -> dict:
    """{temperature: {state: {"amps": worst over the processes, "process": where}}}."""
    jobs = [(netlist, cell, p, t, s, Path(run_dir) / f"imax_{p}_{t:g}C_{s}")
            for t in temperatures() for p in processes() for s in STATES]
    results = _in_parallel(max_disturbance, jobs, workers)
    table = {}
    for (_, _, p, t, s, _), amps in zip(jobs, results):
        entry = table.setdefault(t, {}).setdefault(s, {"amps": amps, "process": p})
        if amps < entry["amps"]:
            entry.update(amps=amps, process=p)
    return table


_FIGURES = {}


def hold_figures(netlist: Path, cell: str, run_dir: Path, workers: int = 1) -> dict:
    """The datasheet's hold figures of `netlist` (computed once per netlist text and process):
    the stated bench, whether each process keeps each held state at each temperature, and the
    largest disturbance per temperature. Also written to run_dir/hold_figures.json."""
    key = (cell, Path(netlist).read_text())
    if key not in _FIGURES:
        kept = {}
        for t in temperatures():
            matrix = hold_matrix(netlist, cell, Path(run_dir) / "hold", workers, temperature=t)
            kept[t] = {p: {s: not r["lost"] for s, r in states.items()} for p, states in matrix.items()}
        figures = {
            "cell": cell, "disturbance_A": DISTURBANCE, "interval_s": HOLD_INTERVAL,
            "kept": kept,
            "max_disturbance": max_disturbance_table(netlist, cell, Path(run_dir) / "imax", workers),
        }
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        (Path(run_dir) / "hold_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
        _FIGURES[key] = figures
    return _FIGURES[key]
