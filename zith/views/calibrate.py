"""Calibration: the characteriser, unchanged, run on kit cells and compared with the kit's own Liberty.

    python -m zith.views.calibrate --corner typ --out build/calibrate/typ.lib sg13g2_inv_1 sg13g2_a21oi_1
    python -m zith.views.calibrate --corner slow --out F --compare sg13g2_nand2_1   # and the verdict

A kit cell is extracted from the kit's layout against the kit's CDL by zith.signoff.pex (as our cells
are from theirs), its pins and function are read from the kit Liberty of the corner, and it is
characterised by zith.char.characterise at that corner's own process, supply and temperature
(spec/corners.json "calibration": typ 1.20 V 25 C, slow 1.08 V 125 C). The Liberty written is ours
(the characteriser's writer), so a tool would read a kit cell characterised by us as it reads our
cells. It uses the extraction, the characteriser and the Liberty writer, so it sits in the views stage,
above all three.

The comparison (`compare`) takes every entry of our Liberty that the kit's holds too, point by point:
delay and transition (every table point of every timing group, the groups matched by related pin and
`when`), rise_power, fall_power and their sum (every point of every internal_power group), pin
capacitance (capacitance, rise_/fall_capacitance and the ends of their ranges) and leakage (every
`when` state and cell_leakage_power). Each entry type has limits in spec/limits.json "calibration":
the median |deviation| and the worst point, relative to the kit's value (a point within the entry's
absolute floor of the kit's value counts as no deviation). A deviation is taken over the smaller of the
two values, so that ours at half the kit's is -100 % as ours at twice it is +100 %.
"""
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from zith import catalogue, cli, kit, logic, pool, spec, ZithError
from zith.char import characterise, ngspice
from zith.libertyfile import read_liberty
from zith.signoff import pex
from zith.views import liberty

ENTRY_TYPES = ("delay", "transition", "rise_power", "fall_power", "power_sum", "pin_capacitance",
               "leakage")
TIMING_TABLES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}
PIN_CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")
FOLDER = catalogue.BUILD / "calibrate"


class CalibrationError(ZithError, ValueError):
    """A kit cell the calibration cannot take (unknown, or without a combinational function), or a
    Liberty that lacks what the comparison needs."""


# ------------------------------------------------------------------ kit cells as cell data

def kit_liberty(corner: str) -> dict:
    return read_liberty(kit.stdcell_lib(spec.calibration_corners()[corner]["kit_liberty"]))


def kit_cell_data(cell: str, kit_lib: dict) -> dict:
    """A kit cell in cell.json's form (name, footprint, outputs, inputs alphabetically as the kit's
    netlists order them, function per output) from the kit Liberty."""
    found = kit_lib["cells"].get(cell)
    if found is None:
        raise CalibrationError(f"no cell {cell!r} in the kit Liberty {kit_lib['name']}")
    pins = found["pins"]
    outputs = [p for p, d in pins.items() if d.get("direction") == "output"]
    inputs = sorted(p for p, d in pins.items() if d.get("direction") == "input")
    # a flip-flop's or latch's output function names its state (IQ), not an input
    missing = [p for p in outputs if "function" not in pins[p]
               or not set(re.findall(r"[A-Za-z_]\w*", pins[p]["function"])) <= set(inputs)]
    if not outputs or missing or found.get("statetable"):
        raise CalibrationError(f"{cell}: the calibration takes combinational kit cells, and "
                               f"{', '.join(missing or outputs) or 'it'} has no function")
    return {"name": cell, "footprint": found.get("cell_footprint", cell), "outputs": outputs,
            "inputs": inputs, "function": {p: pins[p]["function"] for p in outputs}}


def extract(cell: str, worker: str) -> Path:
    """The kit cell's layout extracted by zith.signoff.pex against the kit's CDL."""
    return pex.extract(cell, run_dir=FOLDER / worker / "pex" / cell, gds=kit.stdcell_gds(),
                       schematic=kit.stdcell_cdl())


