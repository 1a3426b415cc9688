"""The committed Liberty views: one file per default corner holding every catalogue cell, read by
sta, openroad and yosys without a warning, reproduced by a fresh run of the characteriser, monotone;
and every check fails on a copy damaged just past its limit. (The independent bench that checks each
entry type against a simulation of its own is tests/test_08_liberty_independent.py.)

About 3 minutes on 4 cores (a full 7x7 re-characterisation of every cell at both default corners)."""
import re
from pathlib import Path

import pytest

from zith import catalogue, logic, pool, spec
from zith.char import characterise, compare
from zith.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CELLS = catalogue.names()
CELL = "zith_th22_1"  # the cell whose tables the damaged copies change
CORNERS = spec.default_corners()
MID = (3, 3)          # grid indices of a point in the middle of the table
DOCTORED = catalogue.BUILD / "char" / "test" / "doctored"
PROCESSES = pool.cores()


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


def _cell_span(text: str, cell: str) -> tuple:
    return _group_span(text, text.index(f"cell ({cell})"))


def scale_entry(text: str, related: str, kind: str, point: tuple, factor=None, add=0.0,
                cell: str = CELL) -> str:
    """`kind` table value at grid `point` of the arc from `related` of `cell`, times factor (plus add)."""
    group = "internal_power" if kind.endswith("_power") else "timing"
    c0, c1 = _cell_span(text, cell)
    g0, g1 = (c0 + k for k in _timing_group(text[c0:c1], related, group))
    t0 = text.index(f"{kind} (", g0, g1)
    t0, t1 = _group_span(text, t0)
    rows = list(re.finditer(r'"([^"]*)"', text[t0:t1]))[2:]      # skip index_1, index_2
    row = rows[point[0]]
    values = [float(v) for v in row.group(1).split(",")]
    values[point[1]] = values[point[1]] * (factor if factor is not None else 1.0) + add
    new_row = ", ".join(f"{v:.9g}" for v in values)
    a, b = t0 + row.start(1), t0 + row.end(1)
    return text[:a] + new_row + text[b:]


def table_value(lib: dict, related: str, kind: str, point: tuple, cell: str = CELL) -> float:
    group = "internal_power" if kind.endswith("_power") else "timing"
    arc = [g for g in lib["cells"][cell]["pins"]["Y"][group] if g.get("related_pin") == related][0]
    return arc["tables"][kind]["values"][point[0]][point[1]]


def write_copy(text: str, name: str) -> Path:
    DOCTORED.mkdir(parents=True, exist_ok=True)
    path = DOCTORED / name
    path.write_text(text)
    return path


def read_copy(text: str, name: str) -> dict:
    return liberty.read_liberty(write_copy(text, name))


# ------------------------------------------------------------------ reading

@pytest.mark.parametrize("corner", CORNERS)
def test_one_liberty_per_corner_holds_every_catalogue_cell(corner):
    assert liberty.characterised(liberty.read_liberty(committed(corner))) == CELLS


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_liberty_cell_has_the_form_of_its_logic(name, corner):
    """TH cells: statetable with the internal node and state_function; combinational cells: the
    cell.json function; an arc from every input that moves the output, with the logic's sense."""
    lib = liberty.read_liberty(committed(corner))
    cell, data, cell_logic = lib["cells"][name], catalogue.cell(name), logic.of(name)
    y = cell["pins"]["Y"]
    if "statetable" in data:
        assert cell["statetable"]["inputs"] == data["statetable"]["inputs"]
        assert cell["statetable"]["state"] == ["IQ"] and cell["pins"]["IQ"]["direction"] == "internal"
        assert y["state_function"] == "IQ" and "function" not in y
    else:
        assert cell["statetable"] is None and y["function"] == data["function"]
    assert cell["cell_footprint"] == data["footprint"]
    assert set(cell["pg_pins"]) == {"VDD", "VSS"}
    assert {(a["related_pin"], a["timing_sense"]) for a in y["timing"]} == {
        (p, cell_logic.sense(p, o)) for p, o in cell_logic.arcs()}
    assert all(a["timing_type"] == "combinational" for a in y["timing"])
    assert {s["when"] for s in cell["leakage"]} == {cell_logic.when(s) for s in cell_logic.reachable_states()}
    c = spec.corner(corner)
    assert lib["operating_conditions"][lib["name"]] == {
        "process": 1.0, "temperature": c["temperature"], "voltage": c["voltage"]}


