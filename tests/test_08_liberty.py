"""The committed Liberty views: read by sta and yosys, reproduced by a fresh run, agreeing with an
independent bench, monotone; and every check fails on a copy damaged just past its limit.

About 2 minutes on 2 cores (a full 7x7 two-arc re-characterisation at both default corners, plus
the spot benches)."""
import re
from pathlib import Path

import pytest

from zith import catalogue, spec
from zith.char import characterise, compare, spot
from zith.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CELL = "zith_th22_1"
CORNERS = spec.default_corners()
MID = (3, 3)          # grid indices of the spot point in the middle of the table
SMALL = (0, 0)        # fastest slew, smallest load: where the 2 ps tolerance binds
DOCTORED = catalogue.BUILD / "char" / "test" / "doctored"


def committed(corner: str) -> Path:
    path = ROOT / "views" / f"zith_{corner}.lib"
    assert path.exists(), f"{path} is missing: `make regen` writes it"
    return path


def grid(lib: dict, point: tuple) -> tuple:
    table = lib["templates"][liberty.DELAY_TEMPLATE]
    return table["index_1"][point[0]], table["index_2"][point[1]]


# ------------------------------------------------------------------ doctoring copies (text level)

def _group_span(text: str, start: int) -> tuple:
    """(start, end) of the {...} group whose header begins at `start`."""
    depth, i = 0, text.index("{", start)
    while True:
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return start, i + 1
        i += 1


def _timing_group(text: str, related: str, group: str = "timing") -> tuple:
    for m in re.finditer(rf"\b{group} \(\) \{{", text):
        span = _group_span(text, m.start())
        if f'related_pin : "{related}";' in text[span[0]:span[1]]:
            return span
    raise AssertionError(f"no {group} group related to {related}")


def scale_entry(text: str, related: str, kind: str, point: tuple, factor=None, add=0.0) -> str:
    """`kind` table value at grid `point` of the arc from `related`, times factor (plus add)."""
    group = "internal_power" if kind.endswith("_power") else "timing"
    g0, g1 = _timing_group(text, related, group)
    t0 = text.index(f"{kind} (", g0, g1)
    t0, t1 = _group_span(text, t0)
    rows = list(re.finditer(r'"([^"]*)"', text[t0:t1]))[2:]      # skip index_1, index_2
    row = rows[point[0]]
    values = [float(v) for v in row.group(1).split(",")]
    values[point[1]] = values[point[1]] * (factor if factor is not None else 1.0) + add
    new_row = ", ".join(f"{v:.9g}" for v in values)
    a, b = t0 + row.start(1), t0 + row.end(1)
    return text[:a] + new_row + text[b:]


def table_value(lib: dict, related: str, kind: str, point: tuple) -> float:
    group = "internal_power" if kind.endswith("_power") else "timing"
    arc = [g for g in lib["cells"][CELL]["pins"]["Y"][group] if g.get("related_pin") == related][0]
    return arc["tables"][kind]["values"][point[0]][point[1]]


def swap_tables(text: str, related: str, kind_a: str, kind_b: str) -> str:
    group = "internal_power" if kind_a.endswith("_power") else "timing"
    g0, g1 = _timing_group(text, related, group)
    body = text[g0:g1].replace(f"{kind_a} (", "@@@ (").replace(f"{kind_b} (", f"{kind_a} (")
    return text[:g0] + body.replace("@@@ (", f"{kind_b} (") + text[g1:]


def write_copy(text: str, name: str) -> Path:
    DOCTORED.mkdir(parents=True, exist_ok=True)
    path = DOCTORED / name
    path.write_text(text)
    return path


def read_copy(text: str, name: str) -> dict:
    return liberty.read_liberty(write_copy(text, name))


