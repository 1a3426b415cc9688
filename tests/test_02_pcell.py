"""Stage pcell: pull-network strings, gate orders found from them, the exact router and its checks, and
the drawn cells' template, pins and grid — for every cell of the catalogue."""
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from zith import catalogue, kit, pool, spec
from zith.pcell import generate, library, network, placement
from zith.pcell.grid import lattice_for
from zith.pcell.polish import Layout, problems, prune
from zith.pcell.route import RowModel, net_rows, plan_row
from zith.template import load

SIGNALS = {"A", "B", "Y", "Z"}
CELLS = catalogue.names()
TH22 = "zith_th22_1"
HAND_ORDER = "A B B A = Y # Z"   # the order zith_th22_1 carried before the generator found its own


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
    cell = dict(catalogue.cell(TH22))
    cell["stages"] = [{"node": "Z", "pull_down": "A*B", "pull_up": "A*B"},
                      {"node": "Y", "pull_down": "Z", "pull_up": "Z"}]
    with pytest.raises(network.NetworkError, match="stage Z is not static: neither network conducts at A=0 B=1"):
        network.build_stages(cell)


@pytest.mark.parametrize("name", CELLS)
def test_stages_expand_to_the_hand_cdl_devices(name):
    stages = network.build_stages(catalogue.cell(name))
    devices = sorted((d.kind, d.gate) for st in stages for d in st.nmos + st.pmos)
    cdl = [ln.split() for ln in catalogue.cdl(name).read_text().splitlines() if ln.startswith("M")]
    assert devices == sorted(("n" if "nmos" in f[5] else "p", f[2]) for f in cdl)


@pytest.mark.parametrize("name", CELLS)
def test_catalogue_cell_names_no_gate_order(name):
    assert "gate_order" not in catalogue.cell(name)


@pytest.mark.parametrize("name", CELLS)
def test_rows_from_the_networks_hold_every_device_once(name):
    stages = network.build_stages(catalogue.cell(name))
    rows = placement.rows(stages)
    assert rows
    signals = sorted(d.gate for st in stages for d in st.nmos)
    for row in rows:
        assert sorted(g for g in row.gates if placement.is_gate(g)) == signals
        assert len(row.n_diff) == len(row.p_diff) == len(row.gates) + 1
        assert row.breaks == rows[0].breaks
    assert len(set(rows)) == len(rows)
    assert all(r.reversed() == r or r.reversed() not in set(rows) for r in rows), "a row and its mirror"



def test_gate_order_naming_a_gate_twice_is_rejected():
    stages = network.build_stages(catalogue.cell(TH22))
    with pytest.raises(placement.OrderError, match="does not name each transistor's gate once"):
        placement.rows_for_order(stages, "A B B = Y # Z")


def test_gate_order_no_device_path_follows_is_rejected():
    stages = network.build_stages(catalogue.cell(TH22))
    with pytest.raises(placement.OrderError, match="no assignment of the devices follows"):
        placement.rows_for_order(stages, "Z A B A B Y")


# ---- the search and its record ---------------------------------------------------------------------
def _report(cell_gds, name) -> dict:
    return json.loads(generate.report_path(cell_gds(name)).read_text())


@pytest.mark.parametrize("name", CELLS)
def test_width_goal_is_met_or_stands_in_unmet(cell_gds, name):
    sites = _report(cell_gds, name)["sites"]
    assert spec.width_goal_problem(name, sites, spec.width_goal(name), spec.unmet()) is None


@pytest.mark.parametrize("sites, measured, wrong", [
    (9, None, False), (10, None, True), (10, "10 sites", False), (10, "11 sites", True), (9, "9 sites", True)])
def test_width_goal_check_at_its_edges(sites, measured, wrong):
    """Goal 9: one site past it without a row fails, a row whose figure is off fails, a stale row fails."""
    rows = [{"item": "zith_x_1 width", "measured": measured}] if measured else []
    assert (spec.width_goal_problem("zith_x_1", sites, 9, rows) is not None) == wrong


@pytest.mark.parametrize("name", CELLS)
def test_report_width_is_the_drawn_boundary(cell_gds, name):
    layout = db.Layout()
    layout.read(str(cell_gds(name)))
    box = _shapes(layout, layout.cell(name), "prBoundary.boundary").bbox()
    assert box.width() == _report(cell_gds, name)["sites"] * load().site_width


def test_automatic_th22_is_no_wider_than_its_old_hand_order(cell_gds):
    hand = dict(catalogue.cell(TH22), gate_order=HAND_ORDER)
    assert _report(cell_gds, TH22)["sites"] <= generate.search(hand).sites


