"""Stage pcell: pull-network strings, gate order and the drawn cell's template, pins and grid."""
import klayout.db as db
import pytest

from zith import catalogue, kit
from zith.pcell import generate, library, network, placement
from zith.template import load

SIGNALS = {"A", "B", "Y", "Z"}


@pytest.mark.parametrize("text, message", [
    ("A*(B+Y", "unbalanced '(' at column 3"),
    ("A*B)+Y", "unbalanced ')' at column 4"),
    ("A*C", "unknown signal 'C' at column 3"),
    ("", "empty network"),
    ("   ", "empty network"),
    ("A*()", "empty parentheses at column 3"),
    ("A+*B", "unexpected '*' at column 3"),
    ("A*B+", "expression ends early at column 5"),
    ("A-B", "unexpected '-' at column 2"),
])
def test_malformed_network_is_rejected_with_its_position(text, message):
    with pytest.raises(network.NetworkError, match=message.replace("(", r"\(").replace(")", r"\)")
                       .replace("*", r"\*")):
        network.parse(text, SIGNALS, "pull-down of stage Z")


def test_error_names_the_network_it_is_in():
    with pytest.raises(network.NetworkError, match="of pull-up of stage Z"):
        network.parse("A*(B", SIGNALS, "pull-up of stage Z")


def test_series_parallel_tree_of_th22_pull_down():
    tree = network.parse("A*B + Y*(A+B)", SIGNALS)
    assert tree == network.Parallel((
        network.Series((network.Gate("A"), network.Gate("B"))),
        network.Series((network.Gate("Y"), network.Parallel((network.Gate("A"), network.Gate("B")))))))


def test_first_factor_of_a_series_sits_next_to_the_output():
    devs = network.devices(network.parse("Y*(A+B)", SIGNALS), "Z", "VSS", "n", "n")
    assert [(d.gate, d.a, d.b) for d in devs] == [("Y", "Z", "n1"), ("A", "n1", "VSS"), ("B", "n1", "VSS")]


def test_stage_that_is_not_static_is_rejected():
    cell = dict(catalogue.cell("zith_th22_1"))
    cell["stages"] = [{"node": "Z", "pull_down": "A*B", "pull_up": "A*B"},
                      {"node": "Y", "pull_down": "Z", "pull_up": "Z"}]
    with pytest.raises(network.NetworkError, match="stage Z is not static: neither network conducts at A=0 B=1"):
        network.build_stages(cell)


def test_th22_stages_expand_to_the_hand_cdl_device_count():
    stages = network.build_stages(catalogue.cell("zith_th22_1"))
    devices = [d for st in stages for d in st.nmos + st.pmos]
    cdl_devices = [ln for ln in catalogue.cdl("zith_th22_1").read_text().splitlines() if ln.startswith("M")]
    assert len(devices) == len(cdl_devices) == 12


def test_gate_order_naming_a_gate_twice_is_rejected():
    stages = network.build_stages(catalogue.cell("zith_th22_1"))
    with pytest.raises(placement.OrderError, match="does not name each transistor's gate once"):
        placement.rows_for_order(stages, "A B B = Y # Z")


def test_gate_order_no_device_path_follows_is_rejected():
    stages = network.build_stages(catalogue.cell("zith_th22_1"))
    with pytest.raises(placement.OrderError, match="no assignment of the devices follows"):
        placement.rows_for_order(stages, "Z A B A B Y")


def _shapes(layout, cell, name):
    return db.Region(cell.shapes(layout.layer(*kit.layer(name))))


@pytest.fixture(scope="module")
def th22(cell_gds):
    layout = db.Layout()
    layout.read(str(cell_gds("zith_th22_1")))
    return layout, layout.cell("zith_th22_1")


def test_boundary_is_whole_sites_by_the_row_height(th22):
    layout, cell = th22
    t = load()
    boxes = list(_shapes(layout, cell, "prBoundary.boundary").each())
    assert len(boxes) == 1
    b = boxes[0].bbox()
    assert (b.left, b.bottom, b.top) == (0, 0, t.row_height)
    assert b.width() % t.site_width == 0


def test_rails_and_ties_follow_the_recorded_template(th22):
    layout, cell = th22
    t = load()
    w = cell.bbox().width()
    width = _shapes(layout, cell, "prBoundary.boundary").bbox().width()
    pins = _shapes(layout, cell, "Metal1.pin")
    for y in (0, t.row_height):
        rail = db.Region(db.Box(0, y - t.rail_width // 2, width, y + t.rail_width // 2))
        assert (rail - pins).is_empty(), f"rail at y={y} is not a pin shape"
    activ = _shapes(layout, cell, "Activ.drawing")
    for y0, y1 in (t.tie_activ_vss_y, t.tie_activ_vdd_y):
        assert (db.Region(db.Box(0, y0, width, y1)) - activ).is_empty()
    nwell = _shapes(layout, cell, "NWell.drawing").bbox()
    assert (nwell.bottom, nwell.top) == tuple(t.nwell_y)
    assert w == width + 2 * t.nwell_overhang


def test_every_signal_pin_holds_a_routing_grid_point(th22):
    layout, cell = th22
    t = load()
    pins = _shapes(layout, cell, "Metal1.pin")
    texts = [s for s in cell.shapes(layout.layer(*kit.layer("Metal1.text"))).each()]
    params = catalogue.cell("zith_th22_1")
    for name in params["inputs"] + params["outputs"]:
        label = next(s for s in texts if s.text_string == name)
        pin = pins.interacting(db.Region(db.Box(label.text_pos.x - 1, label.text_pos.y - 1,
                                                label.text_pos.x + 1, label.text_pos.y + 1)))
        assert not pin.is_empty(), f"label {name} sits on no pin"
        p = label.text_pos
        assert p.x % t.track_pitch_x == 0 and p.y % t.track_pitch_y == 0, f"{name} label off the grid"


def test_cell_uses_no_metal_above_metal1(th22):
    layout, cell = th22
    for name in ("Via1.drawing", "Metal2.drawing", "Metal2.pin"):
        assert _shapes(layout, cell, name).is_empty()


def test_gates_are_straight_rectangles_across_activ(th22):
    layout, cell = th22
    gates = _shapes(layout, cell, "GatPoly.drawing") & _shapes(layout, cell, "Activ.drawing")
    assert gates.count() == 12
    assert all(p.is_box() for p in gates.each())


def test_generator_is_deterministic():
    params = catalogue.cell("zith_th22_1")
    first, second = db.Layout(), db.Layout()
    a, b = generate.build(params, first), generate.build(params, second)
    for li in first.layer_indexes():
        info = first.get_info(li)
        lb = second.layer(info)
        assert (db.Region(a.shapes(li)) ^ db.Region(b.shapes(lb))).is_empty(), f"layer {info} differs"


def test_pcell_forwards_to_the_generator():
    library.register()
    layout = db.Layout()
    variant = layout.create_cell("ZithGate", library.LIBRARY, {})
    scratch = db.Layout()
    direct = generate.build(catalogue.cell("zith_th22_1"), scratch)
    assert variant.bbox() == direct.bbox()


def test_pcell_shows_a_malformed_string_instead_of_an_empty_cell():
    library.register()
    layout = db.Layout()
    variant = layout.create_cell("ZithGate", library.LIBRARY, {"stages": "Z: A*(B | A+B ; Y: Z | Z"})
    texts = [s.text_string for li in layout.layer_indexes() for s in variant.shapes(li).each() if s.is_text()]
    assert any("unbalanced '(' at column 3 of pull-down of stage Z" in t for t in texts)
