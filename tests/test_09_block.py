"""Stage block: the routed blocks of block/ through ORFS (ihp-sg13g2), signed off on their merged GDS.

- spine: three zith_th22_1 in a Muller ring;
- ncl_add4: a 4-bit dual-rail NCL adder in two pipeline stages with the four cells it was built with,
  and the same netlist with kit-built threshold gates (FLOW_VARIANT kit_built) for the figures beside it;
- every_cell: every catalogue cell once between kit cells, with no loop (no loops.json);
- gcd_zith: ORFS's gcd synthesised with every combinational zith cell offered, and synthesised without
  our views (FLOW_VARIANT kit_only) for the area beside it.
Every flow runs at once in build/block/test/ (one share of the cores each), then the kit's DRC and LVS
on the merged GDS, and OpenSTA on the loop-free view (zith.loopfree) at both default corners. Every
verdict also has a damaged input that must not pass.
"""
import json
import random
import re
import shutil
from pathlib import Path

import pytest

from faults import layouts, loop_lists
from zith import block, block_sim, catalogue, logic, loopfree, pool, spec
from zith.signoff import drc as drc_signoff
from zith.signoff import lvs as lvs_signoff
from zith.signoff.verdict import FAIL, PASS, UNKNOWN

CASES = Path(__file__).parent / "cases" / "block"
RUN_DIR = catalogue.BUILD / "block" / "test"
SPINE, NCL, GCD = block.Design("spine"), block.Design("ncl_add4"), block.Design("gcd_zith")
EVERY = block.Design("every_cell")
GCD_KIT_ONLY = block.Design("gcd_zith", "kit_only")
SIGNED = (SPINE, NCL, EVERY, GCD)         # the designs whose merged GDS is signed off
TIMED = ("spine_base", "ncl_add4_base", "ncl_add4_kit_built", "every_cell_base")
# the cells ncl_add4 was built with
NCL_CELLS = ("zith_a32oi_1", "zith_th22_1", "zith_th22n_1", "zith_th23_1")
CORNERS = spec.default_corners()
SEED = 20261217


@pytest.fixture(scope="module")
def designs(cell_gds) -> dict:
    """Every flow at once, synth to the merged GDS; tag -> Design. Seconds per stage in stage_seconds.json."""
    for name in catalogue.names():
        cell_gds(name)                 # the layouts the configs read, current with the sources
    shutil.rmtree(RUN_DIR, ignore_errors=True)
    kit_built = block.write_kit_built(NCL, RUN_DIR / "kit_built")
    found = {d.tag: d for d in (SPINE, NCL, kit_built, EVERY, GCD, GCD_KIT_ONLY)}
    flows = {tag: (d, block.STAGES[:1] if d is GCD_KIT_ONLY else block.STAGES) for tag, d in found.items()}
    times = block.run_flows(flows, RUN_DIR, pool.cores())
    (RUN_DIR / "stage_seconds.json").write_text(json.dumps(times, indent=1))
    return found


SQUEEZED = "spine_m2_squeezed"


@pytest.fixture(scope="module")
def drc_verdicts(designs) -> dict:
    """tag -> the kit DRC verdict of each signed design's merged GDS and of the spine with two Metal2
    wires squeezed 5 nm under their space (SQUEEZED), from one run."""
    squeezed = RUN_DIR / SQUEEZED / "spine.gds"
    where = layouts.write_damaged(block.Run(RUN_DIR, SPINE).gds, "spine", squeezed, layouts.squeeze_space,
                                  "Metal2.drawing", "Mn_b")
    verdicts = block.drc_together(list(SIGNED), RUN_DIR, {SQUEEZED: (squeezed, "spine", SPINE)})
    return {**verdicts, "squeeze": where}


@pytest.fixture(scope="module")
def lvs_netlists(designs) -> dict:
    return {d.tag: block.write_lvs_netlist(d, RUN_DIR) for d in SIGNED}


@pytest.fixture(scope="module")
def lvs_verdicts(lvs_netlists) -> dict:
    verdicts = pool.in_parallel(lambda d: block.lvs(d, RUN_DIR, lvs_netlists[d.tag]), [(d,) for d in SIGNED],
                                len(SIGNED))
    return {d.tag: v for d, v in zip(SIGNED, verdicts)}


