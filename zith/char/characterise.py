"""Characterise a C-element netlist at one corner and write its Liberty view.

Conventions (units, thresholds, slew and load indices, default_max_transition) are read from the
kit's Liberty of the corner (`kit_liberty` in spec/corners.json) at run time, so that our tables
line up with the kit's.

    python -m zith.char.characterise --corner tt_1p20V_27C --netlist extracted \
        --out views/zith_tt_1p20V_27C.lib

Conventions of the figures:
- delays at input/output_threshold_pct, transitions between the slew thresholds, linear input ramps;
- rise_power/fall_power: energy drawn from VDD in the switching window, less the energy that
  charges the load (V*C*dV_Y, only on output rise) and less the state leakage over the window;
- pin hidden power (input internal_power): the same energy for the input edges that do not switch
  Y in NCL order (first input of a DATA or NULL wave), at the smallest table load; it may be negative
  (channel charge of PMOS devices returns to VDD when they turn off);
- pin capacitance: charge delivered by the input source over the edge window / VDD, averaged over
  every table point of the switching and hidden edges; the range is min..max of those;
- leakage: VDD power in each stable (A, B, Y) state; cell_leakage_power is their mean.
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

from zith import catalogue, kit, spec
from zith.char import benches, ngspice
from zith.views import liberty

DEFAULT_WORKER = "views"
CELL = "zith_th22_1"


class CharError(RuntimeError):
    """A bench ran but its waveforms are not those of a C-element (or did not settle)."""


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


# ------------------------------------------------------------------ netlists

def netlist_path(choice: str, cell: str = CELL, worker: str = DEFAULT_WORKER) -> Path:
    """'cdl' -> the hand CDL; 'extracted' -> zith.signoff.pex.extract of build/gds/<cell>.gds into
    build/char/<worker>/pex; anything else is a path."""
    if choice == "cdl":
        return catalogue.cdl(cell)
    if choice == "extracted":
        from zith.signoff import pex
        return Path(pex.extract(cell, run_dir=ngspice.run_folder(worker, "pex", cell)))
    return Path(choice)


# ------------------------------------------------------------------ running the benches

def leakage_when(a: int, b: int, y: int) -> str:
    """The Liberty `when` of a stable state, e.g. (1, 0, 1) -> 'A&!B&Y'."""
    return "&".join(("" if v else "!") + n for n, v in (("A", a), ("B", b), ("Y", y)))


def leakage_by_state(values: dict, vdd: float, power_scale: float) -> dict:
    """{(a, b, y): power in Liberty units} from the leakage bench, checking Y in every state."""
    states, y = {}, 0
    for step, (a, b) in enumerate(benches.LEAK_SEQUENCE):
        if a == b:
            y = a
        measured_y = values[f"zm_ystate{step}"] / vdd
        if abs(measured_y - y) > 0.01:
            raise CharError(f"leakage bench: step {step} (A={a}, B={b}) shows Y={measured_y:.3f}·VDD,"
                            f" a C-element would show {y}")
        states.setdefault((a, b, y), []).append(-vdd * values[f"zm_leak{step}"] / power_scale)
    return {state: sum(p) / len(p) for state, p in states.items()}


EXPECTED_Y = (0, 0, 1, 1, 0)   # Y at the start of W1 and at the end of W1..W4, in units of VDD


def _check_point(values: dict, tag: str, vdd: float, where: str):
    """Y at the window ends as a C-element's, then every measurement of the point present."""
    for k, want in enumerate(EXPECTED_Y):
        got = values[f"zm_{tag}_y{k}"] / vdd
        if abs(got - want) > 0.01:
            raise CharError(f"{where} point {tag}: Y={got:.3f}·VDD at the end of window {k}, "
                            f"expected {want} (not a C-element, or the window is too short)")
    missing = [n for n in benches.arc_measure_names([tag]) if n not in values]
    if missing:
        raise CharError(f"{where} point {tag}: measurements {missing} failed (see the arc log)")


