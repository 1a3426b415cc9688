"""Characterise the catalogue cells at one corner and write their Liberty view (one file, all cells).

The logic of each cell comes from its cell.json (zith.logic); the benches are zith.char.benches.
Conventions (units, thresholds, slew and load indices, default_max_transition) are read from the
kit's Liberty of the corner (`kit_liberty` in spec/corners.json) at run time, so that our tables
line up with the kit's.

    python -m zith.char.characterise --corner tt_1p20V_27C --netlist extracted \
        --out views/zith_tt_1p20V_27C.lib

Conventions of the figures:
- delays at input/output_threshold_pct, transitions between the slew thresholds, linear input ramps,
  one input changing at a time;
- an arc's edge that several side-input cases (contexts, zith.logic) sensitise is characterised in
  the case with the largest delay at spec/limits.json's side_input_selection_point; the Liberty names
  the case in a comment of the timing group;
- rise_power/fall_power: energy drawn from VDD in the switching window, less the energy that charges
  the load (V*C*dV on an output rise) and less the state leakage over the window, in the arc's case;
- pin internal_power (hidden power): the same energy for an edge of the pin that changes no output,
  the mean over every reachable stable state that allows such an edge, at the smallest table load;
  it may be negative (channel charge of PMOS devices returns to VDD when they turn off);
- pin capacitance: charge delivered by the input's source over the window / VDD, for every switching
  edge of the pin at every table point and every hidden edge at every slew; rise/fall capacitance is
  the mean of those samples, the range their min..max;
- leakage: VDD power in each reachable stable state (inputs and outputs in its `when`);
  cell_leakage_power is their mean.
"""
import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

from zith import catalogue, kit, logic, spec
from zith.char import benches, ngspice
from zith.views import liberty

DEFAULT_WORKER = "views"
MAX_CAP_STEP = 1e-4         # pF: a max_capacitance below the spec's is rounded down to 0.1 fF


class CharError(RuntimeError):
    """A bench ran but its waveforms are not the cell's logic (or did not settle)."""


# ------------------------------------------------------------------ conventions from the kit

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text: str) -> float:
    """'1ns' -> 1e-9, '1pf' -> 1e-12, '1pW' -> 1e-12, '1kohm' -> 1e3."""
    m = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)(s|f|F|W|w|A|a|V|v|ohm)\s*", text)
    if not m:
        raise ValueError(f"unit {text!r} is not understood")
    return float(m.group(1)) * _SI[m.group(2)]


def kit_liberty_of(corner: dict) -> str:
    """The kit Liberty a corner names; sweep corners name none and take the first default
    corner's (units, thresholds and indices are the same in every kit Liberty)."""
    if "kit_liberty" in corner:
        return corner["kit_liberty"]
    return spec.corners()[spec.default_corners()[0]]["kit_liberty"]


def conventions(corner_name: str) -> dict:
    """The kit Liberty's units, thresholds, table indices and default_max_transition."""
    corner = ngspice.corner(corner_name)
    kit_lib = liberty.read_liberty(kit.stdcell_lib(kit_liberty_of(corner)))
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
            "slews": table["index_1"], "loads": table["index_2"],
            "time_scale": unit_scale(units["time"]),
            "cap_scale": unit_scale(units["capacitance"]),
            "power_scale": unit_scale(units["leakage_power"]),
            "energy_scale": unit_scale(units["capacitance"]) * unit_scale(units["voltage"]) ** 2}


def settled_level_fraction() -> float:
    return spec.value("limits", "settled_level_fraction")


def selection_point() -> tuple:
    return tuple(spec.value("limits", "side_input_selection_point"))


# ------------------------------------------------------------------ netlists

def netlist_path(choice: str, cell: str, worker: str = DEFAULT_WORKER) -> Path:
    """'cdl' -> the hand CDL; 'extracted' -> zith.signoff.pex.extract of build/gds/<cell>.gds into
    build/char/<worker>/pex/<cell>; anything else is a path."""
    if choice == "cdl":
        return catalogue.cdl(cell)
    if choice == "extracted":
        from zith.signoff import pex
        return Path(pex.extract(cell, run_dir=ngspice.run_folder(worker, "pex", cell)))
    return Path(choice)


