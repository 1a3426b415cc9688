"""Comparisons of Liberty data: a committed Liberty file against one written afresh, line by line; a
characteriser result against the same run with finer steps; the monotony of timing tables. Each
returns a list of findings (empty when all agree)."""
import re
from pathlib import Path

from zith import spec
from zith.char.characterise import unit_scale
from zith.libertyfile import read_liberty

TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")


def within(value: float, reference: float, rel: float, abs_=0.0) -> bool:
    """value agrees with reference to `rel` relative or `abs_` absolute, whichever is looser
    (spec.Tolerance's rule)."""
    return spec.Tolerance(rel=rel, abs=abs_).allows(value, reference)


def in_time_unit(lib: dict, value: float, unit: str) -> float:
    """A time `value` given in `unit` ('ns', 'ps', 's') in the library's time unit."""
    return value * unit_scale(f"1{unit}") / unit_scale(lib["units"]["time"])


# ------------------------------------------------------------------ committed against fresh, line by line

ATTRIBUTE = re.compile(r"\s*(\w*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range",
                     "fall_capacitance_range", "cell_leakage_power", "max_capacitance",
                     "default_input_pin_cap", "default_inout_pin_cap")


def group_head(line: str) -> tuple:
    """(kind, argument) of a group header line 'kind (arg) {'."""
    m = re.match(r"\s*(\w+)\s*\(([^)]*)\)\s*\{", line)
    return (m.group(1), m.group(2).strip()) if m else (line.strip().rstrip("{").strip(), "")


def entry_type(stack: list, line: str, passive_template: str) -> str:
    """What the numbers of a Liberty line inside the groups `stack` ([(kind, argument)]) are: a
    figure's entry type ('cell_rise', 'hidden rise_power' for a table of the passive template,
    'capacitance', 'leakage_power', ...) or None for a line that must stay equal."""
    attr = ATTRIBUTE.match(line).group(1)
    kind, arg = stack[-1] if stack else ("", "")
    if kind in TIMING_KINDS + POWER_KINDS and (attr == "values" or line.strip().startswith('"')):
        return f"hidden {kind}" if arg == passive_template else kind
    if attr == "value" and kind == "leakage_power":
        return "leakage_power"
    return attr if attr in FIGURE_ATTRIBUTES else None


def liberty_lines(text: str, passive_template: str):
    """(line index, the groups it is in [(kind, argument)], its entry type or None, line) of every
    line of a Liberty text of our writer."""
    stack = []
    for n, line in enumerate(text.splitlines()):
        yield n, list(stack), entry_type(stack, line, passive_template), line
        if line.rstrip().endswith("{"):
            stack.append(group_head(line))
        elif line.strip() == "}" and stack:
            stack.pop()


def liberty_text_disagreements(committed: str, fresh: str, rel: float, abs_time: float,
                               passive_template: str) -> list:
    """Every difference between two Liberty texts of our writer: a line whose text (numbers masked)
    differs, a different line count, a number that differs where the line holds no figure, and a
    figure beyond its tolerance (time tables: rel or abs_time, whichever is looser; every other
    figure: rel). Each finding names the line, the entry type, the group path and both values."""
    a, b = committed.splitlines(), fresh.splitlines()
    out = [] if len(a) == len(b) else [f"line count {len(a)} vs fresh {len(b)}"]
    for (n, stack, kind, x), y in zip(liberty_lines(committed, passive_template), b):
        if NUMBER.sub("#", x) != NUMBER.sub("#", y):
            out.append(f"line {n + 1}: {x.strip()!r} vs fresh {y.strip()!r}")
            continue
        xs, ys = [float(v) for v in NUMBER.findall(x)], [float(v) for v in NUMBER.findall(y)]
        where = "/".join(f"{k}({v})" if v else k for k, v in stack)
        for k, (u, v) in enumerate(zip(xs, ys)):
            if kind is None:
                ok = u == v
            else:
                ok = within(u, v, rel, abs_time if kind in TIMING_KINDS else 0.0)
            if not ok:
                what = kind or "exact " + ATTRIBUTE.match(x).group(1)
                out.append(f"line {n + 1}: {what} {where} value {k}: {u:g} vs fresh {v:g}")
    return out