@pytest.fixture(scope="module")
def timing(designs) -> dict:
    """(tag, corner) -> zith.loopfree.ViewTiming of every design at every default corner."""
    jobs = [(designs[tag], c) for tag in TIMED for c in CORNERS]
    results = pool.in_parallel(lambda d, c: block.sta(d, RUN_DIR, c), jobs)
    return {(d.tag, c): t for (d, c), t in zip(jobs, results)}


# ---- the designs and the views the flow reads ----------------------------------------------------

def additional_gds(design) -> list:
    """The cells whose layout the design's config.mk reads (ADDITIONAL_GDS), sorted."""
    config = design.config.read_text().replace("\\\n", " ")
    gds = re.search(r"^export ADDITIONAL_GDS\s*=\s*(.*)$", config, re.MULTILINE).group(1).split()
    return sorted(Path(g).stem for g in gds)


@pytest.mark.parametrize("design", (SPINE, NCL, EVERY), ids=lambda d: d.name)
def test_config_reads_the_layout_of_every_catalogue_cell_the_design_instantiates(design):
    assert block.our_cells(design) and additional_gds(design) == block.our_cells(design)


def test_ncl_block_uses_the_cells_it_was_built_with_and_kit_cells():
    cells = set(block.instance_cells(NCL).values())
    assert set(NCL_CELLS) <= cells and set(NCL_CELLS) <= set(catalogue.names())
    assert any(c.startswith("sg13g2_") for c in cells)


def test_every_cell_block_instantiates_every_catalogue_cell_with_kit_cells():
    """A cell added to the catalogue and left out of block/every_cell/every_cell.v fails here."""
    cells = set(block.instance_cells(EVERY).values())
    assert set(catalogue.names()) <= cells
    assert any(c.startswith("sg13g2_") for c in cells)
    assert not EVERY.loops.exists()


def test_gcd_config_offers_every_combinational_catalogue_cell_and_reads_its_layout():
    """Synthesis may take every catalogue cell but the state-holding ones (dont_use): the config reads
    the layout of each it may take."""
    combinational = [c for c in catalogue.names() if not logic.of(c).sequential]
    dont_use = set(GCD.variables["DONT_USE_CELLS"].split())
    assert combinational and additional_gds(GCD) == combinational
    assert {c for c in catalogue.names() if c in dont_use} == set(catalogue.names()) - set(combinational)


def test_kit_built_variant_has_none_of_our_cells_and_passes_the_same_testbench(tmp_path):
    variant = block.write_kit_built(NCL, tmp_path)
    assert block.our_cells(variant) == []
    verdict = block_sim.simulate(NCL.folder / "ncl_add4_tb.v", [variant.netlist, *block_sim.cell_models()],
                                 catalogue.BUILD / "block_sim" / "kit_built", "ncl_add4_tb", subject=NCL.name)
    assert verdict.status == PASS, str(verdict)


def test_our_cells_have_footprints_no_kit_cell_has():
    assert block.footprint_clashes(block.cell_views(NCL)["lib"]) == []


def test_footprint_check_catches_our_cell_with_kit_and2_footprint():
    assert block.footprint_clashes(CASES / "footprint_and2.lib") == [("zith_th22_1", "and2")]


# ---- routing -------------------------------------------------------------------------------------

@pytest.mark.parametrize("tag", ["spine_base", "ncl_add4_base", "ncl_add4_kit_built", "every_cell_base",
                                 "gcd_zith_base"])
def test_block_routes_with_zero_router_drc_violations(designs, tag):
    verdict = block.route_verdict(designs[tag], RUN_DIR)
    assert verdict.status == PASS, str(verdict)
    assert verdict.counts == {"report_violations": 0, "metric_violations": 0}


def _router_outputs(tmp_path: Path, report_text: str, metric: int) -> Path:
    run = block.Run(tmp_path, SPINE)
    run.reports.mkdir(parents=True)
    run.logs.mkdir(parents=True)
    (run.reports / "5_route_drc.rpt").write_text(report_text)
    (run.logs / "5_2_route.json").write_text(json.dumps({block.ROUTE_DRC_METRIC: metric}))
    return tmp_path


def test_route_fails_when_router_report_lists_one_short(tmp_path):
    report = (CASES / "5_route_drc.one_short.rpt").read_text()
    verdict = block.route_verdict(SPINE, _router_outputs(tmp_path, report, 1))
    assert verdict.status == FAIL and verdict.counts["report_violations"] == 1


def test_route_fails_when_report_and_metric_disagree(tmp_path):
    report = (CASES / "5_route_drc.one_short.rpt").read_text()
    assert block.route_verdict(SPINE, _router_outputs(tmp_path, report, 0)).status == FAIL