def test_a32oi_function_and_negative_unate_arcs_from_every_input():
    y = liberty.read_liberty(committed(CORNERS[0]))["cells"]["zith_a32oi_1"]["pins"]["Y"]
    assert y["function"] == "!((A1&A2&A3)|(B1&B2))"
    assert sorted((a["related_pin"], a["timing_sense"]) for a in y["timing"]) == [
        (p, "negative_unate") for p in ("A1", "A2", "A3", "B1", "B2")]


def test_a32oi_arcs_name_their_worst_side_input_case():
    text = committed(CORNERS[0]).read_text()
    c0, c1 = _cell_span(text, "zith_a32oi_1")
    g0, g1 = _timing_group(text[c0:c1], "B1")
    assert re.search(r"/\* Y rise: side inputs A1=. A2=. A3=. B2=1, the slowest of 7 cases",
                     text[c0 + g0:c0 + g1])


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_units_and_indices_are_the_kits(corner):
    ours = liberty.read_liberty(committed(corner))
    conv = characterise.conventions(corner)
    assert ours["units"] == conv["units"] and ours["thresholds"] == conv["thresholds"]
    assert ours["default_max_transition"] == conv["default_max_transition"]
    table = ours["templates"][liberty.DELAY_TEMPLATE]
    assert table["index_1"] == conv["slews"] and table["index_2"] == conv["loads"]


@pytest.mark.parametrize("name", CELLS)
def test_liberty_area_is_the_layout_boundary(name, cell_gds):
    area = characterise.cell_area(cell_gds(name), name)
    for corner in CORNERS:
        assert liberty.read_liberty(committed(corner))["cells"][name]["area"] == pytest.approx(area)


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
def test_openroad_reads_liberty_without_warnings(corner, tmp_path):
    assert liberty.openroad_findings(committed(corner), tmp_path) == []


def test_openroad_check_fails_on_unknown_timing_sense(tmp_path):
    text = committed(CORNERS[0]).read_text().replace("timing_sense : positive_unate;",
                                                     "timing_sense : positive_unat;", 1)
    assert liberty.openroad_findings(write_copy(text, "bad_sense.lib"), tmp_path)


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_times_the_reset_arc_with_default_settings(corner, tmp_path):
    assert liberty.reset_arc_findings(committed(corner), tmp_path) == []


def test_reset_arc_typed_clear_is_not_timed_by_default(tmp_path):
    """Why the reset arc is combinational: OpenSTA disables clear/preset arcs by default."""
    text = committed(CORNERS[0]).read_text()
    c0, c1 = _cell_span(text, "zith_th22n_1")
    g0, g1 = (c0 + k for k in _timing_group(text[c0:c1], "RST"))
    group = text[g0:g1].replace("timing_sense : negative_unate;", "timing_sense : positive_unate;")
    group = group.replace("timing_type : combinational;", "timing_type : clear;")
    group = re.sub(r"\s*(cell_rise|rise_transition) \(.*?\}", "", group, flags=re.S)
    found = liberty.reset_arc_findings(write_copy(text[:g0] + group + text[g1:], "reset_clear.lib"), tmp_path)
    assert any("no path RST -> Y" in f for f in found), found


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_liberty(corner, tmp_path):
    assert liberty.yosys_findings(committed(corner), tmp_path) == []


def test_yosys_check_fails_on_pin_group_without_brace(tmp_path):
    text = committed(CORNERS[0]).read_text().replace("pin (A) {", "pin (A) ", 1)
    assert liberty.yosys_findings(write_copy(text, "no_brace.lib"), tmp_path)


