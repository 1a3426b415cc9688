"""Stage 8: the independent Liberty bench (zith.crosscheck) against the committed Liberty views.

Every cell the views hold, at every default corner, is simulated once by the bench on its extracted
netlist (module fixture `benches`): every side-input case of every arc edge at the compared table
points; every entry type must agree with the committed Liberty, each `when` group with its case and
each default group with the pointwise max (timing) or mean (power) over the cases. The other tests
doctor copies of the committed Liberty (written to build/crosscheck/doctored, one cell each) and
compare them with the same benches: each tolerance passes a copy just inside it and fails one just
past it, on both sides; a factor of 2 (in a default and in a `when` group), rise and fall swapped,
the unateness flipped, min taken for max (capacitance range; the cases of a default timing table),
min taken for mean (leakage), a transposed table, two `when` groups' conditions swapped, a negative
fall_power and leakage counted from VDD alone (the old conventions), and a header default off the
kit's are caught; and so are the damaged zith_th23_1 copies of its A->Y arc.

The benches take about 330-390 core-seconds of ngspice for the four cells at both corners (4
minutes with 2 processes, extraction included); one ngspice per core.
"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

import liberty_tree
from faults import liberty_entries
from zith import catalogue, pool, spec
from zith.crosscheck import bench, compare, library

ROOT = Path(__file__).resolve().parents[1]
CORNERS = spec.default_corners()
PROCESSES = pool.cores()     # one ngspice per core
DOCTORED = catalogue.BUILD / "crosscheck" / "doctored"
DAMAGED_CELL = "zith_th23_1"        # the damaged copies of its A->Y arc


def committed(corner: str) -> Path:
    path = catalogue.committed_liberty(corner)
    assert path.exists(), f"{path} is missing: `make regen` writes it"
    return path


def cells_in(corner: str) -> list:
    return sorted(c for c in library.read(committed(corner)).cells if c in catalogue.names())


CASES = [(cell, corner) for corner in CORNERS for cell in cells_in(corner)]
IDS = [f"{cell}-{corner}" for cell, corner in CASES]


@pytest.fixture(scope="module")
def netlists(cell_pex):
    """The extracted netlist of every cell the views hold, from the layout built from source."""
    return {cell: cell_pex(cell) for cell in sorted({cell for cell, _ in CASES})}


@pytest.fixture(scope="module")
def benches(netlists):
    measured = bench.measure([(cell, corner, netlists[cell]) for cell, corner in CASES],
                             processes=PROCESSES, worker="test")
    return {(b.cell, b.corner): b for b in measured}


@pytest.fixture(scope="module")
def libraries():
    return {corner: library.read(committed(corner)) for corner in CORNERS}


@pytest.fixture(scope="module")
def clean(benches, libraries):
    """The report of every case on the committed Liberty."""
    return {case: compare.check(libraries[case[1]], benches[case]) for case in CASES}


def doctored(case: tuple, name: str, change) -> Path:
    """A copy of the committed Liberty holding only the case's cell, changed by change(tree, cell)."""
    cell, corner = case
    tree = liberty_tree.only_cell(liberty_tree.load(committed(corner)), cell)
    change(tree, cell)
    safe = re.sub(r"[^\w.+-]+", "_", name)          # a `when` in the name: no spaces, * or !
    return liberty_tree.save(tree, DOCTORED / f"{cell}_{corner}_{safe}.lib")


def problems_of(path: Path, case: tuple, benches) -> list:
    return compare.check(library.read(path), benches[case]).problems()


# ------------------------------------------------------------------ independence and agreement

def test_bench_imports_nothing_from_the_characteriser():
    code = ("import importlib, pkgutil, sys, zith.crosscheck; "
            "[importlib.import_module(m.name) for m in pkgutil.iter_modules(zith.crosscheck.__path__, "
            "'zith.crosscheck.')]; "
            "print(sorted(m for m in sys.modules if m.startswith(('zith.char', 'zith.views', "
            "'zith.logic'))))")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"