def test_router_proves_th22_unroutable_one_site_narrower(cell_gds):
    """The gate just past its limit: every row tried one site narrower than the route is INFEASIBLE."""
    found = _report(cell_gds, TH22)
    narrower = [a for a in found["attempts"] if a["sites"] == found["sites"] - 1]
    assert narrower and all(a["status"] == "INFEASIBLE" for a in narrower), narrower
    assert found["proved_narrower"]


def _th22_plan():
    params = catalogue.cell(TH22)
    stages = network.build_stages(params)
    lat = lattice_for(params["w_nmos"], params["w_pmos"])
    nets = set(params["inputs"]) | {s.node for s in stages} | {"VSS", "VDD"}
    row = placement.rows_for_order(stages, "B B A Y A Z")[0]
    return plan_row(row, lat, nets, tuple(params["outputs"]) + tuple(params["inputs"])), lat


def test_row_whose_gates_do_not_fit_is_infeasible_without_search():
    plan, lat = _th22_plan()
    narrow = 6 * load().site_width
    assert not RowModel.fits(plan, lat, narrow)
    answer = generate.row_model(plan, lat, narrow).solve(10, 10)
    assert answer.status == "INFEASIBLE" and answer.stats["conflicts"] == 0


def test_router_gives_up_as_unknown_when_its_conflict_budget_is_spent():
    plan, lat = _th22_plan()
    answer = generate.row_model(plan, lat, 9 * load().site_width).solve(1, 1)
    assert answer.status == "UNKNOWN" and answer.route is None


@pytest.fixture(scope="module")
def th22_route():
    plan, lat = _th22_plan()
    answer = generate.row_model(plan, lat, 9 * load().site_width).solve(generate.limits()["width_conflicts"], 0)
    assert answer.status == "FEASIBLE"
    lay = Layout(answer.route, plan, lat, net_rows(plan, lat), generate.grid_nm())
    prune(lay)    # the solver may leave closed loops of Metal1 that join nothing
    return lay


def test_router_answer_breaks_no_rule_the_check_reads(th22_route):
    assert problems(th22_route) == []


def _other_net_beside(lay):
    for p, net in sorted(lay.owner.items()):
        for q in ((p[0] + 1, p[1]), (p[0], p[1] + 1)):
            if q not in lay.owner and lay.inside(q):
                return p, net, q
    raise AssertionError("no free node beside a wire")


def test_check_catches_two_nets_one_node_apart(th22_route):
    lay = th22_route
    p, net, q = _other_net_beside(lay)
    other = next(n for n in lay.plan.nets if n != net)
    lay.owner[q] = other
    try:
        assert any("Metal1 space" in t for t in problems(lay))
    finally:
        del lay.owner[q]


def test_check_catches_a_contact_without_line_end_enclosure(th22_route):
    lay = th22_route
    node, entry = next((p, e) for p, e in sorted(lay.contacts.items()) if e[2])
    caps = entry[2]
    entry[2] = ()
    try:
        assert any("encloses it along no axis" in t for t in problems(lay))
    finally:
        entry[2] = caps


def test_check_catches_a_net_split_in_two(th22_route):
    lay = th22_route
    net = next(n for n in lay.plan.nets if n not in ("VSS", "VDD") and len(lay.nodes_of(n)) > 4)
    contacts = {p for p, e in lay.contacts.items() if e[1] == net}
    cut = next(p for p in sorted(lay.nodes_of(net)) if p not in contacts and len(
        [q for q in lay.nodes_of(net) if abs(q[0] - p[0]) + abs(q[1] - p[1]) == 1]) == 2)
    del lay.owner[cut]
    try:
        assert any(f"{net} is" in t and "pieces" in t for t in problems(lay))
    finally:
        lay.owner[cut] = net


# ---- the drawn cells ---------------------------------------------------------------------------
def _shapes(layout, cell, name):
    return db.Region(cell.shapes(layout.layer(*kit.layer(name))))


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, cell_gds):
    layout = db.Layout()
    layout.read(str(cell_gds(request.param)))
    return request.param, layout, layout.cell(request.param)


def test_boundary_is_whole_sites_by_the_row_height(drawn):
    _, layout, cell = drawn
    t = load()
    boxes = list(_shapes(layout, cell, "prBoundary.boundary").each())
    assert len(boxes) == 1
    b = boxes[0].bbox()
    assert (b.left, b.bottom, b.top) == (0, 0, t.row_height)
    assert b.width() % t.site_width == 0


