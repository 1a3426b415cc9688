"""Stage views: the LEF abstract. The writer is first proved on kit cells (kit GDS in, kit LEF as the answer),
then the committed views/zith.lef must equal the one regenerated from our layout and agree with it."""
import re

import klayout.db as db
import pytest

from zith import catalogue, kit, spec
from zith.views import lef

COMMITTED = catalogue.ROOT / "views" / "zith.lef"
# a plain gate, a complex gate, a mux, a flop whose reset reaches a second gate through another Metal1 piece
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_dfrbp_1"]


@pytest.fixture(scope="module")
def kit_layout():
    layout = db.Layout()
    layout.read(str(kit.stdcell_gds()))
    return layout


@pytest.fixture(scope="module")
def kit_lef_text():
    return kit.stdcell_lef().read_text()


@pytest.fixture(scope="module")
def kit_lef(kit_lef_text):
    return lef.read_lef(kit_lef_text)


def _kit_macro(kit_layout, kit_lef, name):
    pins = kit_lef[name]["pins"]
    return lef.macro_from_layout(kit_layout, kit_layout.cell(name), name,
                                 [p for p, v in pins.items() if v["direction"] == "INPUT"],
                                 [p for p, v in pins.items() if v["direction"] == "OUTPUT"])


def _kit_antenna(kit_lef_text, cell, pin, word):
    body = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}\b", kit_lef_text, re.S | re.M).group(1)
    pin_body = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\b", body, re.S | re.M).group(1)
    return float(re.search(rf"{word} (\S+)", pin_body).group(1))


def _boxes(rects):
    return sorted((b.left, b.bottom, b.right, b.top) for b in rects)


# ---- the writer on kit cells -------------------------------------------------------------------
@pytest.mark.parametrize("name", KIT_CELLS)
def test_writer_reproduces_kit_lef_geometry_from_kit_gds(kit_layout, kit_lef, name):
    ours = lef.read_lef(lef.library_text([_kit_macro(kit_layout, kit_lef, name)]))[name]
    theirs = kit_lef[name]
    assert ours["size"] == theirs["size"]
    assert set(ours["pins"]) == set(theirs["pins"])
    for pin in theirs["pins"]:
        assert _boxes(ours["pins"][pin]["rects"]) == _boxes(theirs["pins"][pin]["rects"]), pin
        assert ours["pins"][pin]["direction"] == theirs["pins"][pin]["direction"]
    assert _boxes(ours["obs"]) == _boxes(theirs["obs"])


@pytest.mark.parametrize("name", KIT_CELLS)
def test_antenna_areas_equal_kit_lef(kit_layout, kit_lef, kit_lef_text, name):
    for pin in _kit_macro(kit_layout, kit_lef, name).pins:
        if pin.direction == "INPUT":
            assert pin.gate_area_um2 == pytest.approx(_kit_antenna(kit_lef_text, name, pin.name, "ANTENNAGATEAREA"), abs=1e-4)
        if pin.direction == "OUTPUT":
            assert pin.diff_area_um2 == pytest.approx(_kit_antenna(kit_lef_text, name, pin.name, "ANTENNADIFFAREA"), abs=1e-4)


def test_gate_area_of_a21oi_input_is_gate_length_times_both_widths(kit_layout, kit_lef):
    a1 = next(p for p in _kit_macro(kit_layout, kit_lef, "sg13g2_a21oi_1").pins if p.name == "A1")
    assert a1.gate_area_um2 == pytest.approx(0.13 * (0.74 + 1.12), abs=1e-6)


def _damaged_a21oi(damage):
    """A fresh in-memory copy of the kit's a21oi_1 with `damage(layout, cell)` applied."""
    layout = db.Layout()
    layout.read(str(kit.stdcell_gds()))
    cell = layout.cell("sg13g2_a21oi_1")
    damage(layout, cell)
    return layout, cell


def _drop_label(name):
    def damage(layout, cell):
        shapes = cell.shapes(layout.find_layer(*kit.layer("Metal1.text")))
        shapes.erase(next(s for s in shapes.each() if s.is_text() and s.text.string == name))
    return damage


def _move_label(name, dx, dy):
    def damage(layout, cell):
        shapes = cell.shapes(layout.find_layer(*kit.layer("Metal1.text")))
        label = next(s for s in shapes.each() if s.is_text() and s.text.string == name)
        label.text = label.text.moved(dx, dy)
    return damage