def arc_tables(values: dict, related: str, other: str, conv: dict, corner: dict,
               leak: dict, points: list) -> tuple:
    """(arc dict, hidden-power samples of `other`, cap samples {pin: {'rise': [], 'fall': []}})."""
    vdd = corner["voltage"]
    n_s, n_l = len(conv["slews"]), len(conv["loads"])
    empty = lambda: [[None] * n_l for _ in range(n_s)]
    arc = {"related_pin": related, "timing_sense": "positive_unate",
           **{k: empty() for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                   "rise_power", "fall_power")}}
    hidden = {"rise_power": [None] * n_s, "fall_power": [None] * n_s}
    caps = {related: {"rise": [], "fall": []}, other: {"rise": [], "fall": []}}
    rel_is_a = related == "A"

    def state(x, o, y):
        return (x, o, y) if rel_is_a else (o, x, y)

    # states before/after windows 1..4 as (X, O, Y)
    sequence = [(0, 0, 0), (0, 1, 0), (1, 1, 1), (1, 0, 1), (0, 0, 0)]
    for i, j in points:
        tag = benches.point_tag(i, j)
        _check_point(values, tag, vdd, f"arc {related}->Y at {corner['name']}")
        slew_s = conv["slews"][i] * conv["time_scale"]
        load_f = conv["loads"][j] * conv["cap_scale"]
        win = benches.window(benches.ramp_time(slew_s, conv["thresholds"]), load_f)
        t = lambda key: values[f"zm_{tag}_{key}"] / conv["time_scale"]
        arc["cell_rise"][i][j], arc["rise_transition"][i][j] = t("dr"), t("tr")
        arc["cell_fall"][i][j], arc["fall_transition"][i][j] = t("df"), t("tf")
        energy = []
        for k in range(4):
            leak_w = (leak[state(*sequence[k])] + leak[state(*sequence[k + 1])]) / 2 \
                * conv["power_scale"]
            e = -vdd * values[f"zm_{tag}_e{k + 1}"] - leak_w * win
            if k == 1:   # output rise: the load's charge came from VDD too
                e -= vdd * load_f * (values[f"zm_{tag}_y2"] - values[f"zm_{tag}_y1"])
            energy.append(e / conv["energy_scale"])
        arc["rise_power"][i][j], arc["fall_power"][i][j] = energy[1], energy[3]
        if j == 0:
            hidden["rise_power"][i], hidden["fall_power"][i] = energy[0], energy[2]
        q = lambda k: values[f"zm_{tag}_q{k}"] / vdd / conv["cap_scale"]
        caps[related]["rise"].append(-q(2))
        caps[related]["fall"].append(q(4))
        caps[other]["rise"].append(-q(1))
        caps[other]["fall"].append(q(3))
    return arc, hidden, caps


def _pin_caps(samples: dict) -> dict:
    rise, fall = samples["rise"], samples["fall"]
    mean = lambda v: sum(v) / len(v)
    return {"rise": mean(rise), "rise_range": (min(rise), max(rise)),
            "fall": mean(fall), "fall_range": (min(fall), max(fall)),
            "capacitance": (mean(rise) + mean(fall)) / 2}


def run_benches(cell: str, netlist: Path, corner_name: str, folder: Path, processes: int = 2,
                points=None) -> dict:
    """Raw zm_* values of the two arc decks and the leakage deck."""
    corner = ngspice.corner(corner_name)
    conv = conventions(corner_name)
    subckt = ngspice.cdl_to_spice(netlist)
    slews_s = [s * conv["time_scale"] for s in conv["slews"]]
    loads_f = [c * conv["cap_scale"] for c in conv["loads"]]
    points = points or [(i, j) for i in range(len(slews_s)) for j in range(len(loads_f))]
    jobs = []
    for related, other in (("A", "B"), ("B", "A")):
        deck = benches.arc_deck(cell, subckt, related, other, corner, conv["thresholds"],
                                slews_s, loads_f, points)
        jobs.append((deck, folder / f"arc_{related}", "arc", benches.arc_measure_names(points), True))
    jobs.append((benches.leakage_deck(cell, subckt, corner), folder / "leakage", "leakage",
                 benches.leakage_measure_names()))
    arc_a, arc_b, leak = ngspice.run_many(jobs, processes)
    return {"A": arc_a, "B": arc_b, "leakage": leak, "points": points}


def characterise(netlist, corner_name: str, cell: str = CELL, worker: str = DEFAULT_WORKER,
                 processes: int = 2, points=None) -> dict:
    """Tables of one cell at one corner (Liberty units), from our ngspice benches on `netlist`."""
    netlist = Path(netlist)
    corner = ngspice.corner(corner_name)
    conv = conventions(corner_name)
    folder = ngspice.run_folder(worker, cell, corner_name)
    start = time.monotonic()
    raw = run_benches(cell, netlist, corner_name, folder, processes, points)
    leak = leakage_by_state(raw["leakage"], corner["voltage"], conv["power_scale"])
    arcs, hidden, cap_samples = [], {}, {"A": {"rise": [], "fall": []}, "B": {"rise": [], "fall": []}}
    for related, other in (("A", "B"), ("B", "A")):
        arc, hid, caps = arc_tables(raw[related], related, other, conv, corner, leak, raw["points"])
        arcs.append(arc)
        hidden[other] = hid
        for pin, s in caps.items():
            for edge in ("rise", "fall"):
                cap_samples[pin][edge] += s[edge]
    result = {
        "cell": cell, "corner": corner, "netlist": str(netlist), "conventions": conv,
        "slews": conv["slews"], "loads": conv["loads"], "points": raw["points"],
        "arcs": arcs, "hidden_power": hidden,
        "pin_caps": {pin: _pin_caps(s) for pin, s in cap_samples.items()},
        "leakage": [{"state": list(s), "when": leakage_when(*s), "value": v} for s, v in leak.items()],
        "cell_leakage_power": sum(leak.values()) / len(leak),
        "wall_seconds": round(time.monotonic() - start, 1),
    }
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


