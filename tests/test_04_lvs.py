"""Stage lvs: the kit LVS judged from its .lvsdb only (cross reference and compare log), and the second
LVS (Magic extraction with the kit's magicrc, netgen against the hand CDL) judged from Magic's ports and
netgen's report.

Every gate runs on a kit cell with its kit CDL (a known-good pair) and on every catalogue cell with its
hand CDL.
"""
import re
import shutil

import klayout.db as db
import pytest

from zith import catalogue, kit, rules
from zith.signoff import damage, kit_cell_cdl, kit_cell_gds, remove_stale, run_folder
from zith.signoff.lvs import KINDS, compare_log, judge_lvs, run_lvs
from zith.signoff.netgen_lvs import judge_netgen_lvs, run_netgen_lvs
from zith.signoff.verdict import FAIL, PASS, UNKNOWN

KIT_REFERENCE = "sg13g2_a21oi_1"
SUBJECTS = [f"kit:{KIT_REFERENCE}"] + [f"catalogue:{name}" for name in catalogue.names()]


def _folder(request, *more):
    return run_folder("lvs", re.sub(r"[^\w.-]+", "_", request.node.name), *more)


@pytest.fixture(scope="module", params=SUBJECTS)
def subject(request, cell_gds):
    """(name, gds, cdl, the two inputs to swap)."""
    kind, name = request.param.split(":")
    if kind == "kit":
        return name, kit_cell_gds(name), kit_cell_cdl(name), ("A1", "B1")   # A1 and B1 are not symmetric
    return name, cell_gds(name), catalogue.cdl(name), tuple(catalogue.cell(name)["inputs"][:2])


@pytest.fixture(scope="module")
def clean_run(subject):
    name, gds, cdl, _ = subject
    run_dir = run_folder("lvs", name, "clean")
    return run_lvs(gds, name, cdl, run_dir), run_dir


@pytest.fixture(scope="module")
def netgen_clean_run(subject):
    name, gds, cdl, _ = subject
    run_dir = run_folder("netgen_lvs", name, "clean")
    return run_netgen_lvs(gds, name, cdl, run_dir), run_dir


def _damaged_schematic(run_dir, name, cdl, text_change, *args):
    out = run_dir / f"{name}.{text_change.__name__}.cdl"
    out.write_text(text_change(cdl.read_text(), *args))
    return out


def test_lvs_passes_clean_cell(clean_run):
    verdict, _ = clean_run
    assert verdict.status == PASS, str(verdict)
    assert not any(verdict.counts.values())


def test_lvs_passes_clean_cell_in_deep_mode(request, subject):
    name, gds, cdl, _ = subject
    verdict = run_lvs(gds, name, cdl, _folder(request), deep=True)
    assert verdict.status == PASS, str(verdict)


TOOLS = {"kit": run_lvs, "netgen": run_netgen_lvs}


@pytest.mark.parametrize("tool", TOOLS)
@pytest.mark.parametrize("damage_name", ["remove_only_contact_of_node", "cut_inner_node"])
def test_lvs_fails_when_layout_node_broken(request, subject, damage_name, tool):
    """The only contact of a node removed, or an inner node's Metal1 cut: a net splits, in both LVS."""
    name, gds, cdl, _ = subject
    run_dir = _folder(request)
    damaged = run_dir / f"{name}.{damage_name}.gds"
    damage.write_damaged(gds, name, damaged, getattr(damage, damage_name))
    verdict = TOOLS[tool](damaged, name, cdl, run_dir / tool)
    assert verdict.status == FAIL, str(verdict)
    if tool == "kit":
        assert verdict.counts["nets"] >= 1


def test_lvs_fails_when_schematic_device_width_one_grid_step_off(request, subject):
    name, gds, cdl, _ = subject
    run_dir = _folder(request)
    device = next(line.split()[0] for line in cdl.read_text().splitlines() if line[:1].upper() == "M")
    narrower = damage.device_width_nm(cdl.read_text(), device) - rules.nm("grid")
    schematic = _damaged_schematic(run_dir, name, cdl, damage.change_device_width, device, f"{narrower}n")
    verdict = run_lvs(gds, name, schematic, run_dir / "lvs")
    assert verdict.status == FAIL, str(verdict)
    assert verdict.counts["devices"] >= 1


@pytest.mark.parametrize("tool", TOOLS)
def test_lvs_fails_when_schematic_inputs_swapped(request, subject, tool):
    name, gds, cdl, (pin_a, pin_b) = subject
    run_dir = _folder(request)
    schematic = _damaged_schematic(run_dir, name, cdl, damage.swap_inputs, pin_a, pin_b)
    verdict = TOOLS[tool](gds, name, schematic, run_dir / tool)
    assert verdict.status == FAIL, str(verdict)


def test_lvs_swap_of_asymmetric_inputs_shows_only_as_port_mismatch(request):
    """The case the cross reference hides (it says Match): only the compare log tells."""
    gds, cdl = kit_cell_gds(KIT_REFERENCE), kit_cell_cdl(KIT_REFERENCE)
    run_dir = _folder(request)
    schematic = _damaged_schematic(run_dir, KIT_REFERENCE, cdl, damage.swap_inputs, "A1", "B1")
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


def test_lvs_unknown_when_no_report_written(request, subject):
    _, gds, cdl, _ = subject
    verdict = run_lvs(gds, "no_such_cell", cdl, _folder(request))
    assert verdict.status == UNKNOWN and ".lvsdb" in verdict.detail


def test_lvs_unknown_when_report_is_for_another_top_cell(subject, clean_run):
    name = subject[0]
    verdict = judge_lvs(clean_run[1], name + "_other")
    assert verdict.status == UNKNOWN and "top circuit" in verdict.detail


