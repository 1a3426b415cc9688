"""Each cell's datasheet holds the figures of its sources (cell.json, Liberty views, the sweep's
committed results cells/<cell>/sweep.json, hold benches of the hold-cut copies on the extracted
netlist, the kit-built equivalent measured beside it): a fresh datasheet equals the committed one, line
for line, and its images were drawn from the committed results and today's layout. The sweep's
results themselves are checked against a fresh run at one corner by tests/test_07_char_sweep.py."""
import json
import re

import pytest

from zith import catalogue, pool
from zith.views import datasheet, plots

CELLS = catalogue.names()


@pytest.fixture(scope="module")
def fresh(cell_gds):
    texts = {}
    for name in CELLS:
        cell_gds(name)
        texts[name] = datasheet.datasheet_text(datasheet.figures(name, workers=pool.cores()))
    return texts


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_figures_match_their_sources(name, fresh):
    written = datasheet.datasheet_path(name).read_text()
    assert datasheet.differences(written, fresh[name]) == []


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_sets_the_cell_beside_its_kit_built_equivalent(name):
    text = datasheet.datasheet_path(name).read_text()
    assert "## Beside the kit-built equivalent" in text and "| kit-built |" in text


def test_datasheet_check_fails_when_one_delay_is_off_by_1ps(fresh):
    name = CELLS[0]
    written = datasheet.datasheet_path(name).read_text()
    row = next(l for l in written.splitlines() if re.match(r"\| \w+->\w+ \|", l))
    first = re.search(r"\d+\.\d{3}", row).group(0)
    changed = row.replace(first, f"{float(first) + 0.001:.3f}", 1)
    found = datasheet.differences(written.replace(row, changed, 1), fresh[name])
    assert len(found) == 1 and found[0][1] == changed


def test_datasheet_check_fails_when_a_hold_verdict_is_changed(fresh):
    name = next(n for n in CELLS if "statetable" in catalogue.cell(n))
    written = datasheet.datasheet_path(name).read_text()
    damaged = written.replace("| kept / kept |", "| LOST / kept |", 1)
    assert damaged != written
    assert len(datasheet.differences(damaged, fresh[name])) == 1


def test_reset_cell_datasheet_says_why_its_reset_arc_is_combinational():
    for name in CELLS:
        if "reset" in catalogue.cell(name):
            text = datasheet.datasheet_path(name).read_text()
            assert "not `clear`" in text and "disables clear and preset arcs by default" in text


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_images_were_drawn_from_the_committed_results_and_todays_layout(name, cell_gds):
    results = datasheet.sweep_results(name)
    assert plots.image_problems(results, cell_gds(name), catalogue.CELLS / name) == []


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_shows_every_image_it_owes(name):
    text = datasheet.datasheet_path(name).read_text()
    for image in plots.images_for(datasheet.sweep_results(name)):
        assert f"]({image})" in text, image


@pytest.mark.parametrize("damage", ["missing", "not json", "another cell", "no corners"])
def test_a_missing_or_garbled_sweep_result_is_one_clear_error(damage, tmp_path):
    name = CELLS[0]
    path = tmp_path / "sweep.json"
    data = json.loads(datasheet.sweep_path(name).read_text())
    if damage == "not json":
        path.write_text(datasheet.sweep_path(name).read_text()[:-30])
    elif damage == "another cell":
        path.write_text(json.dumps(dict(data, cell=CELLS[1])))
    elif damage == "no corners":
        path.write_text(json.dumps({k: v for k, v in data.items() if k != "corners"}))
    with pytest.raises(datasheet.DatasheetError, match=str(path)):
        datasheet.sweep_results(name, path)


def test_a_garbled_sweep_result_is_refused_before_the_committed_one_is_replaced(tmp_path):
    name = CELLS[0]
    before = datasheet.sweep_path(name).read_bytes()
    (tmp_path / f"{name}.json").write_text(before.decode()[:-30])
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.take_sweep(name, tmp_path)
    assert datasheet.sweep_path(name).read_bytes() == before
