"""Stage drc: the kit DRC (both default decks) judged from its reports, and abutment in rows.

Every gate runs on a kit cell (a known-clean reference) and on every catalogue cell. The copies each
subject is judged by (clean, squeezed spaces, abutment rows, crowded edge) stand side by side in one
layout, checked by one kit DRC run (zith.signoff.drc.run_drc_batch); each copy's verdict comes from the
markers in its own box. The one-copy-per-run verdicts of one cell's copies are compared with the
batch's, and a damage moved into a neighbour's box must break that comparison.
"""
import re
import shutil

import klayout.db as db
import pytest

from faults import layouts
from zith import catalogue, kit, pool, rules, spec, template
from zith.signoff import kit_cell_gds, run_folder
from zith.signoff.abut import abutment_array, check_abutment, neighbour_sequence, write_abutment_array
from zith.signoff.drc import BATCH_TOP, Copy, judge_drc, judge_drc_batch, run_drc, run_drc_batch
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict

KIT_REFERENCE = "sg13g2_a21oi_1"
SUBJECTS = [f"kit:{KIT_REFERENCE}"] + [f"catalogue:{name}" for name in catalogue.names()]
CORES = 1   # a lone cell gains nothing from a second thread (measured: 14 s on 1 or 2)
SQUEEZES = [("Metal1.drawing", "M1_b", "M1.b"), ("GatPoly.drawing", "Gat_b", "Gat.b")]
# the cell whose copies are also run one per kit DRC run, to compare with the batch
COMPARED = catalogue.names()[0]
BATCH = run_folder("drc", "batch")


def _folder(request, *more):
    return run_folder("drc", re.sub(r"[^\w.-]+", "_", request.node.name), *more)


def _subject_gds(entry: str, cell_gds) -> tuple:
    kind, name = entry.split(":")
    return name, (kit_cell_gds(name) if kind == "kit" else cell_gds(name))


def _copies(name: str, gds) -> dict:
    """what -> (damage or None, Copy) of every layout one subject is judged by."""
    copies = {"clean": (None, Copy(f"{name}__clean", gds, name)),
              "abut": (None, Copy(f"{name}__abut", *write_abutment_array(gds, name, run_folder("drc", name, "abut"))))}
    for layer, rule, _ in SQUEEZES:
        damaged = run_folder("drc", name, f"{rule}_under") / f"{name}.{rule.lower()}_under.gds"
        squeeze = layouts.write_damaged(gds, name, damaged, layouts.squeeze_space, layer, rule)
        copies[rule] = (squeeze, Copy(f"{name}__{rule}_under", damaged, name))
    run_dir = run_folder("drc", name, "crowd")
    damaged = run_dir / f"{name}.m1_crowds_edge.gds"
    crowd = layouts.write_damaged(gds, name, damaged, layouts.crowd_cell_edge, "Metal1.drawing", "M1_b")
    copies["crowd_alone"] = (crowd, Copy(f"{name}__crowd_alone", damaged, name))
    copies["crowd_abut"] = (crowd, Copy(f"{name}__crowd_abut", *write_abutment_array(damaged, name, run_dir / "abut")))
    return copies


@pytest.fixture(scope="module")
def copies(cell_gds):
    """(subject name, what) -> (damage or None, Copy) of every subject."""
    return {(name, what): entry for name, gds in (_subject_gds(e, cell_gds) for e in SUBJECTS)
            for what, entry in _copies(name, gds).items()}


@pytest.fixture(scope="module")
def runs(copies):
    """(subject name, what) -> (damage or None, Verdict) of every copy, from one kit DRC run."""
    verdicts = run_drc_batch([copy for _, copy in copies.values()], BATCH, CORES)
    return {key: (hurt, verdicts[copy.tag]) for key, (hurt, copy) in copies.items()}


@pytest.fixture(scope="module", params=SUBJECTS)
def subject(request, cell_gds):
    return _subject_gds(request.param, cell_gds)


@pytest.fixture(scope="module")
def clean_run(subject, runs):
    name, _ = subject
    return runs[(name, "clean")][1], BATCH


def _one_per_run(copy: Copy, run_dir, mode: str) -> Verdict:
    return run_drc(copy.gds, copy.topcell, run_dir, CORES, mode=mode)


def verdict_differences(batch: dict, alone: dict) -> list:
    """What tells the batch's verdicts from the one-copy-per-run verdicts, by copy: status and the
    count of every rule."""
    found = []
    for key in sorted(set(batch) | set(alone)):
        b, a = batch.get(key), alone.get(key)
        if b is None or a is None:
            found.append(f"{key}: only in {'the batch' if a is None else 'the runs alone'}")
        elif (b.status, {r: n for r, n in b.counts.items() if n}) != (a.status, {r: n for r, n in a.counts.items() if n}):
            found.append(f"{key}: batch {b.status} {b.counts}, alone {a.status} {a.counts}")
    return found


