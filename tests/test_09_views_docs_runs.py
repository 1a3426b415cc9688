"""Every table of README.md and block/*/README.md (written by hand) that holds figures names the run
that made them, and the front table's figures are those of the committed views.

A table holds figures when a cell of its body, its code spans left out, opens with a number (an area,
a time, a cost, a count: "16.33 µm²", "531 s (8.9 min)", "18 zith_th22n_1"); a table whose cells open
with words, names or code (where files lie, what a job measures) holds none. Its run is named in the
paragraph right before it or in the table itself: a command in backquotes (code that opens with the
program it runs: make, python, .ci/run, git or grep, perhaps after `taskset -c <cores>`) and
"commit <hash>", every commit so named existing in this repository.

The front table of README.md (the cells so far): each area is the committed LEF's macro size
(views/zith.lef), each device count the hand CDL's, each kit-built area the kit Liberty's areas of the
equivalent's instances (zith.char.kit_built.kit_area), and every catalogue cell has a row."""
import re

import pytest

from zith import catalogue, provenance
from zith.char import kit_built
from zith.netlist import device_models
from zith.views import lef

ROOT = catalogue.ROOT
DOCUMENTS = ["README.md"] + sorted(str(p.relative_to(ROOT)) for p in ROOT.glob("block/*/README.md"))
COMMIT = re.compile(r"\bcommits? ([0-9a-f]{7,40})\b")
CODE = re.compile(r"`[^`]+`")
# a command: code that opens with the program run (taskset's core list before it allowed)
COMMAND = re.compile(r"`(?:taskset -c \S+ )?(?:make|python3?|\.ci/run|git|grep)\b[^`]*`")
NUMBER = re.compile(r"[−+-]?\d")


def tables(text: str) -> list:
    """(the paragraph right before it, the table's lines) of every Markdown table in `text`."""
    found, lines, k = [], text.splitlines(), 0
    while k < len(lines):
        if lines[k].startswith("|") and k + 1 < len(lines) and re.match(r"^\|[-| :]+\|$", lines[k + 1]):
            start = k
            while k < len(lines) and lines[k].startswith("|"):
                k += 1
            end = start
            while end > 0 and not lines[end - 1].strip():
                end -= 1
            before = end
            while before > 0 and lines[before - 1].strip():
                before -= 1
            found.append(("\n".join(lines[before:end]), lines[start:k]))
        else:
            k += 1
    return found


def cells_of(line: str) -> list:
    return [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def holds_figures(table: list) -> bool:
    """A body cell, its code spans left out, opens with a number."""
    return any(NUMBER.match(CODE.sub("", cell).strip()) for line in table[2:] for cell in cells_of(line))


def run_problems(before: str, table: list) -> list:
    """Why a table that holds figures does not name its run (empty for one that holds none)."""
    if not holds_figures(table):
        return []
    text = before + "\n" + "\n".join(table)
    commits = COMMIT.findall(text)
    problems = [] if commits else ["names no commit"]
    problems += [f"names commit {c}, which does not exist" for c in commits if not provenance.commit_exists(c)]
    if not COMMAND.search(text):
        problems.append("names no command (in backquotes)")
    return problems


def document_problems(name: str, text: str) -> list:
    return [f"{name}: the table opening {table[0][:60]!r}: {p}"
            for before, table in tables(text) for p in run_problems(before, table)]


@pytest.mark.parametrize("name", DOCUMENTS)
def test_every_table_with_figures_names_its_run(name):
    problems = document_problems(name, (ROOT / name).read_text())
    assert not problems, "\n".join(problems)


def test_the_documents_hold_tables_with_figures_and_without():
    judged = [holds_figures(t) for name in DOCUMENTS for _, t in tables((ROOT / name).read_text())]
    assert True in judged and False in judged


def _front(text: str) -> tuple:
    return next((before, table) for before, table in tables(text) if cells_of(table[0])[:4] == ["cell", "what", "devices", "area"])


def test_a_table_without_its_run_statement_fails():
    text = (ROOT / "README.md").read_text()
    before, table = _front(text)
    assert run_problems("The cells so far:", table) == ["names no commit", "names no command (in backquotes)"]


def test_a_table_naming_a_commit_that_does_not_exist_fails():
    before, table = _front((ROOT / "README.md").read_text())
    missing = "0123456789abcdef" * 2 + "01234567"
    named = COMMIT.sub(f"commit {missing}", before)
    assert missing in named
    assert run_problems(named, table) == [f"names commit {missing}, which does not exist"]


def test_a_table_of_names_holds_no_figures():
    table = ["| what | where |", "|---|---|", "| cell data | `cells/<cell>/cell.json` |",
             "| Liberty | `views/zith_tt_1p20V_27C.lib` |"]
    assert not holds_figures(table) and run_problems("", table) == []
    assert holds_figures(table + ["| area | 16.33 µm² |"])


# ---------------------------------------------------------------- the front table's figures

def front_rows(text: str) -> dict:
    """{cell: (devices, area um2, kit-built area um2)} as the front table of README.md states them."""
    _, table = _front(text)
    rows = {}
    for line in table[2:]:
        cell, _, devices, area, kit = cells_of(line)
        rows[cell.strip("`")] = (int(devices), float(re.match(r"([\d.]+) µm²$", area).group(1)),
                                 float(re.search(r"\(([\d.]+) µm²\)$", kit).group(1)))
    return rows


def front_problems(text: str) -> list:
    """Where the front table's figures leave the committed LEF, the hand CDL and the kit Liberty."""
    rows = front_rows(text)
    macros = lef.read_lef(catalogue.committed_lef().read_text())
    problems = [f"no row of {c}" for c in catalogue.names() if c not in rows]
    for cell, (devices, area, kit) in rows.items():
        if cell not in catalogue.names():
            problems.append(f"{cell} is no catalogue cell")
            continue
        w, h = macros[cell]["size"]
        counted = sum(device_models(catalogue.cdl(cell), cell).values())
        for what, stated, truth in (("devices", devices, counted),
                                    ("area", area, round(w * h * lef.UM_PER_DBU ** 2, 2)),
                                    ("kit-built area", kit, round(kit_built.kit_area(catalogue.cell(cell)), 2))):
            if stated != truth:
                problems.append(f"{cell} {what}: {stated}, the committed views/CDL/kit give {truth}")
    return problems


def test_front_table_figures_are_the_committed_lef_cdl_and_kit_liberty():
    assert front_problems((ROOT / "README.md").read_text()) == []


def test_front_table_area_off_by_a_hundredth_is_caught():
    text = (ROOT / "README.md").read_text()
    cell, (_, area, _) = next(iter(front_rows(text).items()))
    stated = f"{area:.2f} µm² |"
    damaged = text.replace(stated, f"{area + 0.01:.2f} µm² |", 1)
    assert damaged != text
    assert front_problems(damaged) == [f"{cell} area: {area + 0.01:.2f}, the committed views/CDL/kit give {area}"]
