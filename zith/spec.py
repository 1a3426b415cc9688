"""Loaders for the project's own choices in spec/*.json (corners, RC pairing, SDC values, limits).

Each value there carries a one-line `why`; code reads the value, never retypes it.
"""
import json
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from zith import cli, kit, NotFound

SPEC = Path(__file__).resolve().parents[1] / "spec"


@lru_cache(maxsize=None)
def load(name: str, folder: Path = SPEC) -> dict:
    """spec/<name>.json as a dict, e.g. load('limits')."""
    return json.loads((Path(folder) / f"{name}.json").read_text())


def value(name: str, key: str, folder: Path = SPEC):
    """The `value` of an entry written as {"value": …, "why": …}, e.g. value('limits', 'max_capacitance_pf')."""
    return load(name, folder)[key]["value"]


def corners(folder: Path = SPEC) -> dict:
    """Corner name -> {process, model_section, voltage, temperature, rc, kit_liberty}."""
    return load("corners", folder)["corners"]


def default_corners(folder: Path = SPEC) -> list:
    return list(load("corners", folder)["default"])


def past_kit_range(temperatures, folder: Path = SPEC) -> list:
    """The temperatures (C) outside the range the kit characterises (corners.json kit_range_c), where
    its models are used past that range."""
    low, high = load("corners", folder)["kit_range_c"]["value"]
    return [t for t in temperatures if not low <= t <= high]


def corner_name(process: str, voltage: float, temperature: int) -> str:
    """'ss', 1.08, -40 -> 'ss_1p08V_m40C' (the form of corners.json's names)."""
    temp = f"m{-temperature}" if temperature < 0 else f"{temperature}"
    return f"{process}_{voltage:.2f}V_{temp}C".replace(".", "p")


def sweep_corners(folder: Path = SPEC) -> dict:
    """Every corner of `make sweep` (all processes x temperatures) by name, in the form of corners()."""
    sweep = load("corners", folder)["sweep"]
    found = {}
    for process, entry in sweep["processes"].items():
        for temp in sweep["temperatures"]:
            name = corner_name(process, entry["voltage"], temp)
            found[name] = {"process": process, "model_section": entry["model_section"],
                           "voltage": entry["voltage"], "temperature": temp,
                           "rc": rc_set_of(process, folder)}
    return found


def calibration_corners(folder: Path = SPEC) -> dict:
    """The kit's Liberty corners of zith.views.calibrate ('typ', 'slow'), in the form of corners()."""
    return load("corners", folder)["calibration"]["corners"]


def corner(name: str, folder: Path = SPEC) -> dict:
    """A named corner (corners.json), a sweep corner such as 'fs_1p20V_150C' or a calibration
    corner ('typ', 'slow')."""
    known = {**sweep_corners(folder), **calibration_corners(folder), **corners(folder)}
    if name not in known:
        raise NotFound(f"no corner {name!r} in {folder}/corners.json (named: {', '.join(corners(folder))}; "
                       f"calibration: {', '.join(calibration_corners(folder))}; "
                       f"sweep: {', '.join(sweep_corners(folder))})")
    return known[name]


def rc_set_of(corner_or_process: str, folder: Path = SPEC) -> str:
    """The RC set ('typ') a corner or sweep process is extracted with."""
    pairing = load("rc", folder)["pairing"]
    if corner_or_process not in pairing:
        raise NotFound(f"no RC pairing for {corner_or_process!r} in {folder}/rc.json")
    return pairing[corner_or_process]["rc"]


def rc_files(rc_set: str, folder: Path = SPEC) -> dict:
    """Paths of an RC set: itf and openrcx_rules in the kit, orfs_* in the ORFS platform (NoKit if missing)."""
    sets = load("rc", folder)["sets"]
    if rc_set not in sets:
        raise NotFound(f"RC set {rc_set!r} is not in {folder}/rc.json (has {sorted(sets)})")
    entry = sets[rc_set]
    return {"itf": kit.in_kit(entry["itf"]),
            "openrcx_rules": kit.in_kit(entry["openrcx_rules"]),
            "orfs_set_rc": kit.orfs_platform(entry["orfs_set_rc"]),
            "orfs_rcx_rules": kit.orfs_platform(entry["orfs_rcx_rules"])}