def passive_template() -> str:
    """The template our Liberty writer gives the tables of hidden power (spec/limits.json
    table_templates, as zith.views.liberty reads it)."""
    return spec.value("limits", "table_templates")["passive"]


def liberty_file_disagreements(committed, fresh, tolerance: str = "recharacterisation") -> list:
    """liberty_text_disagreements of two Liberty files at the spec tolerance (spec/limits.json)."""
    entry = spec.load("limits")["tolerances"][tolerance]
    lib = read_liberty(fresh)
    abs_time = in_time_unit(lib, float(entry["abs"]), entry["unit"])
    return liberty_text_disagreements(Path(committed).read_text(), Path(fresh).read_text(),
                                      float(entry["rel"]), abs_time, passive_template())


# ------------------------------------------------------------------ the method against a finer step

FIGURE_UNITS = {"cell_rise": "ns", "cell_fall": "ns", "rise_transition": "ns", "fall_transition": "ns",
                "rise_power": "pj", "fall_power": "pj", "hidden": "pj", "cap": "pf", "leakage": None}


def _refined_allows(kind: str, value: float, reference: float, tol: dict) -> bool:
    unit = FIGURE_UNITS[kind]
    return within(value, reference, tol["rel"], tol[f"abs_{unit}"] if unit else 0.0)


def refinement_pairs(method: dict, refined: dict, leakage: bool = True):
    """(entry type, where, method value, refined value) of every figure both results hold: table
    entries (the default groups' and every condition's), hidden power, pin capacitance (mean and range ends) and, if `leakage`, each state's."""
    name = method["cell"]
    for a, b in zip(method["arcs"], refined["arcs"]):
        groups = [("", a, b)] + [(f" when {sorted(ca['side_inputs'].items())}", ca["tables"], cb["tables"])
                                 for ca, cb in zip(a["conditions"], b["conditions"])]
        for when, ta, tb in groups:
            for kind in TIMING_KINDS + POWER_KINDS:
                for i, (ra, rb) in enumerate(zip(ta.get(kind, []), tb.get(kind, []))):
                    for j, (u, v) in enumerate(zip(ra, rb)):
                        if u is not None and v is not None:
                            yield kind, f"{name} {a['related_pin']}->{a['output']}{when} {kind}[{i}][{j}]", u, v
    for pin in method["hidden_power"]:
        for kind in POWER_KINDS:
            for i, (u, v) in enumerate(zip(method["hidden_power"][pin][kind], refined["hidden_power"][pin][kind])):
                if u is not None and v is not None:
                    yield "hidden", f"{name} {pin} hidden {kind}[{i}]", u, v
    for pin, caps in method["pin_caps"].items():
        other = refined["pin_caps"][pin]
        for key in ("rise", "fall", "capacitance"):
            yield "cap", f"{name} {pin} {key} capacitance", caps[key], other[key]
        for key in ("rise_range", "fall_range"):
            for end, (u, v) in enumerate(zip(caps[key], other[key])):
                yield "cap", f"{name} {pin} {key}[{end}]", u, v
    if leakage:
        finer_leak = {s["when"]: s["value"] for s in refined["leakage"]}
        for s in method["leakage"]:
            yield "leakage", f"{name} leakage when {s['when']}", s["value"], finer_leak[s["when"]]


def refinement_disagreements(method: dict, refined: dict, tol: dict, leakage: bool = True) -> list:
    """Where a characteriser result differs from the same cell's result with finer steps beyond
    spec/char.json finer_step_tolerance (refinement_pairs' figures)."""
    return [f"{where}: {u:g} vs finer {v:g}" for kind, where, u, v in refinement_pairs(method, refined, leakage)
            if not _refined_allows(kind, u, v, tol)]


def monotony_violations(lib: dict) -> list:
    """Delays must grow with load and with input slew, transitions with load; a value that falls
    along a row or column is reported."""
    out = []
    for name, cell in lib["cells"].items():
        for pin, data in cell["pins"].items():
            for arc in data["timing"]:
                for kind, table in arc["tables"].items():
                    rows = table["values"]
                    when = f" when {arc['when']}" if arc.get("when") else ""
                    where = f"{name}/{pin} from {arc.get('related_pin')}{when} {kind}"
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
