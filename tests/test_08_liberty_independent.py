"""Stage 8: the independent Liberty bench (zith.crosscheck) against the committed Liberty views.

Every cell the views hold, at every default corner, is simulated once by the bench on its extracted
netlist (module fixture `benches`); every entry type must agree with the committed Liberty. The
other tests doctor copies of the committed Liberty (written to build/crosscheck/doctored, one cell
each) and compare them with the same benches: each tolerance passes a copy just inside it and fails
one just past it, on both sides; a factor of 2, rise and fall swapped, the unateness flipped, min
taken for max and a transposed table are caught; and so are the user's damaged zith_th23_1 copies.

About 3 minutes with 3 ngspice processes (extraction, then the benches: 2.5 minutes); one
ngspice per core.
"""
import subprocess
import sys
from pathlib import Path

import pytest

from zith import catalogue, pool, spec
from zith.crosscheck import bench, compare, damage, library
from zith.signoff import pex

ROOT = Path(__file__).resolve().parents[1]
CORNERS = spec.default_corners()
PROCESSES = pool.cores()     # one ngspice per core
DOCTORED = catalogue.BUILD / "crosscheck" / "doctored"
USER_CELL = "zith_th23_1"          # the user's damaged copies: its A->Y arc


def committed(corner: str) -> Path:
    path = ROOT / "views" / f"zith_{corner}.lib"
    assert path.exists(), f"{path} is missing: `make regen` writes it"
    return path


def cells_in(corner: str) -> list:
    return sorted(c for c in library.read(committed(corner)).cells if c in catalogue.names())


CASES = [(cell, corner) for corner in CORNERS for cell in cells_in(corner)]
IDS = [f"{cell}-{corner}" for cell, corner in CASES]


@pytest.fixture(scope="module")
def netlists(cell_gds):
    """The extracted netlist of every cell the views hold, from the layout built from source."""
    cells = sorted({cell for cell, _ in CASES})
    return {cell: pex.extract(cell, run_dir=catalogue.BUILD / "crosscheck" / cell / "pex",
                              gds=cell_gds(cell)) for cell in cells}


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
    tree = damage.only_cell(damage.load(committed(corner)), cell)
    change(tree, cell)
    return damage.save(tree, DOCTORED / f"{cell}_{corner}_{name}.lib")


def problems_of(path: Path, case: tuple, benches) -> list:
    return compare.check(library.read(path), benches[case]).problems()


# ------------------------------------------------------------------ independence and agreement

def test_bench_imports_nothing_from_the_characteriser():
    code = ("import sys, zith.crosscheck, zith.crosscheck.damage; "
            "print(sorted(m for m in sys.modules if m.startswith(('zith.char', 'zith.views', "
            "'zith.logic'))))")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_committed_liberty_agrees_with_the_bench_in_every_entry_type(case, clean):
    report = clean[case]
    assert report.problems() == []
    assert set(compare.worst(report)) == set(compare.ENTRY_TYPES)


# ------------------------------------------------------------------ tolerance edges

def _target(clean, wanted) -> tuple:
    """(case, deviation): the first deviation, over the cases in order, that `wanted` accepts and
    whose context is not a tie (a tie lets the bench switch to another context when the entry
    moves)."""
    for case in CASES:
        for d in clean[case].deviations:
            if wanted(d) and "[tied" not in d.where:
                return case, d
    raise AssertionError("no such entry in any report")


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


def _check_edge(case, d, band, side, past, benches) -> None:
    value = _edge_value(d, band, side, past)
    name = f"edge_{'_'.join(map(str, d.key))}_{'past' if past else 'inside'}_{side:+d}"
    found = problems_of(doctored(case, name, lambda t, c: damage.set_entry(t, c, d.key, value)),
                        case, benches)
    if past:
        assert len(found) == 1 and d.where in found[0], found
    else:
        assert found == []


@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("target", list(EDGE_TARGETS))
def test_tolerance_edge(target, side, past, clean, benches, libraries):
    case, d = _target(clean, EDGE_TARGETS[target])
    _check_edge(case, d, _band(d, libraries[case[1]]), side, past, benches)


@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_tolerance_edge_where_the_time_abs_part_binds(side, past, clean, benches, libraries):
    def abs_bound(d):
        tol = compare.tolerance(libraries[CORNERS[0]], d.entry, d.key)
        return (d.entry in ("delay", "transition") and CORNERS[0] in d.where
                and tol.rel * abs(d.bench) < tol.abs)

    case, d = _target(clean, abs_bound)
    tol = compare.tolerance(libraries[case[1]], d.entry, d.key)
    _check_edge(case, d, tol.abs, side, past, benches)


# ------------------------------------------------------------------ damage the bench must catch