# ------------------------------------------------------------------ library assembly

def cell_area(gds_path, cell: str = CELL) -> float:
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


def max_capacitance(result: dict) -> float:
    """spec/limits.json's max_capacitance_pf, checked: it must be a load of the table (no
    extrapolation) and both output transitions there, at the largest table slew, must stay within
    default_max_transition."""
    value = spec.value("limits", "max_capacitance_pf")
    if value not in result["loads"]:
        raise CharError(f"max_capacitance {value} pF is not a load of the table {result['loads']}")
    j = result["loads"].index(value)
    limit = result["conventions"]["default_max_transition"]
    worst = max(arc[k][-1][j] for arc in result["arcs"] for k in ("rise_transition", "fall_transition"))
    if worst > limit:
        raise CharError(f"at max_capacitance {value} pF the output transition {worst:g} exceeds "
                        f"default_max_transition {limit:g}")
    return value


def library(result: dict, area: float, netlist_kind: str) -> dict:
    """The description zith.views.liberty.liberty_text writes, for one cell at one corner."""
    cell_data = catalogue.cell(result["cell"])
    table = cell_data["statetable"]
    cell = {
        "name": result["cell"], "area": area, "footprint": cell_data["footprint"],
        "outputs": cell_data["outputs"], "inputs": cell_data["inputs"],
        "statetable": {"inputs": table["inputs"], "state": table["state"], "rows": table["rows"]},
        "max_capacitance": max_capacitance(result),
        "cell_leakage_power": result["cell_leakage_power"], "leakage": result["leakage"],
        "arcs": result["arcs"], "pin_caps": result["pin_caps"],
        "hidden_power": result["hidden_power"],
    }
    return {"name": f"zith_{result['corner']['name']}", "corner": result["corner"],
            "conventions": result["conventions"], "netlist_kind": netlist_kind,
            "slews": result["slews"], "loads": result["loads"],
            "default_input_pin_cap": max(p["capacitance"] for p in result["pin_caps"].values()),
            "cells": [cell]}


def resolve_area(area, cell: str = CELL) -> float:
    if area is not None:
        return float(area)
    gds = catalogue.gds(cell)
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing: run `make gds` (or give --area)")
    return cell_area(gds, cell)


NETLIST_KIND = re.compile(r"characterised with ngspice on (\S+) netlists")


def netlist_kind_of(path) -> str:
    """'cdl' or 'extracted', as the library's comment states it."""
    m = NETLIST_KIND.search(Path(path).read_text()[:2000])
    if not m or m.group(1) not in ("cdl", "extracted"):
        raise CharError(f"{path}: its comment names no reproducible netlist (cdl or extracted)")
    return m.group(1)


def recharacterise(committed, worker: str = "recheck", processes: int = 2, netlist=None) -> Path:
    """A fresh run of the benches for the corner and netlist kind of the `committed` Liberty,
    written as build/char/<worker>/<same file name>. The area is copied (it is not a figure the
    benches make; a test compares it with the layout). `netlist` saves making the netlist of
    that kind again."""
    committed = Path(committed)
    data = liberty.read_liberty(committed)
    corner = data["name"].removeprefix("zith_")
    kind = netlist_kind_of(committed)
    netlist = netlist or netlist_path(kind, worker=worker)
    results = characterise(netlist, corner, worker=worker, processes=processes)
    area = data["cells"][CELL]["area"]
    out = ngspice.run_folder(worker) / committed.name
    liberty.write_liberty(out, library(results, area, kind))
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m zith.char.characterise", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True, help="a corner of spec/corners.json")
    parser.add_argument("--netlist", default="extracted",
                        help="'extracted' (zith.signoff.pex), 'cdl' (hand CDL) or a SPICE/CDL path")
    parser.add_argument("--area", type=float, default=None,
                        help="cell area in µm² (default: from build/gds/<cell>.gds)")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("--processes", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--worker", default=DEFAULT_WORKER, help="run folder build/char/<worker>/")
    args = parser.parse_args(argv)
    area = resolve_area(args.area)
    netlist = netlist_path(args.netlist, worker=args.worker)
    kind = args.netlist if args.netlist in ("cdl", "extracted") else f"given ({netlist.name})"
    result = characterise(netlist, args.corner, worker=args.worker, processes=args.processes)
    liberty.write_liberty(args.out, library(result, area, kind))
    print(f"{args.corner}: {args.out} written from {netlist} in {result['wall_seconds']} s "
          f"on {args.processes} process(es)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