def characterise_kit_cells(cells: list, outs: dict, worker: str = "calibrate", processes: int = None,
                           report=None) -> dict:
    """Our Liberty of kit `cells` at each calibration corner of `outs` ({corner: path}, corners of
    spec/corners.json "calibration"), written to its path; each cell extracted once for every
    corner, every corner's runs in one pool. Returns outs."""
    netlists = {c: extract(c, worker) for c in cells}
    areas = {c: characterise.cell_area(kit.stdcell_gds(), c) for c in cells}
    data = {corner: {c: kit_cell_data(c, kit_liberty(corner)) for c in cells} for corner in outs}
    jobs = [characterise.Job(c, netlists[c], corner, ngspice.run_folder(worker, c, corner),
                             cell_logic=logic.CellLogic(data[corner][c])) for corner in outs for c in cells]
    results = characterise.characterise_many(jobs, processes, report)
    for corner, out in outs.items():
        found = [r for r in results if r["corner"]["name"] == corner]
        lib = characterise.library(found, areas, "extracted", cells=data[corner],
                                   name=f"zith_calibration_{corner}")
        liberty.write_liberty(Path(out), lib)
    return outs


# ------------------------------------------------------------------ comparison

@dataclass
class Point:
    """One value of ours against the kit's, in the Liberty's units."""
    entry: str
    cell: str
    where: str
    ours: float
    kit: float

    def rel(self, floor: float = 0.0) -> float:
        """(ours - kit) over the smaller of |ours| and |kit|, so that a factor of 2 either way is
        +-100 %; 0 within `floor` of the kit's value."""
        if abs(self.ours - self.kit) <= floor:
            return 0.0
        smaller = min(abs(self.ours), abs(self.kit))
        return (self.ours - self.kit) / smaller if smaller else float("inf")


def condition(when) -> frozenset:
    """A `when` as a set of (pin, level): '(A1 * !A2)' and 'A1&!A2' are the same condition."""
    if when is None:
        return frozenset()
    terms = [t for t in re.split(r"[\s()*&]+", str(when)) if t]
    return frozenset((t.lstrip("!"), 0 if t.startswith("!") else 1) for t in terms)


def _groups(pin: dict, kind: str) -> dict:
    """{(related_pin, condition): group} of a pin's timing or internal_power groups."""
    return {(g.get("related_pin"), condition(g.get("when"))): g for g in pin[kind]}


def _table_points(entry: str, cell: str, where: str, ours: dict, kit: dict) -> list:
    rows_o, rows_k = ours["values"], kit["values"]
    if [len(r) for r in rows_o] != [len(r) for r in rows_k]:
        raise CalibrationError(f"{cell} {where}: tables of different shapes")
    return [Point(entry, cell, f"{where}({i},{j})", o, k)
            for i, (ro, rk) in enumerate(zip(rows_o, rows_k)) for j, (o, k) in enumerate(zip(ro, rk))]


def _compared_groups(kit_pin: dict, kind: str) -> dict:
    """The kit's groups the comparison takes: every `when` group, and a related pin's default group
    only where that pin has no `when` group (the kit's default of a pin with cases is one of its
    cases, by no rule ours could follow: sg13g2_a21oi_1 B1 the slowest of three, sg13g2_o21ai_1 B1
    the one case it writes of three)."""
    groups = _groups(kit_pin, kind)
    with_cases = {related for related, cond in groups if cond}
    return {key: g for key, g in groups.items() if key[1] or key[0] not in with_cases}