UNMET = SPEC.parent / "UNMET.md"
# the kinds of debt UNMET.md holds, in its order
UNMET_KINDS = ("cell", "figure", "view", "fault", "later")
UNMET_COLUMNS = ("kind", "item", "wanted", "measured", "source", "reason", "issue")


def unmet(path: Path = UNMET) -> list:
    """The rows of UNMET.md (the one list of what the library owes) as {column heading: cell text}."""
    lines = [l.strip() for l in Path(path).read_text().splitlines() if l.strip().startswith("|")]
    if not lines:
        return []
    heads = [h.strip() for h in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[1:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if all(set(c) <= set("-: ") for c in cells):
            continue
        rows.append(dict(zip(heads, cells)))
    return rows


def owed_cells(folder: Path = SPEC) -> list:
    """Every cell the library plan (spec/plan.json) owes: each type in each drive, `zith_<type>_<drive>`."""
    plan = load("plan", folder)
    return [f"zith_{t}_{d}" for t in plan["types"]["value"] for d in plan["drives"]["value"]]


def later_items(folder: Path = SPEC) -> list:
    """The later releases' items of the library plan."""
    return list(load("plan", folder)["later"]["value"])


def cells_named(text: str) -> set:
    """The cell names `zith_<type>_<drive>` a piece of UNMET.md text names."""
    return set(re.findall(r"\bzith_[a-z0-9]+_[0-9]+\b", text))


def unmet_problems(rows: list, catalogue_cells: list, folder: Path = SPEC) -> list:
    """Why UNMET.md (rows: `unmet()`) is not the library's whole debt, one line each: a row of an
    unknown kind or with an empty column; an owed cell with neither a catalogue entry nor a cell row; a
    catalogue cell (one that got here has passed every stage) that still has a cell row; a cell row for
    a cell the plan does not owe; a later item with no row."""
    found = []
    for n, row in enumerate(rows, 1):
        if tuple(row) != UNMET_COLUMNS:
            found.append(f"row {n}: columns {list(row)}, not {list(UNMET_COLUMNS)}")
            continue
        if row["kind"] not in UNMET_KINDS:
            found.append(f"row {n} ({row['item']}): kind {row['kind']!r}, not one of {', '.join(UNMET_KINDS)}")
        found += [f"row {n} ({row['item']}): no {col}" for col in UNMET_COLUMNS if not row[col]]
    cell_rows = [r for r in rows if r.get("kind") == "cell"]
    listed = set().union(*(cells_named(r["item"]) for r in cell_rows)) if cell_rows else set()
    owed = owed_cells(folder)
    found += [f"{c} is owed (spec/plan.json) but has neither a folder in cells/ nor a cell row"
              for c in owed if c not in catalogue_cells and c not in listed]
    found += [f"{c} is in the catalogue and has passed every stage, but still has a cell row"
              for c in sorted(listed) if c in catalogue_cells]
    found += [f"{c} has a cell row but the plan (spec/plan.json) does not owe it"
              for c in sorted(listed) if c not in owed]
    later = [r["item"] for r in rows if r.get("kind") == "later"]
    found += [f"the later item {item!r} (spec/plan.json) has no later row"
              for item in later_items(folder) if item not in later]
    return found


def slow_to_generate(cells: list, rows: list) -> set:
    """The cells UNMET.md (rows: `unmet()`) lists as slower to generate than their goal."""
    return {name for name in cells for r in rows
            if name in r.get("item", "") and "generation time" in r.get("item", "")}


def width_goal(cell: str, folder: Path = SPEC):
    """The cell's width goal in sites (spec/widths.json), or None when it has none."""
    entry = load("widths", folder).get(cell)
    return entry["value"] if isinstance(entry, dict) else None


def width_reference(cell: str, folder: Path = SPEC):
    """The kit cell the cell's width goal is scaled from (spec/widths.json kit_reference), or None."""
    entry = load("widths", folder).get(cell)
    return entry.get("kit_reference") if isinstance(entry, dict) else None


def scaled_goal(reference_sites: int, reference_devices: int, devices: int) -> int:
    """A width goal from a kit reference: its sites per device times the cell's devices, rounded down
    (a cell of as many devices as the reference gets the reference's width)."""
    return reference_sites * devices // reference_devices


def width_goal_problem(cell: str, sites: int, goal: int, rows: list):
    """Why a cell's drawn width and UNMET.md disagree, or None: a width within its goal has no row
    there; a wider one has exactly one, whose measured figure is the width drawn."""
    mine = [r for r in rows if cell in r.get("item", "") and "width" in r.get("item", "")]
    if sites <= goal:
        return f"{cell} meets its goal ({sites} <= {goal} sites) but UNMET.md still lists it" if mine else None
    if len(mine) != 1:
        return f"{cell} is {sites} sites, its goal {goal}: UNMET.md needs one row for it, has {len(mine)}"
    measured = mine[0].get("measured", "").split()
    if not measured or measured[0] != str(sites):
        return f"{cell} is {sites} sites but UNMET.md says {mine[0].get('measured')!r}"
    return None


def sdc(folder: Path = SPEC) -> dict:
    """SDC entry -> value (ns, pF, cell names), without the reasons."""
    return {k: v["value"] for k, v in load("sdc", folder).items() if isinstance(v, dict) and "value" in v}


@dataclass(frozen=True)
class Tolerance:
    rel: float
    abs: float

    def band(self, reference: float) -> float:
        """The largest difference from `reference` allowed: rel of it, or abs where that is larger."""
        return max(self.rel * abs(reference), self.abs)

    def allows(self, measured: float, reference: float) -> bool:
        # 1e-9 of slack so that a value exactly at the limit is not lost to binary rounding
        return abs(measured - reference) <= self.band(reference) * (1 + 1e-9)


def tolerance(name: str, folder: Path = SPEC) -> Tolerance:
    """A gate's tolerance from spec/limits.json, e.g. tolerance('resimulation')."""
    entry = load("limits", folder)["tolerances"][name]
    return Tolerance(rel=float(entry["rel"]), abs=float(entry["abs"]))



# ---- do the project's files follow the spec? Each returns a list of differences (empty = agrees) ----
def rc_problems(folder: Path = SPEC) -> list:
    """Corners or sweep processes without an RC set, a corners.json `rc` that disagrees with
    rc.json, or a set whose files are missing (raises NoKit for those)."""
    problems = []
    named = corners(folder)
    for name in list(named) + list(load("corners", folder)["sweep"]["processes"]):
        try:
            rc = rc_set_of(name, folder)
        except KeyError as err:
            problems.append(str(err).strip('"'))
            continue
        if name in named and named[name].get("rc") != rc:
            problems.append(f"{name}: corners.json says rc {named[name].get('rc')!r}, rc.json {rc!r}")
        if rc not in load("rc", folder)["sets"]:
            problems.append(f"{name}: RC set {rc!r} is not defined in rc.json")
    for rc in load("rc", folder)["sets"]:
        rc_files(rc, folder)
    return problems


_SDC_OPTIONS_WITH_ARGUMENT = {"-from", "-to", "-through", "-clock", "-reference_pin", "-lib_cell", "-pin",
                              "-library", "-from_pin", "-to_pin", "-cell_check", "-rise_from", "-fall_from",
                              "-rise_to", "-fall_to", "-pin_load", "-wire_load"}


def _tcl_words(line: str) -> list:
    """Words of one Tcl command line, a [...] or {...} group kept as one word."""
    words, depth, word = [], 0, ""
    for ch in line:
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += ch
    return words + ([word] if word else [])


def sdc_commands(text: str) -> list:
    """(command, words) of an SDC, with `set name value` variables substituted."""
    variables, commands = {}, []
    for raw in text.replace("\\\n", " ").splitlines():
        line = raw.split("#", 1)[0].strip() if not raw.lstrip().startswith("#") else ""
        if not line:
            continue
        words = _tcl_words(line)
        words = [variables.get(w[1:], w) if w.startswith("$") else w for w in words]
        if words[0] == "set" and len(words) == 3:
            variables[words[1]] = words[2]
        commands.append((words[0], words[1:]))
    return commands


def _number_argument(words: list):
    skip = False
    for w in words:
        if skip:
            skip = False
        elif w in _SDC_OPTIONS_WITH_ARGUMENT:
            skip = True
        elif not w.startswith("-"):
            try:
                return float(w)
            except ValueError:
                continue
    return None


def _option(words: list, name: str):
    return words[words.index(name) + 1] if name in words[:-1] else None


def sdc_differences(text: str, folder: Path = SPEC) -> list:
    """Where an SDC's values differ from spec/sdc.json (every entry must appear, each time with its value)."""
    want = sdc(folder)
    found = {}
    for command, words in sdc_commands(text):
        if command in ("set_input_delay", "set_output_delay", "set_load"):
            key = {"set_input_delay": "input_delay_ns", "set_output_delay": "output_delay_ns",
                   "set_load": "load_pf"}[command]
            found.setdefault(key, []).append(_number_argument(words))
        elif command == "set_driving_cell":
            found.setdefault("driving_cell", []).append(_option(words, "-lib_cell"))
            found.setdefault("driving_pin", []).append(_option(words, "-pin"))
        elif command == "set_timing_derate":
            for side in ("early", "late"):
                if f"-{side}" in words:
                    found.setdefault(f"derate_{side}", []).append(_number_argument(words))
    problems = []
    for key, value in want.items():
        seen = found.get(key)
        if not seen:
            problems.append(f"{key}: the SDC sets none (spec {value})")
        elif any(v != value for v in seen):
            problems.append(f"{key}: the SDC sets {seen}, spec {value}")
    return problems


def make_variables(text: str) -> dict:
    """NAME -> value text of a config.mk's assignments (=, :=, ?=, += joined), `export` dropped; each
    branch of an ifeq counts."""
    found = {}
    for line in text.replace("\\\n", " ").splitlines():
        m = re.match(r"\s*(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(\+|:|\?)?=\s*(.*)$", line.split("#", 1)[0])
        if m:
            name, op, value = m.groups()
            found[name] = (found.get(name, "") + " " + value).strip() if op == "+" or name in found else value.strip()
    return found


def config_differences(text: str, folder: Path = SPEC) -> list:
    """Where a block's config.mk leaves the spec: platform, RC set of the nominal corner, Liberty corners."""
    found = make_variables(text)
    problems = []
    if found.get("PLATFORM") != kit.KIT_NAME:
        problems.append(f"PLATFORM is {found.get('PLATFORM')!r}, not {kit.KIT_NAME!r}")
    typ = load("rc", folder)["sets"][rc_set_of(default_corners(folder)[0], folder)]
    for var, wanted in (("SET_RC_TCL", typ["orfs_set_rc"]), ("RCX_RULES", typ["orfs_rcx_rules"])):
        if var in found and not found[var].endswith(wanted):
            problems.append(f"{var} is {found[var]!r}: spec/rc.json pairs the corners with {wanted}")
    if "ADDITIONAL_LIBS" in found:
        problems.append("ADDITIONAL_LIBS is ignored on ihp-sg13g2: use ADDITIONAL_TYP_LIBS (and _SLOW_/_FAST_)")
    for var, corner_name in (("ADDITIONAL_TYP_LIBS", default_corners(folder)[0]),
                             ("ADDITIONAL_SLOW_LIBS", _slow_corner(folder))):
        for lib in re.findall(r"zith_(\S+?)\.lib", found.get(var, "")):
            if lib != corner_name:
                problems.append(f"{var} names zith_{lib}.lib, the spec's corner for it is {corner_name}")
    return problems


def _slow_corner(folder: Path = SPEC) -> str:
    return next(n for n, c in corners(folder).items() if c["process"] == "ss")


def liberty_differences(lib: dict, corner_name: str, folder: Path = SPEC) -> list:
    """Where a Liberty (as zith.libertyfile.read_liberty gives it) leaves the corner and limits."""
    want = corner(corner_name, folder)
    limits = load("limits", folder)
    problems = []
    conditions = list(lib["operating_conditions"].values())
    if len(conditions) != 1:
        problems.append(f"{len(conditions)} operating_conditions groups, expected one")
    for cond in conditions[:1]:
        for key in ("voltage", "temperature"):
            if cond.get(key) != want[key]:
                problems.append(f"operating_conditions {key} {cond.get(key)}, corner {corner_name} says {want[key]}")
    for key in ("voltage", "temperature"):
        if lib["nom"][key] != want[key]:
            problems.append(f"nom_{key} {lib['nom'][key]}, corner {corner_name} says {want[key]}")
    if lib["default_max_transition"] != limits["max_transition_ns"]["value"]:
        problems.append(f"default_max_transition {lib['default_max_transition']}, "
                        f"spec {limits['max_transition_ns']['value']}")
    units = {"time": "1ns", "capacitance": "1pf", "voltage": "1V"}
    for key, text in units.items():
        if (lib["units"][key] or "").replace(" ", "").lower() != text.lower():
            problems.append(f"{key} unit {lib['units'][key]!r}, spec {text}")
    th = limits["thresholds_pct"]
    for key, value in lib["thresholds"].items():
        expected = th["delay"] if key.startswith(("input", "output")) else th[key.rsplit("_", 3)[0]]
        if value != expected:
            problems.append(f"{key} {value}, spec {expected}")
    slews, loads = limits["index_slew_ns"]["value"], limits["index_load_pf"]["value"]
    for name, template in lib["templates"].items():
        if template.get("variable_1") not in ("input_net_transition", "input_transition_time"):
            continue  # constraint templates index other quantities
        if template.get("index_1") != slews:
            problems.append(f"template {name} index_1 {template.get('index_1')}, spec {slews}")
        if "index_2" in template and template["index_2"] != loads:
            problems.append(f"template {name} index_2 {template['index_2']}, spec {loads}")
    ceiling = limits["max_capacitance_pf"]["value"]
    for cell_name, cell_data in lib["cells"].items():
        for pin, data in cell_data["pins"].items():
            if data.get("direction") != "output":
                continue
            cap = data.get("max_capacitance")
            if cap is None or not loads[0] <= cap <= ceiling:
                problems.append(f"{cell_name}/{pin} max_capacitance {cap}, spec {loads[0]} .. {ceiling}")
            if data.get("max_transition", limits["max_transition_ns"]["value"]) > limits["max_transition_ns"]["value"]:
                problems.append(f"{cell_name}/{pin} max_transition {data['max_transition']} past the spec")
    return problems


def main(argv=None) -> int:
    """`python -m zith.spec default-corners` prints the default corners' names, one a line (for make);
    `python -m zith.spec value ci ci_wall_s` prints one entry's value (for .ci/run)."""
    args = sys.argv[1:] if argv is None else argv
    lists = {"default-corners": default_corners}
    if len(args) == 3 and args[0] == "value":
        try:
            print(value(args[1], args[2]))
        except (OSError, KeyError, TypeError):
            raise NotFound(f"spec/{args[1]}.json has no entry {args[2]!r} with a value") from None
        return 0
    if len(args) != 1 or args[0] not in lists:
        print(f"usage: python -m zith.spec {{{'|'.join(lists)}}} | value NAME KEY", file=sys.stderr)
        return 2
    print("\n".join(lists[args[0]]()))
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
