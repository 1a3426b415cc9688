"""Stage lvs: the kit LVS judged from its .lvsdb only (cross reference and compare log), and the second
LVS (Magic extraction with the kit's magicrc, netgen against the hand CDL) judged from Magic's ports and
netgen's report.

Every gate runs on a kit cell with its kit CDL (a known-good pair) and on every catalogue cell with its
hand CDL. The copies each subject is judged by (clean, a layout node broken two ways, a schematic device
one grid step narrower, two inputs swapped in the schematic; for Magic+netgen each pin drawn as one
polygon) are compared in one run per tool (zith.signoff.lvs_batch, the kit LVS in its deep mode);
tests/test_04_lvs_batch.py shows those verdicts equal one run per copy. What a lone run's report says
(a swap seen only as a Port mismatch, an unreadable or foreign report) is checked on lone runs.
"""
import re
import shutil

import klayout.db as db
import pytest

from faults import layouts, lvs_copies, netlists
from zith import catalogue, kit, logic
from zith.netlist import subckt_ports
from zith.signoff import kit_cell_cdl, kit_cell_gds, remove_stale, run_folder
from zith.signoff.lvs import KINDS, compare_log, judge_lvs, run_lvs
from zith.signoff.lvs_batch import BATCH_TOP, Copy, cell_name, cell_sections, run_lvs_batch, run_netgen_lvs_batch
from zith.signoff.netgen_lvs import judge_netgen_lvs, run_netgen_lvs
from zith.signoff.verdict import FAIL, PASS, UNKNOWN

KIT_REFERENCE = "sg13g2_a21oi_1"
SUBJECTS = [f"kit:{KIT_REFERENCE}"] + [f"catalogue:{name}" for name in catalogue.names()]
GROUP_HEADS = ("A1", "B1")  # the kit's names for the first inputs of two groups (a21oi, o21ai, a22oi)
# the cells whose A1 and B1 are not symmetric: a swap changes the circuit (a31oi, a32oi, a33oi, o31ai,
# o32ai; not nand5 or nor5, whose inputs are all alike, nor the threshold gates, which have no groups)
GROUP_SWAPPED = [name for name in catalogue.names() if set(GROUP_HEADS) <= set(catalogue.cell(name)["inputs"])
                 and logic.of(name).tells_apart(*GROUP_HEADS)]
LAYOUT_BREAKS = ("remove_only_contact_of_node", "cut_inner_node")


def _folder(request, *more):
    return run_folder("lvs", re.sub(r"[^\w.-]+", "_", request.node.name), *more)


def _subject(entry: str, cell_gds) -> tuple:
    """(name, gds, cdl, the two inputs to swap)."""
    kind, name = entry.split(":")
    if kind == "kit":
        return name, kit_cell_gds(name), kit_cell_cdl(name), ("A1", "B1")   # A1 and B1 are not symmetric
    return name, cell_gds(name), catalogue.cdl(name), tuple(catalogue.cell(name)["inputs"][:2])


@pytest.fixture(scope="module", params=SUBJECTS)
def subject(request, cell_gds):
    return _subject(request.param, cell_gds)


def _damaged_schematic(run_dir, name, cdl, text_change, *args):
    out = run_dir / f"{name}.{text_change.__name__}.cdl"
    out.write_text(text_change(cdl.read_text(), *args))
    return out


def _group_swap_copies(name, gds, cdl) -> dict:
    run_dir = run_folder("lvs", name, "copies")
    labels = run_dir / f"{name}.a1_b1_swapped.gds"
    layouts.write_damaged(gds, name, labels, layouts.swap_labels, *GROUP_HEADS)
    return {"a1_b1_labels": (labels, cdl),
            "a1_b1_devices": (gds, _damaged_schematic(run_dir, name, cdl, netlists.swap_inputs, *GROUP_HEADS))}