@pytest.fixture(scope="module")
def alone_runs(copies):
    """what -> Verdict of each of COMPARED's copies, one flat kit DRC run each (the batch's mode)."""
    mine = {what: copy for (name, what), (_, copy) in copies.items() if name == COMPARED}
    verdicts = pool.in_parallel(lambda what: _one_per_run(mine[what], run_folder("drc", COMPARED, "alone", what), "flat"),
                                [(what,) for what in mine])
    return dict(zip(mine, verdicts))


def test_batch_verdicts_are_the_verdicts_of_one_copy_per_run(runs, alone_runs):
    batch = {what: v for (name, what), (_, v) in runs.items() if name == COMPARED}
    assert verdict_differences(batch, alone_runs) == []
    assert {v.status for v in alone_runs.values()} == {PASS, FAIL}


def test_a_deep_run_of_a_damaged_copy_alone_fails_on_the_batchs_rules(copies, runs):
    """run_drc.py's default mode on one damaged copy: the same verdict and rules; a deep run may count
    a marker per cell instance, so only the counts may differ."""
    _, copy = copies[(COMPARED, "crowd_abut")]
    deep = _one_per_run(copy, run_folder("drc", COMPARED, "alone_deep", "crowd_abut"), "deep")
    batch = runs[(COMPARED, "crowd_abut")][1]
    assert deep.status == batch.status == FAIL
    assert {r for r, n in deep.counts.items() if n} == {r for r, n in batch.counts.items() if n}


def test_batch_comparison_fails_when_a_damage_moves_into_its_neighbours_box(copies, alone_runs):
    """The squeezed Metal1 layout stands in the clean copy's box and the clean layout in its own."""
    mine = {what: copy for (name, what), (_, copy) in copies.items() if name == COMPARED}
    clean, squeezed = mine["clean"], mine["M1_b"]
    mine["clean"], mine["M1_b"] = clean._replace(gds=squeezed.gds), squeezed._replace(gds=clean.gds)
    verdicts = run_drc_batch(list(mine.values()), run_folder("drc", "batch_damage_moved"), CORES)
    batch = {what: verdicts[copy.tag] for what, copy in mine.items()}
    assert batch["clean"].status == FAIL and batch["M1_b"].status == PASS
    assert [d.split(":")[0] for d in verdict_differences(batch, alone_runs)] == ["M1_b", "clean"]


def test_batch_unknown_for_every_copy_when_a_marker_lies_in_no_copys_box(runs, copies):
    """A failing copy's box taken away: its marker belongs to no copy, and no copy is judged."""
    boxes = _batch_boxes(copies)
    hurt = copies[(COMPARED, "M1_b")][1].tag
    del boxes[hurt]
    verdicts = judge_drc_batch(BATCH, boxes)
    assert {v.status for v in verdicts.values()} == {UNKNOWN}
    assert all("lies in no copy's box" in v.detail for v in verdicts.values())


def test_batch_unknown_for_every_copy_when_its_report_is_garbled(request, runs, copies):
    copy = _copy_run(BATCH, _folder(request))
    for report in copy.glob("*.lyrdb"):
        report.write_text(report.read_text()[:2000])
    verdicts = judge_drc_batch(copy, _batch_boxes(copies))
    assert {v.status for v in verdicts.values()} == {UNKNOWN}


def test_batch_copies_stand_the_specs_gap_apart_and_their_boxes_never_meet(copies):
    from zith.signoff.drc import batch_layout
    layout, boxes = batch_layout([copy for _, copy in copies.values()])
    extents = [inst.dbbox() for inst in layout.cell(BATCH_TOP).each_inst()]
    gap = spec.value("ci", "signoff_batch_gap_um")
    assert gap > max(rules.um("LU_a"), rules.um("LU_b"))     # the farthest reach of a rule on a cell's layers
    for n, a in enumerate(extents):
        for b in extents[n + 1:]:
            apart = max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)
            assert apart >= gap - 1e-6, (a, b)
    listed = list(boxes.values())
    assert not any((a & b).area() > 0 or a.overlaps(b) for n, a in enumerate(listed) for b in listed[n + 1:])
    assert all(any(box.contains(e.p1) and box.contains(e.p2) for box in listed) for e in extents)


def test_batch_refuses_two_copies_with_one_tag(cell_gds):
    gds = cell_gds(COMPARED)
    with pytest.raises(ValueError, match="distinct tags"):
        run_drc_batch([Copy("twice", gds, COMPARED), Copy("twice", gds, COMPARED)], run_folder("drc", "twice"))


def _batch_boxes(copies) -> dict:
    from zith.signoff.drc import batch_layout
    _, boxes = batch_layout([copy for _, copy in copies.values()])
    return {copy.tag: (copy.topcell, boxes[copy.tag]) for _, copy in copies.values()}