def test_route_unknown_when_router_wrote_no_report(tmp_path):
    run_dir = _router_outputs(tmp_path, "", 0)
    (block.Run(run_dir, SPINE).reports / "5_route_drc.rpt").unlink()
    assert block.route_verdict(SPINE, run_dir).status == UNKNOWN


# ---- DRC of the merged GDS -----------------------------------------------------------------------

@pytest.mark.parametrize("tag", [d.tag for d in SIGNED])
def test_merged_gds_is_drc_clean_in_kit_decks(drc_verdicts, tag):
    assert drc_verdicts[tag].status == PASS, str(drc_verdicts[tag])
    assert not any(drc_verdicts[tag].counts.values())


def test_drc_fails_when_two_metal2_wires_of_the_routed_spine_come_5nm_under_the_space(drc_verdicts):
    verdict = drc_verdicts[SQUEEZED]
    assert verdict.status == FAIL, f"{verdict} (strip {drc_verdicts['squeeze'].strip})"
    assert verdict.counts.get("M2.b", 0) >= 1


def test_drc_unknown_when_kit_drc_writes_no_report(tmp_path):
    assert block.drc(SPINE, tmp_path, 1).status == UNKNOWN   # no merged GDS in this run folder


def test_drc_unknown_when_report_is_for_another_top_cell(drc_verdicts):
    assert drc_signoff.judge_drc(RUN_DIR / "drc_together", "spine_other").status == UNKNOWN


# ---- LVS of the merged GDS -----------------------------------------------------------------------

@pytest.mark.parametrize("tag", [d.tag for d in SIGNED])
def test_merged_gds_matches_routed_netlist_in_kit_lvs(lvs_verdicts, tag):
    assert lvs_verdicts[tag].status == PASS, str(lvs_verdicts[tag])


@pytest.mark.parametrize("design", SIGNED, ids=lambda d: d.name)
def test_lvs_netlist_holds_fillers_and_masters(lvs_netlists, design):
    text = lvs_netlists[design.tag].read_text()
    assert re.search(r"^XFILLER\S* VDD VSS sg13g2_fill_", text, re.MULTILINE)
    for cell in block.routed_cells(design, RUN_DIR):
        assert f".SUBCKT {cell} " in text


def swap_instance_pins(netlist: Path, out: Path, first: str, second: str, index: int) -> Path:
    """Two instances trade the net on their `index`-th connection (Xname net... cell)."""
    lines = netlist.read_text().splitlines()
    at = {name: next(i for i, line in enumerate(lines) if line.split()[:1] == [f"X{name}"]) for name in (first, second)}
    fields = {name: lines[i].split() for name, i in at.items()}
    fields[first][index], fields[second][index] = fields[second][index], fields[first][index]
    for name, i in at.items():
        lines[i] = " ".join(fields[name])
    out.write_text("\n".join(lines) + "\n")
    return out


@pytest.mark.parametrize("design, first, second, index", [
    (SPINE, "inv1", "inv2", 2),                  # the ring's two acknowledge inverters trade their inputs
    (NCL, "fa0_s0_set", "fa0_s1_set", 2),        # two sum gates of bit 0 trade their A1 rails
    (EVERY, "u_a31oi", "u_o31ai", 2),            # a31oi's A1 (x0 buffered) and o31ai's A1 (x0 inverted)
], ids=["spine", "ncl_add4", "every_cell"])
def test_lvs_fails_when_two_instances_trade_an_input(lvs_netlists, lvs_verdicts, design, first, second, index):
    damaged = swap_instance_pins(lvs_netlists[design.tag], RUN_DIR / f"{design.tag}.{first}_{second}.cdl",
                                 first, second, index)
    verdict = block.lvs(design, RUN_DIR, damaged, run_name=f"lvs_swapped_{design.tag}")
    assert verdict.status == FAIL, str(verdict)
    assert verdict.counts["subcircuits"] + verdict.counts["nets"] >= 2


def test_lvs_unknown_when_kit_lvs_writes_no_report(tmp_path, lvs_netlists):
    assert block.lvs(SPINE, tmp_path, lvs_netlists["spine_base"]).status == UNKNOWN


def test_lvs_unknown_when_report_is_for_another_top_cell(lvs_verdicts):
    assert lvs_signoff.judge_lvs(RUN_DIR / "lvs_run_spine_base", "spine_other").status == UNKNOWN