# ------------------------------------------------------------------ what a cell needs measured

class Job:
    """One cell at one corner: its logic, netlist and the decks it needs."""

    def __init__(self, cell: str, netlist: Path, corner_name: str, folder: Path, subckt: str = None,
                 points=None):
        self.cell, self.netlist, self.folder = cell, Path(netlist), Path(folder)
        self.logic = logic.of(cell)
        self.corner = ngspice.corner(corner_name)
        self.conv = conventions(corner_name)
        self.spice = ngspice.cdl_to_spice(self.netlist)
        self.dut = subckt or cell
        self.slews_s = [s * self.conv["time_scale"] for s in self.conv["slews"]]
        self.loads_f = [c * self.conv["cap_scale"] for c in self.conv["loads"]]
        self.points = points or [(i, j) for i in range(len(self.slews_s)) for j in range(len(self.loads_f))]
        self.hidden_points = sorted({(i, 0) for i, _ in self.points})

    def deck(self, title: str, seq: benches.Sequence, points: list) -> str:
        return benches.sequence_deck(f"{title} of {self.cell} ({self.dut})", seq, self.spice, self.dut,
                                     self.corner, self.conv["thresholds"], self.slews_s, self.loads_f,
                                     points)

    def run_spec(self, name: str, deck: str, expect: list, lenient: bool = True) -> tuple:
        """zith.char.ngspice.run's arguments; lenient: failed measurements are judged here, after
        the output levels (a cell that is not its logic shows there first)."""
        return deck, self.folder / name, name, expect, lenient


def candidates(cell_logic, pin: str, output: str) -> dict:
    return {edge: cell_logic.contexts(pin, output, edge) for edge in ("rise", "fall")}


def selection_sequences(job: Job) -> dict:
    """{pin: Sequence} for each pin with an output edge that more than one context sensitises."""
    out = {}
    for pin in job.logic.inputs:
        many = [c for o in job.logic.outputs for cs in candidates(job.logic, pin, o).values()
                if len(cs) > 1 for c in cs]
        if many:
            out[pin] = benches.selection_sequence(job.logic, pin, many)
    return out


def _delay(values: dict, tag: str, output: str, k: int) -> float:
    return values[f"zm_{tag}_d{benches.net(output)}{k}"]


def chosen_contexts(job: Job, selections: dict, raw: dict) -> dict:
    """{(pin, output): {edge: (context, n_candidates, delay at the selection point or None)}}: the
    slowest context of each edge at the selection point, the only one where there is one."""
    tag = benches.point_tag(*selection_point())
    for pin, seq in selections.items():
        _check_levels(job, seq, raw[pin], tag)
    chosen = {}
    for pin, output in job.logic.arcs():
        entry = {}
        for edge, contexts in candidates(job.logic, pin, output).items():
            if len(contexts) <= 1:
                entry[edge] = (contexts[0] if contexts else None, len(contexts), None)
                continue
            seq, values = selections[pin], raw[pin]
            states = seq.states()
            timed = {states[k]: _delay(values, tag, output, k) for k, outs in seq.timed.items()
                     if seq.pins[k] == pin and outs.get(output) == edge}
            worst = max(contexts, key=lambda c: timed[c])
            entry[edge] = (worst, len(contexts), timed[worst] / job.conv["time_scale"])
        chosen[(pin, output)] = entry
    return chosen


# ------------------------------------------------------------------ judging and reading the runs

