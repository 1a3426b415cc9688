"""Each cell's datasheet holds the figures of its sources (cell.json, Liberty views, the sweep's
committed results cells/<cell>/sweep.json, hold benches of the hold-cut copies on the extracted
netlist, the kit-built equivalent measured beside it): a fresh datasheet equals the committed one, line
for line, and its images were drawn from the committed results and today's layout. The sweep's
results themselves are checked against a fresh run at one corner by tests/test_07_char_sweep.py, the
runs a datasheet states by tests/test_09_datasheet_runs.py."""
import functools
import json
import math
import re

import pytest
from liberty.parser import parse_liberty

from zith import catalogue, kit, pool, spec
from zith.crosscheck import library
from zith.views import datasheet, plots

CELLS = catalogue.names()


# the run a datasheet states is checked by tests/test_09_datasheet_runs.py; a fresh one here states
# the written one's (none stated: a run no datasheet names, so the head line differs)
NO_RUN = {"command": "no run stated", "commit": None}


@pytest.fixture(scope="module")
def fresh(cell_pex):
    def text(name):
        run = datasheet.stated_run(datasheet.datasheet_path(name).read_text()) or NO_RUN
        return datasheet.datasheet_text(dict(datasheet.figures(name, pool.cores(), cell_pex(name)), run=run))
    return {name: text(name) for name in CELLS}


EXTRACTION_FAULT = "the extraction is not the same run to run"   # UNMET.md's row of the fault
HOLD_CUT_ROW = re.compile(r"\| hold[01] cut \|")
TIME = re.compile(r"\d+\.(\d+)")


def _one_unit_apart(written: str, fresh: str) -> bool:
    """Two hold-cut rows alike but for times at most one unit of their last printed digit apart."""
    if not (HOLD_CUT_ROW.match(written) and HOLD_CUT_ROW.match(fresh)):
        return False
    if TIME.sub("#", written) != TIME.sub("#", fresh):
        return False
    return all(len(x.group(1)) == len(y.group(1))
               and abs(float(x.group(0)) - float(y.group(0))) <= 1.5 * 10 ** -len(x.group(1))
               for x, y in zip(TIME.finditer(written), TIME.finditer(fresh)))


def extraction_flips(found: list) -> tuple:
    """(flips, others) of datasheet.differences' lines. A flip is a hold-cut time one unit of its last
    digit from the fresh one: the hold-cut copies are benched on the extraction CI makes afresh, and
    kpex's extractions of one GDS differ run to run (UNMET.md's fault row, which names the flips
    seen), so their times move by that much. Everything else is another difference."""
    flips = [f for f in found if _one_unit_apart(f[1], f[2])]
    return flips, [f for f in found if f not in flips]


def fault_listed(unmet_text: str) -> bool:
    return sum(EXTRACTION_FAULT in l for l in unmet_text.splitlines() if l.startswith("| fault |")) == 1


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_figures_match_their_sources(name, fresh):
    """Every line as the fresh datasheet's; a hold-cut time one unit off is the listed fault of the
    extraction (a failing case kept as a listed miss while UNMET.md's row stands), never a pass."""
    written = datasheet.datasheet_path(name).read_text()
    flips, others = extraction_flips(datasheet.differences(written, fresh[name]))
    assert others == []
    assert not flips or fault_listed((catalogue.ROOT / "UNMET.md").read_text()), flips


def test_a_hold_cut_time_one_unit_off_is_the_listed_fault_and_two_units_off_is_not():
    row = "| hold0 cut | held NULL (Y=0) | 0.57 | 0.64 | 0.38 | 0.77 | 0.45 |"
    one = row.replace("0.45 |", "0.46 |")
    two = row.replace("0.45 |", "0.47 |")
    verdict = row.replace("held NULL", "held DATA").replace("0.45 |", "0.46 |")
    assert extraction_flips([(5, row, one)]) == ([(5, row, one)], [])
    assert extraction_flips([(5, row, two)]) == ([], [(5, row, two)])
    assert extraction_flips([(5, verdict, one)]) == ([], [(5, verdict, one)])
    delay = "| A->Y | 0.259 | 0.292 | 0.399 | 0.448 |"
    assert extraction_flips([(7, delay, delay.replace("0.448", "0.449"))])[1]


