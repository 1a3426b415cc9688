"""The committed Liberty views: one file per default corner holding every catalogue cell, read by
sta, openroad and yosys without a warning, reproduced by a fresh run of the characteriser, monotone;
and every check fails on a copy damaged just past its limit. (The independent bench that checks each
entry type against a simulation of its own is tests/test_08_liberty_independent.py.)

A full 7x7 re-characterisation of every cell at both default corners (about 400 core-seconds)."""
import re
from pathlib import Path

import pytest

from zith import catalogue, libertyfile, logic, pool, spec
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
    return libertyfile.read_liberty(write_copy(text, name))


# ------------------------------------------------------------------ reading

@pytest.mark.parametrize("corner", CORNERS)
def test_one_liberty_per_corner_holds_every_catalogue_cell(corner):
    assert libertyfile.characterised(libertyfile.read_liberty(committed(corner))) == CELLS


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_liberty_cell_has_the_form_of_its_logic(name, corner):
    """TH cells: statetable with the internal node and state_function; combinational cells: the
    cell.json function; an arc from every input that moves the output, with the logic's sense."""
    lib = libertyfile.read_liberty(committed(corner))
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
    assert sorted(a["related_pin"] for a in y["timing"] if "when" not in a) == sorted(p for p, _ in cell_logic.arcs())
    assert all(a["timing_type"] == "combinational" for a in y["timing"])
    assert {s["when"] for s in cell["leakage"]} == {cell_logic.when(s) for s in cell_logic.reachable_states()}
    c = spec.corner(corner)
    assert lib["operating_conditions"][lib["name"]] == {
        "process": 1.0, "temperature": c["temperature"], "voltage": c["voltage"]}


def arc_senses(lib: dict, name: str) -> set:
    return {(a["related_pin"], a["timing_sense"]) for a in lib["cells"][name]["pins"]["Y"]["timing"]}


@pytest.mark.parametrize("name", [c for c in CELLS if "reset" in catalogue.cell(c)])
def test_a_reset_arc_given_the_wrong_sense_leaves_the_form_of_its_logic(name):
    """The first timing group of the reset pin with its sense flipped: the arcs' senses are no
    longer the logic's, which test_liberty_cell_has_the_form_of_its_logic asserts."""
    text, pin = committed(CORNERS[0]).read_text(), catalogue.cell(name)["reset"]["pin"]
    c0, c1 = _cell_span(text, name)
    g0, g1 = (c0 + k for k in _timing_group(text[c0:c1], pin))
    sense = re.search(r"timing_sense : (\w+);", text[g0:g1]).group(1)
    other = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[sense]
    flipped = text[:g0] + text[g0:g1].replace(f"timing_sense : {sense};", f"timing_sense : {other};") + text[g1:]
    cell_logic = logic.of(name)
    wanted = {(p, cell_logic.sense(p, o)) for p, o in cell_logic.arcs()}
    assert arc_senses(libertyfile.read_liberty(committed(CORNERS[0])), name) == wanted
    assert arc_senses(read_copy(flipped, f"{name}_reset_sense_flipped.lib"), name) != wanted


def test_a32oi_function_and_negative_unate_arcs_from_every_input():
    y = libertyfile.read_liberty(committed(CORNERS[0]))["cells"]["zith_a32oi_1"]["pins"]["Y"]
    assert y["function"] == "!((A1&A2&A3)|(B1&B2))"
    assert sorted((a["related_pin"], a["timing_sense"]) for a in y["timing"] if "when" not in a) == [
        (p, "negative_unate") for p in ("A1", "A2", "A3", "B1", "B2")]
    assert {a["timing_sense"] for a in y["timing"]} == {"negative_unate"}


