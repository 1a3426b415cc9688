"""Characterise the catalogue cells: each cell's tables at a corner, from ngspice runs on a netlist
it is given (the extraction `make pex` wrote, or the hand CDL); the characteriser extracts nothing
and writes no Liberty (zith.views.liberty writes it from these results).

The logic of each cell comes from its cell.json (zith.logic, zith.char.benches); the decks from
zith.char.deck; ngspice runs them (zith.char.ngspice) and zith.char.waveform measures the waveforms.
Conventions (units, thresholds, slew and load indices, default_max_transition) are read from the
kit's Liberty of the corner (`kit_liberty` in spec/corners.json) at run time, so that our tables
line up with the kit's. The method's numbers are spec/char.json's.

`make liberty` runs it per cell and corner, each into a part (the cell's tables as JSON), and
zith.views.liberty assembles the Liberty of a corner from its parts:

    python -m zith.char.characterise --part P.json --corner C --cells CELL --netlist CELL.pex.spice

Method:
1. state walk (one run per cell): from all inputs 0, single-input steps through every reachable
   stable state at the fastest table slew and the smallest table load; every node is read at the
   end of each step. That is the cell's state in each context: reached by the walk from all inputs
   0, as NCL changes one input at a time, with the charge that walk left on floating nodes;
2. tables: each arc edge in every side-input case (every reachable stable state from which the
   pin's edge moves the output that way, zith.logic) at every table point, each hidden edge (an
   input edge that moves no output) from every reachable state at every slew and the smallest load.
   A run holds every node at the state's voltage through the DC point, releases it, ramps the input
   linearly after `lead_s` (slew_lower..slew_upper in the table slew) and lasts the window: the
   ramp, then settle_s plus settle_s_per_pf x load; every output must be at its logic level at the
   window's start and end (within settled_level_fraction of the supply);
3. leakage: the leakage walk holds every reachable state (spec/char.json "leakage").

Conventions of the figures, the kit's where its Liberty shows them (zith.views.calibrate compares a
kit cell characterised here with the kit's Liberty; spec/limits.json "calibration" holds the figures
reached on sg13g2_inv_1, nand2_1 and a21oi_1 at typ 25 C and slow 125 C):
- delays at input/output_threshold_pct, transitions between the slew thresholds, one input changing
  at a time. Inputs are linear ramps: the kit's input waveform is not known, and its shaped one
  differs from a ramp most at its largest slews (calibration: delay median |deviation| 3.5 %, worst
  +15 % at slew 2.5 ns and 1 fF; transition median 3.5 %, worst -24 %); UNMET.md holds the row;
- conditional arcs as the kit writes them: an arc edge that more than one side-input case sensitises
  has a `when`/`sdf_cond` group per case, holding the tables of every edge that moves in that case
  (OpenSTA turns the default group off where a `when` group holds), and a default group whose timing
  tables are the slowest case at each point (a bound: the kit's default is one of its cases) and
  whose power tables are the cases' mean;
- rise_power/fall_power, the same on both edges: VDD x the mean of the charge drawn from the high
  rails (VDD and every input held high) and the charge into VSS over the window, less 1/2 C VDD^2
  for each output that moved (the load's share, which a tool adds itself) and less the leakage of
  the start and end states over the window (calibration: rise + fall median +15 %, the kit's tables
  falling with load at 0.3 pF where the end of its integration is not known);
- pin internal_power (hidden power): the same energy for an edge of the pin that changes no output,
  the mean over every reachable stable state that allows such an edge, at the smallest table load;
- pin capacitance: the charge the input's source delivers from the start of its ramp until the
  input reaches 50 % of VDD, over 0.5 VDD, for every switching edge of the pin in every case at
  every table point and every hidden edge at every slew; rise/fall capacitance is the mean of those
  samples, the range their min..max, capacitance (rise + fall) / 2 (calibration: median +6 %, the
  wiring of our extraction; the whole window's charge read 20-43 % high, the Miller charge after
  the input's midpoint included);
- leakage: the power drawn from VDD and from every input held high (gate leakage through an input
  at 1 is the cell's, as the kit counts it) in each reachable stable state (inputs and outputs in
  its `when`); cell_leakage_power is their mean (calibration: median -4 % at 25 C, -1 % at 125 C);
- the library's defaults (default_input_pin_cap, default_max_capacitance, default_max_fanout, ...)
  are the kit Liberty's, so a tool treats a pin without its own value alike in both libraries.
"""
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from zith import catalogue, cli, kit, logic, pool, spec, ZithError
from zith.char import benches, deck, ngspice, waveform
from zith.files import write_aside
from zith.libertyfile import characterised, read_liberty
from zith.netlist import NETLIST_SUFFIX, SI_PREFIX, cdl_to_spice, extracted

DEFAULT_WORKER = "views"
LIBRARY_PREFIX = "zith_"    # a corner's library is zith_<corner>, in zith_<corner>.lib


class CharError(ZithError, RuntimeError):
    """A bench ran but its waveforms are not the cell's logic (or did not settle)."""


# ------------------------------------------------------------------ conventions from the kit

