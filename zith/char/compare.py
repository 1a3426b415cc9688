"""Comparisons of Liberty data: a committed library against fresh characteriser results, and the
monotony of timing tables. Each returns a list of findings (empty when all agree)."""
from zith import spec
from zith.char.characterise import unit_scale

TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")


def within(value: float, reference: float, rel: float, abs_=0.0) -> bool:
    """value agrees with reference to `rel` relative or `abs_` absolute, whichever is looser
    (spec.Tolerance's rule)."""
    return spec.Tolerance(rel=rel, abs=abs_).allows(value, reference)


def in_time_unit(lib: dict, value: float, unit: str) -> float:
    """A time `value` given in `unit` ('ns', 'ps', 's') in the library's time unit."""
    return value * unit_scale(f"1{unit}") / unit_scale(lib["units"]["time"])


def _lib_arc(cell: dict, output: str, related: str, group: str) -> dict:
    found = [g for g in cell["pins"][output][group] if g.get("related_pin") == related]
    return found[0] if len(found) == 1 else None


def _hidden(cell: dict, pin: str) -> dict:
    found = [g for g in cell["pins"][pin]["internal_power"] if not g.get("related_pin")]
    return found[0]["tables"] if found else {}


def _points_disagree(where: str, table: dict, fresh: list, points: list, rel: float, abs_: float) -> list:
    out = []
    for i, j in points:
        if fresh[i][j] is None:
            continue
        value = table["values"][i][j]
        if not within(value, fresh[i][j], rel, abs_):
            out.append(f"{where}[{i}][{j}]: {value:g} vs fresh {fresh[i][j]:g}")
    return out


def _arc_disagreements(name: str, cell: dict, arc: dict, points: list, rel: float, abs_time: float) -> list:
    out, where = [], f"{name}/{arc['output']} from {arc['related_pin']}"
    timing = _lib_arc(cell, arc["output"], arc["related_pin"], "timing")
    power = _lib_arc(cell, arc["output"], arc["related_pin"], "internal_power")
    if timing is None or power is None:
        return [f"{where}: no single timing and internal_power group"]
    if timing.get("timing_sense") != arc["timing_sense"]:
        out.append(f"{where}: timing_sense {timing.get('timing_sense')} vs fresh {arc['timing_sense']}")
    for kind in TIMING_KINDS:
        out += _points_disagree(f"{where} {kind}", timing["tables"][kind], arc[kind], points, rel, abs_time)
    for kind in POWER_KINDS:
        out += _points_disagree(f"{where} {kind}", power["tables"][kind], arc[kind], points, rel, 0.0)
    return out


def _cell_disagreements(name: str, cell: dict, result: dict, rel: float, abs_time: float) -> list:
    points = [tuple(p) for p in result["points"]]
    out = []
    for arc in result["arcs"]:
        out += _arc_disagreements(name, cell, arc, points, rel, abs_time)
    for pin, fresh in result["hidden_power"].items():
        tables = _hidden(cell, pin)
        for kind in POWER_KINDS:
            for i, value in enumerate(fresh[kind]):
                if value is not None and not within(tables[kind]["values"][0][i], value, rel):
                    out.append(f"{name}/{pin} hidden {kind}[{i}]: {tables[kind]['values'][0][i]:g} "
                               f"vs fresh {value:g}")
    committed = {s["when"]: s["value"] for s in cell["leakage"]}
    fresh = {s["when"]: s["value"] for s in result["leakage"]}
    if set(committed) != set(fresh):
        out.append(f"{name}: leakage states {sorted(committed)} vs fresh {sorted(fresh)}")
    for when in sorted(set(committed) & set(fresh)):
        if not within(committed[when], fresh[when], rel):
            out.append(f"{name}: leakage when {when} {committed[when]:g} vs fresh {fresh[when]:g}")
    if not within(cell["cell_leakage_power"], result["cell_leakage_power"], rel):
        out.append(f"{name}: cell_leakage_power {cell['cell_leakage_power']:g} vs fresh "
                   f"{result['cell_leakage_power']:g}")
    return out


def result_disagreements(committed: dict, results: list, tolerance: str = "recharacterisation") -> list:
    """What in the `committed` Liberty (read_liberty data) differs from fresh characteriser results
    (zith.char.characterise, at all or some table points) beyond the spec tolerance: every table
    entry at the points the results measured, the hidden power at their slews, the unateness, the
    leakage of every state, and every cell of either side."""
    entry = spec.load("limits")["tolerances"][tolerance]
    rel, abs_time = float(entry["rel"]), in_time_unit(committed, float(entry["abs"]), entry["unit"])
    names = {r["cell"] for r in results}
    out = [f"cells {sorted(committed['cells'])} vs fresh {sorted(names)}"] if set(committed["cells"]) != names else []
    for result in results:
        if result["cell"] in committed["cells"]:
            out += _cell_disagreements(result["cell"], committed["cells"][result["cell"]], result, rel, abs_time)
    return out


def monotony_violations(lib: dict) -> list:
    """Delays must grow with load and with input slew, transitions with load; a value that falls
    along a row or column is reported."""
    out = []
    for name, cell in lib["cells"].items():
        for pin, data in cell["pins"].items():
            for arc in data["timing"]:
                for kind, table in arc["tables"].items():
                    rows = table["values"]
                    where = f"{name}/{pin} from {arc.get('related_pin')} {kind}"
                    for i, row in enumerate(rows):
                        for j in range(1, len(row)):
                            if row[j] <= row[j - 1]:
                                out.append(f"{where}[{i}][{j}] {row[j]:g} not above {row[j - 1]:g}"
                                           " (load)")
                    if kind in ("cell_rise", "cell_fall"):
                        for j in range(len(rows[0])):
                            for i in range(1, len(rows)):
                                if rows[i][j] <= rows[i - 1][j]:
                                    out.append(f"{where}[{i}][{j}] {rows[i][j]:g} not above "
                                               f"{rows[i - 1][j]:g} (slew)")
    return out