def _output_points(cell: str, name: str, ours: dict, kit: dict, missing: list) -> list:
    points = []
    for kind in ("timing", "internal_power"):
        mine = _groups(ours, kind)
        for key, theirs in _compared_groups(kit, kind).items():
            where = f"{name} {key[0]}->{name}" + (f" when {theirs.get('when')}" if key[1] else "")
            if key not in mine:
                missing.append(f"{cell}: no {kind} group {where}")
                continue
            got, want = mine[key]["tables"], theirs["tables"]
            if kind == "timing":
                for entry, tables in TIMING_TABLES.items():
                    points += [p for t in tables if t in want and t in got
                               for p in _table_points(entry, cell, f"{where} {t}", got[t], want[t])]
            else:
                for t in ("rise_power", "fall_power"):
                    if t in want and t in got:
                        points += _table_points(t, cell, f"{where} {t}", got[t], want[t])
                if all(t in want and t in got for t in ("rise_power", "fall_power")):
                    points += _table_points("power_sum", cell, f"{where} rise+fall",
                                            _summed(got), _summed(want))
    return points


def _summed(tables: dict) -> dict:
    rise, fall = tables["rise_power"]["values"], tables["fall_power"]["values"]
    return {"values": [[a + b for a, b in zip(r, f)] for r, f in zip(rise, fall)]}


def _input_points(cell: str, name: str, ours: dict, kit: dict) -> list:
    points = [Point("pin_capacitance", cell, f"{name} {k}", ours[k], kit[k])
              for k in PIN_CAPS if k in kit and ours.get(k) is not None]
    for k in ("rise_capacitance_range", "fall_capacitance_range"):
        if k in kit and k in ours:
            points += [Point("pin_capacitance", cell, f"{name} {k} {end}", o, t)
                       for end, o, t in zip(("min", "max"), ours[k], kit[k])]
    return points


def _leakage_points(cell: str, ours: dict, kit: dict, missing: list) -> list:
    """Each kit state against the one state of ours its `when` holds in (the kit names a state by
    its inputs alone in some cells, by inputs and output in others; ours by both)."""
    points = [Point("leakage", cell, "cell_leakage_power", ours["cell_leakage_power"],
                    kit["cell_leakage_power"])]
    for g in kit["leakage"]:
        wanted = condition(g["when"])
        found = [o["value"] for o in ours["leakage"] if wanted <= condition(o["when"])]
        if len(found) != 1:
            missing.append(f"{cell}: leakage state {g['when']} is {len(found)} states of ours, not one")
            continue
        points.append(Point("leakage", cell, f"leakage {g['when']}", found[0], g["value"]))
    return points


def points_of(ours_lib: dict, kit_lib: dict, cells: list) -> tuple:
    """([Point], [what the kit has and ours lacks]) of `cells` in both libraries."""
    points, missing = [], []
    for cell in cells:
        if cell not in ours_lib["cells"]:
            raise CalibrationError(f"{cell} is not in our calibration Liberty {ours_lib['name']}")
        ours, theirs = ours_lib["cells"][cell], kit_lib["cells"][cell]
        for name, pin in theirs["pins"].items():
            if name not in ours["pins"]:
                missing.append(f"{cell}: no pin {name}")
                continue
            if pin.get("direction") == "output":
                points += _output_points(cell, name, ours["pins"][name], pin, missing)
            elif pin.get("direction") == "input":
                points += _input_points(cell, name, ours["pins"][name], pin)
        points += _leakage_points(cell, ours, theirs, missing)
    return points, missing


def limits() -> dict:
    """spec/limits.json "calibration": {entry: {"median", "worst", "floor"}} (median and worst as
    fractions, see Point.rel; floor in the Liberty unit of the entry)."""
    raw = spec.load("limits")["calibration"]
    return {e: {k: float(raw[e][k]) for k in ("median", "worst", "floor")} for e in ENTRY_TYPES}


@dataclass
class Summary:
    entry: str
    cell: str
    count: int
    median: float          # signed median deviation
    median_abs: float
    worst: Point
    worst_rel: float