def _move_boundary(layout, cell):
    shapes = cell.shapes(layout.find_layer(*kit.layer("prBoundary.boundary")))
    for s in list(shapes.each()):
        s.box = s.box.moved(5, 0)


@pytest.mark.parametrize("damage, message", [
    (_drop_label("A2"), "pin shape without a label"),
    (_move_label("B1", 400, 0), "sits on no Metal1 pin shape"),    # onto Y's Metal1, off any pin shape
    (_move_label("B1", 0, 600), "pins B1 and Y share Metal1"),      # onto Y's pin shape
    (_move_boundary, "not at the origin"),
    (_move_label("A2", 0, 1870), "pins A2 and VDD share Metal1"),  # A2's label onto the VDD rail pin
])
def test_writer_refuses_damaged_layout(damage, message):
    layout, cell = _damaged_a21oi(damage)
    with pytest.raises(ValueError, match=message):
        lef.macro_from_layout(layout, cell, "sg13g2_a21oi_1", ["A1", "A2", "B1"], ["Y"])


def test_writer_refuses_layout_pins_that_differ_from_the_cell(kit_layout):
    with pytest.raises(ValueError, match="missing \\['C1'\\]"):
        lef.macro_from_layout(kit_layout, kit_layout.cell("sg13g2_a21oi_1"), "sg13g2_a21oi_1",
                              ["A1", "A2", "B1", "C1"], ["Y"])


# ---- the check against the layout ---------------------------------------------------------------
@pytest.mark.parametrize("name", KIT_CELLS)
def test_check_accepts_kit_lef_for_kit_gds(kit_layout, kit_lef, name):
    assert lef.check_against_layout(kit_lef[name], kit_layout, kit_layout.cell(name)) == []


def _moved(macro, pin, dx, dy):
    doctored = {**macro, "pins": dict(macro["pins"])}
    doctored["pins"][pin] = {**macro["pins"][pin],
                             "rects": [b.moved(dx, dy) for b in macro["pins"][pin]["rects"]]}
    return doctored


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_check_catches_pin_moved_one_grid_step_off_its_layout_shape(kit_layout, kit_lef, dx, dy):
    doctored = _moved(kit_lef["sg13g2_a21oi_1"], "A1", dx, dy)
    problems = lef.check_against_layout(doctored, kit_layout, kit_layout.cell("sg13g2_a21oi_1"))
    assert any(p.startswith("pin A1:") for p in problems), problems


def test_check_catches_pin_renamed(kit_layout, kit_lef):
    macro = kit_lef["sg13g2_a21oi_1"]
    pins = dict(macro["pins"])
    pins["A3"] = pins.pop("A2")
    problems = lef.check_against_layout({**macro, "pins": pins}, kit_layout, kit_layout.cell("sg13g2_a21oi_1"))
    assert "pin A2 of the layout is not in the LEF" in problems
    assert "LEF pin A3 has no labelled pin shape in the layout" in problems


def test_check_catches_obstruction_missing(kit_layout, kit_lef):
    macro = kit_lef["sg13g2_a21oi_1"]
    problems = lef.check_against_layout({**macro, "obs": macro["obs"][1:]}, kit_layout, kit_layout.cell("sg13g2_a21oi_1"))
    assert any(p.startswith("OBS differs") for p in problems), problems


@pytest.mark.parametrize("dw", [5, -5])
def test_check_catches_size_one_grid_step_off(kit_layout, kit_lef, dw):
    macro = kit_lef["sg13g2_a21oi_1"]
    w, h = macro["size"]
    problems = lef.check_against_layout({**macro, "size": (w + dw, h)}, kit_layout, kit_layout.cell("sg13g2_a21oi_1"))
    assert any(p.startswith("SIZE") for p in problems), problems


# ---- routing grid -------------------------------------------------------------------------------
def test_spec_grid_is_kit_tech_lef_track_crossing():
    tech = kit.tech_lef().read_text()
    grid = spec.load("limits")["lef_grid_um"]
    assert (lef.tech_pitch("Metal2", tech), lef.tech_pitch("Metal1", tech)) == (
        round(grid["x"] * 1000), round(grid["y"] * 1000))


def _grid():
    grid = spec.load("limits")["lef_grid_um"]
    return round(grid["x"] * 1000), round(grid["y"] * 1000)


@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_signal_pins_hold_a_routing_grid_point(kit_lef, name):
    for pin, data in kit_lef[name]["pins"].items():
        if data["use"] == "SIGNAL":
            assert lef.grid_points_in(data["rects"], *_grid()), pin