AGREEMENT_MISSES = "the committed Liberty beyond a tolerance of the independent bench"  # its UNMET.md row


def _subject(report, deviation) -> str:
    """'<cell> <corner> <entry>' of a deviation, its group's `when` left out (a default group and its
    case's group deviate together): 'zith_a33oi_1 tt_1p20V_27C B1->Y fall_transition(0,0)'."""
    return re.sub(r" when \(.*?\)", "", deviation.where)


def _listed_disagreements() -> set:
    rows = [l for l in (ROOT / "UNMET.md").read_text().splitlines() if AGREEMENT_MISSES in l]
    assert len(rows) == 1, f"UNMET.md must hold one row naming {AGREEMENT_MISSES!r}"
    return set(re.findall(r"`(zith_\w+ \w+ [^`]+)`", rows[0]))


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_committed_liberty_agrees_with_the_bench_in_every_entry_type(case, clean):
    """Every entry within its tolerance, but those UNMET.md lists as misses (each `cell corner entry`
    there); a finding (an entry missing, a structure the bench does not expect) is never listed."""
    report = clean[case]
    assert report.findings == []
    unlisted = [str(d) for d in report.deviations if not d.ok and _subject(report, d) not in _listed_disagreements()]
    assert unlisted == []
    assert set(compare.worst(report)) == set(compare.ENTRY_TYPES)


def test_a_disagreement_listed_as_a_miss_is_still_one(clean):
    """UNMET.md lists only disagreements that happen: each entry it names deviates beyond its tolerance."""
    listed = _listed_disagreements()
    assert listed
    found = {_subject(r, d) for r in clean.values() for d in r.deviations if not d.ok}
    assert listed <= found, sorted(listed - found)


# ------------------------------------------------------------------ tolerance edges

def _target(clean, wanted) -> tuple:
    """(case, deviation): the first deviation, over the cases in order, that `wanted` accepts."""
    for case in CASES:
        for d in clean[case].deviations:
            if wanted(d):
                return case, d
    raise AssertionError("no such entry in any report")


def _largest(clean, wanted) -> tuple:
    """(case, deviation) of the largest Liberty value `wanted` accepts, over every case: a factor
    of 2 is judged where the tolerance's absolute part does not hide it (hidden power's 1 fJ)."""
    found = [(case, d) for case in CASES for d in clean[case].deviations if wanted(d)]
    assert found, "no such entry in any report"
    return max(found, key=lambda cd: abs(cd[1].liberty))


EDGE_TARGETS = {
    "delay": lambda d: d.entry == "delay",
    "transition": lambda d: d.entry == "transition",
    "rise_power": lambda d: d.entry == "rise_power",
    "fall_power": lambda d: d.entry == "fall_power",
    "hidden_power": lambda d: d.entry == "hidden_power",
    "pin_capacitance": lambda d: d.key[0] == "pin" and d.key[2] != "capacitance",
    "pin_capacitance_range": lambda d: d.key[0] == "range",
    "leakage_when": lambda d: d.key[0] == "leakage",
    "cell_leakage_power": lambda d: d.key[0] == "cell_leakage_power",
}
def _band(d: compare.Deviation, lib) -> float:
    tol = compare.tolerance(lib, d.entry, d.key)
    return max(tol.rel * abs(d.bench), tol.abs)


def _edge_value(d: compare.Deviation, band: float, side: int, past: bool) -> float:
    fraction = spec.value("limits", "tolerance_edge_fraction")
    return d.bench + side * band * (1 + fraction if past else 1 - fraction)


def _check_edge(case, d, band, side, past, clean, benches) -> None:
    """The copy with the entry moved to the edge adds one problem, this entry's, just past it and
    none just inside (the problems of the committed Liberty are the agreement test's)."""
    value = _edge_value(d, band, side, past)
    name = f"edge_{'_'.join(map(str, d.key))}_{'past' if past else 'inside'}_{side:+d}"
    found = problems_of(doctored(case, name, lambda t, c: liberty_entries.set_entry(t, c, d.key, value)),
                        case, benches)
    new = [f for f in found if f not in clean[case].problems()]
    if past:
        assert len(new) == 1 and d.where in new[0], new
    else:
        assert new == []