# ------------------------------------------------------------------ reading

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_has_statetable_form_and_unique_footprint(corner):
    lib = liberty.read_liberty(committed(corner))
    cell = lib["cells"][CELL]
    assert cell["statetable"]["inputs"] == ["A", "B"] and cell["statetable"]["state"] == ["IQ"]
    assert cell["pins"]["IQ"]["direction"] == "internal"
    assert cell["pins"]["Y"]["state_function"] == "IQ" and "function" not in cell["pins"]["Y"]
    assert cell["cell_footprint"] == catalogue.cell(CELL)["footprint"] == "zith_th22"
    assert set(cell["pg_pins"]) == {"VDD", "VSS"}
    assert {a["related_pin"] for a in cell["pins"]["Y"]["timing"]} == {"A", "B"}
    assert all(a["timing_sense"] == "positive_unate" and a["timing_type"] == "combinational"
               for a in cell["pins"]["Y"]["timing"])
    assert len(cell["leakage"]) == 6
    c = spec.corner(corner)
    assert lib["operating_conditions"][lib["name"]] == {
        "process": 1.0, "temperature": c["temperature"], "voltage": c["voltage"]}


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_units_and_indices_are_the_kits(corner):
    ours = liberty.read_liberty(committed(corner))
    conv = characterise.conventions(corner)
    assert ours["units"] == conv["units"] and ours["thresholds"] == conv["thresholds"]
    assert ours["default_max_transition"] == conv["default_max_transition"]
    table = ours["templates"][liberty.DELAY_TEMPLATE]
    assert table["index_1"] == conv["slews"] and table["index_2"] == conv["loads"]


def test_liberty_area_is_the_layout_boundary(cell_gds):
    area = characterise.cell_area(cell_gds(CELL), CELL)
    for corner in CORNERS:
        assert liberty.read_liberty(committed(corner))["cells"][CELL]["area"] == pytest.approx(area)


# ------------------------------------------------------------------ tools read it

@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_liberty_without_warnings(corner, tmp_path):
    assert liberty.sta_findings(committed(corner), tmp_path) == []


def test_sta_check_fails_on_short_table_row(tmp_path):
    text = committed(CORNERS[0]).read_text()
    m = re.search(r'(values \( \\\s*")([^,"]+, )', text)
    damaged = text[:m.start(2)] + text[m.end(2):]            # first row loses one value
    found = liberty.sta_findings(write_copy(damaged, "short_row.lib"), tmp_path)
    assert any("columns" in f for f in found)


def test_sta_check_fails_on_arc_from_unknown_pin(tmp_path):
    text = committed(CORNERS[0]).read_text().replace('related_pin : "A";', 'related_pin : "Q";', 1)
    found = liberty.sta_findings(write_copy(text, "unknown_pin.lib"), tmp_path)
    assert any("Q" in f for f in found)


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_liberty(corner, tmp_path):
    assert liberty.yosys_findings(committed(corner), tmp_path) == []


def test_yosys_check_fails_on_pin_group_without_brace(tmp_path):
    text = committed(CORNERS[0]).read_text().replace("pin (A) {", "pin (A) ", 1)
    assert liberty.yosys_findings(write_copy(text, "no_brace.lib"), tmp_path)


# ------------------------------------------------------------------ re-characterisation

@pytest.fixture(scope="module")
def netlist(cell_gds):
    """The netlist of the kind the committed views were made from; an extracted one is extracted
    anew from the layout built from source."""
    kinds = {characterise.netlist_kind_of(committed(c)) for c in CORNERS}
    assert len(kinds) == 1, f"the committed views come from different netlists: {kinds}"
    cell_gds(CELL)
    return characterise.netlist_path(kinds.pop(), worker="test")


