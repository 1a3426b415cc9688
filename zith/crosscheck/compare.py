"""A Liberty cell against the bench: every entry type, each within its tolerance of spec/limits.json.

    report = check(library.read(path), bench)
    report.problems()          # [] when every entry agrees
    worst(report)              # {entry type: the Deviation of largest relative size}

Entry types: delay (cell_rise, cell_fall), transition (rise_transition, fall_transition),
rise_power, fall_power (the arcs' internal power), hidden_power (input pins' internal power),
pin_capacitance (the means against the conventions' mean of the bench's samples, the range's ends
against the bench's smallest and largest sample), leakage (per `when` and cell_leakage_power).
Tables are compared at bench.POINTS, with the slowest context at CHOICE or, where contexts tie
there, the tied context the Liberty matches best. Structural findings (arcs, observed timing
sense, `when` states, missing tables, thresholds) are problems of their own.
"""
from dataclasses import dataclass, field

from zith import spec
from zith.crosscheck.bench import POINTS, Bench, thresholds
from zith.crosscheck.library import POWER_TABLES, Library, LibertyError, unit

ENTRY_TYPES = ("delay", "transition", "rise_power", "fall_power", "hidden_power",
               "pin_capacitance", "leakage")
TOLERANCE = {"delay": "resimulation", "transition": "resimulation",
             "rise_power": "resimulation_power", "fall_power": "resimulation_power",
             "hidden_power": "resimulation_hidden_power", "pin_capacitance": "pin_capacitance",
             "leakage": "resimulation_leakage"}
QUANTITY = {"delay": "time", "transition": "time", "rise_power": "energy", "fall_power": "energy",
            "hidden_power": "energy", "pin_capacitance": "capacitance", "leakage": "leakage_power"}


@dataclass
class Deviation:
    """One Liberty value against the bench (both in the Liberty's units). `key` locates the value
    for zith.crosscheck.damage.set_entry: ("timing" | "internal_power", output, related, table,
    (i, j)), ("hidden", pin, table, (i,)), ("pin", pin, attribute), ("range", pin, edge, 0 | 1),
    ("leakage", when) or ("cell_leakage_power",)."""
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
            timing = {}
            for arc in pin.timing:
                timing.setdefault(arc.related_pin, []).append(arc)
            power = {}
            for group in pin.power:
                power.setdefault(group.related_pin, []).append(group)
            if sorted(timing) != moving:
                self.find(f"{output} has timing arcs from {sorted(timing)}, the bench sees "
                          f"{moving} move it")
            for related in moving:
                arcs, groups = timing.get(related, []), power.get(related, [])
                if len(arcs) != 1 or len(groups) != 1:
                    self.find(f"{related}->{output}: {len(arcs)} timing and {len(groups)} "
                              f"internal_power groups, expected one each")
                    continue
                self.sense(related, output, arcs[0])
                for edge in ("rise", "fall"):
                    entry = self.bench.switching.get((related, output, edge))
                    if entry is not None:
                        self.tables(related, output, edge, entry, arcs[0], groups[0])

    def sense(self, related: str, output: str, arc) -> None:
        seen = self.bench.senses[(related, output)]
        observed = seen.copy().pop() if len(seen) == 1 else "non_unate"
        if arc.timing_sense != observed:
            self.find(f"{related}->{output} timing_sense {arc.timing_sense}: the bench sees "
                      f"{observed} (its {', '.join(sorted(seen))} edges)")

    def tables(self, related: str, output: str, edge: str, entry, arc, group) -> None:
        """The tables of one output edge against the slowest context or, where contexts tie at
        CHOICE, against the tied context the Liberty agrees with best."""
        names = {f"cell_{edge}": ("delay", "delay", "timing", arc),
                 f"{edge}_transition": ("transition", "transition", "timing", arc),
                 f"{edge}_power": (f"{edge}_power", "energy", "internal_power", group)}
        for table_name, (_, _, _, holder) in names.items():
            if table_name not in holder.tables:
                self.find(f"{related}->{output} has no {table_name} table")
        by_context = []
        for state in entry.tied:
            side = " ".join(f"{p}={v}" for p, v in zip(self.bench.logic.inputs, state[0]) if p != related)
            tie = f" [tied context {side}]" if len(entry.tied) > 1 else ""
            found = []
            for table_name, (kind, figure, group_kind, holder) in names.items():
                table = holder.tables.get(table_name)
                for (i, j) in POINTS if table is not None else ():
                    try:
                        value = table.at(*self.point(i, j))
                    except LibertyError as err:
                        self.find(f"{related}->{output} {table_name}: {err}")
                        continue
                    found.append(self.deviation(
                        kind, (group_kind, output, related, table_name, (i, j)),
                        f"{related}->{output} {table_name}({i},{j}){tie}", value,
                        entry.points[state][(i, j)][figure]))
            by_context.append(found)
        best = min(by_context, key=lambda ds: (sum(not d.ok for d in ds),
                                               max([abs(d.rel) for d in ds] + [0])))
        self.report.deviations += best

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
        mean = pin.attributes[mean_key]
        if not lo <= mean <= hi:
            self.find(f"{name} {mean_key} {mean:g} outside its own range ({lo:g}, {hi:g})")
        values = [s[2] for s in samples]
        self.compare("pin_capacitance", ("range", name, edge, 0), f"{name} {range_key} min", lo,
                     min(values))
        self.compare("pin_capacitance", ("range", name, edge, 1), f"{name} {range_key} max", hi,
                     max(values))
        self.compare("pin_capacitance", ("pin", name, mean_key), f"{name} {mean_key}", mean,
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
        mean = sum(measured.values()) / len(measured)
        if self.cell.cell_leakage_power is None:
            self.find("no cell_leakage_power")
        else:
            self.compare("leakage", ("cell_leakage_power",), "cell_leakage_power",
                         self.cell.cell_leakage_power, mean)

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
    """The mean the conventions define (every table point of each chosen context, every slew of
    each hidden edge), from the bench's samples: each chosen context's samples at the points it
    measured stand for its 49, each hidden context's at the slews it measured for its 7."""
    slews, loads = len(bench.slews), len(bench.loads)
    switched = [s[2] for s in samples if s[0] == "switch"]
    quiet = [s[2] for s in samples if s[0] == "quiet"]
    measured_slews = len({s[1][0] for s in samples if s[0] == "quiet"}) or 1
    contexts = len(switched) / len(POINTS)
    hidden = len(quiet) / measured_slews
    total = slews * loads * contexts + slews * hidden
    weighted = (slews * loads * (sum(switched) / len(POINTS) if switched else 0)
                + slews * (sum(quiet) / measured_slews if quiet else 0))
    return weighted / total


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