@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("target", list(EDGE_TARGETS))
def test_tolerance_edge(target, side, past, clean, benches, libraries):
    wanted = EDGE_TARGETS[target]
    if target == "pin_capacitance_range":
        wanted = lambda d: d.key[0] == "range" and _range_room(d, libraries)
    case, d = _target(clean, wanted)
    _check_edge(case, d, _band(d, libraries[case[1]]), side, past, clean, benches)


def _range_room(d: compare.Deviation, libraries) -> bool:
    """Does an end of a capacitance range moved to either edge of its band stay on its side of
    the pin's mean (so that the copy's one problem is the end's, not the mean outside the
    range)?"""
    corner = next(c for c in CORNERS if f" {c} " in d.where)
    lib = libraries[corner]
    cell = d.where.split()[0]
    _, pin, edge, end = d.key
    mean = lib.cells[cell].pins[pin].attributes[f"{edge}_capacitance"]
    reach = _band(d, lib) * (1 + spec.value("limits", "tolerance_edge_fraction"))
    return d.bench + reach < mean if end == 0 else d.bench - reach > mean


@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_tolerance_edge_where_the_time_abs_part_binds(side, past, clean, benches, libraries):
    def abs_bound(d):
        tol = compare.tolerance(libraries[CORNERS[0]], d.entry, d.key)
        return (d.entry in ("delay", "transition") and CORNERS[0] in d.where
                and tol.rel * abs(d.bench) < tol.abs)

    case, d = _target(clean, abs_bound)
    tol = compare.tolerance(libraries[case[1]], d.entry, d.key)
    _check_edge(case, d, tol.abs, side, past, clean, benches)


# ------------------------------------------------------------------ damage the bench must catch

@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("target", list(EDGE_TARGETS))
def test_entry_off_by_a_factor_of_2_is_caught(target, factor, clean, benches):
    case, d = _largest(clean, EDGE_TARGETS[target])
    path = doctored(case, f"x{factor}_{'_'.join(map(str, d.key))}",
                    lambda t, c: liberty_entries.set_entry(t, c, d.key, d.liberty * factor))
    assert any(d.where in f for f in problems_of(path, case, benches))


def _first_arc(case, benches) -> tuple:
    """(related pin, output) of the cell's first arc."""
    key = sorted(benches[case].switching)[0]
    return key[0], key[1]


SWAPS = [("timing", "cell_rise", "cell_fall"), ("timing", "rise_transition", "fall_transition")]


def _swap_tables_and_check(case, group, first, second, related, output, benches) -> None:
    path = doctored(case, f"swap_{first}_{related}",
                    lambda t, c: liberty_entries.swap_tables(liberty_tree.arc(t, c, output, related, group),
                                                    first, second))
    found = problems_of(path, case, benches)
    assert any(f"{related}->{output} {first}(" in f for f in found), found
    assert any(f"{related}->{output} {second}(" in f for f in found), found


@pytest.mark.parametrize("group,first,second", SWAPS, ids=[s[1] for s in SWAPS])
@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_rise_and_fall_tables_swapped_are_caught(case, group, first, second, benches):
    related, output = _first_arc(case, benches)
    _swap_tables_and_check(case, group, first, second, related, output, benches)


def _power_swap_target(clean, libraries) -> tuple:
    """(case, related, output, margin): the arc, over every case, whose default rise_power and
    fall_power tables, swapped, sit furthest past their bands, the lesser of the two (the
    conventions make the two edges' energies alike: only an arc whose edges differ can tell)."""
    best = None
    for case in CASES:
        lib = libraries[case[1]]
        arcs = {(d.key[2], d.key[1]) for d in clean[case].deviations
                if d.key[0] == "internal_power" and d.key[3] is None}
        for related, output in sorted(arcs):
            tables = _default(clean[case], "internal_power", output, related)
            points = {p for t, p in tables if t == "rise_power"} & {p for t, p in tables
                                                                      if t == "fall_power"}
            margins = [max(abs(tables[(b, p)].liberty - tables[(a, p)].bench)
                           / _band(tables[(a, p)], lib) for p in points)
                       for a, b in (("rise_power", "fall_power"), ("fall_power", "rise_power"))]
            if points and (best is None or min(margins) > best[-1]):
                best = (case, related, output, min(margins))
    assert best is not None, "no arc with both rise_power and fall_power"
    return best