def unit_scale(text: str) -> float:
    """'1ns' -> 1e-9, '1pf' -> 1e-12, '1pW' -> 1e-12, '1kohm' -> 1e3 (a Liberty unit, SI prefixes as
    zith.netlist reads them)."""
    m = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)(s|f|F|W|w|A|a|V|v|ohm)\s*", text)
    if not m:
        raise ValueError(f"unit {text!r} is not understood")
    return float(m.group(1)) * (SI_PREFIX[m.group(2)] if m.group(2) else 1.0)


def kit_liberty_of(corner: dict) -> str:
    """The kit Liberty a corner names; sweep corners name none and take the first default
    corner's (units, thresholds and indices are the same in every kit Liberty)."""
    if "kit_liberty" in corner:
        return corner["kit_liberty"]
    return spec.corners()[spec.default_corners()[0]]["kit_liberty"]


def conventions(corner_name: str) -> dict:
    """The kit Liberty's units, thresholds, table indices and default_max_transition."""
    corner = deck.corner(corner_name)
    kit_lib = read_liberty(kit.stdcell_lib(kit_liberty_of(corner)))
    delay = [t for t in kit_lib["templates"].values()
             if t.get("variable_1") == "input_net_transition"
             and t.get("variable_2") == "total_output_net_capacitance"]
    if not delay:
        raise kit.NoKit(f"nokit: no slew x load delay template in {kit_lib['name']}")
    table = max(delay, key=lambda t: len(t["index_1"]) * len(t["index_2"]))
    units = kit_lib["units"]
    return {"kit_liberty": kit_lib["name"], "units": units, "thresholds": kit_lib["thresholds"],
            "slew_derate_from_library": kit_lib["slew_derate_from_library"],
            "default_max_transition": kit_lib["default_max_transition"],
            "defaults": kit_defaults(kit_lib),
            "slews": table["index_1"], "loads": table["index_2"],
            "time_scale": unit_scale(units["time"]),
            "cap_scale": unit_scale(units["capacitance"]),
            "power_scale": unit_scale(units["leakage_power"]),
            "energy_scale": unit_scale(units["capacitance"]) * unit_scale(units["voltage"]) ** 2}


KIT_DEFAULTS = ("default_input_pin_cap", "default_inout_pin_cap", "default_output_pin_cap",
                "default_max_capacitance", "default_max_fanout", "default_fanout_load")


def kit_defaults(kit_lib: dict) -> dict:
    """The library defaults of the kit's Liberty that a tool applies to a pin without a value of
    its own: written the same into ours, so that a tool treats our pins and the kit's alike."""
    found = {k: kit_lib["defaults"].get(k) for k in KIT_DEFAULTS}
    missing = [k for k, v in found.items() if v is None]
    if missing:
        raise kit.NoKit(f"nokit: {kit_lib['name']} has no {', '.join(missing)}")
    return found


def settled_level_fraction() -> float:
    return spec.value("limits", "settled_level_fraction")


def method() -> dict:
    """spec/char.json's values."""
    return {k: v["value"] for k, v in spec.load("char").items() if isinstance(v, dict) and "value" in v}


# ------------------------------------------------------------------ netlists

def netlist_path(choice: str, cell: str) -> Path:
    """'cdl' -> the hand CDL; 'extracted' -> the extraction `make pex` wrote of the cell's layout
    (zith.netlist.extracted; the characteriser extracts nothing itself); anything else is a path."""
    if choice == "cdl":
        return catalogue.cdl(cell)
    if choice == "extracted":
        path = extracted(cell)
        if not path.exists():
            raise CharError(f"{cell}: no extraction at {path}: run `make pex`")
        return path
    return Path(choice)


# ------------------------------------------------------------------ one cell at one corner