def _check_levels(job: Job, seq: benches.Sequence, values: dict, tag: str):
    """Every output at its logic level at the start and at the end of every window."""
    vdd = job.corner["voltage"]
    states = seq.states()
    for o_index, out in enumerate(job.logic.outputs):
        for k, state in enumerate(states):
            key = f"zm_{tag}_{benches.net(out)}{'start' if k == 0 else k - 1}"
            if key not in values:
                raise CharError(f"{job.cell} ({job.dut}) at {job.corner['name']} point {tag}: "
                                f"measurement {key} failed (see {job.folder})")
            got, want = values[key] / vdd, state[1][o_index]
            if abs(got - want) > settled_level_fraction():
                where = "at the start" if k == 0 else f"after window {k - 1} ({seq.pins[k - 1]} toggled)"
                raise CharError(f"{job.cell} ({job.dut}) at {job.corner['name']} point {tag}: {out}="
                                f"{got:.3f}·VDD {where}, the cell's logic gives {want} in state "
                                f"{job.logic.when(state)} (not this cell, or the window is too short)")
    missing = [n for n in benches.measure_names(seq, [_indices(tag)]) if n not in values]
    if missing:
        raise CharError(f"{job.cell} at {job.corner['name']} point {tag}: measurements {missing[:4]} "
                        f"failed (see {job.folder})")


def _indices(tag: str) -> tuple:
    m = re.fullmatch(r"s(\d+)l(\d+)", tag)
    return int(m.group(1)), int(m.group(2))


def leakage_by_state(job: Job, pins: list, values: dict) -> dict:
    """{state: power in Liberty units} from the leakage walk, checking the outputs in every state."""
    vdd = job.corner["voltage"]
    states = [job.logic.initial()] + job.logic.path_states(job.logic.initial(), pins)
    found = {}
    for step, state in enumerate(states):
        for o_index, out in enumerate(job.logic.outputs):
            got = values[f"zm_{benches.net(out)}state{step}"] / vdd
            if abs(got - state[1][o_index]) > settled_level_fraction():
                raise CharError(f"{job.cell} leakage walk at {job.corner['name']}: step {step} shows "
                                f"{out}={got:.3f}·VDD, the logic gives {state[1][o_index]} in "
                                f"{job.logic.when(state)}")
        found.setdefault(state, []).append(-vdd * values[f"zm_leak{step}"] / job.conv["power_scale"])
    return {state: sum(p) / len(p) for state, p in found.items()}


def window_figures(job: Job, seq: benches.Sequence, values: dict, i: int, j: int, leak: dict) -> list:
    """Per window: {"energy" (Liberty energy unit), "cap" (input charge / VDD, Liberty cap unit),
    "delay": {output: time}, "transition": {output: time}}."""
    tag = benches.point_tag(i, j)
    _check_levels(job, seq, values, tag)
    conv, vdd = job.conv, job.corner["voltage"]
    load = job.loads_f[j]
    win = benches.window(benches.ramp_time(job.slews_s[i], conv["thresholds"]), load)
    states = seq.states()
    level = lambda out, k: values[f"zm_{tag}_{benches.net(out)}{'start' if k < 0 else k}"]
    out = []
    for k, in_edge in enumerate(seq.input_edges()):
        static = (leak[states[k]] + leak[states[k + 1]]) / 2 * conv["power_scale"] * win
        energy = -vdd * values[f"zm_{tag}_e{k}"] - static
        for o in job.logic.outputs:
            rise = level(o, k) - level(o, k - 1)
            if rise > 0:          # the load's charge came from VDD too
                energy -= vdd * load * rise
        charge = values[f"zm_{tag}_q{k}"] / vdd / conv["cap_scale"]
        out.append({"energy": energy / conv["energy_scale"],
                    "cap": -charge if in_edge == "rise" else charge,
                    "delay": {o: _delay(values, tag, o, k) / conv["time_scale"] for o in seq.timed.get(k, {})},
                    "transition": {o: values[f"zm_{tag}_t{benches.net(o)}{k}"] / conv["time_scale"]
                                   for o in seq.timed.get(k, {})}})
    return out


# ------------------------------------------------------------------ tables

def _empty(job: Job) -> list:
    return [[None] * len(job.loads_f) for _ in job.slews_s]