def test_rise_and_fall_power_swapped_are_caught(clean, benches, libraries):
    case, related, output, margin = _power_swap_target(clean, libraries)
    assert margin > 1 + spec.value("limits", "tolerance_edge_fraction"), (
        f"no arc's rise_power and fall_power differ by more than {margin:.2f} bands")
    _swap_tables_and_check(case, "internal_power", "rise_power", "fall_power", related, output,
                           benches)


HIDDEN_SWAP_MISSES = "hidden rise_power and fall_power swapped"     # the UNMET.md row of the misses
RANGE_MISSES = "capacitance range's min taken for its max"            # the UNMET.md row of the misses


def _hidden_swap_caught(case: tuple, pin: str, benches) -> bool:
    path = doctored(case, f"swap_hidden_{pin}",
                    lambda t, c: liberty_entries.swap_tables(liberty_tree.hidden(t, c, pin), "rise_power",
                                                    "fall_power"))
    found = problems_of(path, case, benches)
    return (any(f"{pin} hidden rise_power(" in f for f in found)
            and any(f"{pin} hidden fall_power(" in f for f in found))


def _listed_misses(row_key: str = HIDDEN_SWAP_MISSES) -> str:
    rows = [l for l in (ROOT / "UNMET.md").read_text().splitlines() if row_key in l]
    assert len(rows) == 1, f"UNMET.md must hold one row naming {row_key!r}"
    return rows[0]


def _listed_pins(row_key: str) -> list:
    """Every `cell pin (corner)` the UNMET.md row names."""
    listed = re.findall(r"(zith_\w+) (\w+) \((\w+)\)", _listed_misses(row_key))
    assert listed
    return listed


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_hidden_rise_and_fall_power_swapped_are_caught(case, benches):
    """The swap on each input pin is caught; on a pin where it is not (its rise and fall differ by
    less than the hidden-power tolerance's 1 fJ), the miss stands in UNMET.md. A cell none of whose
    pins is caught has every pin there."""
    cell, corner = case
    caught = {pin: _hidden_swap_caught(case, pin, benches) for pin in benches[case].logic.inputs}
    row = _listed_misses()
    missed = [pin for pin, ok in caught.items() if not ok]
    assert all(f"{cell} {pin} ({corner})" in row for pin in missed), (missed, row)


def test_a_hidden_swap_is_caught_at_each_corner(benches):
    """The check can see a hidden swap: at every corner some pin of some cell is caught."""
    for corner in CORNERS:
        assert any(_hidden_swap_caught((cell, corner), pin, benches)
                   for cell in cells_in(corner) for pin in benches[(cell, corner)].logic.inputs), corner


def test_a_hidden_swap_listed_as_missed_is_still_missed(benches):
    """UNMET.md lists only misses that happen: each `cell pin (corner)` it names is not caught."""
    for cell, pin, corner in _listed_pins(HIDDEN_SWAP_MISSES):
        assert not _hidden_swap_caught((cell, corner), pin, benches), (cell, pin, corner)


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_unateness_flipped_is_caught(case, benches):
    related, output = _first_arc(case, benches)
    path = doctored(case, f"flip_{related}",
                    lambda t, c: liberty_entries.flip_sense(liberty_tree.arc(t, c, output, related)))
    assert any(f"{related}->{output} timing_sense" in f for f in problems_of(path, case, benches))


RESET_CASES = [(cell, corner) for cell, corner in CASES if "reset" in catalogue.cell(cell)]


def test_every_cell_with_a_reset_is_in_the_views_at_every_corner():
    resets = sorted(c for c in catalogue.names() if "reset" in catalogue.cell(c))
    assert resets and RESET_CASES == [(c, corner) for corner in CORNERS for c in resets]