@pytest.mark.parametrize("box, holds", [
    ((0, 380, 480, 900), True), ((5, 380, 480, 900), True), ((5, 380, 475, 900), False),    # x tracks 0, 480
    ((0, 420, 300, 840), True), ((0, 425, 300, 840), True), ((0, 425, 300, 835), False),    # y tracks 420, 840
])
def test_grid_check_catches_pin_one_grid_step_short_of_a_track(box, holds):
    assert bool(lef.grid_points_in([db.Box(*box)], *_grid())) is holds


# ---- our cells ---------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def catalogue_layouts(cell_gds):
    layouts = {}
    for name in catalogue.names():
        layout = db.Layout()
        layout.read(str(cell_gds(name)))
        layouts[name] = layout
    return layouts


def test_committed_lef_equals_regenerated(catalogue_layouts):
    assert COMMITTED.exists(), "views/zith.lef is missing: `make regen` writes it"
    assert COMMITTED.read_text() == lef.catalogue_lef(), "views/zith.lef is stale: `make regen` rewrites it"


@pytest.mark.parametrize("name", catalogue.names())
def test_committed_lef_agrees_with_layout(catalogue_layouts, name):
    macro = lef.read_lef(COMMITTED.read_text())[name]
    layout = catalogue_layouts[name]
    assert lef.check_against_layout(macro, layout, layout.cell(name)) == []


@pytest.mark.parametrize("name", catalogue.names())
def test_committed_lef_pins_hold_a_routing_grid_point(name):
    macro = lef.read_lef(COMMITTED.read_text())[name]
    for pin, data in macro["pins"].items():
        if data["use"] == "SIGNAL":
            assert lef.grid_points_in(data["rects"], *_grid()), f"{name} pin {pin} holds no track crossing"


@pytest.mark.parametrize("name", catalogue.names())
def test_committed_lef_pin_directions_and_order_follow_cell_json(name):
    cell = catalogue.cell(name)
    macro = lef.read_lef(COMMITTED.read_text())[name]
    assert list(macro["pins"]) == list(cell["outputs"]) + sorted(cell["inputs"]) + ["VDD", "VSS"]
    want = {**{p: "OUTPUT" for p in cell["outputs"]}, **{p: "INPUT" for p in cell["inputs"]},
            "VDD": "INOUT", "VSS": "INOUT"}
    assert {p: d["direction"] for p, d in macro["pins"].items()} == want
    assert (macro["pins"]["VDD"]["use"], macro["pins"]["VSS"]["use"]) == ("POWER", "GROUND")


@pytest.mark.parametrize("name", catalogue.names())
def test_committed_lef_signal_pins_carry_antenna_areas(name):
    body = re.search(rf"^MACRO {name}\n(.*?)^END {name}\b", COMMITTED.read_text(), re.S | re.M).group(1)
    cell = catalogue.cell(name)
    for pin in cell["inputs"]:
        pin_body = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\b", body, re.S | re.M).group(1)
        assert float(re.search(r"ANTENNAGATEAREA (\S+)", pin_body).group(1)) > 0
    for pin in cell["outputs"]:
        pin_body = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\b", body, re.S | re.M).group(1)
        assert float(re.search(r"ANTENNADIFFAREA (\S+)", pin_body).group(1)) > 0


# ---- OpenROAD reads it -----------------------------------------------------------------------------
LOAD_RUNS = catalogue.BUILD / "views" / "lef_load"


def test_committed_lef_loads_in_openroad_without_warnings():
    verdict = lef.openroad_load(COMMITTED, LOAD_RUNS / "committed")
    assert verdict.ok, str(verdict)
    assert verdict.counts["macros_created"] == len(catalogue.names())


def test_openroad_load_fails_when_a_port_names_an_unknown_layer(tmp_path):
    text = COMMITTED.read_text()
    assert "LAYER Metal1 ;" in text
    doctored = tmp_path / "zith.metal9.lef"
    doctored.write_text(text.replace("LAYER Metal1 ;", "LAYER Metal9 ;", 1))
    verdict = lef.openroad_load(doctored, LOAD_RUNS / "metal9")
    assert verdict.status == "FAIL", str(verdict)


def test_openroad_load_not_pass_when_file_holds_no_library(tmp_path):
    empty = tmp_path / "empty.lef"
    empty.write_text("")
    verdict = lef.openroad_load(empty, LOAD_RUNS / "empty")
    assert not verdict.ok, str(verdict)
