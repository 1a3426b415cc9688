"""UNMET.md is the library's whole debt: every cell the plan (spec/plan.json) owes is in the catalogue or
has a cell row, no catalogue cell keeps one, every later item has its row, every row has every column;
a measured figure that names a committed result agrees with it, and a run it names by commit exists.

This file runs in the last stage: a catalogue cell that got here has passed every stage before it."""
import re
import shutil

import pytest

from zith import catalogue, provenance, spec
from zith.template import load as load_template
from zith.views.lef import read_lef

ROOT = catalogue.ROOT
COMMIT = re.compile(r"\bcommits? ([0-9a-f]{7,40})\b")


@pytest.fixture(scope="module")
def rows():
    return spec.unmet()


def test_unmet_is_the_whole_debt_of_the_plan(rows):
    assert spec.unmet_problems(rows, catalogue.names()) == []


def test_every_catalogue_cell_is_owed_by_the_plan():
    assert sorted(set(catalogue.names()) - set(spec.owed_cells())) == []


def test_the_plan_owes_every_type_in_every_drive():
    plan = spec.load("plan")
    assert len(spec.owed_cells()) == len(plan["types"]["value"]) * len(plan["drives"]["value"])
    assert all(entry["why"] for entry in (plan["types"], plan["drives"], plan["later"]))


# ---------------------------------------------------------------- planted faults, one at a time

def _copy(tmp_path, text_change=None, plan_change=None):
    """UNMET.md and spec/ copied to tmp_path with one change each (or none): (rows, spec folder)."""
    folder = tmp_path / "spec"
    shutil.copytree(ROOT / "spec", folder)
    if plan_change:
        plan_path = folder / "plan.json"
        plan_path.write_text(plan_change(plan_path.read_text()))
    text = (ROOT / "UNMET.md").read_text()
    path = tmp_path / "UNMET.md"
    path.write_text(text_change(text) if text_change else text)
    return spec.unmet(path), folder


def _first_row(text: str, kind: str) -> str:
    return next(l for l in text.splitlines() if l.startswith(f"| {kind} |"))


def _drop_row(kind: str, item: str):
    """A change that drops the rows of that kind whose item starts with `item`."""
    return lambda t: "\n".join(l for l in t.splitlines() if not l.startswith(f"| {kind} | {item}"))


def test_the_copy_as_it_is_passes(tmp_path):
    rows, folder = _copy(tmp_path)
    assert spec.unmet_problems(rows, catalogue.names(), folder) == []


def test_an_owed_cell_with_no_row_and_no_folder_fails(tmp_path):
    missing = next(c for c in spec.owed_cells() if c not in catalogue.names())
    rows, folder = _copy(tmp_path, _drop_row("cell", f"{missing} "))
    found = spec.unmet_problems(rows, catalogue.names(), folder)
    assert len(found) == 1 and missing in found[0] and "neither" in found[0], found


def test_a_catalogue_cell_that_keeps_a_cell_row_fails(tmp_path):
    cell = catalogue.names()[0]
    rows, folder = _copy(tmp_path, lambda t: t.rstrip("\n") + f"\n| cell | {cell} | x | x | x | x | 1 |\n")
    found = spec.unmet_problems(rows, catalogue.names(), folder)
    assert len(found) == 1 and cell in found[0] and "passed every stage" in found[0], found


def test_a_cell_row_the_plan_does_not_owe_fails(tmp_path):
    rows, folder = _copy(tmp_path, lambda t: t.rstrip("\n") + "\n| cell | zith_xor9_1 | x | x | x | x | 1 |\n")
    found = spec.unmet_problems(rows, catalogue.names(), folder)
    assert len(found) == 1 and "zith_xor9_1" in found[0] and "does not owe" in found[0], found


def test_a_type_added_to_the_plan_is_owed_at_once(tmp_path):
    rows, folder = _copy(tmp_path, plan_change=lambda t: t.replace('"nor5": ', '"xor9": "Y = A^B",\n   "nor5": '))
    found = spec.unmet_problems(rows, catalogue.names(), folder)
    assert sorted(found) == sorted(f"zith_xor9_{d} is owed (spec/plan.json) but has neither a folder in cells/ "
                                   f"nor a cell row" for d in spec.load("plan")["drives"]["value"]), found


