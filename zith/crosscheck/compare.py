"""A Liberty cell against the bench: every entry type, each within its tolerance of spec/limits.json.

    report = check(library.read(path), bench)
    report.problems()          # [] when every entry agrees
    worst(report)              # {entry type: the Deviation of largest relative size}

Entry types: delay (cell_rise, cell_fall), transition (rise_transition, fall_transition),
rise_power, fall_power (the arcs' internal power), hidden_power (input pins' internal power),
pin_capacitance (the means against the conventions' mean of the bench's samples, the range's ends
against the bench's smallest and largest sample), leakage (per `when` and cell_leakage_power).
Tables are compared at bench.POINTS. Every edge is in the default group, compared with the
pointwise maximum over its side-input cases for timing (delay and transition each their own) and
the pointwise mean for internal power (a single case: that case). Every case of an edge that
several cases sensitise has a `when` group, holding every edge that case sensitises, each compared
with that case's measurement (the conventions of bench's docstring). Structural findings (arcs,
groups and their `when`/`sdf_cond`, observed timing sense, leakage `when` states, missing or extra
tables, thresholds, the header defaults against the kit Liberty of the corner) are problems of
their own.
"""
import itertools
import math
import re
from dataclasses import dataclass, field

from zith import kit, spec
from zith.crosscheck.bench import POINTS, Bench, thresholds
from zith.crosscheck.cell_logic import LogicError, boolean
from zith.crosscheck.library import POWER_TABLES, Library, LibertyError, kit_defaults, unit

ENTRY_TYPES = ("delay", "transition", "rise_power", "fall_power", "hidden_power",
               "pin_capacitance", "leakage")
TOLERANCE = {"delay": "resimulation", "transition": "resimulation",
             "rise_power": "resimulation_power", "fall_power": "resimulation_power",
             "hidden_power": "resimulation_hidden_power", "pin_capacitance": "pin_capacitance",
             "leakage": "resimulation_leakage"}
QUANTITY = {"delay": "time", "transition": "time", "rise_power": "energy", "fall_power": "energy",
            "hidden_power": "energy", "pin_capacitance": "capacitance", "leakage": "leakage_power"}
_SDF_TERM = re.compile(r"^\s*(\w+)\s*==\s*1'b([01])\s*$")


@dataclass
class Deviation:
    """One Liberty value against the bench (both in the Liberty's units). `key` locates the value
    in the Liberty: ("timing" | "internal_power", output, related, when,
    table, (i, j)) with when None for the default group, ("hidden", pin, table, (i,)),
    ("pin", pin, attribute), ("range", pin, edge, 0 | 1), ("leakage", when) or
    ("cell_leakage_power",)."""
    entry: str
    where: str
    liberty: float
    bench: float
    ok: bool
    key: tuple = ()

    @property
    def rel(self) -> float:
        return (self.liberty - self.bench) / abs(self.bench) if self.bench else float("inf")

    def __str__(self) -> str:
        return (f"{self.where}: Liberty {self.liberty:.6g}, bench {self.bench:.6g} "
                f"({self.rel:+.2%})")


@dataclass
class Report:
    cell: str
    corner: str
    deviations: list = field(default_factory=list)
    findings: list = field(default_factory=list)

    def problems(self) -> list:
        return self.findings + [f"{d.entry}: {d}" for d in self.deviations if not d.ok]


# ------------------------------------------------------------------ group kinds

@dataclass(frozen=True)
class GroupKind:
    """What a timing or internal_power group holds per output edge, and how its default group
    combines the cases: {table name: (entry type, bench figure)} and a combiner of values."""
    name: str
    tables: callable        # edge -> {table name: (entry type, figure)}
    combine: callable       # [values of the cases] -> the default's value


def timing_tables(edge: str) -> dict:
    return {f"cell_{edge}": ("delay", "delay"), f"{edge}_transition": ("transition", "transition")}


def power_tables(edge: str) -> dict:
    return {f"{edge}_power": (f"{edge}_power", "energy")}


def mean(values: list) -> float:
    return sum(values) / len(values)


TIMING = GroupKind("timing", timing_tables, max)
POWER = GroupKind("internal_power", power_tables, mean)


