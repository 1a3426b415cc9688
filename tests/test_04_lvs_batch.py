"""Stage lvs: many compares in one LVS run (zith.signoff.lvs_batch), for the kit LVS and Magic+netgen.

On zith_a32oi_1 and its fault list (clean; a layout node broken two ways; a schematic device one grid
step narrower; A1 and B1 swapped in the schematic's devices; A1 and B1 labels swapped in the layout;
for Magic+netgen also each pin drawn as one polygon) every copy's batch verdict is its one-copy-per-run
verdict: same status, same kinds of evidence. The verdicts follow the copies when the damage moves to
a neighbour, and a report that cannot be read, or a copy it does not show, is UNKNOWN.
"""
import shutil

import klayout.db as db
import pytest

from faults import layouts, lvs_copies
from zith import catalogue, kit, pool
from zith.signoff import lvs_batch, run_folder
from zith.signoff.lvs import run_lvs
from zith.signoff.lvs_batch import (Copy, cell_name, judge_lvs_batch, judge_netgen_lvs_batch, run_lvs_batch,
                                    run_netgen_lvs_batch)
from zith.signoff.netgen_lvs import run_netgen_lvs
from zith.signoff.verdict import FAIL, PASS, UNKNOWN

NAME = "zith_a32oi_1"   # the cell whose A1/B1 label swap both LVS must catch
BATCH = {"kit": run_lvs_batch, "netgen": run_netgen_lvs_batch}
JUDGE = {"kit": judge_lvs_batch, "netgen": judge_netgen_lvs_batch}
SINGLE = {"kit": run_lvs, "netgen": run_netgen_lvs}


def _folder(tool, *more):
    return run_folder(f"batch_{tool}_lvs", NAME, *more)


@pytest.fixture(scope="module")
def faults(cell_gds):
    """{tool: [Copy]}: the fault list, each damage in a copy of its own."""
    gds, cdl = cell_gds(NAME), catalogue.cdl(NAME)
    folder = run_folder("batch_inputs", NAME)
    labels = folder / f"{NAME}.swap_labels.gds"
    layouts.write_damaged(gds, NAME, labels, layouts.swap_labels, "A1", "B1")
    listed = {**lvs_copies.fault_list(NAME, gds, cdl, ("A1", "B1"), folder, polygons=True),
              "swap_labels": (labels, cdl)}
    copies = [Copy(what, layout, NAME, schematic) for what, (layout, schematic) in listed.items()]
    both = [c for c in copies if not c.tag.endswith("_polygon")]
    polygons = [c for c in copies if c.tag.endswith("_polygon")]
    return {"kit": both, "netgen": both + polygons}


def _singles(tool, copies):
    runs = [(c.gds, c.topcell, c.cdl, _folder(tool, "single", c.tag)) for c in copies]
    return dict(zip([c.tag for c in copies], pool.in_parallel(SINGLE[tool], runs)))


@pytest.fixture(scope="module")
def batches(faults):
    """runs(tool) -> (copies, {tag: batch verdict}, {tag: one-copy-per-run verdict}), each run once."""
    done = {}

    def runs(tool):
        if tool not in done:
            copies = faults[tool]
            done[tool] = copies, BATCH[tool](copies, _folder(tool, "faults")), _singles(tool, copies)
        return done[tool]

    return runs


def _kinds(verdict):
    return sorted(kind for kind, n in verdict.counts.items() if n)


@pytest.mark.parametrize("tool", BATCH)
def test_batch_verdict_of_each_copy_is_its_one_copy_per_run_verdict(batches, tool):
    copies, batch, single = batches(tool)
    assert single["clean"].status == PASS, str(single["clean"])
    for copy in copies:
        assert single[copy.tag].status != UNKNOWN, str(single[copy.tag])
        assert (batch[copy.tag].status, _kinds(batch[copy.tag])) == \
            (single[copy.tag].status, _kinds(single[copy.tag])), f"{copy.tag}: {batch[copy.tag]} vs {single[copy.tag]}"
    if tool == "kit":   # the kit LVS catches every damage of the list (Magic+netgen not the narrower device)
        assert [c.tag for c in copies if batch[c.tag].status != FAIL] == ["clean"]
        assert batch["swap_inputs"].counts["port_mismatch"] == batch["swap_labels"].counts["port_mismatch"] == 2