@pytest.mark.parametrize("case", RESET_CASES, ids=[f"{c}-{k}" for c, k in RESET_CASES])
def test_a_reset_arc_given_the_wrong_sense_is_caught(case, benches):
    """The reset pin's arc with its timing_sense flipped (zith_th22n_1's RST clears Y, a negative
    arc; zith_th22d_1's sets it, a positive one)."""
    pin = catalogue.cell(case[0])["reset"]["pin"]
    path = doctored(case, f"reset_{pin}_sense_flipped",
                    lambda t, c: liberty_entries.flip_sense(liberty_tree.arc(t, c, "Y", pin)))
    assert any(f"{pin}->Y timing_sense" in f for f in problems_of(path, case, benches))


def _range_min_for_max_caught(case: tuple, pin: str, benches, libraries) -> bool:
    low = libraries[case[1]].cells[case[0]].pins[pin].attributes["rise_capacitance_range"][0]
    path = doctored(case, f"range_min_for_max_{pin}",
                    lambda t, c: liberty_entries.set_entry(t, c, ("range", pin, "rise", 1), low))
    return any(f"{pin} rise_capacitance_range max" in f for f in problems_of(path, case, benches))


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_capacitance_range_min_taken_for_max_is_caught(case, benches, libraries):
    """On the cell's first input; where its rise range is narrower than the range tolerance (15 %), the
    copy's max lies within the tolerance of the bench's and the miss stands in UNMET.md."""
    cell, corner = case
    pin = benches[case].logic.inputs[0]
    if not _range_min_for_max_caught(case, pin, benches, libraries):
        assert f"{cell} {pin} ({corner})" in _listed_misses(RANGE_MISSES), (cell, pin, corner)


def test_a_range_min_for_max_listed_as_missed_is_still_missed(benches, libraries):
    for cell, pin, corner in _listed_pins(RANGE_MISSES):
        assert not _range_min_for_max_caught((cell, corner), pin, benches, libraries), (cell, pin, corner)


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_cell_leakage_min_taken_for_mean_is_caught(case, benches, libraries):
    lowest = min(v for _, v in libraries[case[1]].cells[case[0]].leakage)
    path = doctored(case, "leakage_min_for_mean",
                    lambda t, c: liberty_entries.set_entry(t, c, ("cell_leakage_power",), lowest))
    assert any("cell_leakage_power" in f for f in problems_of(path, case, benches))


@pytest.mark.parametrize("group,table", [("timing", "cell_rise"), ("timing", "fall_transition"),
                                         ("internal_power", "rise_power")])
@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_table_with_slew_and_load_transposed_is_caught_off_the_diagonal(case, group, table, benches):
    related, output = _first_arc(case, benches)
    path = doctored(case, f"transposed_{table}_{related}",
                    lambda t, c: liberty_entries.transpose(liberty_tree.arc(t, c, output, related, group), table))
    found = [f for f in problems_of(path, case, benches) if f"{related}->{output} {table}(" in f]
    assert found and all("(0,6)" in f or "(6,0)" in f for f in found)


# ------------------------------------------------------------------ side-input cases (when groups)

def _conditional(report) -> dict:
    """{(kind, output, related): {when: {(table, point): Deviation}}} of a report's `when` groups."""
    out = {}
    for d in report.deviations:
        if d.key[0] in ("timing", "internal_power") and d.key[3] is not None:
            kind, output, related, when, table, point = d.key
            out.setdefault((kind, output, related), {}).setdefault(when, {})[(table, point)] = d
    return out


def _default(report, kind: str, output: str, related: str) -> dict:
    """{(table, point): Deviation} of the default group of one arc."""
    return {(d.key[4], d.key[5]): d for d in report.deviations
            if d.key[:4] == (kind, output, related, None)}


