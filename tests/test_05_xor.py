"""Stage xor: no catalogue cell is a kit cell under another name (Activ, GatPoly, Metal1 compared)."""
import re

import klayout.db as db
import pytest

from faults import layouts
from zith import catalogue, kit
from zith.signoff import extract_cell, read_layout, run_folder
from zith.signoff.verdict import FAIL, PASS, UNKNOWN
from zith.signoff.xor import find_equal_kit_cell

KIT_REFERENCE = "sg13g2_a21oi_1"


def _folder(request):
    return run_folder("xor", re.sub(r"[^\w.-]+", "_", request.node.name))


def _renamed_kit_copy(request, turn=db.Trans.R0):
    gds = extract_cell(kit.stdcell_gds(), KIT_REFERENCE, _folder(request) / "zith_copy.gds", "zith_copy")
    layout = read_layout(gds)
    layout.cell("zith_copy").transform(db.Trans(turn) * db.Trans(1000, -2000))   # moved too: alignment is by boundary
    layout.write(str(gds))
    return gds


@pytest.mark.parametrize("name", catalogue.names())
def test_xor_catalogue_cell_is_no_kit_cell(cell_gds, name):
    verdict = find_equal_kit_cell(cell_gds(name), name)
    assert verdict.status == PASS, str(verdict)
    assert verdict.counts["kit_cells_compared"] >= 84


def test_xor_fails_for_renamed_copy_of_kit_cell(request):
    verdict = find_equal_kit_cell(_renamed_kit_copy(request), "zith_copy")
    assert verdict.status == FAIL, str(verdict)
    assert KIT_REFERENCE in verdict.detail


@pytest.mark.parametrize("turn, orientation", [(db.Trans.M0, "MX"), (db.Trans.M90, "MY"), (db.Trans.R180, "R180")])
def test_xor_fails_for_mirrored_copy_of_kit_cell(request, turn, orientation):
    verdict = find_equal_kit_cell(_renamed_kit_copy(request, turn), "zith_copy")
    assert verdict.status == FAIL, str(verdict)
    assert f"{KIT_REFERENCE} ({orientation})" in verdict.detail


def test_xor_tells_kit_copy_with_one_metal1_edge_moved_by_grid_step(request):
    """The pass side at its limit: one Metal1 edge 5 nm off makes it a different cell."""
    gds = _renamed_kit_copy(request)
    moved = _folder(request) / "zith_copy.m1_edge_moved.gds"
    layouts.write_damaged(gds, "zith_copy", moved, layouts.squeeze_space, "Metal1.drawing", "M1_b")
    verdict = find_equal_kit_cell(moved, "zith_copy")
    assert verdict.status == PASS, str(verdict)


def test_xor_unknown_when_cell_missing(request):
    verdict = find_equal_kit_cell(_renamed_kit_copy(request), "no_such_cell")
    assert verdict.status == UNKNOWN, str(verdict)


def test_xor_raises_nokit_when_kit_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="nokit"):
        find_equal_kit_cell(tmp_path / "any.gds", "any")