@pytest.fixture(scope="module")
def copies(cell_gds) -> dict:
    """(name, what) -> Copy of every subject's copies; what is also 'a1_b1_*' for the cells of
    GROUP_SWAPPED and '<pin>_polygon' (Magic+netgen only) for the catalogue cells."""
    found = {}
    for entry in SUBJECTS:
        name, gds, cdl, pins = _subject(entry, cell_gds)
        mine = lvs_copies.fault_list(name, gds, cdl, pins, run_folder("lvs", name, "copies"),
                                     polygons=entry.startswith("catalogue:"))
        if name in GROUP_SWAPPED:
            mine.update(_group_swap_copies(name, gds, cdl))
        for what, (layout, schematic) in mine.items():
            found[(name, what)] = Copy(f"c{len(found)}", layout, name, schematic)
    return found


@pytest.fixture(scope="module")
def kit_runs(copies) -> dict:
    """(name, what) -> the kit LVS verdict of every copy but the polygon pins, from one run."""
    wanted = {k: c for k, c in copies.items() if not k[1].endswith("_polygon")}
    verdicts = run_lvs_batch(list(wanted.values()), run_folder("lvs", "batch_kit"))
    return {k: verdicts[c.tag] for k, c in wanted.items()}


NETGEN_BATCH = run_folder("lvs", "batch_netgen")


@pytest.fixture(scope="module")
def netgen_runs(copies) -> dict:
    """(name, what) -> the Magic+netgen verdict of every copy, from one run."""
    verdicts = run_netgen_lvs_batch(list(copies.values()), NETGEN_BATCH)
    return {k: verdicts[c.tag] for k, c in copies.items()}


RUNS = {"kit": "kit_runs", "netgen": "netgen_runs"}


def _magic_ports(copies, name, what) -> list:
    """The ports Magic gave the copy's subcircuit in the batch's extraction."""
    return subckt_ports((NETGEN_BATCH / f"{BATCH_TOP}.spice").read_text(), cell_name(copies[(name, what)]))


def test_lvs_passes_clean_cell(subject, kit_runs):
    verdict = kit_runs[(subject[0], "clean")]
    assert verdict.status == PASS, str(verdict)
    assert not any(verdict.counts.values())


@pytest.mark.parametrize("tool", RUNS)
@pytest.mark.parametrize("damage_name", LAYOUT_BREAKS)
def test_lvs_fails_when_layout_node_broken(request, subject, damage_name, tool):
    """The only contact of a node removed, or an inner node's Metal1 cut: a net splits, in both LVS."""
    verdict = request.getfixturevalue(RUNS[tool])[(subject[0], damage_name)]
    assert verdict.status == FAIL, str(verdict)
    if tool == "kit":
        assert verdict.counts["nets"] >= 1


def test_lvs_fails_when_schematic_device_width_one_grid_step_off(subject, kit_runs):
    verdict = kit_runs[(subject[0], "narrower")]
    assert verdict.status == FAIL, str(verdict)
    assert verdict.counts["devices"] >= 1


@pytest.mark.parametrize("tool", RUNS)
def test_lvs_fails_when_schematic_inputs_swapped(request, subject, tool):
    verdict = request.getfixturevalue(RUNS[tool])[(subject[0], "swap_inputs")]
    assert verdict.status == FAIL, str(verdict)


def test_lvs_swap_of_asymmetric_inputs_shows_only_as_port_mismatch(request):
    """The case the cross reference hides (it says Match): only the compare log tells, in a lone run."""
    gds, cdl = kit_cell_gds(KIT_REFERENCE), kit_cell_cdl(KIT_REFERENCE)
    run_dir = _folder(request)
    schematic = _damaged_schematic(run_dir, KIT_REFERENCE, cdl, netlists.swap_inputs, "A1", "B1")
    verdict = run_lvs(gds, KIT_REFERENCE, schematic, run_dir / "lvs")
    assert verdict.status == FAIL, str(verdict)
    assert verdict.counts["port_mismatch"] == 2
    assert verdict.counts["nets"] == verdict.counts["devices"] == verdict.counts["circuits"] == 0
    long_form = run_folder("lvs", "port_mismatch_long_form")
    remove_stale(long_form, "*.lvsdb")
    report = db.LayoutVsSchematic()
    report.read(str(verdict.report))
    report.write(str(long_form / verdict.report.name), False)
    assert judge_lvs(long_form, KIT_REFERENCE).counts["port_mismatch"] == 2