# ---- OpenSTA on the loop-free view ---------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("design", (SPINE, NCL), ids=lambda d: d.name)
def test_loop_free_view_is_timed_whole_within_budgets(timing, design, corner):
    result = timing[(design.tag, corner)]
    assert result.verdict.status == PASS, str(result.verdict)
    assert result.verdict.counts["loop_cuts"] == 0
    handshakes = {loopfree.split_pin(p)[0] for k, p in block.read_loops(design).pins if k == "handshake"}
    assert result.verdict.counts["handshake_cycles"] >= 1 and handshakes


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_block_is_timed_whole_within_budget(timing, corner):
    """No loop list and no loop: OpenSTA cuts nothing, and every output port (each behind one of our
    cells) is an endpoint within the path budget."""
    result = timing[(EVERY.tag, corner)]
    assert result.verdict.status == PASS, str(result.verdict)
    counts = result.verdict.counts
    assert (counts["loop_cuts"], counts["untimed_endpoints"], counts["handshake_cycles"]) == (0, 0, 0)
    outputs = loopfree.read_netlist(EVERY.verilog.read_text()).port_names("output")
    assert len(outputs) == len(catalogue.names()) and set(outputs) <= set(result.endpoints)


def test_routed_every_cell_block_keeps_each_of_our_instances(designs):
    routed = block.routed_cells(EVERY, RUN_DIR)
    made = {}
    for cell in block.instance_cells(EVERY).values():
        made[cell] = made.get(cell, 0) + 1
    assert {c: routed.get(c, 0) for c in catalogue.names()} == {c: made[c] for c in catalogue.names()}


def test_a_loop_in_a_design_without_loop_list_fails_its_timing(designs, timing):
    """every_cell's routed netlist with u_th22's B on its own output: OpenSTA cuts that loop itself."""
    routed = loopfree.read_netlist((block.Run(RUN_DIR, EVERY).results / "6_final.v").read_text())
    th22 = routed.instance("u_th22")
    th22.pins["B"] = th22.pins["Y"]
    looped = RUN_DIR / "every_cell.th22_loop.v"
    looped.write_text(loopfree.write_netlist(routed))
    result = block.sta(EVERY, RUN_DIR, CORNERS[0], netlist=looped, out_name="sta_every_cell_th22_loop")
    assert result.verdict.status == FAIL, str(result.verdict)
    assert result.verdict.counts["loop_cuts"] >= 1


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_built_view_is_timed_whole(timing, designs, corner):
    result = timing[("ncl_add4_kit_built", corner)]
    counts = result.verdict.counts
    assert (counts["loop_cuts"], counts["untimed_loops"], counts["untimed_endpoints"]) == (0, 0, 0), str(result.verdict)


def test_every_register_stage_and_port_of_ncl_add4_is_an_endpoint(timing):
    result = timing[("ncl_add4_base", CORNERS[0])]
    loops = block.read_loops(NCL)
    outputs = [p for p in loopfree.read_netlist(NCL.verilog.read_text()).port_names("output") if p != "ko"]
    assert set(loops.data_pins) | set(outputs) <= set(result.endpoints)


def test_spine_ring_cycle_runs_through_each_c_element(timing):
    """The loop closed at gate0/B is the token's turn: gate0 -> c0 -> c1 -> c2, each adding delay."""
    result = timing[("spine_base", CORNERS[0])]
    report = result.verdict.report.read_text()
    ring = next(c for c in result.cycles.values() if c["pins"] == ["gate0/B"])
    path = loopfree.path_points(loopfree.sections(report)[f"loop handshake {ring['net']} rise"])
    members = [p.pin.split("/")[0] for p in path if p.pin.split("/")[0] in ("c0", "c1", "c2")]
    assert list(dict.fromkeys(members)) == ["c0", "c1", "c2"]
    for member in ("c0", "c1", "c2"):
        assert sum(p.delay_ns for p in path if p.pin.startswith(member + "/")) > 0
    assert 0 < ring["total"] < block.budgets(SPINE)["cycle_ns"]


def shuffled(verilog: Path, out: Path, seed: int) -> Path:
    netlist = loopfree.read_netlist(verilog.read_text())
    random.Random(seed).shuffle(netlist.instances)
    out.write_text(loopfree.write_netlist(netlist))
    return out