def test_lvs_unknown_when_report_empty(request, subject, clean_run):
    name = subject[0]
    copy = _folder(request)
    shutil.rmtree(copy)
    shutil.copytree(clean_run[1], copy)
    for report in copy.glob("*.lvsdb"):
        report.write_text("")
    verdict = judge_lvs(copy, name)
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


def test_netgen_lvs_passes_clean_cell_with_magic_ports_the_cdl_pins(subject, netgen_clean_run):
    name, _, cdl, _ = subject
    verdict, run_dir = netgen_clean_run
    assert verdict.status == PASS, str(verdict)
    assert sorted(_magic_ports(run_dir, name)) == sorted(_cdl_pins(cdl, name))


def _magic_ports(run_dir, name):
    line = next(l for l in (run_dir / f"{name}.spice").read_text().splitlines()
                if l.lower().startswith(f".subckt {name.lower()} "))
    return line.split()[2:]


def _multi_rectangle_pins(gds, name):
    """The signal pins drawn as several rectangles that merge into one polygon."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    pins = db.Region(cell.shapes(layout.layer(*kit.layer("Metal1.pin")))).merged()
    found = []
    for shape in cell.shapes(layout.layer(*kit.layer("Metal1.text"))).each():
        at = shape.text_pos
        carrying = pins.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
        if shape.text_string not in ("VDD", "VSS") and not next(carrying.each()).is_box():
            found.append(shape.text_string)
    return sorted(found)


@pytest.mark.parametrize("name", catalogue.names())
def test_netgen_lvs_fails_exactly_when_magic_loses_a_pin_drawn_as_one_polygon(request, cell_gds, name):
    """The defect that hid ports from Magic: a pin's rectangles merged into one polygon again. Magic
    loses some such ports and keeps others; the verdict must follow its port list, and at least one pin
    of every cell must show the loss (else the damage proves nothing here)."""
    gds = cell_gds(name)
    lost = []
    for pin in _multi_rectangle_pins(gds, name):
        run_dir = _folder(request, pin)
        damaged = run_dir / f"{name}.{pin}_polygon.gds"
        damage.write_damaged(gds, name, damaged, damage.pin_as_polygon, pin)
        verdict = run_netgen_lvs(damaged, name, catalogue.cdl(name), run_dir / "netgen")
        kept = pin in _magic_ports(run_dir / "netgen", name)
        assert verdict.status == (PASS if kept else FAIL), f"{pin}: {verdict}"
        if not kept:
            lost.append(pin)
            assert verdict.counts["missing_ports"] == 1
    assert lost, f"Magic kept every polygon pin of {name}"


@pytest.mark.parametrize("tool", TOOLS)
def test_both_lvs_fail_when_a1_and_b1_are_swapped_in_the_a32oi_layout(request, cell_gds, tool):
    name = "zith_a32oi_1"
    run_dir = _folder(request)
    damaged = run_dir / f"{name}.a1_b1_swapped.gds"
    damage.write_damaged(cell_gds(name), name, damaged, damage.swap_labels, "A1", "B1")
    verdict = TOOLS[tool](damaged, name, catalogue.cdl(name), run_dir / tool)
    assert verdict.status == FAIL, str(verdict)
    if tool == "kit":
        assert verdict.counts["port_mismatch"] == 2
    else:
        assert verdict.counts["pin_mismatches"] >= 1


@pytest.mark.parametrize("tool", TOOLS)
def test_both_lvs_fail_when_a1_and_b1_are_swapped_in_the_a32oi_hand_cdl(request, cell_gds, tool):
    """The user's damaged copy: the hand CDL's devices wire A1 where B1 belongs and B1 where A1 belongs
    (the .SUBCKT line keeps its order), against the intact layout. The swap is made in the device lines
    because that is the mistake that changes the circuit: both tools match pins by name, so the same two
    names swapped only in the port list reorder the ports and pass. The topology still matches (a32oi is
    the same graph with A1 and B1 renamed), so only the pin evidence shows it, and it must name A1 and B1."""
    name = "zith_a32oi_1"
    run_dir = _folder(request)
    schematic = _damaged_schematic(run_dir, name, catalogue.cdl(name), damage.swap_inputs, "A1", "B1")
    verdict = TOOLS[tool](cell_gds(name), name, schematic, run_dir / tool)
    assert verdict.status == FAIL, str(verdict)
    report = verdict.report.read_text(errors="replace")
    if tool == "kit":
        ports = sorted(m for sev, m in compare_log(report) if sev == "error")
        assert ports == ["Port mismatch 'A1' vs. 'B1'", "Port mismatch 'B1' vs. 'A1'"], str(verdict)
        assert not any(verdict.counts[kind] for kind in KINDS), str(verdict)
    else:
        assert sorted(re.findall(r"^(\w+)\s*\|(\w+) \*\*Mismatch\*\*", report, re.MULTILINE)) == \
            [("A1", "B1"), ("B1", "A1")], str(verdict)
        assert "Netlists match uniquely." in report
        assert "Final result: Top level cell failed pin matching." in report


def test_netgen_lvs_unknown_when_magic_wrote_no_netlist(request, subject):
    name, gds, cdl, _ = subject
    verdict = run_netgen_lvs(gds, "no_such_cell", cdl, _folder(request))
    assert verdict.status == UNKNOWN and "Magic wrote no netlist" in verdict.detail


def test_netgen_lvs_unknown_when_report_empty_or_for_another_cell(request, subject, netgen_clean_run):
    name, _, cdl, _ = subject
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