def test_the_flips_are_accepted_only_while_unmet_lists_the_extraction_fault():
    text = (catalogue.ROOT / "UNMET.md").read_text()
    assert fault_listed(text)
    assert not fault_listed("\n".join(l for l in text.splitlines() if EXTRACTION_FAULT not in l))


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_sets_the_cell_beside_its_kit_built_equivalent(name):
    text = datasheet.datasheet_path(name).read_text()
    assert "## Beside the kit-built equivalent" in text and "| kit-built |" in text


def test_datasheet_check_fails_when_one_delay_is_off_by_1ps(fresh):
    name = CELLS[0]
    written = datasheet.datasheet_path(name).read_text()
    row = next(l for l in written.splitlines() if re.match(r"\| \w+->\w+ \|", l))
    first = re.search(r"\d+\.\d{3}", row).group(0)
    changed = row.replace(first, f"{float(first) + 0.001:.3f}", 1)
    found = datasheet.differences(written.replace(row, changed, 1), fresh[name])
    assert len(found) == 1 and found[0][1] == changed
    assert extraction_flips(found) == ([], found)


def test_datasheet_check_fails_when_a_hold_verdict_is_changed(fresh):
    name = next(n for n in CELLS if "statetable" in catalogue.cell(n))
    written = datasheet.datasheet_path(name).read_text()
    damaged = written.replace("| kept / kept |", "| LOST / kept |", 1)
    assert damaged != written
    assert len(datasheet.differences(damaged, fresh[name])) == 1


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_says_where_the_kit_models_are_used_past_their_range(name):
    """Every temperature of the sweep tables outside the kit's range is named as such, once."""
    text = (catalogue.CELLS / name / "datasheet.md").read_text()
    past = spec.past_kit_range(json.loads((catalogue.CELLS / name / "sweep.json").read_text())["temperatures"])
    told = re.findall(r"at ([-0-9, ]+) C its models are used past that range", text)
    assert [[int(t) for t in m.split(",")] for m in told] == ([past] if past else [])


RESET_TYPE = {"L": ("`clear`", "negative_unate"), "H": ("`preset`", "positive_unate")}


def test_reset_cell_datasheet_says_why_its_reset_arc_is_combinational():
    """zith_th22n_1's RST would be a `clear` (negative_unate), zith_th22d_1's a `preset`."""
    resets = [name for name in CELLS if "reset" in catalogue.cell(name)]
    assert resets
    for name in resets:
        kind, sense = RESET_TYPE[next(iter(catalogue.cell(name)["reset"]["forces"].values()))]
        text = datasheet.datasheet_path(name).read_text()
        assert f"not {kind}" in text and f"({sense})" in text, name
        assert "disables clear and preset arcs by default" in text


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_images_were_drawn_from_the_committed_results_and_todays_layout(name, cell_gds):
    results = datasheet.sweep_results(name)
    assert plots.image_problems(results, cell_gds(name), catalogue.CELLS / name) == []


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_shows_every_image_it_owes(name):
    text = datasheet.datasheet_path(name).read_text()
    for image in plots.images_for(datasheet.sweep_results(name)):
        assert f"]({image})" in text, image


@pytest.mark.parametrize("damage", ["missing", "not json", "another cell", "no corners"])
def test_a_missing_or_garbled_sweep_result_is_one_clear_error(damage, tmp_path):
    name = CELLS[0]
    path = tmp_path / "sweep.json"
    data = json.loads(datasheet.sweep_path(name).read_text())
    if damage == "not json":
        path.write_text(datasheet.sweep_path(name).read_text()[:-30])
    elif damage == "another cell":
        path.write_text(json.dumps(dict(data, cell=CELLS[1])))
    elif damage == "no corners":
        path.write_text(json.dumps({k: v for k, v in data.items() if k != "corners"}))
    with pytest.raises(datasheet.DatasheetError, match=str(path)):
        datasheet.sweep_results(name, path)


def test_a_garbled_sweep_result_is_refused_before_the_committed_one_is_replaced(tmp_path):
    name = CELLS[0]
    before = datasheet.sweep_path(name).read_bytes()
    (tmp_path / f"{name}.json").write_text(before.decode()[:-30])
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.take_sweep(name, tmp_path)
    assert datasheet.sweep_path(name).read_bytes() == before


# ---------------------------------------------------------------- the head

