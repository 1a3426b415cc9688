"""Stage drc: every pin of every cell is reachable by ORFS's detailed router wherever a cell is placed.

The platform lays Metal2 tracks every 0.42 um over the 0.48 um site grid, so a placed cell meets them at
seven offsets. OpenROAD's own pin_access runs on each cell at each offset, upright and flipped (a pin
out of reach stops global_route with DRT-0073). The generator's model of the same question
(zith.pcell.access) is checked on the layouts, with a damaged copy it must refuse.
"""
import re

import klayout.db as db
import pytest

from zith import catalogue, kit, rules, spec
from zith.pcell import access, router
from zith.signoff import pin_access, read_layout
from zith.signoff.verdict import FAIL, PASS, UNKNOWN
from zith.template.draw import layer_index

CASES = catalogue.ROOT / "tests" / "cases" / "pin_access"
LEF = catalogue.ROOT / "views" / "zith.lef"


@pytest.fixture(scope="module")
def router_verdict(cell_gds):
    for name in catalogue.names():
        cell_gds(name)
    return pin_access.run_pin_access(LEF, catalogue.BUILD / "pin_access" / "catalogue", threads=4)


def test_router_reaches_every_pin_of_every_cell_at_every_offset(router_verdict):
    assert router_verdict.status == PASS, str(router_verdict)
    assert set(router.macros(LEF.read_text())) == set(catalogue.names())


def test_router_refuses_a32oi_whose_b1_is_boxed_in_at_the_metal1_space():
    verdict = pin_access.run_pin_access(CASES / "zith_a32oi_1.b1_boxed.lef",
                                        catalogue.BUILD / "pin_access" / "b1_boxed", threads=4)
    assert verdict.status == FAIL, str(verdict)
    assert verdict.detail == "zith_a32oi_1/B1"


def test_pin_access_unknown_when_openroad_does_not_complete(tmp_path):
    report = tmp_path / "pin_access.txt"
    report.write_text("[INFO DRT-0165] Start pin access.\n")
    assert pin_access.judge(report, "zith_th22_1").status == UNKNOWN


def test_placements_give_every_offset_once_per_orientation():
    cells = router.macros(LEF.read_text())
    placed = router.placements(cells)
    site, half = kit_site_nm(), access.track_pitch_nm() // 2
    for cell in cells:
        for orient in router.ORIENTATIONS:
            xs = [x for _, c, x, _, o in placed if c == cell and o == orient]
            assert sorted((x * site) % half for x in xs) == access.offsets_nm()


def kit_site_nm() -> int:
    width = float(re.search(r"^SITE\s+\S+.*?SIZE\s+([\d.]+)\s+BY", kit.stdcell_lef().read_text(), re.S | re.M).group(1))
    return rules.to_nm(width)


def test_offsets_follow_the_platform_tracks_and_the_site():
    pitch = re.search(r"make_tracks Metal2 -x_offset \S+ -x_pitch (\S+)",
                      kit.orfs_platform("make_tracks.tcl").read_text()).group(1)
    assert float(pitch) == spec.load("limits")["metal2_track_pitch_um"]["value"]
    assert access.offsets_nm() == [0, 30, 60, 90, 120, 150, 180]


@pytest.mark.parametrize("name", catalogue.names())
def test_generated_pins_take_a_via_at_every_offset(cell_gds, name):
    layout = read_layout(cell_gds(name))
    assert access.missing_offsets(layout.cell(name), layout) == {}


def test_pin_hemmed_in_by_other_metal_at_the_space_misses_offsets(cell_gds):
    """Other-net Metal1 laid round pin A2 at exactly the Metal1 space leaves no room for a via pad
    wider than the pin's wires: some track offsets find no via centre."""
    name = "zith_a32oi_1"
    layout = read_layout(cell_gds(name))
    cell = layout.cell(name)
    own = access.pin_regions(cell, layout)["A2"]
    ring = own.sized(rules.nm("M1_b") + rules.nm("M1_a")) - own.sized(rules.nm("M1_b"))
    cell.shapes(layer_index(layout, "Metal1.drawing")).insert(ring)
    assert "A2" in access.missing_offsets(cell, layout)