def summarise(points: list, floors: dict, by_cell: bool = True) -> list:
    """A Summary per (entry, cell) (or per entry over every cell) of the points."""
    groups = {}
    for p in points:
        groups.setdefault((p.entry, p.cell if by_cell else "all"), []).append(p)
    out = []
    for (entry, cell), found in sorted(groups.items(), key=lambda kv: (ENTRY_TYPES.index(kv[0][0]), kv[0][1])):
        rels = [p.rel(floors[entry]) for p in found]
        worst = max(range(len(found)), key=lambda k: abs(rels[k]))
        out.append(Summary(entry, cell, len(found), statistics.median(rels),
                           statistics.median(abs(r) for r in rels), found[worst], rels[worst]))
    return out


def verdict(points: list, missing: list, bounds: dict = None) -> list:
    """What breaks a limit (median |deviation| or worst point of an entry type over all cells, or a
    group, pin or state the kit has and ours lacks); empty means the calibration holds."""
    bounds = bounds or limits()
    found = list(missing)
    present = {p.entry for p in points}
    found += [f"no {e} compared" for e in ENTRY_TYPES if e not in present]
    floors = {e: b["floor"] for e, b in bounds.items()}
    for s in summarise(points, floors, by_cell=False):
        b = bounds[s.entry]
        if s.median_abs > b["median"]:
            found.append(f"{s.entry}: median |deviation| {s.median_abs:.2%} > {b['median']:.2%}")
        if abs(s.worst_rel) > b["worst"]:
            found.append(f"{s.entry}: worst {s.worst_rel:+.2%} > {b['worst']:.2%} at {s.worst.cell} "
                         f"{s.worst.where} (ours {s.worst.ours:.6g}, kit {s.worst.kit:.6g})")
    return found


def compare(ours_path: Path, corner: str, cells: list) -> tuple:
    """(points, missing) of `cells` in our Liberty at ours_path against the kit's at `corner`."""
    return points_of(read_liberty(ours_path), kit_liberty(corner), cells)


def table(points: list, floors: dict) -> str:
    """Markdown: cell x entry type, median signed deviation, median |deviation| and the worst point."""
    lines = ["| cell | entry | n | median | median abs | worst (where) |", "|---|---|---|---|---|---|"]
    for s in summarise(points, floors):
        lines.append(f"| {s.cell} | {s.entry} | {s.count} | {s.median:+.1%} | {s.median_abs:.1%} | "
                     f"{s.worst_rel:+.1%} ({s.worst.where}) |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = cli.ArgumentParser(prog="python -m zith.views.calibrate", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True, choices=sorted(spec.calibration_corners()),
                        help="a kit Liberty corner of spec/corners.json \"calibration\"")
    parser.add_argument("--out", required=True, type=Path, help="the Liberty written (our characterisation)")
    parser.add_argument("--compare", action="store_true",
                        help="print the comparison with the kit's Liberty; exit 1 when a limit is broken")
    parser.add_argument("--processes", type=int, default=None, help="ngspice at once (default: the cores allowed)")
    parser.add_argument("--worker", default="calibrate", help="run folders build/char/<worker>, build/calibrate/<worker>")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="kit cells, e.g. sg13g2_a21oi_1")
    args = parser.parse_args(argv)
    kit_lib = kit_liberty(args.corner)
    for cell in args.cells:
        kit_cell_data(cell, kit_lib)
    started = time.monotonic()
    path = characterise_kit_cells(args.cells, {args.corner: args.out}, args.worker,
                                  args.processes or pool.cores(), lambda line: print(line, flush=True))[args.corner]
    print(f"{path} written ({len(args.cells)} cell(s), {time.monotonic() - started:.1f} s)")
    if not args.compare:
        return 0
    points, missing = compare(path, args.corner, args.cells)
    print(table(points, {e: b["floor"] for e, b in limits().items()}))
    broken = verdict(points, missing)
    for line in broken:
        print(f"FAIL {line}")
    print("calibration " + ("FAIL" if broken else "PASS") + f" at {args.corner}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