def arc_tables(job: Job, pin: str, output: str, contexts: dict, seq: benches.Sequence, values: dict,
               leak: dict, caps: dict) -> dict:
    """The timing and power tables of pin -> output from its arc bench; the pin's switching-edge
    capacitance samples are added to caps[pin]."""
    arc = {"related_pin": pin, "output": output, "timing_sense": job.logic.sense(pin, output),
           **{k: _empty(job) for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                       "rise_power", "fall_power")},
           "cases": {edge: {"side_inputs": job.logic.describe(c, leave_out=(pin,)) if c else None,
                            "candidates": n,
                            "delay_at_selection": d}
                     for edge, (c, n, d) in contexts.items()}}
    edges = seq.input_edges()
    for i, j in job.points:
        figures = window_figures(job, seq, values, i, j, leak)
        for k, outs in seq.timed.items():
            if seq.pins[k] != pin or output not in outs:
                continue
            edge, w = outs[output], figures[k]
            arc[f"cell_{edge}"][i][j] = w["delay"][output]
            arc[f"{edge}_transition"][i][j] = w["transition"][output]
            arc[f"{edge}_power"][i][j] = w["energy"]
            caps[pin][edges[k]].append(w["cap"])
    return arc


def hidden_tables(job: Job, seq: benches.Sequence, values: dict, leak: dict, caps: dict) -> dict:
    """{pin: {"rise_power": [per slew], "fall_power": [...]}}: the mean energy of the pin's hidden
    edges (one per (state, pin) of the walk); their capacitance samples are added to caps."""
    edges = seq.input_edges()
    power = {p: {"rise_power": [None] * len(job.slews_s), "fall_power": [None] * len(job.slews_s)}
             for p in job.logic.inputs}
    for i, j in job.hidden_points:
        figures = window_figures(job, seq, values, i, j, leak)
        samples = {}
        for k in seq.hidden:
            pin, edge = seq.pins[k], edges[k]
            samples.setdefault((pin, edge), []).append(figures[k]["energy"])
            caps[pin][edge].append(figures[k]["cap"])
        for (pin, edge), energies in samples.items():
            power[pin][f"{edge}_power"][i] = sum(energies) / len(energies)
    return power


def pin_caps(samples: dict) -> dict:
    rise, fall = samples["rise"], samples["fall"]
    mean = lambda v: sum(v) / len(v)
    return {"rise": mean(rise), "rise_range": (min(rise), max(rise)),
            "fall": mean(fall), "fall_range": (min(fall), max(fall)),
            "capacitance": (mean(rise) + mean(fall)) / 2}


# ------------------------------------------------------------------ running

def _selection_runs(job: Job) -> tuple:
    seqs = selection_sequences(job)
    point = [selection_point()]
    runs = {pin: job.run_spec(f"select_{pin}", job.deck(f"selection bench {pin}", seq, point),
                              benches.measure_names(seq, point))
            for pin, seq in seqs.items()}
    return seqs, runs


def _table_runs(job: Job, chosen: dict) -> tuple:
    arcs = {(pin, out): benches.arc_sequence(job.logic, pin, {e: c for e, (c, _, _) in entry.items()})
            for (pin, out), entry in chosen.items()}
    hidden = benches.hidden_sequence(job.logic)
    walk = benches.leakage_walk(job.logic)
    runs = {key: job.run_spec(f"arc_{key[0]}_{key[1]}", job.deck(f"arc bench {key[0]}->{key[1]}", seq,
                                                                   job.points),
                              benches.measure_names(seq, job.points))
            for key, seq in arcs.items()}
    runs["hidden"] = job.run_spec("hidden", job.deck("hidden-edge walk", hidden, job.hidden_points),
                                  benches.measure_names(hidden, job.hidden_points))
    runs["leakage"] = job.run_spec("leakage", benches.leakage_deck(
        f"leakage walk of {job.cell} ({job.dut})", job.logic, walk, job.spice, job.dut, job.corner),
        benches.leakage_measure_names(job.logic, walk), lenient=False)
    return arcs, hidden, walk, runs


def _run_all(runs: dict, processes: int) -> dict:
    """{key: values} of every run of every job, `processes` ngspice at once, the longest decks
    (most windows and points) first so that none is left running alone at the end."""
    keys = sorted(runs, key=lambda k: -len(runs[k][0]))
    results = ngspice.run_many([runs[k] for k in keys], processes)
    return dict(zip(keys, results))