@pytest.fixture(scope="module")
def fresh(netlist):
    """Fresh Liberty per default corner."""
    return {c: liberty.read_liberty(characterise.recharacterise(committed(c), worker="test/recheck",
                                                                netlist=netlist))
            for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_is_reproduced_by_a_fresh_run(corner, fresh):
    assert compare.compare_libraries(liberty.read_liberty(committed(corner)), fresh[corner]) == []


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_recharacterisation_fails_on_delay_1p1_percent_off(factor, fresh):
    corner = CORNERS[0]
    text = scale_entry(committed(corner).read_text(), "A", "cell_rise", MID, factor)
    found = compare.compare_libraries(read_copy(text, f"cell_rise_x{factor}.lib"), fresh[corner])
    assert len(found) == 1 and "cell_rise[3][3]" in found[0]


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_recharacterisation_fails_on_pin_capacitance_1p1_percent_off(factor, fresh):
    corner = CORNERS[-1]
    text = committed(corner).read_text()
    m = re.search(r"(pin \(B\).*?rise_capacitance : )([0-9.e-]+)", text, re.S)
    text = text[:m.start(2)] + f"{float(m.group(2)) * factor:.9g}" + text[m.end(2):]
    found = compare.compare_libraries(read_copy(text, f"cap_x{factor}.lib"), fresh[corner])
    assert len(found) == 1 and "B: rise_capacitance" in found[0]


def test_recharacterisation_passes_a_copy_0p9_percent_off(fresh):
    corner = CORNERS[0]
    text = scale_entry(committed(corner).read_text(), "A", "cell_fall", MID, 1.009)
    assert compare.compare_libraries(read_copy(text, "cell_fall_x1.009.lib"), fresh[corner]) == []


# ------------------------------------------------------------------ monotony

@pytest.mark.parametrize("corner", CORNERS)
def test_delay_monotonic_in_load_and_slew(corner):
    assert compare.monotony_violations(liberty.read_liberty(committed(corner))) == []


def test_monotony_check_catches_a_dip_in_load_and_in_slew():
    lib_text = committed(CORNERS[0]).read_text()
    lib = liberty.read_liberty(committed(CORNERS[0]))
    below_left = table_value(lib, "B", "cell_fall", (4, 2))
    below_up = table_value(lib, "B", "cell_fall", (3, 3))
    target = table_value(lib, "B", "cell_fall", (4, 3))
    dip = min(below_left, below_up) * 0.999 - target
    found = compare.monotony_violations(read_copy(scale_entry(lib_text, "B", "cell_fall", (4, 3),
                                                              1.0, dip), "dip.lib"))
    assert any("(load)" in f for f in found) and any("(slew)" in f for f in found)


# ------------------------------------------------------------------ independent bench

@pytest.fixture(scope="module")
def spots(netlist):
    """Spot benches per corner: both arcs at MID, and A at the smallest point (the hidden-power
    load, and where the 2 ps tolerance binds)."""
    out = {}
    for corner in CORNERS:
        lib = liberty.read_liberty(committed(corner))
        requests = [(related, *grid(lib, point))
                    for related, point in (("A", MID), ("B", MID), ("A", SMALL), ("B", SMALL))]
        out[corner] = spot.measure_many(netlist, corner, requests, worker="test/spot")
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_bench_agrees_with_every_liberty_entry_type(corner, spots):
    assert spot.disagreements(liberty.read_liberty(committed(corner)), spots[corner]) == []


def _caught(text: str, name: str, corner: str, spots) -> list:
    return spot.disagreements(read_copy(text, name), spots[corner])


def test_liberty_delay_halved_is_caught(spots):
    c = CORNERS[0]
    text = scale_entry(committed(c).read_text(), "A", "cell_rise", MID, 0.5)
    assert any("cell_rise" in f for f in _caught(text, "delay_halved.lib", c, spots))


@pytest.mark.parametrize("kind", ["cell_fall", "rise_transition", "rise_power", "fall_power"])
def test_liberty_entry_doubled_is_caught(kind, spots):
    c = CORNERS[-1]
    text = scale_entry(committed(c).read_text(), "B", kind, MID, 2.0)
    assert any(kind in f for f in _caught(text, f"{kind}_doubled.lib", c, spots))


@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                                  ("rise_power", "fall_power")])
def test_liberty_rise_fall_swapped_is_caught(pair, spots):
    c = CORNERS[0]
    text = swap_tables(committed(c).read_text(), "A", *pair)
    found = _caught(text, f"swap_{pair[0]}.lib", c, spots)
    assert any(pair[0] in f for f in found) and any(pair[1] in f for f in found)