def _lef_macro_read_here(cell: str) -> dict:
    """The macro of the committed LEF read by its own regular expressions (not zith.views.lef):
    {"size": (w, h) um, "site", "pins": {name: (direction, use, [(x1, y1, x2, y2) um])}}."""
    text = catalogue.committed_lef().read_text()
    body = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", text, re.S | re.M).group(1)
    pins = {}
    for name, pin in re.findall(r"^  PIN (\w+)\n(.*?)^  END \1$", body, re.S | re.M):
        rects = [tuple(float(v) for v in r) for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", pin)]
        pins[name] = (re.search(r"DIRECTION (\w+)", pin).group(1), re.search(r"USE (\w+)", pin).group(1), rects)
    size = re.search(r"SIZE (\S+) BY (\S+) ;", body)
    return {"size": (float(size.group(1)), float(size.group(2))),
            "site": re.search(r"SITE (\S+) ;", body).group(1), "pins": pins}


def _um(nm) -> float:
    return round(nm / 1000, 3)


@pytest.mark.parametrize("name", CELLS)
def test_head_size_and_pins_are_the_committed_lefs(name):
    head = datasheet.size_and_pins(name)
    mine = _lef_macro_read_here(name)
    kit_lef = kit.stdcell_lef().read_text()
    site_w, site_h = (float(v) for v in re.search(
        rf"^SITE\s+{mine['site']}\s*$.*?SIZE\s+(\S+)\s+BY\s+(\S+)", kit_lef, re.S | re.M).groups())
    assert (_um(head["width"]), _um(head["height"])) == mine["size"]
    assert head["site"] == mine["site"] and (_um(head["site_size"][0]), _um(head["site_size"][1])) == (site_w, site_h)
    assert head["sites"] == round(mine["size"][0] / site_w) and abs(head["sites"] * site_w - mine["size"][0]) < 1e-9
    data = catalogue.cell(name)
    assert list(head["pins"]) == data["outputs"] + data["inputs"] + ["VDD", "VSS"]
    for pin, entry in head["pins"].items():
        direction, use, rects = mine["pins"][pin]
        assert (entry["direction"], entry["use"]) == (direction, use)
        assert [(_um(b.left), _um(b.bottom), _um(b.right), _um(b.top)) for b in entry["rects"]] == rects


def test_a_pin_missing_from_the_lef_is_an_error_naming_the_cell_and_the_pin(tmp_path):
    name = CELLS[0]
    pin = catalogue.cell(name)["inputs"][-1]
    text = catalogue.committed_lef().read_text()
    body = re.search(rf"^MACRO {name}\n.*?^END {name}$", text, re.S | re.M).group(0)
    damaged = re.sub(rf"^  PIN {pin}\n.*?^  END {pin}\n", "", body, flags=re.S | re.M)
    assert damaged != body
    path = tmp_path / "zith.lef"
    path.write_text(text.replace(body, damaged))
    with pytest.raises(datasheet.DatasheetError, match=rf"{name} has no pin {pin}\b"):
        datasheet.size_and_pins(name, path)


@functools.lru_cache(maxsize=None)
def _liberty_read_here(corner: str) -> tuple:
    """The committed Liberty of `corner` through liberty-parser (zith.crosscheck.library, not
    zith.views.liberty) and its nominal supply."""
    path = catalogue.committed_liberty(corner)
    return library.read(path), float(parse_liberty(path.read_text())["nom_voltage"])


def _largest(arcs: list, kinds, max_load: float) -> tuple:
    """(value, arc, kind, slew, load) of the greatest entry of `kinds` over the arcs at loads up to max_load."""
    return max(((t.values[key], name, kind) + key for name, arc in arcs for kind in kinds if kind in arc.tables
                for t in [arc.tables[kind]] for key in t.values if key[1] <= max_load), key=lambda c: c[0])


@pytest.mark.parametrize("corner", datasheet.committed_corners())
@pytest.mark.parametrize("name", CELLS)
def test_head_corner_figures_match_the_liberty_read_by_liberty_parser(name, corner):
    lib, vdd = _liberty_read_here(corner)
    cell = lib.cells[name]
    outputs = [p for p in cell.pins.values() if p.direction == "output"]
    timing = [(f"{arc.related_pin}->{p.name}", arc) for p in outputs for arc in p.timing]
    head = datasheet.corner_summary(name, corner)
    max_load = min(p.attributes["max_capacitance"] for p in outputs)
    assert head["max_capacitance"] == max_load
    for key, kinds in (("delay", ("cell_rise", "cell_fall")), ("transition", ("rise_transition", "fall_transition"))):
        value, arc, kind, slew, load = _largest(timing, kinds, max_load)
        found = head[key]
        assert found["value"] == pytest.approx(value, rel=1e-12)
        assert (found["arc"], found["edge"]) == (arc, "rise" if "rise" in kind else "fall")
        assert (found["slew"], found["load"]) == pytest.approx((slew, load))
    # each arc's largest rise_power and largest fall_power over its groups (its side-input cases and
    # its default group) at the middle point
    largest = {}
    for p in outputs:
        for arc in p.power:
            for kind, table in arc.tables.items():
                slew, load = table.slews[len(table.slews) // 2], table.loads[len(table.loads) // 2]
                entry = largest.setdefault(f"{arc.related_pin}->{p.name}", {"load": load})
                entry[kind] = max(entry.get(kind, -math.inf), table.at(slew, load))
    energies = [((e["rise_power"] + e["fall_power"]) / 2 + e["load"] * vdd ** 2 / 2, arc)
                for arc, e in largest.items()]
    value, arc = max(energies)
    assert head["energy"]["value"] == pytest.approx(value, rel=1e-12) and head["energy"]["arc"] == arc
    assert head["leakage"] == cell.cell_leakage_power
    assert head["states"] == len(cell.leakage)
    # the datasheet calls cell_leakage_power the mean over the states: so the writer made it
    mean = sum(v for _, v in cell.leakage) / len(cell.leakage)
    assert cell.cell_leakage_power == pytest.approx(mean, rel=1e-5)


def _when_groups(name: str, corner: str) -> list:
    """('<pin>-><output>', when, [edges with a cell_ table]) of every timing group with a `when`, read
    by liberty-parser."""
    lib = parse_liberty(catalogue.committed_liberty(corner).read_text())
    cell = next(g for g in lib.get_groups("cell") if library.text(g.args[0]) == name)
    return [(f"{library.text(t['related_pin'])}->{library.text(pin.args[0])}", library.text(t["when"]),
             [e for e in ("rise", "fall") if t.get_groups(f"cell_{e}")])
            for pin in cell.get_groups("pin") if library.text(pin["direction"]) == "output"
            for t in pin.get_groups("timing") if t["when"] is not None]


@pytest.mark.parametrize("name", CELLS)
def test_side_input_cases_are_the_liberty_timing_groups_with_when(name):
    corner = spec.default_corners()[0]
    found = [(c["arc"], c["when"], c["edges"]) for c in datasheet.side_input_cases(name)]
    assert found == _when_groups(name, corner)


def _table(values, slews=(0.1, 0.2, 0.4), loads=(0.01, 0.05, 0.2)) -> dict:
    return {"index_1": list(slews), "index_2": list(loads), "values": values}


LOW = [[0.10, 0.20, 0.30], [0.15, 0.25, 0.35], [0.20, 0.30, 0.40]]
# the greatest entry neither first nor last nor in the middle, so a pick by position fails too
WORST = [[0.11, 0.21, 0.31], [0.16, 0.26, 0.36], [0.21, 0.95, 0.05]]
# the greatest entry in the middle, the switching energy's point
HIGH = [[0.11, 0.21, 0.31], [0.16, 0.90, 0.36], [0.21, 0.31, 0.05]]


@pytest.mark.parametrize("kinds", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
@pytest.mark.parametrize("high_first", [True, False])
def test_worst_table_point_is_the_greatest_entry_in_either_order(kinds, high_first):
    """WORST on the fall table of one arc, LOW everywhere else; then the arcs and the edges swap places."""
    rise, fall = kinds
    high = ("A->Y", {"tables": {rise: _table(LOW), fall: _table(WORST)}})
    low = ("B->Y", {"tables": {rise: _table(LOW), fall: _table(LOW)}})
    found = datasheet.worst_table_point([high, low] if high_first else [low, high], kinds)
    assert found == {"value": 0.95, "arc": "A->Y", "edge": "fall", "point": (2, 1), "slew": 0.4, "load": 0.05}
    high = ("A->Y", {"tables": {rise: _table(WORST), fall: _table(LOW)}})
    found = datasheet.worst_table_point([low, high] if high_first else [high, low], kinds)
    assert found == {"value": 0.95, "arc": "A->Y", "edge": "rise", "point": (2, 1), "slew": 0.4, "load": 0.05}


@pytest.mark.parametrize("kinds", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_worst_table_point_leaves_out_loads_past_max_capacitance(kinds):
    """WORST's 0.95 sits at load 0.05 pF; with the limit at 0.04 pF the greatest entry within it is
    WORST's 0.21 at load 0.01 (the limit taken for a floor would pick the 0.2 pF column instead)."""
    rise, fall = kinds
    arcs = [("A->Y", {"tables": {rise: _table(LOW), fall: _table(WORST)}})]
    found = datasheet.worst_table_point(arcs, kinds, max_load=0.04)
    assert found == {"value": 0.21, "arc": "A->Y", "edge": "fall", "point": (2, 0), "slew": 0.4, "load": 0.01}
    assert datasheet.worst_table_point(arcs, kinds, max_load=0.05)["value"] == 0.95


def _power(pin: str, rise, fall) -> dict:
    return {"related_pin": pin, "tables": {"rise_power": _table(rise), "fall_power": _table(fall)}}


@pytest.mark.parametrize("high_first", [True, False])
def test_largest_switching_energy_is_the_arc_that_draws_most_in_either_order(high_first):
    """At the middle point (1, 1), load 0.05 pF, VDD 1.2 V: the load's share is 0.5 * 0.05 * 1.44 = 0.036 pJ;
    A's mean internal energy (0.90 + 0.25) / 2, B's (0.25 + 0.25) / 2; the corners of the tables
    (0.05 to 0.40) must not count."""
    a, b = _power("A", HIGH, LOW), _power("B", LOW, LOW)
    hidden = {"related_pin": None, "tables": {"rise_power": {"values": [5.0]}, "fall_power": {"values": [5.0]}}}
    cell = {"pins": {"Y": {"direction": "output", "internal_power": [a, b] if high_first else [b, a]},
                     "A": {"direction": "input", "internal_power": [hidden]}}}
    found = datasheet.largest_switching_energy(cell, 1.2)
    assert found["arc"] == "A->Y" and found["point"] == (1, 1) and (found["slew"], found["load"]) == (0.2, 0.05)
    assert found["value"] == pytest.approx((0.90 + 0.25) / 2 + 0.036, rel=1e-12)
    assert datasheet.energy_per_output_edge([b], 1.2)["value"] == pytest.approx(0.25 + 0.036, rel=1e-12)


def _case_power(pin: str, when: str, **tables) -> dict:
    return {"related_pin": pin, "when": when, "tables": {k: _table(v) for k, v in tables.items()}}


@pytest.mark.parametrize("high_first", [True, False])
def test_switching_energy_of_an_arc_with_cases_takes_each_edges_largest_case(high_first):
    """B's cases: one holds HIGH's 0.90 on the rise only, the other LOW's 0.25 on both edges; the
    default group holds their mean. B's energy is (0.90 + 0.25) / 2 + 0.036 whatever the order; A's
    one group (0.30 + 0.30) / 2 + 0.036 is less, so B is named."""
    rise_only = _case_power("B", "(C)", rise_power=HIGH)
    both = _case_power("B", "(!C)", rise_power=LOW, fall_power=LOW)
    mean = [[(h + l) / 2 for h, l in zip(rh, rl)] for rh, rl in zip(HIGH, LOW)]
    default = _power("B", mean, LOW)
    a = _power("A", [[0.30] * 3] * 3, [[0.30] * 3] * 3)
    cases = [rise_only, both, default] if high_first else [default, both, rise_only]
    cell = {"pins": {"Y": {"direction": "output", "internal_power": [a] + cases}}}
    found = datasheet.largest_switching_energy(cell, 1.2)
    assert found["arc"] == "B->Y" and found["value"] == pytest.approx((0.90 + 0.25) / 2 + 0.036, rel=1e-12)


def test_worst_table_point_counts_a_case_that_holds_one_edge_only():
    """A case group with cell_rise alone (th23's A) is read; its WORST 0.95 is the worst delay."""
    arcs = [("A->Y", {"when": "(B * !C)", "tables": {"cell_rise": _table(WORST)}}),
            ("A->Y", {"tables": {"cell_rise": _table(LOW), "cell_fall": _table(LOW)}})]
    found = datasheet.worst_table_point(arcs, ("cell_rise", "cell_fall"))
    assert (found["value"], found["arc"], found["edge"], found["point"]) == (0.95, "A->Y", "rise", (2, 1))