def test_shuffled_instance_order_gives_the_same_timing(designs, timing):
    corner = CORNERS[0]
    routed = block.Run(RUN_DIR, NCL).results / "6_final.v"
    again = block.sta(NCL, RUN_DIR, corner, netlist=shuffled(routed, RUN_DIR / "ncl_add4.shuffled.v", SEED),
                      out_name="sta_ncl_add4_shuffled")
    before = timing[(NCL.tag, corner)]
    assert again.verdict.status == PASS, str(again.verdict)
    assert again.endpoints == before.endpoints
    assert again.cycles == before.cycles
    assert again.figures() == before.figures()


@pytest.mark.parametrize("design, left_out", [
    (NCL, "r1_s0_d0/B"),                 # one acknowledge input of register 1
    (NCL, "fa2_s1_hold/B1"),             # the hold input of one sum gate
    (SPINE, "c1/B"),                     # the c1-c2 handshake of the ring
], ids=["ncl_ack", "ncl_hold", "spine"])
def test_loop_list_missing_one_pin_is_caught_by_opensta_loop_cut(designs, design, left_out):
    loops = block.read_loops(design)
    assert left_out in [p for _, p in loops.pins]
    result = block.sta(design, RUN_DIR, CORNERS[0], loops=loop_lists.pin_left_out(loops, left_out),
                       out_name=f"sta_{design.tag}_without_{left_out.replace('/', '_')}")
    assert result.verdict.status == FAIL, str(result.verdict)
    assert result.verdict.counts["loop_cuts"] >= 1


# report_disabled_edges of OpenSTA 3.1 on a loop through a32oi's B1, whose side-input cases are
# timing groups of their own (`when`): one line per group, one cut of one pin pair
CASE_CUT_LINES = """u1 B1 Y loop
u1 B1 Y when: ((!A1*A2)*A3)*B2 loop
u1 B1 Y when: ((A1*!A2)*A3)*B2 loop
u1 B1 Y when: ((!A1*!A2)*!A3)*B2 loop
u2 A1 Y when: ((A2*A3)*!B1)*B2 constant A1=1 A2=1 A3=0 B2=1
"""


def test_a_loop_cut_through_a_pin_with_cases_counts_once():
    assert [str(e) for e in loopfree.loop_cuts(CASE_CUT_LINES)] == ["u1 B1->Y (loop)"]
    assert len(loopfree.disabled_edges(CASE_CUT_LINES)) == 5


def test_loop_list_naming_a_pin_not_in_the_netlist_is_refused(designs):
    loops = block.read_loops(NCL)
    wrong = loopfree.Loops(loops.pins + (("handshake", "r9_x_d0/B"),), loops.data_pins, loops.output_pins)
    with pytest.raises(loopfree.LoopListError):
        block.sta(NCL, RUN_DIR, CORNERS[0], loops=wrong, out_name="sta_wrong_pin")


def test_handshake_cycle_over_budget_fails(timing):
    """A cycle budget the spec's tolerance_edge_fraction under the worst cycle fails; one equal to it
    leaves no cycle over budget."""
    result = timing[(NCL.tag, CORNERS[0])]
    worst = result.worst_cycle()
    edge = spec.value("limits", "tolerance_edge_fraction")
    report = result.verdict.report
    tight = dict(block.budgets(NCL), cycle_ns=worst["total"] * (1 - edge))
    again = loopfree.judge_view(report, report.parent / "wires.rpt", NCL.name, *_view_parts(), tight)
    assert again.verdict.status == FAIL and again.verdict.counts["cycles_over_budget"] >= 1
    exact = dict(block.budgets(NCL), cycle_ns=worst["total"])
    again = loopfree.judge_view(report, report.parent / "wires.rpt", NCL.name, *_view_parts(), exact)
    assert again.verdict.counts["cycles_over_budget"] == 0


def _view_parts() -> tuple:
    routed = loopfree.read_netlist((block.Run(RUN_DIR, NCL).results / "6_final.v").read_text())
    loops = block.read_loops(NCL)
    view, cuts = loopfree.loop_free_view(routed, loops)
    return cuts, loops, view


def test_sta_unknown_when_no_report_written(tmp_path):
    cuts, loops, view = [], loopfree.Loops((), (), ()), loopfree.Netlist("spine", [], [], [])
    verdict = loopfree.judge_view(tmp_path / "view.rpt", tmp_path / "wires.rpt", "spine", cuts, loops, view,
                                  block.budgets(SPINE)).verdict
    assert verdict.status == UNKNOWN