@pytest.mark.parametrize("kind", ["timing", "internal_power"])
def test_when_group_table_off_by_a_factor_of_2_is_caught(kind, clean, benches):
    case, d = _target(clean, lambda d: d.key[0] == kind and d.key[3] is not None)
    _, output, related, when, table, _ = d.key
    path = doctored(case, f"x2_when_{kind}_{related}_{table}",
                    lambda t, c: liberty_entries.scale(liberty_tree.arc(t, c, output, related, kind, when),
                                              table, 2.0))
    found = problems_of(path, case, benches)
    assert any(f"{related}->{output} when {when} {table}(" in f for f in found), found


def _swap_margin(first: dict, second: dict, lib) -> float:
    """How far past its tolerance band the worst table point of either group would sit under the
    other's condition: max |the other's Liberty value - this case's bench value| / this band."""
    return max(abs(second[k].liberty - first[k].bench) / _band(first[k], lib)
               for k in first) if set(first) == set(second) else 0.0


def _swap_target(clean, libraries, kind: str) -> tuple:
    """(case, output, related, when, other when, margin): the pair of `when` groups of one arc,
    over every case, holding the same tables, whose swap moves a value furthest past its band."""
    best = None
    for case in CASES:
        lib = libraries[case[1]]
        for (k, output, related), groups in _conditional(clean[case]).items():
            whens = sorted(groups)
            for a, first in enumerate(whens):
                for second in whens[a + 1:]:
                    margin = max(_swap_margin(groups[first], groups[second], lib),
                                 _swap_margin(groups[second], groups[first], lib))
                    if k == kind and (best is None or margin > best[-1]):
                        best = (case, output, related, first, second, margin)
    assert best is not None, f"no arc has two {kind} `when` groups"
    return best


@pytest.mark.parametrize("kind", ["timing", "internal_power"])
def test_two_when_groups_conditions_swapped_is_caught(kind, clean, benches, libraries):
    case, output, related, first, second, margin = _swap_target(clean, libraries, kind)
    assert margin > 1 + spec.value("limits", "tolerance_edge_fraction"), (
        f"the most different cases ({related}->{output} when {first} / {second}) lie within "
        f"{margin:.2f} bands of each other: a swap cannot be told")

    def swap(tree, cell):
        liberty_entries.swap_conditions(liberty_tree.arc(tree, cell, output, related, kind, first),
                               liberty_tree.arc(tree, cell, output, related, kind, second))

    found = problems_of(doctored(case, f"swapped_when_{kind}_{related}", swap), case, benches)
    assert any(f"{related}->{output} when {w} " in f for w in (first, second) for f in found), found


def _min_for_max_target(clean, libraries) -> tuple:
    """(case, output, related, table, margin): the default timing table of an edge that several
    cases sensitise whose pointwise minimum over the cases' `when` tables lies furthest past the
    band around the bench's maximum."""
    best = None
    for case in CASES:
        lib = libraries[case[1]]
        for (kind, output, related), groups in _conditional(clean[case]).items():
            defaults = _default(clean[case], kind, output, related)
            if kind != "timing":
                continue
            for (table, point), d in defaults.items():
                cases = [g[(table, point)].liberty for g in groups.values() if (table, point) in g]
                if len(cases) > 1:
                    margin = abs(min(cases) - d.bench) / _band(d, lib)
                    if best is None or margin > best[-1]:
                        best = (case, output, related, table, margin)
    assert best is not None, "no timing table of an edge that several cases sensitise"
    return best


@pytest.mark.parametrize("order", ["file", "reversed"])
def test_default_timing_table_min_of_the_cases_for_max_is_caught(order, clean, benches, libraries):
    case, output, related, table, margin = _min_for_max_target(clean, libraries)
    assert margin > 1 + spec.value("limits", "tolerance_edge_fraction"), (
        f"the cases of {related}->{output} {table} differ by {margin:.2f} bands at most: the "
        f"minimum cannot be told from the maximum")

    def min_for_max(tree, cell):
        if order == "reversed":
            liberty_entries.reverse_conditional(tree, cell, output, related, "timing")
        holding = [g for w, g in liberty_tree.arcs(tree, cell, output, related)
                   if w is not None and table in [t.group_name for t in g.groups]]
        assert len(holding) > 1
        liberty_entries.pointwise_min(liberty_tree.arc(tree, cell, output, related), table, holding)

    path = doctored(case, f"min_for_max_{related}_{table}_{order}", min_for_max)
    found = problems_of(path, case, benches)
    assert any(f"{related}->{output} {table}(" in f for f in found), found


