"""Stage drc: the kit DRC (both default decks) judged from its reports, and abutment in rows.

Every gate runs on a kit cell (a known-clean reference) and on every catalogue cell. The DRC runs
of every subject (clean, squeezed spaces, abutment rows, crowded edge) are independent: the module
starts them all at once, one kit DRC per core, and the tests judge their verdicts.
"""
import re
import shutil

import klayout.db as db
import pytest

from zith import catalogue, kit, pool, rules, spec, template
from zith.signoff import damage, kit_cell_gds, run_folder
from zith.signoff.abut import abutment_array, check_abutment, neighbour_sequence
from zith.signoff.drc import judge_drc, run_drc
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict

KIT_REFERENCE = "sg13g2_a21oi_1"
SUBJECTS = [f"kit:{KIT_REFERENCE}"] + [f"catalogue:{name}" for name in catalogue.names()]
CORES = 1   # a lone cell gains nothing from a second thread (measured: 14 s on 1 or 2)
SQUEEZES = [("Metal1.drawing", "M1_b", "M1.b"), ("GatPoly.drawing", "Gat_b", "Gat.b")]


def _folder(request, *more):
    return run_folder("drc", re.sub(r"[^\w.-]+", "_", request.node.name), *more)


def _subject_gds(entry: str, cell_gds) -> tuple:
    kind, name = entry.split(":")
    return name, (kit_cell_gds(name) if kind == "kit" else cell_gds(name))


def _jobs(name: str, gds) -> dict:
    """(name, what) -> (damage or None, function, arguments) of every DRC run of one subject."""
    jobs = {(name, "clean"): (None, run_drc, (gds, name, run_folder("drc", name, "clean"), CORES)),
            (name, "abut"): (None, check_abutment, (gds, name, run_folder("drc", name, "abut"), CORES))}
    for layer, rule, _ in SQUEEZES:
        run_dir = run_folder("drc", name, f"{rule}_under")
        damaged = run_dir / f"{name}.{rule.lower()}_under.gds"
        squeeze = damage.write_damaged(gds, name, damaged, damage.squeeze_space, layer, rule)
        jobs[(name, rule)] = (squeeze, run_drc, (damaged, name, run_dir / "drc", CORES))
    run_dir = run_folder("drc", name, "crowd")
    damaged = run_dir / f"{name}.m1_crowds_edge.gds"
    crowd = damage.write_damaged(gds, name, damaged, damage.crowd_cell_edge, "Metal1.drawing", "M1_b")
    jobs[(name, "crowd_alone")] = (crowd, run_drc, (damaged, name, run_dir / "alone", CORES))
    jobs[(name, "crowd_abut")] = (crowd, check_abutment, (damaged, name, run_dir / "abut", CORES))
    return jobs


@pytest.fixture(scope="module")
def runs(cell_gds):
    """(subject name, what) -> (damage or None, Verdict) of every subject's DRC runs, run at once."""
    jobs = {}
    for entry in SUBJECTS:
        jobs.update(_jobs(*_subject_gds(entry, cell_gds)))
    keys = list(jobs)
    verdicts = pool.in_parallel(lambda k: jobs[k][1](*jobs[k][2]), [(k,) for k in keys])
    return {k: (jobs[k][0], v) for k, v in zip(keys, verdicts)}


@pytest.fixture(scope="module", params=SUBJECTS)
def subject(request, cell_gds):
    return _subject_gds(request.param, cell_gds)


@pytest.fixture(scope="module")
def clean_run(subject, runs):
    name, _ = subject
    return runs[(name, "clean")][1], run_folder("drc", name, "clean")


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


def test_drc_unknown_when_no_report_written(request, subject):
    _, gds = subject
    verdict = run_drc(gds, "no_such_cell", _folder(request), cores=CORES)   # run_drc.py stops, writes nothing
    assert verdict.status == UNKNOWN and "no .lyrdb" in verdict.detail


def test_drc_unknown_when_report_is_for_another_top_cell(subject, clean_run):
    name, _ = subject
    _, run_dir = clean_run
    verdict = judge_drc(run_dir, name + "_other")
    assert verdict.status == UNKNOWN and "is for top cell" in verdict.detail


def test_drc_unknown_when_report_empty(request, subject, clean_run):
    name, _ = subject
    copy = _copy_run(clean_run[1], _folder(request))
    for report in copy.glob("*.lyrdb"):
        report.write_text("")
    verdict = judge_drc(copy, name)
    assert verdict.status == UNKNOWN and "empty report" in verdict.detail


def test_drc_unknown_when_maximal_deck_did_not_finish(request, subject, clean_run):
    name, _ = subject
    copy = _copy_run(clean_run[1], _folder(request))
    for log in copy.glob("*_sg13g2_maximal.log"):
        log.unlink()
    verdict = judge_drc(copy, name)
    assert verdict.status == UNKNOWN and "sg13g2_maximal" in verdict.detail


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