# ------------------------------------------------------------------ re-characterisation

@pytest.fixture(scope="module")
def netlists(cell_gds):
    """The netlists of the kind the committed views were made from; extracted ones are extracted
    anew from the layouts built from source."""
    kinds = {characterise.netlist_kind_of(committed(c)) for c in CORNERS}
    assert len(kinds) == 1, f"the committed views come from different netlists: {kinds}"
    kind = kinds.pop()
    for name in CELLS:
        cell_gds(name)
    return {name: characterise.netlist_path(kind, name, worker="test") for name in CELLS}


@pytest.fixture(scope="module")
def fresh(netlists):
    """Fresh characteriser results per default corner at the spec's re-characterisation points."""
    points = [tuple(p) for p in spec.value("limits", "recharacterisation_points")]
    return {c: characterise.recharacterise(committed(c), points, worker="test/recheck",
                                           processes=PROCESSES, netlists=netlists)
            for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_is_reproduced_by_a_fresh_run(corner, fresh):
    assert compare.result_disagreements(liberty.read_liberty(committed(corner)), fresh[corner]) == []


def test_recharacterisation_points_hold_the_middle_of_the_table():
    assert MID in [tuple(p) for p in spec.value("limits", "recharacterisation_points")]


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_recharacterisation_fails_on_delay_1p1_percent_off(factor, fresh):
    corner = CORNERS[0]
    text = scale_entry(committed(corner).read_text(), "A", "cell_rise", MID, factor)
    found = compare.result_disagreements(read_copy(text, f"cell_rise_x{factor}.lib"), fresh[corner])
    assert len(found) == 1 and "cell_rise[3][3]" in found[0]


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_recharacterisation_fails_on_leakage_1p1_percent_off(factor, fresh):
    corner = CORNERS[-1]
    text = committed(corner).read_text()
    c0, _ = _cell_span(text, CELL)
    m = re.compile(r'(leakage_power \(\) \{\s*value : )([0-9.e-]+)(;\s*when : "A&B&Y")').search(text, c0)
    text = text[:m.start(2)] + f"{float(m.group(2)) * factor:.9g}" + text[m.end(2):]
    found = compare.result_disagreements(read_copy(text, f"leak_x{factor}.lib"), fresh[corner])
    assert len(found) == 1 and "leakage when A&B&Y" in found[0]


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_recharacterisation_fails_on_hidden_power_1p1_percent_off(factor, fresh):
    corner = CORNERS[0]
    text = committed(corner).read_text()
    c0, c1 = _cell_span(text, CELL)
    p0 = text.index("pin (B)", c0)
    t0 = text.index("rise_power (", p0)
    row = re.compile(r'values \( \\\s*"([^"]*)"').search(text, t0)
    values = [float(v) for v in row.group(1).split(",")]
    values[0] *= factor
    text = text[:row.start(1)] + ", ".join(f"{v:.9g}" for v in values) + text[row.end(1):]
    found = compare.result_disagreements(read_copy(text, f"hidden_x{factor}.lib"), fresh[corner])
    assert len(found) == 1 and "B hidden rise_power[0]" in found[0], found


def test_recharacterisation_fails_on_flipped_timing_sense(fresh):
    corner = CORNERS[0]
    text = committed(corner).read_text()
    c0, c1 = _cell_span(text, CELL)
    body = text[c0:c1].replace("timing_sense : positive_unate;", "timing_sense : negative_unate;", 1)
    found = compare.result_disagreements(read_copy(text[:c0] + body + text[c1:], "flipped.lib"), fresh[corner])
    assert len(found) == 1 and "timing_sense" in found[0]


def test_recharacterisation_passes_a_copy_0p9_percent_off(fresh):
    corner = CORNERS[0]
    text = scale_entry(committed(corner).read_text(), "A", "cell_fall", MID, 1.009)
    assert compare.result_disagreements(read_copy(text, "cell_fall_x1.009.lib"), fresh[corner]) == []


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