# ---- a lone run: what its report must say ---------------------------------------------------------
@pytest.fixture(scope="module")
def clean_run():
    run_dir = run_folder("lvs", KIT_REFERENCE, "clean")
    return run_lvs(kit_cell_gds(KIT_REFERENCE), KIT_REFERENCE, kit_cell_cdl(KIT_REFERENCE), run_dir), run_dir


@pytest.fixture(scope="module")
def netgen_clean_run():
    run_dir = run_folder("netgen_lvs", KIT_REFERENCE, "clean")
    return run_netgen_lvs(kit_cell_gds(KIT_REFERENCE), KIT_REFERENCE, kit_cell_cdl(KIT_REFERENCE), run_dir), run_dir


def test_lone_runs_pass_the_kit_cell(clean_run, netgen_clean_run):
    for verdict, _ in (clean_run, netgen_clean_run):
        assert verdict.status == PASS, str(verdict)


def test_lvs_unknown_when_no_report_written(request):
    verdict = run_lvs(kit_cell_gds(KIT_REFERENCE), "no_such_cell", kit_cell_cdl(KIT_REFERENCE), _folder(request))
    assert verdict.status == UNKNOWN and ".lvsdb" in verdict.detail


def test_lvs_unknown_when_report_is_for_another_top_cell(clean_run):
    verdict = judge_lvs(clean_run[1], KIT_REFERENCE + "_other")
    assert verdict.status == UNKNOWN and "top circuit" in verdict.detail


def test_lvs_unknown_when_report_empty(request, clean_run):
    copy = _folder(request)
    shutil.rmtree(copy)
    shutil.copytree(clean_run[1], copy)
    for report in copy.glob("*.lvsdb"):
        report.write_text("")
    verdict = judge_lvs(copy, KIT_REFERENCE)
    assert verdict.status == UNKNOWN and "empty report" in verdict.detail


def test_lvs_raises_nokit_when_kit_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="nokit"):
        run_lvs(tmp_path / "any.gds", "any", tmp_path / "any.cdl", tmp_path / "run")
    with pytest.raises(kit.NoKit, match="nokit"):
        run_netgen_lvs(tmp_path / "any.gds", "any", tmp_path / "any.cdl", tmp_path / "run")


# ---- the second LVS: Magic and netgen ---------------------------------------------------------------
def _cdl_pins(cdl, name):
    line = next(l for l in cdl.read_text().splitlines() if l.upper().startswith(f".SUBCKT {name.upper()} "))
    return line.split()[2:]


def test_netgen_lvs_passes_clean_cell_with_magic_ports_the_cdl_pins(subject, copies, netgen_runs):
    name, _, cdl, _ = subject
    verdict = netgen_runs[(name, "clean")]
    assert verdict.status == PASS, str(verdict)
    assert sorted(_magic_ports(copies, name, "clean")) == sorted(_cdl_pins(cdl, name))


@pytest.mark.parametrize("name", catalogue.names())
def test_netgen_lvs_fails_exactly_when_magic_loses_a_pin_drawn_as_one_polygon(copies, netgen_runs, name):
    """The defect that hid ports from Magic: a pin's rectangles merged into one polygon again. Magic
    loses some such ports and keeps others; the verdict must follow its port list, and at least one pin
    of every cell must show the loss (else the damage proves nothing here)."""
    lost = []
    for (cell, what), verdict in netgen_runs.items():
        if cell != name or not what.endswith("_polygon"):
            continue
        pin = what.removesuffix("_polygon")
        kept = pin in _magic_ports(copies, name, what)
        assert verdict.status == (PASS if kept else FAIL), f"{pin}: {verdict}"
        if not kept:
            lost.append(pin)
            assert verdict.counts["missing_ports"] == 1
    assert lost, f"Magic kept every polygon pin of {name}"