@pytest.mark.parametrize("corner", CORNERS)
def test_a32oi_b1_has_a_when_group_per_side_input_case_and_a_default_as_the_kit_writes(corner):
    """B1 moves Y in 7 cases (B2=1, A1 A2 A3 not all 1): 7 timing and 7 internal_power groups with
    `when` and `sdf_cond` over the other four inputs, then the default group; the default's delay
    is the largest of the cases' at every point, its power their mean."""
    y = libertyfile.read_liberty(committed(corner))["cells"]["zith_a32oi_1"]["pins"]["Y"]
    timing = [g for g in y["timing"] if g["related_pin"] == "B1"]
    power = [g for g in y["internal_power"] if g["related_pin"] == "B1"]
    cases = [g for g in timing if "when" in g]
    assert len(cases) == 7 and len(timing) == 8 and "when" not in timing[-1]
    assert {g["when"] for g in cases} == {g["when"] for g in power if "when" in g}
    for g in cases:
        assert re.fullmatch(r"\((!?A1) \* (!?A2) \* (!?A3) \* B2\)", g["when"])
        levels = ["0" if t.startswith("!") else "1" for t in g["when"].strip("()").split(" * ")]
        assert g["sdf_cond"] == "(" + " && ".join(f"{p} == 1'b{v}" for p, v in zip(("A1", "A2", "A3", "B2"), levels)) + ")"
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        default = timing[-1]["tables"][kind]["values"]
        for i, row in enumerate(default):
            for j, v in enumerate(row):
                assert v == pytest.approx(max(g["tables"][kind]["values"][i][j] for g in cases), rel=1e-5)
    for kind in ("rise_power", "fall_power"):
        default = power[-1]["tables"][kind]["values"]
        mean = sum(g["tables"][kind]["values"][3][3] for g in power[:-1]) / 7
        assert default[3][3] == pytest.approx(mean, rel=1e-4, abs=1e-8)


@pytest.mark.parametrize("corner", CORNERS)
def test_header_defaults_are_the_kit_liberty_values(corner):
    ours = libertyfile.read_liberty(committed(corner))["defaults"]
    assert {k: ours[k] for k in characterise.KIT_DEFAULTS} == characterise.conventions(corner)["defaults"]


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_units_and_indices_are_the_kits(corner):
    ours = libertyfile.read_liberty(committed(corner))
    conv = characterise.conventions(corner)
    assert ours["units"] == conv["units"] and ours["thresholds"] == conv["thresholds"]
    assert ours["default_max_transition"] == conv["default_max_transition"]
    table = ours["templates"][liberty.DELAY_TEMPLATE]
    assert table["index_1"] == conv["slews"] and table["index_2"] == conv["loads"]


@pytest.mark.parametrize("name", CELLS)
def test_liberty_area_is_the_layout_boundary(name, cell_gds):
    area = characterise.cell_area(cell_gds(name), name)
    for corner in CORNERS:
        assert libertyfile.read_liberty(committed(corner))["cells"][name]["area"] == pytest.approx(area)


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
    cell = text[c0:c1]
    groups = [_group_span(cell, m.start()) for m in re.finditer(r"\btiming \(\) \{", cell)]
    groups = [(a, b) for a, b in groups if 'related_pin : "RST";' in cell[a:b]]
    assert len(groups) > 1          # the `when` groups of its cases and the default group: every one a clear
    for g0, g1 in reversed(groups):
        group = cell[g0:g1].replace("timing_sense : negative_unate;", "timing_sense : positive_unate;")
        group = group.replace("timing_type : combinational;", "timing_type : clear;")
        group = re.sub(r"\s*(cell_rise|rise_transition) \(.*?\}", "", group, flags=re.S)
        cell = cell[:g0] + group + cell[g1:]
    found = liberty.reset_arc_findings(write_copy(text[:c0] + cell + text[c1:], "reset_clear.lib"), tmp_path)
    assert any("no path RST -> Y" in f for f in found), found


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_liberty(corner, tmp_path):
    assert liberty.yosys_findings(committed(corner), tmp_path) == []


def test_yosys_check_fails_on_pin_group_without_brace(tmp_path):
    text = committed(CORNERS[0]).read_text().replace("pin (A) {", "pin (A) ", 1)
    assert liberty.yosys_findings(write_copy(text, "no_brace.lib"), tmp_path)