def test_rails_and_ties_follow_the_recorded_template(drawn):
    _, layout, cell = drawn
    t = load()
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
    assert cell.bbox().width() == width + 2 * t.nwell_overhang


def _labels(layout, cell):
    return [(s.text_string, s.text_pos) for s in cell.shapes(layout.layer(*kit.layer("Metal1.text"))).each()
            if s.is_text()]


def test_pins_are_rectangles_on_metal1_with_the_label_in_one(drawn):
    name, layout, cell = drawn
    li = layout.layer(*kit.layer("Metal1.pin"))
    shapes = list(cell.shapes(li).each())
    assert shapes and all(s.is_box() for s in shapes), "a pin shape is not a rectangle"
    assert (_shapes(layout, cell, "Metal1.pin") - _shapes(layout, cell, "Metal1.drawing")).is_empty()
    params = catalogue.cell(name)
    labels = dict(_labels(layout, cell))
    assert set(labels) == set(params["inputs"] + params["outputs"] + ["VDD", "VSS"])
    for pin, at in labels.items():
        assert any(s.box.contains(at) for s in shapes), f"label {pin} sits in no pin rectangle"


def test_every_signal_pin_holds_a_routing_grid_point(drawn):
    name, layout, cell = drawn
    g = spec.load("limits")["lef_grid_um"]
    gx, gy = round(g["x"] * 1000), round(g["y"] * 1000)
    pins = _shapes(layout, cell, "Metal1.pin")
    params = catalogue.cell(name)
    for pin, at in _labels(layout, cell):
        if pin in params["inputs"] + params["outputs"]:
            assert at.x % gx == 0 and at.y % gy == 0, f"{pin} label off the grid"
            carrying = pins.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
            assert not carrying.is_empty()


def test_cell_uses_no_metal_above_metal1(drawn):
    _, layout, cell = drawn
    for name in ("Via1.drawing", "Metal2.drawing", "Metal2.pin"):
        assert _shapes(layout, cell, name).is_empty()


def test_gates_are_straight_rectangles_across_activ(drawn):
    name, layout, cell = drawn
    gates = _shapes(layout, cell, "GatPoly.drawing") & _shapes(layout, cell, "Activ.drawing")
    devices = sum(len(st.nmos) + len(st.pmos) for st in network.build_stages(catalogue.cell(name)))
    assert gates.count() == devices
    assert all(p.is_box() for p in gates.each())


def test_cells_left_out_of_the_one_at_a_time_comparison_stand_in_unmet():
    """Generating a slow cell a second time would cost CI its whole search again; its UNMET.md row says
    so, and it is compared again once its generation is under the goal."""
    for name in spec.slow_to_generate(CELLS, spec.unmet()):
        row = next(r for r in spec.unmet() if name in r["item"] and "generation time" in r["item"])
        assert "byte for byte" in row["measured"], row
        assert f"{spec.value('generator', 'generation_goal_s'):g} s" in row["wanted"], row


ALONE = sorted(set(CELLS) - spec.slow_to_generate(CELLS, spec.unmet()))


def _generate_alone(name: str, out: Path) -> subprocess.CompletedProcess:
    """`python -m zith.pcell.generate` of one cell in an interpreter of its own, with another string
    hashing than make's."""
    return subprocess.run([sys.executable, "-m", "zith.pcell.generate", name, "--out", str(out)],
                          cwd=catalogue.ROOT, env=dict(os.environ, PYTHONHASHSEED="7"), capture_output=True,
                          text=True)


@pytest.fixture(scope="module")
def alone_gds(cell_gds, tmp_path_factory) -> dict:
    """name -> (GDS, the run) of each cell of ALONE generated by a generator process of its own, one
    process per core at once after `make gds` (each writes its own file, as make's do)."""
    folder = tmp_path_factory.mktemp("alone")
    outs = [folder / f"{name}.gds" for name in ALONE]
    return dict(zip(ALONE, zip(outs, pool.in_parallel(_generate_alone, list(zip(ALONE, outs))))))


@pytest.mark.parametrize("name", ALONE)
def test_one_generator_alone_writes_the_bytes_of_the_side_by_side_make(cell_gds, alone_gds, name):
    """`make gds` runs one generator per core side by side; the generator run as a command of its own
    (not under make), in a fresh interpreter with another string hashing, writes the same file byte
    for byte."""
    out, run = alone_gds[name]
    assert run.returncode == 0, run.stderr[-3000:]
    assert out.read_bytes() == cell_gds(name).read_bytes()