def test_liberty_negative_unate_is_caught(spots):
    c = CORNERS[0]
    text = committed(c).read_text().replace("timing_sense : positive_unate;",
                                            "timing_sense : negative_unate;", 1)
    assert any("timing_sense" in f for f in _caught(text, "negative_unate.lib", c, spots))


def test_liberty_capacitance_range_min_for_max_is_caught(spots):
    c = CORNERS[0]
    text = committed(c).read_text()
    m = re.search(r"pin \(A\).*?rise_capacitance_range \(([0-9.e-]+), ([0-9.e-]+)\)", text, re.S)
    text = text[:m.start(2)] + m.group(1) + text[m.end(2):]
    assert any("A rise" in f for f in _caught(text, "cap_range_min_for_max.lib", c, spots))


def test_liberty_cell_leakage_min_for_mean_is_caught(spots):
    c = CORNERS[-1]
    text = committed(c).read_text()
    states = [float(v) for v in re.findall(r"leakage_power \(\) \{\s*value : ([0-9.e-]+);", text)]
    text = re.sub(r"cell_leakage_power : [0-9.e-]+;", f"cell_leakage_power : {min(states):.9g};", text)
    assert any("cell_leakage_power" in f for f in _caught(text, "leak_min_for_mean.lib", c, spots))


def test_liberty_leakage_states_swapped_is_caught(spots):
    c = CORNERS[0]
    text = committed(c).read_text()
    text = text.replace('when : "!A&!B&!Y";', "@@@").replace('when : "A&B&Y";', 'when : "!A&!B&!Y";')
    text = text.replace("@@@", 'when : "A&B&Y";')
    found = _caught(text, "leak_swapped.lib", c, spots)
    assert any("!A&!B&!Y" in f for f in found) and any("A&B&Y" in f for f in found)


@pytest.mark.parametrize("factor, fails", [(1.051, True), (0.949, True), (1.049, False), (0.951, False)])
def test_resimulation_tolerance_edge_at_5_percent(factor, fails, spots):
    """The MID delay (far above 40 ps, so 5 % binds) set to the bench value times `factor`."""
    c = CORNERS[0]
    lib = liberty.read_liberty(committed(c))
    bench = spots[c][0]["cell_rise"]
    now = table_value(lib, "A", "cell_rise", MID)
    text = scale_entry(committed(c).read_text(), "A", "cell_rise", MID, 0.0, bench * factor)
    found = [f for f in _caught(text, f"edge5_{factor}.lib", c, spots) if "cell_rise" in f]
    assert bool(found) is fails, (now, bench, found)


@pytest.mark.parametrize("delta_ps, fails", [(2.1, True), (-2.1, True), (1.9, False), (-1.9, False)])
def test_resimulation_tolerance_edge_at_2_ps(delta_ps, fails, spots):
    """The fastest rise transition (about 30 ps: 5 % is under 2 ps, so 2 ps binds) set to the
    bench value plus `delta_ps`."""
    c = CORNERS[0]
    bench = spots[c][2]["rise_transition"]
    assert bench * 0.05 < 0.0019, "the point no longer makes 2 ps the binding tolerance"
    text = scale_entry(committed(c).read_text(), "A", "rise_transition", SMALL, 0.0,
                       bench + delta_ps * 1e-3)
    found = [f for f in _caught(text, f"edge2_{delta_ps}.lib", c, spots) if "rise_transition" in f]
    assert bool(found) is fails, found
