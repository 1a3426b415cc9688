"""Stage block: the spine ring with zith_th22_1 routed by ORFS (ihp-sg13g2), signed off on the merged GDS.

One flow run per session (about 1 minute on 2 cores) into build/block/test/, then the kit's DRC and
LVS and OpenSTA on it. Every verdict also has a damaged input that must not pass.
"""
import json
import re
import shutil
from pathlib import Path

import pytest

from zith import block
from zith.signoff import drc as drc_signoff
from zith.signoff import lvs as lvs_signoff
from zith.signoff.verdict import FAIL, PASS, UNKNOWN

CASES = Path(__file__).parent / "cases" / "block"
RUN_DIR = block.catalogue.BUILD / "block" / "test"
CORES = 2


@pytest.fixture(scope="module")
def routed() -> Path:
    """A fresh run of the whole flow, synth to the merged GDS."""
    shutil.rmtree(RUN_DIR, ignore_errors=True)
    times = block.run_flow(RUN_DIR, CORES)
    (RUN_DIR / "stage_seconds.json").write_text(json.dumps(times, indent=1))
    return RUN_DIR


@pytest.fixture(scope="module")
def drc_verdict(routed):
    return block.drc(routed, CORES)


@pytest.fixture(scope="module")
def lvs_netlist(routed) -> Path:
    return block.write_lvs_netlist(routed)


@pytest.fixture(scope="module")
def lvs_verdict(routed, lvs_netlist):
    return block.lvs(routed, lvs_netlist)


@pytest.fixture(scope="module")
def sta_verdict(routed):
    return block.sta_ring(routed)


# ---- the views the flow reads --------------------------------------------------------------------

def test_config_reads_the_layout_of_every_catalogue_cell_the_design_instantiates():
    config = (block.BLOCK / "config.mk").read_text()
    gds = re.search(r"^export ADDITIONAL_GDS\s*=\s*(.*)$", config, re.MULTILINE).group(1).split()
    assert block.our_cells() and sorted(Path(g).stem for g in gds) == block.our_cells()


def test_our_cells_have_footprints_no_kit_cell_has():
    assert block.footprint_clashes(block.cell_views()["lib"]) == []


def test_footprint_check_catches_our_cell_with_kit_and2_footprint():
    assert block.footprint_clashes(CASES / "footprint_and2.lib") == [("zith_th22_1", "and2")]


# ---- routing -------------------------------------------------------------------------------------

def test_block_routes_with_zero_router_drc_violations(routed):
    verdict = block.route_verdict(routed)
    assert verdict.status == PASS, str(verdict)
    assert verdict.counts == {"report_violations": 0, "metric_violations": 0}


def _router_outputs(tmp_path: Path, report_text: str, metric: int) -> Path:
    run = block.Run(tmp_path)
    run.reports.mkdir(parents=True)
    run.logs.mkdir(parents=True)
    (run.reports / "5_route_drc.rpt").write_text(report_text)
    (run.logs / "5_2_route.json").write_text(json.dumps({block.ROUTE_DRC_METRIC: metric}))
    return tmp_path


def test_route_fails_when_router_report_lists_one_short(tmp_path):
    report = (CASES / "5_route_drc.one_short.rpt").read_text()
    verdict = block.route_verdict(_router_outputs(tmp_path, report, 1))
    assert verdict.status == FAIL and verdict.counts["report_violations"] == 1


def test_route_fails_when_report_and_metric_disagree(tmp_path):
    report = (CASES / "5_route_drc.one_short.rpt").read_text()
    verdict = block.route_verdict(_router_outputs(tmp_path, report, 0))
    assert verdict.status == FAIL


def test_route_unknown_when_router_wrote_no_report(tmp_path):
    run_dir = _router_outputs(tmp_path, "", 0)
    (block.Run(run_dir).reports / "5_route_drc.rpt").unlink()
    assert block.route_verdict(run_dir).status == UNKNOWN


# ---- DRC of the merged GDS -----------------------------------------------------------------------

def test_merged_gds_is_drc_clean_in_kit_decks(drc_verdict):
    assert drc_verdict.status == PASS, str(drc_verdict)
    assert not any(drc_verdict.counts.values())


def test_drc_unknown_when_kit_drc_writes_no_report(tmp_path):
    verdict = block.drc(tmp_path, CORES)   # no merged GDS in this run folder: run_drc.py reports nothing
    assert verdict.status == UNKNOWN, str(verdict)


def test_drc_unknown_when_report_is_for_another_top_cell(drc_verdict, routed):
    assert drc_verdict.report is not None
    assert drc_signoff.judge_drc(routed / "drc", "spine_other").status == UNKNOWN


# ---- LVS of the merged GDS -----------------------------------------------------------------------

def test_merged_gds_matches_routed_netlist_in_kit_lvs(lvs_verdict):
    assert lvs_verdict.status == PASS, str(lvs_verdict)


