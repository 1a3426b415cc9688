"""The datasheet's figures are those of their sources (cell.json, Liberty views, hold benches on the
extracted netlist, the kit-built TH22 report): a fresh datasheet equals the committed one."""
import re

import pytest

from zith.views import datasheet

CELL = "zith_th22_1"


@pytest.fixture(scope="module")
def fresh(cell_gds):
    cell_gds(CELL)
    return datasheet.datasheet_text(datasheet.figures(CELL, workers=2))


def test_datasheet_figures_match_their_sources(fresh):
    written = datasheet.datasheet_path(CELL).read_text()
    assert datasheet.differences(written, fresh) == []


def test_datasheet_check_fails_when_one_delay_is_off_by_1ps(fresh):
    written = datasheet.datasheet_path(CELL).read_text()
    row = next(l for l in written.splitlines() if l.startswith("| tt_"))
    first = re.search(r"\d+\.\d{3}", row).group(0)
    changed = row.replace(first, f"{float(first) + 0.001:.3f}", 1)
    damaged = written.replace(row, changed, 1)
    found = datasheet.differences(damaged, fresh)
    assert len(found) == 1 and found[0][1] == changed


def test_datasheet_check_fails_when_a_hold_verdict_is_changed(fresh):
    written = datasheet.datasheet_path(CELL).read_text()
    damaged = written.replace("| kept |", "| LOST |", 1)
    assert damaged != written
    assert len(datasheet.differences(damaged, fresh)) == 1