def test_sta_unknown_when_routed_netlist_is_missing(tmp_path):
    assert block.sta(SPINE, tmp_path, CORNERS[0]).verdict.status == UNKNOWN


def test_sta_unknown_when_report_is_for_another_design(timing, tmp_path):
    report = timing[("spine_base", CORNERS[0])].verdict.report
    other = tmp_path / "view.rpt"
    other.write_text(report.read_text().replace("== design spine", "== design spine_other"))
    cuts, loops, view = [], block.read_loops(SPINE), loopfree.Netlist("spine", [], [], [])
    verdict = loopfree.judge_view(other, report.parent / "wires.rpt", "spine", cuts, loops, view,
                                  block.budgets(SPINE)).verdict
    assert verdict.status == UNKNOWN


# ---- figures: ours beside the kit-built gates ----------------------------------------------------

def test_figures_beside_kit_built(designs, timing):
    """Cell area, routed wirelength, worst path and worst handshake cycle at each corner, written to
    build/block/test/figures.json; our cells take less area than the kit-built gates."""
    figures = {}
    for tag in ("ncl_add4_base", "ncl_add4_kit_built"):
        figures[tag] = block.block_figures(designs[tag], RUN_DIR)
        for corner in CORNERS:
            figures[tag][corner] = timing[(tag, corner)].figures()
    (RUN_DIR / "figures.json").write_text(json.dumps(figures, indent=1))
    ours, kits = figures["ncl_add4_base"], figures["ncl_add4_kit_built"]
    assert ours["cell_area_um2"] < kits["cell_area_um2"]
    assert ours["wirelength_um"] > 0 and kits["wirelength_um"] > 0
    for corner in CORNERS:
        assert ours[corner]["worst_cycle_ns"] > 0 and kits[corner]["worst_cycle_ns"] > 0


# ---- real synthesis: every combinational zith cell offered to ABC on ORFS's gcd ---------------------

def zith_instances(verilog: Path) -> dict:
    """instance -> cell of every instance of our cells in a netlist (yosys's attributes left out)."""
    text = re.sub(r"\(\*.*?\*\)", "", verilog.read_text(), flags=re.S)
    return {i.name: i.cell for i in loopfree.read_netlist(text).instances if i.cell in catalogue.names()}


def per_cell(instances: dict) -> dict:
    counts = {}
    for cell in instances.values():
        counts[cell] = counts.get(cell, 0) + 1
    return dict(sorted(counts.items()))


def test_synthesis_maps_zith_cells_on_gcd_and_the_routed_block_keeps_them(designs):
    """ABC (ORFS's default abc script) takes at least one of our cells, and the routed netlist holds
    exactly the instances of ours that synthesis made; the same synthesis without our views is the
    reference. Figures, with the count of each of our cells taken, in build/block/test/synthesis.json."""
    ours, kit_only = block.synth_figures(GCD, RUN_DIR), block.synth_figures(GCD_KIT_ONLY, RUN_DIR)
    run = block.Run(RUN_DIR, GCD)
    synthesised, routed = zith_instances(run.results / "1_2_yosys.v"), zith_instances(run.results / "6_final.v")
    taken = {c: n for c, n in ours["by_cell"].items() if c.startswith("zith_")}
    (RUN_DIR / "synthesis.json").write_text(json.dumps({
        "with_zith": ours, "kit_only": kit_only, "zith_taken": dict(sorted(taken.items())),
        "routed_zith": per_cell(routed)}, indent=1))
    assert taken and set(taken) <= set(catalogue.names())
    assert per_cell(synthesised) == dict(sorted(taken.items()))
    assert routed == synthesised
    assert not any(c.startswith("zith_") for c in kit_only["by_cell"])
    assert not any(logic.of(c).sequential for c in routed.values())


def test_flows_share_the_cores_and_a_finished_flow_leaves_its_share_to_the_others():
    shares = block.CoreShare(2, ["spine", "ncl", "kit_built", "gcd", "gcd_kit_only"])
    assert shares.share() == 1                       # five flows on two cores: one each, never none
    for flow in ("spine", "ncl", "kit_built"):
        shares.finished(flow)
    assert shares.share() == 1
    shares.finished("gcd_kit_only")
    assert shares.share() == 2                       # gcd's route alone: both cores
    shares = block.CoreShare(8, ["a", "b", "c"])
    assert shares.share() == 2
    shares.finished("a")
    assert shares.share() == 4