def test_lvs_netlist_holds_fillers_and_masters(lvs_netlist):
    text = lvs_netlist.read_text()
    assert re.search(r"^XFILLER\S* VDD VSS sg13g2_fill_", text, re.MULTILINE)
    for cell in ("sg13g2_inv_1", "sg13g2_and2_1", *block.our_cells()):
        assert f".SUBCKT {cell} " in text


def swap_inverter_inputs(netlist: Path, out: Path, first: str = "inv1", second: str = "inv2") -> Path:
    """The ring's two acknowledge inverters trade their input nets (Xinv Y A VDD VSS cell)."""
    lines = netlist.read_text().splitlines()
    index = {name: next(i for i, line in enumerate(lines) if line.split()[:1] == [f"X{name}"])
             for name in (first, second)}
    fields = {name: lines[i].split() for name, i in index.items()}
    fields[first][2], fields[second][2] = fields[second][2], fields[first][2]
    for name, i in index.items():
        lines[i] = " ".join(fields[name])
    out.write_text("\n".join(lines) + "\n")
    return out


def test_lvs_fails_when_two_ring_inverter_inputs_are_swapped(routed, lvs_netlist, lvs_verdict):
    damaged = swap_inverter_inputs(lvs_netlist, routed / "lvs" / "spine.inv1_inv2_inputs_swapped.cdl")
    verdict = block.lvs(routed, damaged, run_name="lvs_swapped")
    assert verdict.status == FAIL, str(verdict)
    assert verdict.counts["circuits"] == 1
    assert verdict.counts["subcircuits"] + verdict.counts["nets"] >= 2


def test_lvs_unknown_when_kit_lvs_writes_no_report(tmp_path, lvs_netlist):
    verdict = block.lvs(tmp_path, lvs_netlist)   # no merged GDS in this run folder
    assert verdict.status == UNKNOWN, str(verdict)


def test_lvs_unknown_when_report_is_for_another_top_cell(routed, lvs_verdict):
    assert lvs_signoff.judge_lvs(routed / "lvs_run", "spine_other").status == UNKNOWN


# ---- OpenSTA on the routed ring ------------------------------------------------------------------

def test_opensta_cuts_loops_only_where_the_sdc_chose(sta_verdict):
    assert sta_verdict.status == PASS, str(sta_verdict)
    assert sta_verdict.counts["loop_cuts"] > 0
    assert sta_verdict.counts["loop_cuts_not_chosen"] == 0
    assert sta_verdict.counts["chosen_arcs_not_cut"] == 0


def test_ring_path_runs_through_each_zith_th22_1(sta_verdict):
    text = sta_verdict.report.read_text()
    path = block.ring_path(block.sta_sections(text)["ring path"])
    for member in block.RING:
        points = [p for p in path if block.ring_member(p.pin) == member]
        assert [p.cell for p in points] == [block.instance_cells()[member]] * 2, f"{member}: {points}"
        assert [p.pin for p in points] == [f"{member}/A", f"{member}/Y"]
        assert points[1].delay_ns > 0
    assert 0 < block.ring_delay_ns(sta_verdict.report) < block.spec.sdc()["max_delay_ns"]


def netlist_with_instance_first(verilog: Path, instance: str, out: Path) -> Path:
    """The same netlist with one instance statement moved in front of the other instances."""
    statements = verilog.read_text().split(";")
    is_instance = [bool(re.match(r"\s*(?!module\b|input\b|output\b|wire\b|inout\b)\w+\s+\S+\s*\(", s))
                   for s in statements]
    target = next(i for i, s in enumerate(statements)
                  if is_instance[i] and re.match(rf"\s*\w+\s+\\?{re.escape(instance)}\s*\(", s))
    first = is_instance.index(True)
    statements.insert(first, statements.pop(target))
    out.write_text(";".join(statements))
    return out


def test_sta_fails_when_netlist_order_moves_opensta_cut(routed, sta_verdict):
    moved = netlist_with_instance_first(block.Run(routed).results / "6_final.v", "inv2",
                                        routed / "spine.inv2_first.v")
    verdict = block.sta_ring(routed, netlist=moved, out_name="sta_inv2_first")
    assert verdict.status == FAIL, str(verdict)
    assert verdict.counts["loop_cuts_not_chosen"] > 0


def test_sta_unknown_when_no_report_written(tmp_path):
    assert block.judge_sta_ring(tmp_path / "ring.rpt", block.DESIGN).status == UNKNOWN


def test_sta_unknown_when_routed_netlist_is_missing(tmp_path):
    verdict = block.sta_ring(tmp_path)
    assert verdict.status == UNKNOWN, str(verdict)


def test_sta_unknown_when_report_is_for_another_design(sta_verdict, tmp_path):
    other = tmp_path / "ring.rpt"
    other.write_text(sta_verdict.report.read_text().replace("== design spine", "== design spine_other"))
    assert block.judge_sta_ring(other, block.DESIGN).status == UNKNOWN