def characterise_many(jobs: list, processes: int = 2) -> list:
    """Tables of each Job (Liberty units): selection benches first, then every cell's arc benches,
    hidden walk and leakage walk, all in one pool of `processes` ngspice."""
    start = time.monotonic()
    selections = {}
    runs = {}
    for n, job in enumerate(jobs):
        seqs, job_runs = _selection_runs(job)
        selections[n] = seqs
        runs.update({(n, pin): r for pin, r in job_runs.items()})
    raw = _run_all(runs, processes)
    plans, runs = {}, {}
    for n, job in enumerate(jobs):
        chosen = chosen_contexts(job, selections[n], {pin: raw[(n, pin)] for pin in selections[n]})
        arcs, hidden, walk, job_runs = _table_runs(job, chosen)
        plans[n] = (chosen, arcs, hidden, walk)
        runs.update({(n, key): r for key, r in job_runs.items()})
    raw = _run_all(runs, processes)
    wall = round(time.monotonic() - start, 1)
    return [_result(job, *plans[n], {key: v for (m, key), v in raw.items() if m == n}, wall)
            for n, job in enumerate(jobs)]


def _result(job: Job, chosen: dict, arcs: dict, hidden, walk: list, raw: dict, wall: float) -> dict:
    leak = leakage_by_state(job, walk, raw["leakage"])
    caps = {p: {"rise": [], "fall": []} for p in job.logic.inputs}
    tables = [arc_tables(job, pin, out, chosen[(pin, out)], arcs[(pin, out)], raw[(pin, out)], leak, caps)
              for pin, out in arcs]
    hidden_power = hidden_tables(job, hidden, raw["hidden"], leak, caps)
    result = {
        "cell": job.cell, "subckt": job.dut, "corner": job.corner, "netlist": str(job.netlist),
        "conventions": job.conv, "slews": job.conv["slews"], "loads": job.conv["loads"],
        "points": job.points, "arcs": tables, "hidden_power": hidden_power,
        "pin_caps": {pin: pin_caps(s) for pin, s in caps.items()},
        "leakage": [{"state": [list(s[0]), list(s[1])], "when": job.logic.when(s), "value": v}
                    for s, v in sorted(leak.items(), key=lambda kv: job.logic.reachable_states().index(kv[0]))],
        "cell_leakage_power": sum(leak.values()) / len(leak),
        "wall_seconds": wall,
    }
    (job.folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def characterise(netlist, corner_name: str, cell: str, worker: str = DEFAULT_WORKER,
                 processes: int = 2, points=None, subckt: str = None) -> dict:
    """Tables of one cell at one corner (Liberty units), from our ngspice benches on `netlist`
    (whose subcircuit `subckt`, default the cell's name, has the cell's ports)."""
    folder = ngspice.run_folder(worker, subckt or cell, corner_name)
    return characterise_many([Job(cell, netlist, corner_name, folder, subckt, points)], processes)[0]


def characterise_cells(cells: list, netlists: dict, corner_name: str, worker: str = DEFAULT_WORKER,
                       processes: int = 2) -> list:
    """Tables of each cell at one corner, on netlists[cell]."""
    jobs = [Job(c, netlists[c], corner_name, ngspice.run_folder(worker, c, corner_name)) for c in cells]
    return characterise_many(jobs, processes)


# ------------------------------------------------------------------ library assembly

def cell_area(gds_path, cell: str) -> float:
    """Area in µm² of the cell's prBoundary.boundary box in its GDS."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"no cell {cell!r} in {gds_path}")
    layer, datatype = kit.layer("prBoundary.boundary")
    index = layout.find_layer(layer, datatype)
    if index is None:
        raise ValueError(f"{gds_path}: no prBoundary.boundary ({layer}/{datatype}) layer")
    box = top.dbbox_per_layer(index)
    if box.empty():
        raise ValueError(f"{gds_path}: cell {cell} has no boundary box")
    return round(box.width() * box.height(), 6)


def _worst_transition(result: dict, j: int) -> float:
    """The largest output transition over every arc, edge and slew at load index j."""
    return max(v for arc in result["arcs"] for k in ("rise_transition", "fall_transition")
               for row in arc[k] for v in [row[j]] if v is not None)


def max_capacitance(result: dict) -> float:
    """spec/limits.json's max_capacitance_pf, which must be a load of the table (no extrapolation),
    or less where the cell's output transition there would pass default_max_transition: then the
    load (interpolated between table loads, rounded down to MAX_CAP_STEP) at which the worst output
    transition reaches it."""
    value = spec.value("limits", "max_capacitance_pf")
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
            return round(math.floor(load / MAX_CAP_STEP) * MAX_CAP_STEP, 9)
    raise CharError(f"{result['cell']}: even at {loads[0]} pF the output transition "
                    f"{_worst_transition(result, 0):g} exceeds default_max_transition {limit:g}")


def liberty_cell(result: dict, area: float) -> dict:
    """The description of one cell that zith.views.liberty writes."""
    data = catalogue.cell(result["cell"])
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
        cell["function"] = logic.of(result["cell"]).function_text
    return cell


def library(results: list, areas: dict, netlist_kind: str) -> dict:
    """The description zith.views.liberty.liberty_text writes: every result at one corner."""
    first = results[0]
    return {"name": f"zith_{first['corner']['name']}", "corner": first["corner"],
            "conventions": first["conventions"], "netlist_kind": netlist_kind,
            "slews": first["slews"], "loads": first["loads"],
            "default_input_pin_cap": max(p["capacitance"] for r in results for p in r["pin_caps"].values()),
            "cells": [liberty_cell(r, areas[r["cell"]]) for r in results]}


def layout_area(cell: str) -> float:
    gds = catalogue.gds(cell)
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing: run `make gds`")
    return cell_area(gds, cell)


NETLIST_KIND = re.compile(r"characterised with ngspice on (\S+) netlists")


def netlist_kind_of(path) -> str:
    """'cdl' or 'extracted', as the library's comment states it."""
    m = NETLIST_KIND.search(Path(path).read_text()[:2000])
    if not m or m.group(1) not in ("cdl", "extracted"):
        raise CharError(f"{path}: its comment names no reproducible netlist (cdl or extracted)")
    return m.group(1)


def recharacterise(committed, points=None, worker: str = "recheck", processes: int = 2,
                   netlists: dict = None) -> list:
    """Fresh results of the benches, at table `points` (default every point), for the corner, cells
    and netlist kind of the `committed` Liberty (zith.char.compare.result_disagreements compares
    them). `netlists` ({cell: path}) saves making the netlists of that kind again."""
    data = liberty.read_liberty(committed)
    corner = data["name"].removeprefix("zith_")
    kind = netlist_kind_of(committed)
    cells = liberty.characterised(data)
    netlists = netlists or {c: netlist_path(kind, c, worker=worker) for c in cells}
    jobs = [Job(c, netlists[c], corner, ngspice.run_folder(worker, c, corner), points=points) for c in cells]
    return characterise_many(jobs, processes)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m zith.char.characterise",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True, help="a corner of spec/corners.json")
    parser.add_argument("--netlist", default="extracted", choices=("extracted", "cdl"),
                        help="'extracted' (zith.signoff.pex of build/gds) or 'cdl' (the hand CDL)")
    parser.add_argument("--cells", nargs="*", default=None, help="default: every catalogue cell")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("--processes", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--worker", default=DEFAULT_WORKER, help="run folder build/char/<worker>/")
    args = parser.parse_args(argv)
    cells = args.cells or catalogue.names()
    netlists = {c: netlist_path(args.netlist, c, worker=args.worker) for c in cells}
    results = characterise_cells(cells, netlists, args.corner, worker=args.worker,
                                 processes=args.processes)
    areas = {c: layout_area(c) for c in cells}
    liberty.write_liberty(args.out, library(results, areas, args.netlist))
    print(f"{args.corner}: {args.out} written ({', '.join(cells)}) in {results[0]['wall_seconds']} s "
          f"on {args.processes} process(es)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