def test_a_later_item_with_no_row_fails(tmp_path):
    item = spec.later_items()[0]
    rows, folder = _copy(tmp_path, _drop_row("later", item))
    found = spec.unmet_problems(rows, catalogue.names(), folder)
    assert len(found) == 1 and item in found[0], found


@pytest.mark.parametrize("column", spec.UNMET_COLUMNS[1:])
def test_a_row_with_an_empty_column_fails(tmp_path, column):
    def empty(text):
        line = _first_row(text, "figure")
        cells = line.strip("|").split("|")
        cells[spec.UNMET_COLUMNS.index(column)] = " "
        return text.replace(line, "|" + "|".join(cells) + "|")
    rows, folder = _copy(tmp_path, empty)
    found = spec.unmet_problems(rows, catalogue.names(), folder)
    assert len(found) == 1 and f"no {column}" in found[0], found


def test_a_row_of_an_unknown_kind_fails(tmp_path):
    rows, folder = _copy(tmp_path, lambda t: t.replace(_first_row(t, "view"), _first_row(t, "view").replace("| view |", "| wish |", 1)))
    found = spec.unmet_problems(rows, catalogue.names(), folder)
    assert len(found) == 1 and "'wish'" in found[0], found


def test_a_table_with_a_column_missing_fails(tmp_path):
    rows, folder = _copy(tmp_path, lambda t: t.replace("| kind | item | wanted | measured | source | reason | issue |",
                                                        "| kind | item | wanted | measured | reason | issue |"))
    found = spec.unmet_problems(rows, catalogue.names(), folder)
    assert found and all("columns" in f for f in found), found


def test_a_list_without_its_table_fails(tmp_path):
    rows, folder = _copy(tmp_path, lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("|")))
    assert rows == []
    found = spec.unmet_problems(rows, catalogue.names(), folder)
    assert len(found) == len([c for c in spec.owed_cells() if c not in catalogue.names()]) + len(spec.later_items())


# ---------------------------------------------------------------- measured figures against their sources

def lef_sites(row: dict):
    """(figure in the row, figure in the committed LEF) for a width row whose source is views/zith.lef."""
    cell = re.search(r"SIZE of (zith_\w+)", row["source"]).group(1)
    width_nm = read_lef((ROOT / "views" / "zith.lef").read_text())[cell]["size"][0]
    measured = re.match(r"(\d+) sites", row["measured"])
    return (int(measured.group(1)) if measured else None), width_nm // load_template().site_width


# source pattern -> reader: the committed results a row may name
READERS = {r"`views/zith\.lef` \(SIZE of zith_\w+\)": lef_sites}


def _reader(row: dict):
    return next((read for pattern, read in READERS.items() if re.search(pattern, row["source"])), None)


def test_each_row_that_names_a_committed_view_has_a_reader(rows):
    assert [r["item"] for r in rows if "`views/" in r["source"] and _reader(r) is None] == []


def test_each_measured_figure_agrees_with_the_committed_result_it_names(rows):
    checked = [(r["item"], *_reader(r)(r)) for r in rows if _reader(r)]
    assert checked, "no row names a committed result: the readers check nothing"
    assert [c for c in checked if c[1] != c[2]] == []


def test_a_measured_figure_off_the_committed_view_fails():
    row = next(r for r in spec.unmet() if _reader(r))
    mine, committed = _reader(row)(row)
    changed = dict(row, measured=re.sub(r"^\d+", str(mine + 1), row["measured"]))
    assert _reader(changed)(changed) == (mine + 1, committed) and mine + 1 != committed


def test_each_commit_a_row_names_exists(rows):
    named = {c for r in rows for col in ("measured", "source", "reason") for c in COMMIT.findall(r[col])}
    assert named, "no row names a commit"
    assert sorted(c for c in named if not provenance.commit_exists(c)) == []