def ramp_time(slew: float, thresholds: dict) -> float:
    """Full 0-100 % ramp of a linear edge whose lower..upper threshold time is `slew`."""
    span = (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"])
    return slew / (span / 100.0)


@dataclass(frozen=True)
class Run:
    """One edge run: `pin` toggled from stable `state` at table point (i, j)."""
    state: tuple
    pin: str
    i: int
    j: int


def finer(values: dict) -> dict:
    """The method with every time step bound and truncation-error tolerance spec/char.json
    finer_step times tighter: the reference the method's accuracy is judged against."""
    factor = values["finer_step"]
    out = dict(values, steps_per_window=values["steps_per_window"] * factor)
    for key in ("lte", "lte_hidden"):
        out[key] = dict(values[key], trtol=values[key]["trtol"] / factor)
    out["leakage"] = dict(values["leakage"], max_step_s=values["leakage"]["max_step_s"] / factor)
    return out


class Job:
    """One cell at one corner: its logic, netlist, bench and what it measured. `refined` runs the
    method with finer() steps."""

    def __init__(self, cell: str, netlist: Path, corner_name: str, folder: Path, subckt: str = None,
                 points=None, refined: bool = False, cell_logic: logic.CellLogic = None):
        self.cell, self.netlist, self.folder = cell, Path(netlist), Path(folder)
        self.logic = cell_logic or logic.of(cell)
        self.corner = deck.corner(corner_name)
        self.conv = conventions(corner_name)
        self.method = finer(method()) if refined else method()
        self.dut = subckt or cell
        spice = cdl_to_spice(self.netlist)
        nets = deck.bench_nets(list(self.logic.inputs), list(self.logic.outputs))
        self.bench = deck.Bench(f"{self.cell} ({self.dut}), {self.corner['name']}",
                                deck.flatten(spice, self.dut, nets), list(self.logic.inputs),
                                list(self.logic.outputs), self.corner)
        self.slews_s = [s * self.conv["time_scale"] for s in self.conv["slews"]]
        self.loads_f = [c * self.conv["cap_scale"] for c in self.conv["loads"]]
        self.points = [tuple(p) for p in points] if points else [
            (i, j) for i in range(len(self.slews_s)) for j in range(len(self.loads_f))]
        self.hidden_points = sorted({(i, 0) for i, _ in self.points})
        self.walk = benches.state_walk(self.logic)
        self.voltages = {}        # state -> node voltages (Bench.nodes() order), from the state walk
        self.leak = {}            # state -> leakage (Liberty power unit)
        self.figures = {}         # Run -> window figures

    def where(self) -> str:
        return f"{self.cell} ({self.dut}) at {self.corner['name']}"

    def ramp(self, i: int) -> float:
        return ramp_time(self.slews_s[i], self.conv["thresholds"])

    def window(self, i: int, j: int) -> float:
        return self.ramp(i) + self.method["settle_s"] + self.method["settle_s_per_pf"] * 1e12 * self.loads_f[j]

    def max_step(self, i: int, j: int) -> float:
        return self.window(i, j) / self.method["steps_per_window"]

    def vdd(self) -> float:
        return self.corner["voltage"]


def candidates(cell_logic, pin: str, output: str) -> dict:
    return {edge: cell_logic.contexts(pin, output, edge) for edge in ("rise", "fall")}


# ------------------------------------------------------------------ decks (specs for the runner)

@dataclass
class Deck:
    """One ngspice process: its text, folder, the measurements it must return, and what it is."""
    job: Job
    kind: str
    label: str
    text: str
    folder: Path
    expect: list = field(default_factory=list)
    runs: dict = field(default_factory=dict)     # dump file name -> Run

    def spec(self) -> tuple:
        """zith.char.ngspice.run's arguments."""
        return self.text, self.folder, self.kind, self.expect, False, self.job.cell

    def work(self) -> int:
        """A rough cost, for starting the longest first: runs x netlist elements, timed runs
        (arcs, selection) twice a hidden one (they resolve an output edge)."""
        timed = 1 if self.kind == "hidden" else 2
        return max(len(self.runs), 1) * len(self.job.bench.flat.lines) * timed


def state_walk_deck(job: Job) -> Deck:
    m = job.method
    start = dict(zip(job.logic.inputs, job.logic.initial()[0]))
    ramp, load = job.ramp(0), job.loads_f[0]
    # the first toggle one window after the DC point, as every later one after the one before
    text = deck.state_walk_deck(job.bench, start, job.walk, ramp, load, job.window(0, 0),
                                job.window(0, 0), m["lte"], job.max_step(0, 0))
    return Deck(job, "walk", "state walk", text, job.folder / "walk",
                deck.state_walk_measures(job.bench, len(job.walk)))


def leakage_deck(job: Job) -> Deck:
    m = job.method["leakage"]
    start = dict(zip(job.logic.inputs, job.logic.initial()[0]))
    text = deck.leakage_deck(job.bench, start, job.walk, m["hold_s"], m["edge_s"], m["max_step_s"],
                             m["guard_s"])
    return Deck(job, "leakage", "leakage walk", text, job.folder / "leakage",
                deck.leakage_measures(job.bench, len(job.walk)))


def edge_decks(job: Job, kind: str, runs: list, lte: dict) -> list:
    """`runs` grouped by start state (in the state walk's order) into decks of at most
    runs_per_deck runs at truncation-error tolerance `lte`; each run's waveforms go to r<k>.txt of
    its deck's folder."""
    order = benches.first_visits(job.logic, job.walk)
    by_state = {}
    for run in runs:
        by_state.setdefault(run.state, []).append(run)
    pieces, per_deck = [], job.method["runs_per_deck"]
    for state in sorted(by_state, key=lambda s: order[s]):
        todo = by_state[state]
        while todo:
            if not pieces or sum(len(r) for _, r in pieces[-1]) >= per_deck:
                pieces.append([])
            room = per_deck - sum(len(r) for _, r in pieces[-1])
            pieces[-1].append((state, todo[:room]))
            todo = todo[room:]
    decks = []
    for n, piece in enumerate(pieces):
        folder = job.folder / f"{kind}{n}"
        names, groups = {}, []
        for state, state_runs in piece:
            edge_runs = []
            for run in state_runs:
                name = f"r{len(names)}.txt"
                names[name] = run
                edge_runs.append(deck.EdgeRun(name, run.pin, job.ramp(run.i), job.loads_f[run.j],
                                              job.window(run.i, run.j), job.max_step(run.i, run.j)))
            groups.append(deck.StartGroup(dict(zip(job.logic.inputs, state[0])), job.voltages[state],
                                          edge_runs))
        text = deck.edge_deck(job.bench, groups, job.method["lead_s"], lte)
        pins = sorted({r.pin for r in names.values()})
        label = f"{kind} {n + 1}/{len(pieces)}: {len(names)} runs of {','.join(pins)} from {len(piece)} state(s)"
        decks.append(Deck(job, kind, label, text, folder, runs=names))
    return decks


def cases(job: Job) -> dict:
    """{(pin, output): {edge: [side-input cases]}} of every arc: the reachable stable states from
    which the pin's edge moves the output that way."""
    return {(pin, out): candidates(job.logic, pin, out) for pin, out in job.logic.arcs()}


def arc_runs(job: Job) -> list:
    """Every arc edge in every side-input case at every point."""
    return list(dict.fromkeys(Run(context, pin, i, j) for (pin, _), edges in cases(job).items()
                              for contexts in edges.values() for context in contexts
                              for i, j in job.points))


def hidden_runs(job: Job) -> list:
    """Every hidden edge at the hidden points (every slew, the smallest load)."""
    return [Run(s, p, i, j) for s, p in benches.hidden_edges(job.logic) for i, j in job.hidden_points]


# ------------------------------------------------------------------ judging and reading the runs

def _off_level(job: Job, got: float, want: int) -> bool:
    return abs(got / job.vdd() - want) > settled_level_fraction()


def read_states(job: Job, values: dict):
    """job.voltages from the state walk, after checking every output at every step."""
    nodes = job.bench.nodes()
    states = benches.walk_states(job.logic, job.walk)
    for step, state in enumerate(states):
        volts = [values[f"zm_v{k}_s{step}"] for k in range(len(nodes))]
        for o_index, out in enumerate(job.logic.outputs):
            got = volts[nodes.index(deck.net(out))]
            if _off_level(job, got, state[1][o_index]):
                where = "at the start" if step == 0 else f"after step {step} ({job.walk[step - 1]} toggled)"
                raise CharError(f"{job.where()}, state walk: {out}={got / job.vdd():.3f}·VDD {where}, "
                                f"the cell's logic gives {state[1][o_index]} in state {job.logic.when(state)} "
                                f"(not this cell, or the window is too short)")
        job.voltages.setdefault(state, volts)


def high_inputs(job: Job, state: tuple, leave_out: str = None) -> list:
    """The inputs held at 1 in a state (the toggling pin of a run left out)."""
    return [p for p, v in zip(job.logic.inputs, state[0]) if v and p != leave_out]


def state_power(job: Job, state: tuple, values: dict, step: int) -> float:
    """W drawn in a held state: from VDD and from every input source held high (the gate leakage
    through an input at 1 is the cell's, as the kit's Liberty counts it)."""
    drawn = values[f"zm_leak{step}"] + sum(values[f"zm_i{deck.net(p)}{step}"] for p in high_inputs(job, state))
    return -job.vdd() * drawn


def read_leakage(job: Job, values: dict):
    """job.leak: {state: power in Liberty units} from the leakage walk, checking the outputs."""
    vdd = job.vdd()
    found = {}
    for step, state in enumerate(benches.walk_states(job.logic, job.walk)):
        for o_index, out in enumerate(job.logic.outputs):
            got = values[f"zm_{deck.net(out)}state{step}"]
            if _off_level(job, got, state[1][o_index]):
                raise CharError(f"{job.where()}, leakage walk: step {step} shows {out}={got / vdd:.3f}·VDD, "
                                f"the logic gives {state[1][o_index]} in {job.logic.when(state)}")
        found.setdefault(state, []).append(state_power(job, state, values, step) / job.conv["power_scale"])
    job.leak = {state: sum(p) / len(p) for state, p in found.items()}


def _threshold(job: Job, kind: str, edge: str) -> float:
    return job.vdd() * job.conv["thresholds"][f"{kind}_{edge}"] / 100


def run_figures(job: Job, run: Run, path: Path) -> dict:
    """{"delay": {output: time}, "transition": {output: time}, "energy", "cap"} of one run (Liberty
    units), after checking every output at the window's start and end."""
    lg, vdd, lead = job.logic, job.vdd(), job.method["lead_s"]
    columns = deck.dump_columns(job.bench)
    wave = waveform.read(path, columns)
    t = wave["time"]
    end = lead + job.window(run.i, run.j)
    after = lg.toggle(run.state, run.pin)
    for o_index, out in enumerate(lg.outputs):
        v = wave[f"v({deck.net(out)})"]
        for when, state, what in ((lead, run.state, "start"), (end, after, "end")):
            got = waveform.value_at(t, v, when)
            if _off_level(job, got, state[1][o_index]):
                raise CharError(f"{job.where()}: {out}={got / vdd:.3f}·VDD at the window's {what} of "
                                f"{run.pin} toggled from {lg.when(run.state)} at point ({run.i}, {run.j}); "
                                f"the cell's logic gives {state[1][o_index]} (see {path})")
    in_edge = benches.input_edge(lg, run.state, run.pin)
    vin = wave[f"v({deck.net(run.pin)})"]
    t_in = waveform.linear_crossing(t, vin, _threshold(job, "input_threshold_pct", in_edge),
                                    in_edge == "rise", 0.0)
    delay, transition = {}, {}
    for out, out_edge in benches.moved_outputs(lg, run.state, run.pin).items():
        v, rising = wave[f"v({deck.net(out)})"], out_edge == "rise"
        lo, hi = (_threshold(job, f"slew_{b}_threshold_pct", out_edge) for b in ("lower", "upper"))
        first, second = (lo, hi) if rising else (hi, lo)
        t_out = waveform.crossing(t, v, _threshold(job, "output_threshold_pct", out_edge), rising, lead)
        delay[out] = (t_out - t_in) / job.conv["time_scale"]
        transition[out] = (waveform.crossing(t, v, second, rising, lead)
                           - waveform.crossing(t, v, first, rising, lead)) / job.conv["time_scale"]
    charge = lambda name, until=end, read=waveform.value_at: (
        read(t, wave[f"v({deck.charge_net(name)})"], until)
        - waveform.value_at(t, wave[f"v({deck.charge_net(name)})"], lead)) * deck.INTEGRATOR_F
    conv, load = job.conv, job.loads_f[run.j]
    drawn = -charge("VDD") - sum(charge(p) for p in high_inputs(job, run.state, leave_out=run.pin))
    static = (job.leak[run.state] + job.leak[after]) / 2 * conv["power_scale"] * (end - lead)
    energy = vdd * (drawn + charge("VSS")) / 2 - static
    energy -= len(delay) * 0.5 * load * vdd ** 2      # what each moved output's load takes or gives
    # mid-ramp, the steps may be few on a curved charge: the cubic read agreed with a 16 times finer
    # run within 0.4 % where the straight line was 1 % off (zith_a32oi_1 B1 rise range min, tt)
    q_half = charge(run.pin, until=lead + job.ramp(run.i) / 2, read=waveform.cubic_value_at)
    cap = (-q_half if in_edge == "rise" else q_half) / (vdd / 2)
    return {"energy": energy / conv["energy_scale"], "cap": cap / conv["cap_scale"],
            "delay": delay, "transition": transition}


def read_edges(d: Deck):
    for name, run in d.runs.items():
        d.job.figures[run] = run_figures(d.job, run, d.folder / name)


# ------------------------------------------------------------------ tables

def _empty(job: Job) -> list:
    return [[None] * len(job.loads_f) for _ in job.slews_s]


def pointwise(pick, tables: list) -> list:
    """The table whose every entry is pick() (max, or mean) of the tables' entries there (None
    where a point was not run)."""
    def at(i, j):
        values = [t[i][j] for t in tables]
        return None if None in values else pick(values)
    return [[at(i, j) for j in range(len(tables[0][0]))] for i in range(len(tables[0]))]


def mean(values: list) -> float:
    return sum(values) / len(values)


# the default group of an arc edge over its side-input cases: timing the slowest case at every
# point (a bound, as the kit's default group is its slowest case), power their mean
DEFAULT_PICK = {"cell": max, "transition": max, "power": mean}


def edge_tables(job: Job, pin: str, output: str, edge: str, context: tuple, caps: dict) -> dict:
    """{cell_<edge>, <edge>_transition, <edge>_power} of one side-input case at every point; the
    pin's capacitance samples of those runs are added to caps[pin]."""
    tables = {k: _empty(job) for k in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power")}
    in_edge = benches.input_edge(job.logic, context, pin)
    for i, j in job.points:
        w = job.figures[Run(context, pin, i, j)]
        tables[f"cell_{edge}"][i][j] = w["delay"][output]
        tables[f"{edge}_transition"][i][j] = w["transition"][output]
        tables[f"{edge}_power"][i][j] = w["energy"]
        caps[pin][in_edge].append(w["cap"])
    return tables


def default_tables(edge: str, found: list) -> dict:
    """The default group's tables of one edge from its cases' tables (DEFAULT_PICK)."""
    return {name: pointwise(DEFAULT_PICK[kind], [t[name] for t in found])
            for kind, name in (("cell", f"cell_{edge}"), ("transition", f"{edge}_transition"),
                               ("power", f"{edge}_power"))}


def side_inputs(job: Job, context: tuple, pin: str) -> dict:
    """{input: level} of a case, the arc's own pin left out (cell.json's input order)."""
    return {p: v for p, v in zip(job.logic.inputs, context[0]) if p != pin}


def arc_tables(job: Job, pin: str, output: str, edges: dict, caps: dict) -> dict:
    """The tables of pin -> output: one condition per side-input case of every edge that more than
    one case sensitises, holding the tables of every edge that moves in that case (also an edge
    that moves in that case alone: a tool that finds a `when` group true turns the default group
    off, so the group must hold all that moves there), and the default group's tables over every
    case (DEFAULT_PICK); the pin's switching-edge capacitance samples are added to caps[pin]."""
    arc = {"related_pin": pin, "output": output, "timing_sense": job.logic.sense(pin, output)}
    found = {edge: [(c, edge_tables(job, pin, output, edge, c, caps)) for c in edges.get(edge, [])]
             for edge in ("rise", "fall")}
    for edge, cases_found in found.items():
        if cases_found:
            arc.update(default_tables(edge, [t for _, t in cases_found]))
        else:
            arc.update({k: _empty(job) for k in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power")})
    conditioned = {tuple(side_inputs(job, c, pin).items()) for cases_found in found.values()
                   if len(cases_found) > 1 for c, _ in cases_found}
    conditions = {}
    for edge, cases_found in found.items():
        for context, tables in cases_found:
            levels = side_inputs(job, context, pin)
            key = tuple(levels.items())
            if key in conditioned:
                conditions.setdefault(key, {"side_inputs": levels, "edges": [], "tables": {}})
                conditions[key]["edges"].append(edge)
                conditions[key]["tables"].update(tables)
    arc["conditions"] = [conditions[k] for k in sorted(conditions, key=lambda k: [v for _, v in k], reverse=True)]
    return arc


def hidden_tables(job: Job, caps: dict) -> dict:
    """{pin: {"rise_power": [per slew], "fall_power": [...]}}: the mean energy of the pin's hidden
    edges over the states that allow them; their capacitance samples are added to caps."""
    power = {p: {"rise_power": [None] * len(job.slews_s), "fall_power": [None] * len(job.slews_s)}
             for p in job.logic.inputs}
    for i, j in job.hidden_points:
        samples = {}
        for state, pin in benches.hidden_edges(job.logic):
            w, edge = job.figures[Run(state, pin, i, j)], benches.input_edge(job.logic, state, pin)
            samples.setdefault((pin, edge), []).append(w["energy"])
            caps[pin][edge].append(w["cap"])
        for (pin, edge), energies in samples.items():
            power[pin][f"{edge}_power"][i] = sum(energies) / len(energies)
    return power


def pin_caps(samples: dict) -> dict:
    rise, fall = samples["rise"], samples["fall"]
    return {"rise": mean(rise), "rise_range": (min(rise), max(rise)),
            "fall": mean(fall), "fall_range": (min(fall), max(fall)),
            "capacitance": (mean(rise) + mean(fall)) / 2}


def result_of(job: Job, wall: float) -> dict:
    caps = {p: {"rise": [], "fall": []} for p in job.logic.inputs}
    tables = [arc_tables(job, pin, out, edges, caps) for (pin, out), edges in cases(job).items()]
    hidden_power = hidden_tables(job, caps)
    order = job.logic.reachable_states()
    result = {
        "cell": job.cell, "subckt": job.dut, "corner": job.corner, "netlist": str(job.netlist),
        "conventions": job.conv, "slews": job.conv["slews"], "loads": job.conv["loads"],
        "points": job.points, "arcs": tables, "hidden_power": hidden_power,
        "pin_caps": {pin: pin_caps(s) for pin, s in caps.items()},
        "leakage": [{"state": [list(s[0]), list(s[1])], "when": job.logic.when(s), "value": v}
                    for s, v in sorted(job.leak.items(), key=lambda kv: order.index(kv[0]))],
        "cell_leakage_power": sum(job.leak.values()) / len(job.leak),
        "wall_seconds": wall,
    }
    (job.folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


# ------------------------------------------------------------------ running

class Progress:
    """Prints decks done out of decks total per phase, with the slowest deck so far."""

    def __init__(self, phase: str, total: int, report):
        self.phase, self.total, self.report = phase, total, report
        self.done, self.slowest = 0, (0.0, "")

    def tick(self, d: Deck, seconds: float):
        self.done += 1
        if seconds > self.slowest[0]:
            self.slowest = (seconds, f"{d.job.cell} {d.job.corner['name']} {d.label}")
        if self.report:
            self.report(f"[{self.phase} {self.done}/{self.total}] {d.job.cell} {d.job.corner['name']} "
                        f"{d.label}: {seconds:.1f} s (slowest so far {self.slowest[0]:.1f} s: {self.slowest[1]})")


def run_decks(decks: list, processes: int, phase: str, report=None) -> dict:
    """{id(deck): values}, `processes` ngspice at once, the longest decks first."""
    progress = Progress(phase, len(decks), report)
    ordered = sorted(decks, key=lambda d: -d.work())

    def one(d: Deck):
        started = time.monotonic()
        for name in d.runs:          # a waveform left by an earlier run must never be read as this one's
            (d.folder / name).unlink(missing_ok=True)
        values = ngspice.run(*d.spec())
        return d, values, time.monotonic() - started

    out = {}
    with ThreadPoolExecutor(max_workers=max(1, processes or pool.cores())) as workers:
        futures = [workers.submit(one, d) for d in ordered]
        for future in as_completed(futures):
            d, values, seconds = future.result()
            progress.tick(d, seconds)
            out[id(d)] = values
    return out


def characterise_many(jobs: list, processes: int = None, report=None) -> list:
    """Tables of each Job (Liberty units): the state walks and leakage walks of every job first, then
    the table runs, each phase in one pool of `processes` ngspice (default:
    the cores this process may use). `report` (e.g. print) gets a line per deck done."""
    started = time.monotonic()
    # a job whose leakage is given (job.leak set) runs no leakage walk
    first = [d for job in jobs for d in [state_walk_deck(job)] + ([] if job.leak else [leakage_deck(job)])]
    values = run_decks(first, processes, "walks", report)
    for d in first:
        (read_states if d.kind == "walk" else read_leakage)(d.job, values[id(d)])
    tables = [d for job in jobs for d in (edge_decks(job, "arcs", arc_runs(job), job.method["lte"])
                                          + edge_decks(job, "hidden", hidden_runs(job), job.method["lte_hidden"]))]
    run_decks(tables, processes, "tables", report)
    for d in tables:
        read_edges(d)
    wall = round(time.monotonic() - started, 1)
    return [result_of(job, wall) for job in jobs]


def characterise(netlist, corner_name: str, cell: str, worker: str = DEFAULT_WORKER,
                 processes: int = None, points=None, subckt: str = None) -> dict:
    """Tables of one cell at one corner (Liberty units), from our ngspice benches on `netlist`
    (whose subcircuit `subckt`, default the cell's name, has the cell's ports)."""
    folder = ngspice.run_folder(worker, subckt or cell, corner_name)
    return characterise_many([Job(cell, netlist, corner_name, folder, subckt, points)], processes)[0]


def characterise_cells(cells: list, netlists: dict, corners: list, worker: str = DEFAULT_WORKER,
                       processes: int = None, report=None) -> dict:
    """{corner: [result per cell]} of each cell on netlists[cell] at every corner, in one pool."""
    jobs = [Job(c, netlists[c], corner, ngspice.run_folder(worker, c, corner))
            for corner in corners for c in cells]
    results = characterise_many(jobs, processes, report)
    return {corner: [r for r in results if r["corner"]["name"] == corner] for corner in corners}


# ------------------------------------------------------------------ the library's description (zith.views.liberty writes it)

def cell_area(gds_path, cell: str) -> float:
    """Area in µm² of the cell's prBoundary.boundary box in its GDS."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    if top is None:
        raise CharError(f"no cell {cell!r} in {gds_path}")
    layer, datatype = kit.layer("prBoundary.boundary")
    index = layout.find_layer(layer, datatype)
    if index is None:
        raise CharError(f"{gds_path}: no prBoundary.boundary ({layer}/{datatype}) layer")
    box = top.dbbox_per_layer(index)
    if box.empty():
        raise CharError(f"{gds_path}: cell {cell} has no boundary box")
    return round(box.width() * box.height(), 6)


def _worst_transition(result: dict, j: int) -> float:
    """The largest output transition over every arc, edge and slew at load index j."""
    return max(v for arc in result["arcs"] for k in ("rise_transition", "fall_transition")
               for row in arc[k] for v in [row[j]] if v is not None)


def max_capacitance(result: dict) -> float:
    """spec/limits.json's max_capacitance_pf, which must be a load of the table (no extrapolation),
    or less where the cell's output transition there would pass default_max_transition: then the
    load (interpolated between table loads, rounded down to a multiple of max_capacitance_step_pf)
    at which the worst output transition reaches it."""
    value, step = spec.value("limits", "max_capacitance_pf"), spec.value("limits", "max_capacitance_step_pf")
    loads = result["loads"]
    if value not in loads:
        raise CharError(f"max_capacitance {value} pF is not a load of the table {loads}")
    limit = result["conventions"]["default_max_transition"]
    top = loads.index(value)
    if _worst_transition(result, top) <= limit:
        return value
    for j in range(top, 0, -1):
        below, above = _worst_transition(result, j - 1), _worst_transition(result, j)
        if below <= limit:
            load = loads[j - 1] + (loads[j] - loads[j - 1]) * (limit - below) / (above - below)
            return round(math.floor(load / step) * step, 9)
    raise CharError(f"{result['cell']}: even at {loads[0]} pF the output transition "
                    f"{_worst_transition(result, 0):g} exceeds default_max_transition {limit:g}")


def liberty_cell(result: dict, area: float, data: dict = None) -> dict:
    """The description of one cell that zith.views.liberty writes; `data` is its cell.json (default:
    the catalogue's; a kit cell gives its own, zith.views.calibrate)."""
    data = data or catalogue.cell(result["cell"])
    cell = {"name": result["cell"], "area": area, "footprint": data["footprint"],
            "outputs": data["outputs"], "inputs": data["inputs"],
            "max_capacitance": max_capacitance(result),
            "cell_leakage_power": result["cell_leakage_power"], "leakage": result["leakage"],
            "arcs": result["arcs"], "pin_caps": result["pin_caps"],
            "hidden_power": result["hidden_power"]}
    if "statetable" in data:
        table = data["statetable"]
        cell["statetable"] = {"inputs": table["inputs"], "state": table["state"], "rows": table["rows"]}
    else:
        cell["function"] = logic.CellLogic(data).function_text
    return cell


def library(results: list, areas: dict, netlist_kind: str, cells: dict = None,
            name: str = None) -> dict:
    """The description zith.views.liberty.liberty_text writes: every result at one corner (`cells`:
    {cell: cell.json data} where a cell is not the catalogue's; `name`: default zith_<corner>)."""
    first, cells = results[0], cells or {}
    return {"name": name or f"{LIBRARY_PREFIX}{first['corner']['name']}", "corner": first["corner"],
            "conventions": first["conventions"], "netlist_kind": netlist_kind,
            "slews": first["slews"], "loads": first["loads"],
            "cells": [liberty_cell(r, areas[r["cell"]], cells.get(r["cell"])) for r in results]}


def layout_area(cell: str) -> float:
    gds = catalogue.gds(cell)
    if not gds.exists():
        raise CharError(f"{gds} is missing: run `make gds`")
    return cell_area(gds, cell)


NETLIST_KIND = re.compile(r"characterised with ngspice on (\S+) netlists")


def netlist_kind_of(path) -> str:
    """'cdl' or 'extracted', as the library's comment states it."""
    m = NETLIST_KIND.search(Path(path).read_text()[:2000])
    if not m or m.group(1) not in ("cdl", "extracted"):
        raise CharError(f"{path}: its comment names no reproducible netlist (cdl or extracted)")
    return m.group(1)


def recharacterise(committed: list, worker: str = "recheck", processes: int = None,
                   netlists: dict = None, report=None) -> dict:
    """{corner: fresh results} of every cell of each `committed` Liberty, at its corner, on the
    netlist kind its comment names (zith.char.compare compares them). `netlists` ({cell: path})
    saves making the netlists of that kind again."""
    libs = [read_liberty(p) for p in committed]
    kinds = {netlist_kind_of(p) for p in committed}
    if len(kinds) != 1:
        raise CharError(f"the committed views come from different netlists: {sorted(kinds)}")
    kind = kinds.pop()
    cells = list(dict.fromkeys(c for data in libs for c in characterised(data)))
    netlists = netlists or {c: netlist_path(kind, c) for c in cells}
    corners = [data["name"].removeprefix(LIBRARY_PREFIX) for data in libs]
    return characterise_cells(cells, netlists, corners, worker, processes, report)


PART_KEYS = ("cell", "corner", "netlist_kind", "result")


def netlist_kind_of_file(path: Path, cell: str) -> str:
    """The kind a Liberty comment names for a netlist given as a file: an extraction (*.pex.spice,
    zith.signoff.pex) or the cell's hand CDL; any other file is not reproducible from the project."""
    if path.name.endswith(NETLIST_SUFFIX):
        return "extracted"
    if path.resolve() == catalogue.cdl(cell).resolve():
        return "cdl"
    raise CharError(f"{cell}: netlist {path} is neither an extraction (*{NETLIST_SUFFIX}) nor {catalogue.cdl(cell)}")


def write_part(path: Path, result: dict, netlist_kind: str) -> Path:
    """One cell's tables at one corner, as zith.views.liberty's `--assemble` reads them (read_part)."""
    part = {"cell": result["cell"], "corner": result["corner"]["name"], "netlist_kind": netlist_kind,
            "result": result}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    write_aside(Path(path), lambda tmp: tmp.write_text(json.dumps(part, indent=1) + "\n"))
    return Path(path)


def read_part(path: Path) -> dict:
    try:
        part = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise CharError(f"{path}: not a Liberty part ({err})") from None
    if not isinstance(part, dict) or set(part) != set(PART_KEYS):
        raise CharError(f"{path}: not a Liberty part (keys {', '.join(PART_KEYS)})")
    return part


def main(argv=None) -> int:
    parser = cli.ArgumentParser(prog="python -m zith.char.characterise",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--part", type=Path, required=True,
                        help="the part written: one cell's tables at one corner, as JSON")
    parser.add_argument("--corner", required=True, help="a corner of spec/corners.json")
    parser.add_argument("--cells", nargs=1, required=True, metavar="CELL", help="the catalogue cell")
    parser.add_argument("--netlist", default="extracted",
                        help="'extracted' (`make pex`'s build/pex/<cell>/<cell>.pex.spice), 'cdl' (the hand "
                             "CDL), or the netlist file (an extraction *.pex.spice or the cell's CDL)")
    add_run_options(parser)
    args = parser.parse_args(argv)
    cell, corner = args.cells[0], args.corner
    catalogue.cell_json(cell)
    spec.corner(corner)
    processes = args.processes or pool.cores()
    started = time.monotonic()
    if args.netlist in ("extracted", "cdl"):
        netlist, kind = netlist_path(args.netlist, cell), args.netlist
    else:
        netlist = Path(args.netlist)
        kind = netlist_kind_of_file(netlist, cell)
    results = characterise_cells([cell], {cell: netlist}, [corner], worker=args.worker, processes=processes,
                                 report=None if args.quiet else (lambda line: print(line, flush=True)))
    print(f"{write_part(args.part, results[corner][0], kind)} written")
    print(f"1 cell x 1 corner in {time.monotonic() - started:.1f} s on {processes} process(es)")
    return 0


def add_run_options(parser) -> None:
    """The options of a characterisation run (this module's and zith.views.liberty's)."""
    parser.add_argument("--processes", type=int, default=None,
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--worker", default=DEFAULT_WORKER, help="run folder build/char/<worker>/")
    parser.add_argument("--quiet", action="store_true", help="no line per deck done")


if __name__ == "__main__":
    sys.exit(cli.run(main))