def side_cases(names: tuple) -> list:
    """Every side-input case over `names`: ((name, level), ...)."""
    return [tuple(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def when_case(when: str, names: tuple) -> tuple:
    """The one side-input case over `names` in which Liberty condition `when` holds; LogicError
    when it names another pin or holds in none or several."""
    holds = boolean(when, names)
    found = [case for case in side_cases(names) if holds(dict(case))]
    if len(found) != 1:
        raise LogicError(f"`when` {when!r} holds in {len(found)} side-input cases, not one")
    return found[0]


def sdf_case(sdf_cond: str) -> tuple:
    """((name, level), ...) of an sdf_cond like "(A1 == 1'b1 && A2 == 1'b0)"."""
    body = sdf_cond.strip()
    if body.startswith("(") and body.endswith(")"):
        body = body[1:-1]
    out = []
    for term in body.split("&&"):
        m = _SDF_TERM.match(term)
        if not m:
            raise LogicError(f"cannot read {term.strip()!r} of sdf_cond {sdf_cond!r}")
        out.append((m.group(1), int(m.group(2))))
    return tuple(out)


class _Checker:
    def __init__(self, lib: Library, bench: Bench):
        self.lib, self.bench = lib, bench
        self.cell = lib.cells.get(bench.cell)
        self.report = Report(bench.cell, bench.corner)

    def find(self, text: str) -> None:
        self.report.findings.append(f"{self.bench.cell} {self.bench.corner}: {text}")

    def deviation(self, entry: str, key: tuple, where: str, liberty: float, bench_si: float) -> Deviation:
        bench = bench_si / self.lib.units[QUANTITY[entry]]
        return Deviation(entry, f"{self.bench.cell} {self.bench.corner} {where}", liberty, bench,
                         tolerance(self.lib, entry, key).allows(liberty, bench), key)

    def compare(self, entry: str, key: tuple, where: str, liberty: float, bench_si: float) -> None:
        self.report.deviations.append(self.deviation(entry, key, where, liberty, bench_si))

    def point(self, i: int, j: int) -> tuple:
        """(slew, load) of grid point (i, j) in the Liberty's units."""
        return (self.bench.slews[i] / self.lib.units["time"],
                self.bench.loads[j] / self.lib.units["capacitance"])

    # -------------------------------------------------------------- arcs

    def arcs(self) -> None:
        logic = self.bench.logic
        for output in logic.outputs:
            pin = self.cell.pins.get(output)
            if pin is None or pin.direction != "output":
                self.find(f"no output pin {output}")
                continue
            moving = sorted({k[0] for k in self.bench.switching if k[1] == output})
            timing, power = {}, {}
            for group in pin.timing:
                timing.setdefault(group.related_pin, []).append(group)
            for group in pin.power:
                power.setdefault(group.related_pin, []).append(group)
            if sorted(timing) != moving:
                self.find(f"{output} has timing arcs from {sorted(timing)}, the bench sees "
                          f"{moving} move it")
            for related in moving:
                contexts = {edge: self.bench.switching[(related, output, edge)]
                            for edge in ("rise", "fall")
                            if (related, output, edge) in self.bench.switching}
                for group in timing.get(related, []):
                    self.sense(related, output, group)
                self.groups(TIMING, related, output, contexts, timing.get(related, []))
                self.groups(POWER, related, output, contexts, power.get(related, []))

    def sense(self, related: str, output: str, group) -> None:
        seen = self.bench.senses[(related, output)]
        observed = seen.copy().pop() if len(seen) == 1 else "non_unate"
        if group.timing_sense != observed:
            self.find(f"{related}->{output}{self.label(group)} timing_sense {group.timing_sense}: "
                      f"the bench sees {observed} (its {', '.join(sorted(seen))} edges)")

    @staticmethod
    def label(group) -> str:
        return f" when {group.when}" if group.when is not None else ""

    def cases(self, related: str, contexts: dict) -> dict:
        """{edge: {side-input case: its state}} of one arc."""
        logic = self.bench.logic
        return {edge: {logic.side(state, related): state for state in by_state}
                for edge, by_state in contexts.items()}

    def groups(self, kind: GroupKind, related: str, output: str, contexts: dict, groups: list) -> None:
        """One arc's timing or internal_power groups: a default group holding every edge, a
        `when` group per side-input case of every edge that several cases sensitise, holding every
        edge its case sensitises (one that moves in that case alone too: a tool that finds a
        `when` true leaves the default group aside, so the group holds all that moves there)."""
        cases = self.cases(related, contexts)
        conditioned = {case for by_case in cases.values() if len(by_case) > 1 for case in by_case}
        wanted = {}                          # conditioned case -> the edges it sensitises
        for edge, by_case in cases.items():
            for case in by_case:
                if case in conditioned:
                    wanted.setdefault(case, []).append(edge)
        defaults = [g for g in groups if g.when is None]
        if len(defaults) != 1:
            self.find(f"{related}->{output}: {len(defaults)} {kind.name} groups without `when`, "
                      f"expected one")
        else:
            reference = {edge: self.combined(kind, by_state) for edge, by_state in contexts.items()}
            self.tables(kind, related, output, defaults[0], reference)
        found = {}
        for group in groups:
            if group.when is None:
                continue
            case = self.case_of(kind, related, output, group)
            if case is None:
                continue
            if case in found or case not in wanted:
                why = ("twice" if case in found
                       else "names no case of an edge that several cases sensitise")
                self.find(f"{related}->{output} {kind.name} group when {group.when}: {why}")
                continue
            found[case] = group
            reference = {edge: contexts[edge][cases[edge][case]] for edge in wanted[case]}
            self.tables(kind, related, output, group, reference)
        for case in wanted:
            if case not in found:
                side = " ".join(f"{p}={v}" for p, v in case)
                self.find(f"{related}->{output} has no {kind.name} group for the side-input case "
                          f"{side} (its {'/'.join(wanted[case])} edges)")

    def case_of(self, kind: GroupKind, related: str, output: str, group):
        """The side-input case a `when` group names (its sdf_cond the same case, for timing), or
        None with a finding."""
        names = tuple(p for p in self.bench.logic.inputs if p != related)
        where = f"{related}->{output} {kind.name} group when {group.when}"
        try:
            case = when_case(group.when, names)
            if kind is TIMING:
                if group.sdf_cond is None:
                    raise LogicError("no sdf_cond")
                if dict(sdf_case(group.sdf_cond)) != dict(case):
                    raise LogicError(f"sdf_cond {group.sdf_cond!r} names another case")
        except LogicError as err:
            self.find(f"{where}: {err}")
            return None
        return case

    def combined(self, kind: GroupKind, by_state: dict) -> dict:
        """{point: {figure: the default's value}}: each figure combined over the cases."""
        points = set.intersection(*(set(p) for p in by_state.values()))
        return {point: {figure: kind.combine([per[point][figure] for per in by_state.values()])
                        for figure in next(iter(by_state.values()))[point]}
                for point in points}

    def tables(self, kind: GroupKind, related: str, output: str, group, reference: dict) -> None:
        """The tables of one group against `reference` ({edge: {point: figures}}): the tables of
        those edges present, no table of another edge."""
        label = self.label(group)
        expected = {name: (edge, entry, figure) for edge in reference
                    for name, (entry, figure) in kind.tables(edge).items()}
        every = {name for edge in ("rise", "fall") for name in kind.tables(edge)}
        for name in sorted(every):
            if (name in group.tables) != (name in expected):
                state = "holds" if name in group.tables else "lacks"
                self.find(f"{related}->{output}{label} {kind.name} {state} {name}")
        for name, (edge, entry, figure) in expected.items():
            table = group.tables.get(name)
            for (i, j) in POINTS if table is not None else ():
                try:
                    value = table.at(*self.point(i, j))
                except LibertyError as err:
                    self.find(f"{related}->{output}{label} {name}: {err}")
                    continue
                self.compare(entry, (kind.name, output, related, group.when, name, (i, j)),
                             f"{related}->{output}{label} {name}({i},{j})", value,
                             reference[edge][(i, j)][figure])

    # -------------------------------------------------------------- input pins

    def inputs(self) -> None:
        for name in self.bench.logic.inputs:
            pin = self.cell.pins.get(name)
            if pin is None or pin.direction != "input":
                self.find(f"no input pin {name}")
                continue
            self.hidden_power(name, pin)
            for edge in ("rise", "fall"):
                self.capacitance(name, pin, edge)
            both = [pin.attributes.get(f"{e}_capacitance") for e in ("rise", "fall")]
            if None not in both and "capacitance" in pin.attributes:
                self.compare("pin_capacitance", ("pin", name, "capacitance"),
                             f"{name} capacitance against its rise/fall mean",
                             pin.attributes["capacitance"],
                             sum(both) / 2 * self.lib.units["capacitance"])

    def hidden_power(self, name: str, pin) -> None:
        groups = [g for g in pin.power if g.related_pin is None]
        wanted = {e: self.bench.hidden.get((name, e)) for e in ("rise", "fall")}
        if not groups:
            if any(wanted.values()):
                self.find(f"{name} has no internal_power group for its hidden edges")
            return
        if len(groups) > 1:
            self.find(f"{name} has {len(groups)} internal_power groups without related_pin")
            return
        for edge, table_name in zip(("rise", "fall"), POWER_TABLES):
            table = groups[0].tables.get(table_name)
            if (table is None) != (not wanted[edge]):
                self.find(f"{name} hidden {table_name}: Liberty {'lacks' if table is None else 'has'}"
                          f" it, the bench finds {len(wanted[edge] or {})} slews of quiet edges")
                continue
            if table is None:
                continue
            for i, energy in sorted(wanted[edge].items()):
                try:
                    value = table.at(self.point(i, 0)[0])
                except LibertyError as err:
                    self.find(f"{name} hidden {table_name}: {err}")
                    continue
                self.compare("hidden_power", ("hidden", name, table_name, (i,)),
                             f"{name} hidden {table_name}({i})", value, energy)

    def capacitance(self, name: str, pin, edge: str) -> None:
        samples = self.bench.caps.get((name, edge), [])
        mean_key, range_key = f"{edge}_capacitance", f"{edge}_capacitance_range"
        if mean_key not in pin.attributes or range_key not in pin.attributes:
            self.find(f"{name} lacks {mean_key} or {range_key}")
            return
        lo, hi = pin.attributes[range_key]
        value = pin.attributes[mean_key]
        if not lo <= value <= hi:
            self.find(f"{name} {mean_key} {value:g} outside its own range ({lo:g}, {hi:g})")
        values = [s[2] for s in samples]
        self.compare("pin_capacitance", ("range", name, edge, 0), f"{name} {range_key} min", lo,
                     min(values))
        self.compare("pin_capacitance", ("range", name, edge, 1), f"{name} {range_key} max", hi,
                     max(values))
        self.compare("pin_capacitance", ("pin", name, mean_key), f"{name} {mean_key}", value,
                     estimated_mean(self.bench, samples))

    # -------------------------------------------------------------- leakage

    def leakage(self) -> None:
        logic, measured = self.bench.logic, self.bench.leakage
        covered = {}
        for when, value in self.cell.leakage:
            if when is None:
                self.find(f"a leakage_power group without `when` ({value:g})")
                continue
            try:
                states = [s for s in measured if logic.when_holds(when, s)]
            except Exception as err:
                self.find(f"leakage when {when!r}: {err}")
                continue
            if len(states) != 1:
                self.find(f"leakage when {when!r} holds in {len(states)} reachable states, not one")
                continue
            covered.setdefault(states[0], []).append(when)
            self.compare("leakage", ("leakage", when), f"leakage when {when}", value,
                         measured[states[0]])
        for state in measured:
            if len(covered.get(state, [])) != 1:
                self.find(f"state {state} has {len(covered.get(state, []))} leakage groups, not one")
        if self.cell.cell_leakage_power is None:
            self.find("no cell_leakage_power")
        else:
            self.compare("leakage", ("cell_leakage_power",), "cell_leakage_power",
                         self.cell.cell_leakage_power, mean(list(measured.values())))

    # -------------------------------------------------------------- all

    def header(self) -> None:
        want = {"input_threshold_pct": "delay", "output_threshold_pct": "delay",
                "slew_lower_threshold_pct": "slew_lower", "slew_upper_threshold_pct": "slew_upper"}
        th = thresholds()
        for prefix, key in want.items():
            for edge in ("rise", "fall"):
                got = self.lib.thresholds.get(f"{prefix}_{edge}")
                if got is None or abs(got / 100 - th[key]) > 1e-9:
                    self.find(f"{prefix}_{edge} is {got}, the bench measures at {th[key]:.0%}")
        kit_file = kit.stdcell_lib(spec.corner(self.bench.corner)["kit_liberty"])
        for name, value in kit_defaults(kit_file).items():
            got = self.lib.defaults.get(name)
            if got is None or abs(got - value) > 1e-9 * abs(value):
                self.find(f"{name} is {got}, the kit Liberty {kit_file.name} has {value:g}")

    def run(self) -> Report:
        if self.cell is None:
            self.find("not in the Liberty")
            return self.report
        self.header()
        self.arcs()
        self.inputs()
        self.leakage()
        return self.report


def tolerance(lib: Library, entry: str, key: tuple = ()) -> spec.Tolerance:
    """The spec tolerance of an entry type (of the capacitance range's ends, with a range key),
    its abs part in the Liberty's unit."""
    name = "pin_capacitance_range" if key[:1] == ("range",) else TOLERANCE[entry]
    raw = spec.load("limits")["tolerances"][name]
    scale = unit("1" + raw["unit"]) / lib.units[QUANTITY[entry]]
    return spec.Tolerance(rel=float(raw["rel"]), abs=float(raw["abs"]) * scale)


def estimated_mean(bench: Bench, samples: list) -> float:
    """The mean the conventions define (every table point of every switching context, every slew
    of each hidden edge) from the bench's samples: for switching and hidden edges apart, a value per
    measured slew (the mean of its samples), the other slews' values interpolated linearly in the
    logarithm of the slew, their mean weighted by the samples the conventions count (49 per
    switching context, 7 per hidden one). The capacitance to the input's midpoint varies with the
    slew that way and little with the load: on zith_th22_1, zith_th22n_1 and zith_th23_1 at tt this
    is within 0.9 % of the mean of all 49 points and 7 slews, where the plain mean of the samples
    is 0.6-3.5 % low (half of them at the fastest slew, where the capacitance is least)."""
    parts = []
    for kind, per_context in (("switch", len(bench.slews) * len(bench.loads)),
                              ("quiet", len(bench.slews))):
        mine = [(point, value) for k, point, value in samples if k == kind]
        if not mine:
            continue
        by_slew = {}
        for (i, _), value in mine:
            by_slew.setdefault(i, []).append(value)
        contexts = len(mine) / len({point for point, _ in mine})
        parts.append((per_context * contexts, mean(slew_profile(bench, by_slew))))
    return sum(w * m for w, m in parts) / sum(w for w, _ in parts)


def slew_profile(bench: Bench, by_slew: dict) -> list:
    """A value per table slew from {slew index: [samples]}: the mean of a measured slew's samples,
    linear in log(slew) between measured slews (the nearest measured value beyond them)."""
    measured = {i: mean(v) for i, v in by_slew.items()}
    known = sorted(measured)
    logs = [math.log(s) for s in bench.slews]
    out = []
    for i in range(len(bench.slews)):
        below = [k for k in known if k <= i] or known[:1]
        above = [k for k in known if k >= i] or known[-1:]
        lo, hi = below[-1], above[0]
        f = 0.0 if lo == hi else (logs[i] - logs[lo]) / (logs[hi] - logs[lo])
        out.append(measured[lo] + f * (measured[hi] - measured[lo]))
    return out


def check(lib: Library, bench: Bench) -> Report:
    """Every entry of `bench.cell` in `lib` against the bench's figures."""
    return _Checker(lib, bench).run()


def worst(report: Report) -> dict:
    """{entry type: the Deviation of largest |relative| size} of one report."""
    out = {}
    for d in report.deviations:
        if d.entry not in out or abs(d.rel) > abs(out[d.entry].rel):
            out[d.entry] = d
    return out