# ------------------------------------------------------------------ re-characterisation: every figure

FRESH = catalogue.BUILD / "char" / "test" / "fresh_views"
TOLERANCE = spec.tolerance("recharacterisation")            # rel, abs in ns
TIME_ENTRIES = compare.TIMING_KINDS
ENTRY_TYPES = (TIME_ENTRIES + compare.POWER_KINDS + tuple(f"hidden {k}" for k in compare.POWER_KINDS)
               + ("leakage_power",) + compare.FIGURE_ATTRIBUTES)


@pytest.fixture(scope="module")
def netlists(cell_pex):
    """The netlists of the kind the committed views were made from; extracted ones are `make pex`'s,
    extracted from the layouts built from source."""
    kinds = {characterise.netlist_kind_of(committed(c)) for c in CORNERS}
    assert len(kinds) == 1, f"the committed views come from different netlists: {kinds}"
    kind = kinds.pop()
    if kind == "extracted":
        return {name: cell_pex(name) for name in CELLS}
    return {name: characterise.netlist_path(kind, name) for name in CELLS}


@pytest.fixture(scope="module")
def fresh(netlists):
    """Every default corner's Liberty written afresh, by the writer `make liberty` and `make regen`
    use, from a characterisation of every cell at every table point."""
    results = characterise.recharacterise([committed(c) for c in CORNERS], worker="test/recheck",
                                          processes=PROCESSES, netlists=netlists)
    liberty.write_views(results, characterise.netlist_kind_of(committed(CORNERS[0])), FRESH)
    return {c: liberty.liberty_file(FRESH, c) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_is_the_fresh_one_figure_for_figure(corner, fresh):
    """Every table point, transition, power, pin capacitance and leakage within 1 % or 0.5 ps,
    every other line equal."""
    assert compare.liberty_file_disagreements(committed(corner), fresh[corner]) == []


def figure_sites(text: str, entry: str) -> list:
    """[(line index, number index, value, cell)] of every number of entry type `entry` in a Liberty
    text of our writer, in file order."""
    return [(n, k, float(value), next((arg for kind, arg in stack if kind == "cell"), None))
            for n, stack, kind, line in compare.liberty_lines(text, liberty.PASSIVE_TEMPLATE) if kind == entry
            for k, value in enumerate(compare.NUMBER.findall(line))]


def site_for(text: str, entry: str) -> tuple:
    """The first figure of `entry` whose band is its relative part (for a time, at least 50 ps),
    zith_th22_1's where it has one."""
    found = [s for s in figure_sites(text, entry) if s[2] != 0 and band(entry, s[2])[0] == "rel"]
    assert found, f"no {entry} figure in the file"
    ours = [s for s in found if s[3] == CELL]
    return (ours or found)[0]


def with_number(text: str, line: int, index: int, value: float) -> str:
    lines = text.splitlines()
    m = list(compare.NUMBER.finditer(lines[line]))[index]
    lines[line] = lines[line][:m.start()] + f"{value:.9g}" + lines[line][m.end():]
    return "\n".join(lines) + "\n"


def band(entry: str, value: float) -> tuple:
    """(kind, width) of a figure's tolerance band: 1 % of it, or for a time 0.5 ps where looser."""
    if entry in TIME_ENTRIES and TOLERANCE.abs > TOLERANCE.rel * abs(value):
        return "abs", TOLERANCE.abs
    return "rel", TOLERANCE.rel * abs(value)


# a time whose band is the absolute part: half the time at which 1 % equals 0.5 ps
ABS_BOUND_TIME = TOLERANCE.abs / TOLERANCE.rel / 2
PLANTED = [(e, k) for e in ENTRY_TYPES for k in (("rel", "abs") if e in TIME_ENTRIES else ("rel",))]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("entry, kind", PLANTED, ids=[f"{e}-{k}" for e, k in PLANTED])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_one_figure_just_past_its_limit_fails_and_just_inside_passes(corner, entry, kind, side, fresh):
    """The committed file with one figure set 1 % of its band past the fresh value's limit is the
    one finding; set 1 % inside, it passes (every other figure as committed). For the absolute part
    of a time's band, the figure is first set to ABS_BOUND_TIME in both files."""
    fresh_text, text = fresh[corner].read_text(), committed(corner).read_text()
    line, index, value, _ = site_for(fresh_text, entry)
    if kind == "abs":
        value = ABS_BOUND_TIME
        fresh_text, text = (with_number(t, line, index, value) for t in (fresh_text, text))
    found_kind, width = band(entry, value)
    assert found_kind == kind
    edge = spec.value("limits", "tolerance_edge_fraction")
    past = with_number(text, line, index, value + side * width * (1 + edge))
    found = compare.liberty_text_disagreements(past, fresh_text, TOLERANCE.rel, TOLERANCE.abs,
                                               liberty.PASSIVE_TEMPLATE)
    assert len(found) == 1 and f"line {line + 1}: {entry} " in found[0], found
    inside = with_number(text, line, index, value + side * width * (1 - edge))
    assert compare.liberty_text_disagreements(inside, fresh_text, TOLERANCE.rel, TOLERANCE.abs,
                                              liberty.PASSIVE_TEMPLATE) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_a_line_that_is_no_figure_must_be_equal(corner, fresh):
    """A flipped timing_sense, a changed index value and a changed area are each found."""
    fresh_text, text = fresh[corner].read_text(), committed(corner).read_text()
    flipped = text.replace("timing_sense : positive_unate;", "timing_sense : negative_unate;", 1)
    index = re.sub(r'index_1 \("0\.0186', 'index_1 ("0.0187', text, count=1)
    area = re.sub(r"area : ([0-9.]+);", lambda m: f"area : {float(m.group(1)) * 1.001:.6g};", text, count=1)
    for copy, what in ((flipped, "timing_sense"), (index, "index_1"), (area, "area")):
        found = compare.liberty_text_disagreements(copy, fresh_text, TOLERANCE.rel, TOLERANCE.abs,
                                                   liberty.PASSIVE_TEMPLATE)
        assert len(found) == 1 and what in found[0], (what, found)


def test_fresh_liberty_missing_or_cut_short_is_found(fresh, tmp_path):
    """A fresh file that lost its last lines is a finding (the line count), not a pass."""
    cut = tmp_path / "cut.lib"
    cut.write_text("\n".join(fresh[CORNERS[0]].read_text().splitlines()[:-40]) + "\n")
    found = compare.liberty_text_disagreements(committed(CORNERS[0]).read_text(), cut.read_text(),
                                               TOLERANCE.rel, TOLERANCE.abs, liberty.PASSIVE_TEMPLATE)
    assert any("line count" in f for f in found)
    with pytest.raises(libertyfile.LibertyError, match="none.lib: no such Liberty file"):
        compare.liberty_file_disagreements(committed(CORNERS[0]), tmp_path / "none.lib")


# ------------------------------------------------------------------ monotony

@pytest.mark.parametrize("corner", CORNERS)
def test_delay_monotonic_in_load_and_slew(corner):
    assert compare.monotony_violations(libertyfile.read_liberty(committed(corner))) == []


def test_monotony_check_catches_a_dip_in_load_and_in_slew():
    lib_text = committed(CORNERS[0]).read_text()
    lib = libertyfile.read_liberty(committed(CORNERS[0]))
    below_left = table_value(lib, "B", "cell_fall", (4, 2))
    below_up = table_value(lib, "B", "cell_fall", (3, 3))
    target = table_value(lib, "B", "cell_fall", (4, 3))
    dip = min(below_left, below_up) * 0.999 - target
    found = compare.monotony_violations(read_copy(scale_entry(lib_text, "B", "cell_fall", (4, 3),
                                                              1.0, dip), "dip.lib"))
    assert any("(load)" in f for f in found) and any("(slew)" in f for f in found)