def test_every_cell_with_two_input_groups_has_its_group_swap_copies():
    """The cells whose A1 and B1 a swap tells apart are exactly the and-or-invert and or-and-invert
    cells of the catalogue: a cell that gains groups cannot drop out of the swap tests unnoticed."""
    grouped = [n for n in catalogue.names() if set(GROUP_HEADS) <= set(catalogue.cell(n)["inputs"])]
    assert GROUP_SWAPPED == grouped and len(grouped) >= 5, (GROUP_SWAPPED, grouped)


@pytest.mark.parametrize("name", GROUP_SWAPPED)
@pytest.mark.parametrize("tool", RUNS)
def test_both_lvs_fail_when_a1_and_b1_are_swapped_in_the_layout(request, tool, name):
    verdict = request.getfixturevalue(RUNS[tool])[(name, "a1_b1_labels")]
    assert verdict.status == FAIL, str(verdict)
    if tool == "kit":
        assert verdict.counts["port_mismatch"] == 2
    else:
        assert verdict.counts["pin_mismatches"] >= 1


@pytest.mark.parametrize("name", GROUP_SWAPPED)
@pytest.mark.parametrize("tool", RUNS)
def test_both_lvs_fail_when_a1_and_b1_are_swapped_in_the_hand_cdl(request, copies, tool, name):
    """The user's damaged copy: the hand CDL's devices wire A1 where B1 belongs and B1 where A1 belongs
    (the .SUBCKT line keeps its order), against the intact layout. The swap is made in the device lines
    because that is the mistake that changes the circuit: both tools match pins by name, so the same two
    names swapped only in the port list reorder the ports and pass. The topology still matches (an
    exchange of two inputs only renames two nets of the same graph), so only the pin evidence shows
    it, and it must name A1 and B1."""
    verdict = request.getfixturevalue(RUNS[tool])[(name, "a1_b1_devices")]
    assert verdict.status == FAIL, str(verdict)
    if tool == "kit":
        assert not any(verdict.counts[kind] for kind in KINDS), str(verdict)
        assert verdict.counts["port_mismatch"] == 2, str(verdict)
        assert sorted(re.findall(r"Port mismatch '\w+' vs\. '\w+'", verdict.detail)) == \
            ["Port mismatch 'A1' vs. 'B1'", "Port mismatch 'B1' vs. 'A1'"], str(verdict)
    else:
        mine = cell_sections(verdict.report.read_text(errors="replace"))[cell_name(copies[(name, "a1_b1_devices")])]
        assert sorted(re.findall(r"^(\w+)\s*\|(\w+) \*\*Mismatch\*\*", mine, re.MULTILINE)) == \
            [("A1", "B1"), ("B1", "A1")], str(verdict)


def test_netgen_lvs_unknown_when_magic_wrote_no_netlist(request):
    verdict = run_netgen_lvs(kit_cell_gds(KIT_REFERENCE), "no_such_cell", kit_cell_cdl(KIT_REFERENCE), _folder(request))
    assert verdict.status == UNKNOWN and "Magic wrote no netlist" in verdict.detail


def test_netgen_lvs_unknown_when_report_empty_or_for_another_cell(request, netgen_clean_run):
    name, cdl = KIT_REFERENCE, kit_cell_cdl(KIT_REFERENCE)
    copy = _folder(request)
    shutil.rmtree(copy)
    shutil.copytree(netgen_clean_run[1], copy)
    pins = _cdl_pins(cdl, name)
    (copy / f"{name}.spice").rename(copy / "other.spice")
    assert judge_netgen_lvs(copy, name, pins).status == UNKNOWN
    (copy / "other.spice").rename(copy / f"{name}.spice")
    assert judge_netgen_lvs(copy, name + "_other", pins).status == UNKNOWN
    (copy / "comp.out").write_text("")
    verdict = judge_netgen_lvs(copy, name, pins)
    assert verdict.status == UNKNOWN and "no report" in verdict.detail
