"""The kit-built equivalent of a catalogue cell: the same function built from kit cells, as a designer
would build it where the kit lacks the gate.

cells/<cell>/cell.json holds it as data under "kit_equivalent":
    {"why": ..., "instances": [{"name": "u_set", "cell": "sg13g2_nand2_1",
                                "pins": {"Y": "n_set", "A": "A", "B": "B"}, "why": ...}, ...]}
Every signal pin of each kit cell is mapped to a net; a net named as one of our cell's ports is that
port, any other net is internal; VDD and VSS connect to the supplies. An input pin on one of our
cell's output nets is a feedback pin (the loop that holds a threshold gate's state).

The functions that read the equivalent take the cell's data, what zith.catalogue.cell returns:

    data = catalogue.cell(name)
    netlist_text(data)     # kit subcircuits (from the kit CDL) + .subckt kit_<name>
    kit_area(data)         # um2, the sum of the kit Liberty areas of its instances
"""
import json
from functools import lru_cache
from pathlib import Path

from zith import catalogue, kit, logic, spec, ZithError
from zith.char import deck, ngspice
from zith.netlist import cdl_to_spice, select_subckts, subckt_ports
from zith.libertyfile import read_liberty

SUPPLIES = ("VDD", "VSS")


class KitBuiltError(ZithError, ValueError):
    """A cell's kit_equivalent is missing or does not wire up to the cell's ports."""


def subckt_name(cell: str) -> str:
    return f"kit_{cell}"


def instances(data: dict) -> list:
    """The equivalent's kit cell instances, from the cell's data (cell.json "kit_equivalent")."""
    entry = data.get("kit_equivalent")
    if not entry or not entry.get("instances"):
        raise KitBuiltError(f"{data['name']}: cell.json has no kit_equivalent instances")
    return entry["instances"]


def kit_cells(data: dict) -> list:
    """The kit cells the equivalent uses, each once, in the order of first use."""
    return list(dict.fromkeys(i["cell"] for i in instances(data)))


def kit_liberty_corner() -> str:
    """The kit Liberty that goes with our first default corner (spec/corners.json kit_liberty)."""
    return spec.corners()[spec.default_corners()[0]]["kit_liberty"]


@lru_cache(maxsize=2)
def _kit_liberty(corner: str) -> dict:
    return read_liberty(kit.stdcell_lib(corner))


def kit_area(data: dict) -> float:
    """um2: the kit Liberty areas of the equivalent's instances, summed."""
    lib = _kit_liberty(kit_liberty_corner())
    return sum(lib["cells"][i["cell"]]["area"] for i in instances(data))


def _directions(kit_cell: str) -> dict:
    pins = _kit_liberty(kit_liberty_corner())["cells"][kit_cell]["pins"]
    return {p: d.get("direction") for p, d in pins.items() if d.get("direction") in ("input", "output")}


def pin_direction(kit_cell: str, pin: str) -> str:
    """'input' or 'output' for a signal pin of a kit cell (None for any other pin)."""
    return _directions(kit_cell).get(pin)


def our_ports(cell: str) -> list:
    """The port order of our cell's hand CDL (outputs, inputs, VDD VSS)."""
    return subckt_ports(cdl_to_spice(catalogue.cdl(cell)), cell)


def wiring_problems(data: dict) -> list:
    """What keeps the instances from being our cell: an unknown kit pin, a kit pin left open, an
    input of ours used nowhere, an output of ours not driven by exactly one kit output, an
    internal net without a driver."""
    cell = data["name"]
    problems, drivers, used = [], {}, set()
    for inst in instances(data):
        directions = _directions(inst["cell"])
        for pin in set(inst["pins"]) - set(directions):
            problems.append(f"{inst['name']}: {inst['cell']} has no signal pin {pin}")
        for pin in set(directions) - set(inst["pins"]):
            problems.append(f"{inst['name']}: pin {pin} of {inst['cell']} is not connected")
        for pin, net in inst["pins"].items():
            if directions.get(pin) == "output":
                drivers.setdefault(net, []).append(f"{inst['name']}.{pin}")
            else:
                used.add(net)
    for pin in data["inputs"]:
        if pin not in used:
            problems.append(f"input {pin} of {cell} drives no kit cell")
        if pin in drivers:
            problems.append(f"input {pin} of {cell} is driven by {drivers[pin]}")
    for out in data["outputs"]:
        if len(drivers.get(out, [])) != 1:
            problems.append(f"output {out} of {cell} has drivers {drivers.get(out, [])}")
    for net in used - set(drivers) - set(data["inputs"]) - set(SUPPLIES):
        problems.append(f"internal net {net} has no driver")
    return problems


def feedback_pins(data: dict) -> list:
    """(instance name, pin) of every kit input pin on one of our cell's output nets."""
    outs = set(data["outputs"])
    return [(i["name"], pin) for i in instances(data) for pin, net in i["pins"].items()
            if net in outs and _directions(i["cell"]).get(pin) == "input"]