def _under_nm():
    return spec.value("limits", "drc_under_by_nm")


def test_verdict_only_pass_is_ok():
    make = lambda status: Verdict(status, "DRC", "v", "top")
    assert make(PASS).ok and not make(FAIL).ok and not make(UNKNOWN).ok
    with pytest.raises(ValueError, match="MAYBE"):
        make("MAYBE")


def test_drc_passes_clean_cell(clean_run):
    verdict, _ = clean_run
    assert verdict.status == PASS, str(verdict)
    assert not any(verdict.counts.values())


@pytest.mark.parametrize("layer, rule, category", SQUEEZES)
def test_drc_fails_when_space_squeezed_under_rule(subject, runs, layer, rule, category):
    name, _ = subject
    squeeze, verdict = runs[(name, rule)]
    assert squeeze.space_after == rules.nm(rule) - _under_nm() <= squeeze.space_before - _under_nm()
    assert verdict.status == FAIL, str(verdict)
    assert verdict.counts.get(category, 0) >= 1, f"{category} not reported: {verdict}"


def test_drc_unknown_when_no_report_written(request, cell_gds):
    verdict = run_drc(cell_gds(COMPARED), "no_such_cell", _folder(request), cores=CORES)   # run_drc.py stops, writes nothing
    assert verdict.status == UNKNOWN and "no .lyrdb" in verdict.detail


def test_drc_unknown_when_report_is_for_another_top_cell(runs):
    verdict = judge_drc(BATCH, BATCH_TOP + "_other")
    assert verdict.status == UNKNOWN and "is for top cell" in verdict.detail
    assert judge_drc(BATCH, BATCH_TOP).status == FAIL   # the batch holds damaged copies


def test_drc_unknown_when_report_empty(request, runs, copies):
    copy = _copy_run(BATCH, _folder(request))
    for report in copy.glob("*.lyrdb"):
        report.write_text("")
    verdict = judge_drc(copy, BATCH_TOP)
    assert verdict.status == UNKNOWN and "empty report" in verdict.detail
    assert {v.status for v in judge_drc_batch(copy, _batch_boxes(copies)).values()} == {UNKNOWN}


def test_drc_unknown_when_maximal_deck_did_not_finish(request, runs, copies):
    copy = _copy_run(BATCH, _folder(request))
    for log in copy.glob("*_sg13g2_maximal.log"):
        log.unlink()
    verdict = judge_drc(copy, BATCH_TOP)
    assert verdict.status == UNKNOWN and "sg13g2_maximal" in verdict.detail
    batch = judge_drc_batch(copy, _batch_boxes(copies))
    assert {v.status for v in batch.values()} == {UNKNOWN}
    assert all("sg13g2_maximal" in v.detail for v in batch.values())


def test_drc_and_abutment_raise_nokit_when_kit_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="nokit"):
        run_drc(tmp_path / "any.gds", "any", tmp_path / "run")
    with pytest.raises(kit.NoKit, match="nokit"):
        check_abutment(tmp_path / "any.gds", "any", tmp_path / "abut")


def test_abutment_rows_hold_every_neighbour_pair_on_site_grid(subject):
    name, gds = subject
    neighbours = (name, "sg13g2_inv_1", "sg13g2_nand2_1")
    row = neighbour_sequence(name, neighbours)
    pairs = set(zip(row, row[1:]))
    for other in neighbours:
        for ours_flip in (False, True):
            for other_flip in (False, True):
                assert ((name, ours_flip), (other, other_flip)) in pairs
                assert ((other, other_flip), (name, ours_flip)) in pairs
    layout, top = abutment_array(gds, name)
    boundary = db.Region(layout.cell(top).begin_shapes_rec(layout.find_layer(*kit.layer("prBoundary.boundary"))))
    assert boundary.count() == 3 * len(row)
    assert boundary.area() == boundary.merged().area() == boundary.bbox().area(), "boundaries overlap or leave gaps"
    site = template.load().site_width
    assert all(box.left % site == 0 for box in (p.bbox() for p in boundary.each()))


def test_abutment_drc_clean(subject, runs):
    name, _ = subject
    verdict = runs[(name, "abut")][1]
    assert verdict.status == PASS, str(verdict)


def test_abutment_fails_when_metal1_crowds_cell_edge(subject, runs):
    name, _ = subject
    crowd, alone = runs[(name, "crowd_alone")]
    assert crowd.space_after < rules.nm("M1_b") <= crowd.space_before
    assert alone.status == PASS, f"the damage must be invisible in the lone cell: {alone}"
    verdict = runs[(name, "crowd_abut")][1]
    assert verdict.status == FAIL and verdict.counts.get("M1.b", 0) >= 1, str(verdict)


def _copy_run(run_dir, to):
    shutil.rmtree(to)
    shutil.copytree(run_dir, to)
    return to