# ------------------------------------------------------------------ the old conventions

@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_fall_power_negative_as_the_old_convention_is_caught(case, benches):
    related, output = _first_arc(case, benches)
    path = doctored(case, f"negative_fall_power_{related}",
                    lambda t, c: liberty_entries.negate(liberty_tree.arc(t, c, output, related, "internal_power"),
                                               "fall_power"))
    assert any(f"{related}->{output} fall_power(" in f for f in problems_of(path, case, benches))


# the gate leakage through inputs held high is a large part at room temperature only (a few % at
# 125 C, within the leakage tolerance): the coolest default corner is where leaving it out shows
COOL = min(CORNERS, key=lambda c: spec.corner(c)["temperature"])
COOL_CASES = [case for case in CASES if case[1] == COOL]


@pytest.mark.parametrize("case", COOL_CASES, ids=[c for c, _ in COOL_CASES])
def test_leakage_from_vdd_alone_as_the_old_convention_is_caught(case, benches, libraries):
    b, lib = benches[case], libraries[case[1]]
    scale = lib.units["leakage_power"]
    inputs = {s: parts["inputs"] / scale for s, parts in b.leakage_parts.items()}

    def vdd_alone(tree, cell):
        for when, group in liberty_tree.leakage_groups(tree, cell):
            state = [s for s in inputs if b.logic.when_holds(when, s)]
            group["value"] = float(group["value"]) - inputs[state[0]]
        total = liberty_tree.cell(tree, cell)["cell_leakage_power"]
        liberty_tree.cell(tree, cell)["cell_leakage_power"] = (
            float(total) - sum(inputs.values()) / len(inputs))

    found = problems_of(doctored(case, "leakage_vdd_alone", vdd_alone), case, benches)
    assert any("leakage when" in f for f in found), found


@pytest.mark.parametrize("name", library.DEFAULTS)
def test_header_default_off_the_kit_is_caught(name, benches):
    case = CASES[0]

    def off(tree, cell):
        tree[name] = float(tree[name]) * 2 if tree[name] is not None else 1.0

    assert any(name in f for f in problems_of(doctored(case, f"header_{name}", off), case, benches))


# ------------------------------------------------------------------ the damaged zith_th23_1 copies

DAMAGED_CASES = [(cell, corner) for cell, corner in CASES if cell == DAMAGED_CELL]


def test_the_damaged_cell_is_in_the_views():
    assert [corner for _, corner in DAMAGED_CASES] == CORNERS


@pytest.mark.parametrize("case", DAMAGED_CASES, ids=[c for _, c in DAMAGED_CASES])
def test_th23_a_to_y_cell_rise_and_cell_fall_swapped_is_reported(case, benches):
    path = doctored(case, "damaged_A_cell_rise_fall_swapped",
                    lambda t, c: liberty_entries.swap_tables(liberty_tree.arc(t, c, "Y", "A"), "cell_rise",
                                                    "cell_fall"))
    found = problems_of(path, case, benches)
    assert any(f.startswith("delay:") and "A->Y cell_rise(" in f for f in found)
    assert any(f.startswith("delay:") and "A->Y cell_fall(" in f for f in found)


@pytest.mark.parametrize("case", DAMAGED_CASES, ids=[c for _, c in DAMAGED_CASES])
def test_th23_a_to_y_timing_sense_flipped_is_reported(case, benches):
    path = doctored(case, "damaged_A_sense_flipped",
                    lambda t, c: liberty_entries.flip_sense(liberty_tree.arc(t, c, "Y", "A")))
    found = problems_of(path, case, benches)
    assert any("A->Y timing_sense negative_unate" in f for f in found)