def netlist_text(data: dict) -> str:
    """ngspice text: the kit cells' subcircuits (kit CDL through cdl_to_spice) and a wrapper
    `.subckt kit_<cell>` with our cell's ports in its hand CDL's order."""
    cell = data["name"]
    problems = wiring_problems(data)
    if problems:
        raise KitBuiltError(f"kit_equivalent of {cell}: " + "; ".join(problems))
    kit_spice = select_subckts(cdl_to_spice(kit.stdcell_cdl()), kit_cells(data))
    lines = [f"* {subckt_name(cell)}: {cell} built from kit cells (the cell's kit_equivalent, "
             f"written by zith.char.kit_built)", kit_spice.rstrip(),
             f".subckt {subckt_name(cell)} {' '.join(our_ports(cell))}"]
    for inst in instances(data):
        nets = {**{s: s for s in SUPPLIES}, **inst["pins"]}
        lines.append(deck.instance_line(inst["name"], inst["cell"], kit_spice, nets).rstrip())
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_netlist(data: dict, folder: Path) -> Path:
    """folder/kit_<cell>.sp: netlist_text of the cell's data, written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{subckt_name(data['name'])}.sp"
    path.write_text(netlist_text(data))
    return path


# ---------------------------------------------------------------- logic of the kit cells

def _functions(data: dict) -> list:
    """[(instance, output pin, net, callable)] from the kit Liberty's `function` of each output."""
    lib = _kit_liberty(kit_liberty_corner())
    out = []
    for inst in instances(data):
        for pin, direction in _directions(inst["cell"]).items():
            if direction == "output":
                text = lib["cells"][inst["cell"]]["pins"][pin]["function"]
                out.append((inst, pin, inst["pins"][pin], logic.parse_function(text)))
    return out


def _settle(functions: list, nets: dict, limit: int) -> dict:
    """Net values after evaluating the kit cells one after another until none changes."""
    nets = dict(nets)
    for _ in range(limit):
        changed = False
        for inst, pin, net, f in functions:
            value = f({p: nets[n] for p, n in inst["pins"].items() if p != pin})
            if nets.get(net) != value:
                nets[net], changed = value, True
        if not changed:
            return nets
    raise KitBuiltError(f"the kit cells do not settle in {limit} rounds (they oscillate)")


def _levels(pins, values) -> str:
    return " ".join(f"{p}={v}" for p, v in zip(pins, values))


def logic_mismatches(data: dict) -> list:
    """Where the kit cells' Liberty functions, wired as the cell's data says, differ from our cell's
    logic (zith.logic, from the same data): from every stable state the two reach together (our
    state with every value of the kit cells' internal nets that leads there), every single-input
    change. Empty when the equivalent is the same state machine."""
    cell = data["name"]
    cell_logic = logic.CellLogic(data)
    functions = _functions(data)
    limit = 2 * len(functions) + 2
    state = cell_logic.initial()
    nets = {n: 0 for inst in instances(data) for n in inst["pins"].values()}
    nets.update(zip(cell_logic.inputs, state[0]))
    nets.update(zip(cell_logic.outputs, state[1]))
    start = (state, tuple(sorted(_settle(functions, nets, limit).items())))
    seen, queue, problems = {start}, [start], []
    while queue:
        state, frozen = queue.pop(0)
        for pin in cell_logic.inputs:
            want = cell_logic.toggle(state, pin)
            moved = dict(frozen)
            moved[pin] = 1 - moved[pin]
            got = _settle(functions, moved, limit)
            outs = tuple(got[o] for o in cell_logic.outputs)
            if outs != want[1]:
                problems.append(f"from {cell_logic.describe(state)} {_levels(cell_logic.outputs, state[1])}, "
                                f"{pin} toggled: kit-built gives {_levels(cell_logic.outputs, outs)}, "
                                f"{cell} {_levels(cell_logic.outputs, want[1])}")
                continue
            key = (want, tuple(sorted(got.items())))
            if key not in seen:
                seen.add(key)
                queue.append(key)
    return problems


# ---------------------------------------------------------------- ours beside it, same benches

COMPARE_POINTS = tuple(map(tuple, spec.value("sweep", "kit_compare_points")))   # (slew, load) indices


def description(data: dict) -> str:
    """'2 x sg13g2_nand2_1 + sg13g2_o21ai_1' of the equivalent's instances."""
    counts = {}
    for inst in instances(data):
        counts[inst["cell"]] = counts.get(inst["cell"], 0) + 1
    return " + ".join(f"{n} x {c}" if n > 1 else c for c, n in counts.items())


def _figures(result: dict) -> dict:
    """Worst edge over every arc at each measured point (Liberty time unit), mean input pin
    capacitance and cell leakage."""
    worst = {str(list(p)): max(a[k][p[0]][p[1]] for a in result["arcs"] for k in ("cell_rise", "cell_fall"))
             for p in map(tuple, result["points"])}
    caps = [c["capacitance"] for c in result["pin_caps"].values()]
    return {"worst_delay": worst, "pin_cap": sum(caps) / len(caps),
            "cell_leakage_power": result["cell_leakage_power"]}


def compare(cell: str, corners=None, processes: int = 2, worker: str = "kit_built") -> dict:
    """Ours (hand CDL) and the kit-built equivalent (kit CDL) through the same benches
    (zith.char.characterise) in one run per corner, at COMPARE_POINTS; written to
    build/char/<worker>/<cell>/compare.json."""
    from zith.char import characterise
    corners = list(corners or spec.default_corners())
    data = catalogue.cell(cell)
    folder = ngspice.run_folder(worker, cell)
    kit_netlist = write_netlist(data, folder)
    points = [tuple(p) for p in COMPARE_POINTS]
    report = {"cell": cell, "points": [list(p) for p in points], "description": description(data),
              "cells": kit_cells(data), "kit_liberty": kit_liberty_corner(),
              "area": {"ours": characterise.layout_area(cell), "kit": kit_area(data)}, "corners": {}}
    for corner in corners:
        jobs = [characterise.Job(cell, catalogue.cdl(cell), corner, folder / "ours" / corner, points=points),
                characterise.Job(cell, kit_netlist, corner, folder / "kit" / corner,
                                 subckt=subckt_name(cell), points=points)]
        ours, theirs = characterise.characterise_many(jobs, processes)
        report["corners"][corner] = {"ours": _figures(ours), "kit": _figures(theirs)}
    (folder / "compare.json").write_text(json.dumps(report, indent=1) + "\n")
    return report