def test_pcell_forwards_to_the_generator():
    library.register()
    layout = db.Layout()
    variant = layout.create_cell(library.PCELL, library.LIBRARY, {})
    scratch = db.Layout()
    direct = generate.build(library.default_cell(), scratch)
    assert variant.bbox() == direct.bbox()


# ---- the landing repair and OpenROAD's acceptance ------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_landing_pins_only_grow_and_the_last_round_reaches_every_pin(cell_gds, name):
    """Each round's landing pins hold the last round's and every pin it lost (by the model or by
    OpenROAD); the route drawn is the last round's, refused by neither."""
    rounds = _report(cell_gds, name)["rounds"]
    for before, after in zip(rounds, rounds[1:]):
        lost = set(before["model_missing"]) | set(before["router_refused"] or [])
        assert lost and set(after["landing_pins"]) == set(before["landing_pins"]) | lost, (before, after)
    last = rounds[-1]
    assert last["model_missing"] == {} and last["router_refused"] == [], last
    assert last["landing_pins"] == _report(cell_gds, name)["landing_pins"]


def test_some_cell_needed_more_than_one_landing_repair_and_some_the_router_refused():
    """The repair runs until no pin is missing: a pin the first landings moved out of reach takes a
    landing of its own (zith_a33oi_1: its first route left A2 and A3 out of reach, the route with
    their landings A1, B1 and B3); and OpenROAD refused a pin the generator's model passed
    (zith_a33oi_1's B2 after those two repairs, zith_o32ai_1's B2 on its first route), which then
    took a landing."""
    reports = {n: json.loads(generate.report_path(catalogue.gds(n)).read_text()) for n in CELLS}
    repaired = [n for n, r in reports.items() if sum(bool(x["model_missing"]) for x in r["rounds"]) >= 2]
    refused = [n for n, r in reports.items() if any(x["router_refused"] for x in r["rounds"])]
    assert repaired and refused, (repaired, refused)


def _stub_search(monkeypatch, calls):
    """generate.search answering at once with a route-less Search at one width (draw stubbed too)."""
    def search(params, landing_pins=(), least_sites=0):
        calls.append(tuple(landing_pins))
        return generate.Search(params["name"], tuple(landing_pins), sites=max(least_sites, 7))
    monkeypatch.setattr(generate, "search", search)
    monkeypatch.setattr(generate, "draw", lambda params, found, layout=None: None)


def test_a_pin_the_model_refuses_with_its_own_landing_stops_the_repair(monkeypatch):
    calls = []
    _stub_search(monkeypatch, calls)
    monkeypatch.setattr(generate, "missing_offsets", lambda cell, layout: {"A1": [30]})
    with pytest.raises(generate.LayoutError, match="out of the tracks' reach with landings"):
        generate.search_accepted(catalogue.cell(TH22) | {"name": "zith_x_1"})
    assert calls == [(), ("A1",)]


def test_a_pin_openroad_refuses_with_its_own_landing_stops_the_repair(monkeypatch):
    calls = []
    _stub_search(monkeypatch, calls)
    answers = iter([{"B"}, {"A", "B"}, {"A"}])
    monkeypatch.setattr(generate, "missing_offsets", lambda cell, layout: {})
    monkeypatch.setattr(generate, "router_refusals", lambda params, found: next(answers))
    with pytest.raises(generate.LayoutError, match="OpenROAD's pin access reaches no access point of A with"):
        generate.search_accepted(catalogue.cell(TH22))
    assert calls == [(), ("B",), ("A", "B")]


def test_the_router_refuses_the_a32oi_pin_boxed_in_at_the_metal1_space():
    """zith.pcell.router's answer on a LEF whose B1 another net's Metal1 hems in (the sign-off's case)."""
    from zith.pcell import router
    case = catalogue.ROOT / "tests" / "cases" / "pin_access" / "zith_a32oi_1.b1_boxed.lef"
    assert router.refused_pins(case, catalogue.BUILD / "pin_access" / "router_b1_boxed", "zith_a32oi_1") == {"B1"}


def test_openroad_that_does_not_complete_is_no_answer(monkeypatch, tmp_path):
    from zith.pcell import router
    report = tmp_path / router.REPORT
    report.write_text("[INFO DRT-0165] Start pin access.\n")
    monkeypatch.setattr(router, "pin_access", lambda *a, **k: router.read_report(report))
    with pytest.raises(router.RouterError, match="did not complete"):
        router.refused_pins(tmp_path / "any.lef", tmp_path, "zith_th22_1")