@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("target", list(EDGE_TARGETS))
def test_entry_off_by_a_factor_of_2_is_caught(target, factor, clean, benches):
    case, d = _target(clean, EDGE_TARGETS[target])
    path = doctored(case, f"x{factor}_{'_'.join(map(str, d.key))}",
                    lambda t, c: damage.set_entry(t, c, d.key, d.liberty * factor))
    assert any(d.where in f for f in problems_of(path, case, benches))


def _first_arc(case, benches) -> tuple:
    """(related pin, output) of the cell's first arc."""
    key = sorted(benches[case].switching)[0]
    return key[0], key[1]


SWAPS = [("timing", "cell_rise", "cell_fall"), ("timing", "rise_transition", "fall_transition"),
         ("internal_power", "rise_power", "fall_power")]


@pytest.mark.parametrize("group,first,second", SWAPS, ids=[s[1] for s in SWAPS])
@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_rise_and_fall_tables_swapped_are_caught(case, group, first, second, benches):
    related, output = _first_arc(case, benches)
    path = doctored(case, f"swap_{first}_{related}",
                    lambda t, c: damage.swap_tables(damage.arc(t, c, output, related, group),
                                                    first, second))
    found = problems_of(path, case, benches)
    assert any(f"{related}->{output} {first}(" in f for f in found)
    assert any(f"{related}->{output} {second}(" in f for f in found)


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_hidden_rise_and_fall_power_swapped_are_caught(case, benches):
    pin = benches[case].logic.inputs[0]
    path = doctored(case, f"swap_hidden_{pin}",
                    lambda t, c: damage.swap_tables(damage.hidden(t, c, pin), "rise_power",
                                                    "fall_power"))
    found = problems_of(path, case, benches)
    assert any(f"{pin} hidden rise_power(" in f for f in found)
    assert any(f"{pin} hidden fall_power(" in f for f in found)


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_unateness_flipped_is_caught(case, benches):
    related, output = _first_arc(case, benches)
    path = doctored(case, f"flip_{related}",
                    lambda t, c: damage.flip_sense(damage.arc(t, c, output, related)))
    assert any(f"{related}->{output} timing_sense" in f for f in problems_of(path, case, benches))


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_capacitance_range_min_taken_for_max_is_caught(case, benches, libraries):
    pin = benches[case].logic.inputs[0]
    low = libraries[case[1]].cells[case[0]].pins[pin].attributes["rise_capacitance_range"][0]
    path = doctored(case, f"range_min_for_max_{pin}",
                    lambda t, c: damage.set_entry(t, c, ("range", pin, "rise", 1), low))
    assert any(f"{pin} rise_capacitance_range max" in f for f in problems_of(path, case, benches))


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_cell_leakage_min_taken_for_mean_is_caught(case, benches, libraries):
    lowest = min(v for _, v in libraries[case[1]].cells[case[0]].leakage)
    path = doctored(case, "leakage_min_for_mean",
                    lambda t, c: damage.set_entry(t, c, ("cell_leakage_power",), lowest))
    assert any("cell_leakage_power" in f for f in problems_of(path, case, benches))


@pytest.mark.parametrize("group,table", [("timing", "cell_rise"), ("timing", "fall_transition"),
                                         ("internal_power", "rise_power")])
@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_table_with_slew_and_load_transposed_is_caught_off_the_diagonal(case, group, table, benches):
    related, output = _first_arc(case, benches)
    path = doctored(case, f"transposed_{table}_{related}",
                    lambda t, c: damage.transpose(damage.arc(t, c, output, related, group), table))
    found = [f for f in problems_of(path, case, benches) if f"{related}->{output} {table}(" in f]
    assert found and all("(0,6)" in f or "(6,0)" in f for f in found)


# ------------------------------------------------------------------ the user's damaged copies

USER_CASES = [(cell, corner) for cell, corner in CASES if cell == USER_CELL]


def test_the_user_cell_is_in_the_views():
    assert [corner for _, corner in USER_CASES] == CORNERS


@pytest.mark.parametrize("case", USER_CASES, ids=[c for _, c in USER_CASES])
def test_th23_a_to_y_cell_rise_and_cell_fall_swapped_is_reported(case, benches):
    path = doctored(case, "user_A_cell_rise_fall_swapped",
                    lambda t, c: damage.swap_tables(damage.arc(t, c, "Y", "A"), "cell_rise",
                                                    "cell_fall"))
    found = problems_of(path, case, benches)
    assert any(f.startswith("delay:") and "A->Y cell_rise(" in f for f in found)
    assert any(f.startswith("delay:") and "A->Y cell_fall(" in f for f in found)


@pytest.mark.parametrize("case", USER_CASES, ids=[c for _, c in USER_CASES])
def test_th23_a_to_y_timing_sense_flipped_is_reported(case, benches):
    path = doctored(case, "user_A_sense_flipped",
                    lambda t, c: damage.flip_sense(damage.arc(t, c, "Y", "A")))
    found = problems_of(path, case, benches)
    assert any("A->Y timing_sense negative_unate" in f for f in found)