@pytest.mark.parametrize("tool", BATCH)
def test_batch_verdicts_move_with_the_damage(batches, tool):
    """Each tag given its neighbour's layout and schematic: its verdict is now the neighbour's."""
    copies, batch, single = batches(tool)
    moved = [Copy(c.tag, n.gds, c.topcell, n.cdl) for c, n in zip(copies, copies[1:] + copies[:1])]
    holds = {c.tag: n.tag for c, n in zip(copies, copies[1:] + copies[:1])}
    again = BATCH[tool](moved, _folder(tool, "moved"))
    for copy in moved:
        expected = single[holds[copy.tag]]
        assert (again[copy.tag].status, _kinds(again[copy.tag])) == (expected.status, _kinds(expected)), copy.tag
    assert again["clean"].status == FAIL and batch["clean"].status == PASS
    assert again[copies[-1].tag].status == PASS


@pytest.mark.parametrize("tool", BATCH)
def test_batch_copy_the_report_does_not_show_is_unknown(batches, tool):
    copies, batch, _ = batches(tool)
    absent = Copy("absent", copies[0].gds, NAME, copies[0].cdl)
    verdicts = JUDGE[tool](_folder(tool, "faults"), copies + [absent])
    assert verdicts["absent"].status == UNKNOWN, str(verdicts["absent"])
    assert {t: v.status for t, v in verdicts.items() if t != "absent"} == {t: v.status for t, v in batch.items()}


def _copy_of_run(tool, what):
    copy = _folder(tool, what)
    shutil.rmtree(copy)
    shutil.copytree(_folder(tool, "faults"), copy)
    return copy


@pytest.mark.parametrize("garble", ["empty", "garbled", "cut short", "missing"])
def test_lvs_batch_unknown_for_every_copy_when_report_unreadable(batches, garble):
    copies = batches("kit")[0]
    folder = _copy_of_run("kit", f"report_{garble.replace(' ', '_')}")
    (report,) = folder.glob("*.lvsdb")
    text = report.read_text()
    if garble == "missing":
        report.unlink()
    else:
        garbled = {"empty": "", "garbled": "#%lvsdb-klayout\nJ(\n garbage((\n", "cut short": text[:len(text) // 2]}
        report.write_text(garbled[garble])
    verdicts = judge_lvs_batch(folder, copies)
    assert {v.status for v in verdicts.values()} == {UNKNOWN}, [str(v) for v in verdicts.values()]


@pytest.mark.parametrize("garble", ["empty report", "missing report", "missing netlist"])
def test_netgen_lvs_batch_unknown_for_every_copy_when_report_or_netlist_missing(batches, garble):
    copies = batches("netgen")[0]
    folder = _copy_of_run("netgen", garble.replace(" ", "_"))
    if garble == "empty report":
        (folder / "comp.out").write_text("")
    elif garble == "missing report":
        (folder / "comp.out").unlink()
    else:
        (folder / f"{lvs_batch.BATCH_TOP}.spice").unlink()
    verdicts = judge_netgen_lvs_batch(folder, copies)
    assert {v.status for v in verdicts.values()} == {UNKNOWN}, [str(v) for v in verdicts.values()]


def test_netgen_lvs_batch_copy_without_its_section_is_unknown(batches):
    """netgen's section for one copy cut out of comp.out: that copy UNKNOWN, the others as before."""
    copies, batch, _ = batches("netgen")
    folder = _copy_of_run("netgen", "section_cut")
    report = folder / "comp.out"
    section = lvs_batch.cell_sections(report.read_text())[cell_name(copies[1])]
    report.write_text(report.read_text().replace(section, ""))
    verdicts = judge_netgen_lvs_batch(folder, copies)
    assert verdicts[copies[1].tag].status == UNKNOWN, str(verdicts[copies[1].tag])
    assert {t: v.status for t, v in verdicts.items() if t != copies[1].tag} == \
        {t: v.status for t, v in batch.items() if t != copies[1].tag}


def test_lvs_batch_unknown_when_copies_share_a_net(faults, monkeypatch):
    """Without the substrate cuts the top cell's substrate joins every copy's VSS: no copy is judged."""
    monkeypatch.setattr(lvs_batch, "substrate_cuts", lambda top: db.Region())
    verdicts = run_lvs_batch(faults["kit"][:2], _folder("kit", "joined"))
    assert {v.status for v in verdicts.values()} == {UNKNOWN}, [str(v) for v in verdicts.values()]
    assert all("joins copies" in v.detail for v in verdicts.values())


@pytest.mark.parametrize("tool", BATCH)
def test_lvs_batch_raises_nokit_when_kit_missing(tmp_path, monkeypatch, tool):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="nokit"):
        BATCH[tool]([Copy("any", tmp_path / "any.gds", "any", tmp_path / "any.cdl")], tmp_path / "run")
