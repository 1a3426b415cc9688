"""Imports run one way: every import in zith/ (at the top of a module and inside functions, `import x`,
`from x import y`, relative forms) is read with ast and judged by the house order zith.house holds:
base (zith/__init__, cli, files, spec, kit, catalogue, cost, pool, logic, netlist, libertyfile, house)
< rules < template < pcell < signoff < char < crosscheck < views < block (block, block_sim, loopfree).
A module may import its own stage and the stages before it; an import of a later stage is an arrow up
the house and fails. Sign-off, characterisation and the independent bench stand side by side
(zith.house.SEPARATE): none of the three imports another, so the characteriser never calls the
extraction and the bench stays independent of both. A module no stage holds fails too.

The gate is shown to fail: a copy of zith/ with one upward import planted (a deliberate test fault,
added by this test to the copy) is reported as exactly that arrow.
"""
import shutil
from pathlib import Path

import pytest

from zith import catalogue, house, provenance

ROOT = catalogue.ROOT


def modules(root: Path) -> dict:
    """{dotted name: file} of every module under root/zith (a package by its __init__.py)."""
    found = {}
    for path in sorted((root / "zith").rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def _package_of(module: str, path: Path) -> str:
    return module if path.name == "__init__.py" else module.rpartition(".")[0]


def imports(module: str, path: Path, known: dict) -> list:
    """[(line, imported module)] of every zith module the file imports; `from p import n` names the
    module p.n where there is one, else p itself."""
    found = []
    for line, base, names in provenance.import_statements(path, _package_of(module, path)):
        if base.split(".")[0] != "zith":
            continue
        found += [(line, base)] if not names else \
            [(line, f"{base}.{n}" if f"{base}.{n}" in known else base) for n in names]
    return found


def arrows(root: Path) -> list:
    """['<file>:<line>: <importer> (<stage>) imports <imported> (<stage>)'] of every import the house
    order forbids, and '<file>: <module> is in no stage' of every module zith.house does not place."""
    known = modules(root)
    found = []
    for module, path in known.items():
        where = path.relative_to(root)
        stage = house.stage_of(module)
        if stage is None:
            found.append(f"{where}: {module} is in no stage of zith.house")
            continue
        for line, imported in imports(module, path, known):
            target = house.stage_of(imported)
            if target is None or not house.allowed(stage, target):
                found.append(f"{where}:{line}: {module} ({stage}) imports {imported} ({target})")
    return list(dict.fromkeys(found))     # `from p import a, b` of one forbidden module: one arrow


def test_no_import_runs_up_the_house():
    assert arrows(ROOT) == []


def test_the_walker_sees_every_module_and_imports_inside_functions():
    known = modules(ROOT)
    assert {"zith", "zith.netlist", "zith.libertyfile", "zith.char.sweep", "zith.views.liberty",
            "zith.block"} <= set(known)
    # zith.signoff imports zith.netlist inside kit_cell_cdl only
    assert any(name == "zith.netlist" for _, name in imports("zith.signoff", known["zith.signoff"], known))


def test_the_order_names_each_stage_once_and_separates_only_stages_it_names():
    stages = [stage for stage, _ in house.STAGES]
    assert len(set(stages)) == len(stages)
    assert all(a in stages and b in stages and a != b for a, b in house.SEPARATE)
    names = [name for _, held in house.STAGES for name in held]
    assert len(set(names)) == len(names)


PLANTED = {
    # module copied, the patch appended to it, the one arrow it must give
    "base imports views": ("zith/netlist.py",
                           "import zith.views.liberty\n",
                           "zith.netlist (base) imports zith.views.liberty (views)"),
    "char imports signoff inside a function": ("zith/char/hold.py",
                                               "def _planted():\n    from zith.signoff import pex\n    return pex\n",
                                               "zith.char.hold (char) imports zith.signoff.pex (signoff)"),
    "signoff imports char": ("zith/signoff/lvs.py",
                             "from zith.char.deck import flatten\n",
                             "zith.signoff.lvs (signoff) imports zith.char.deck (char)"),
    "views imports block, relatively": ("zith/views/lef.py",
                                        "from .. import block\n",
                                        "zith.views.lef (views) imports zith.block (block)"),
}


@pytest.mark.parametrize("case", PLANTED)
def test_an_upward_import_planted_in_a_copy_is_reported_as_exactly_that_arrow(case, tmp_path):
    relative, patch, arrow = PLANTED[case]
    shutil.copytree(ROOT / "zith", tmp_path / "zith", ignore=shutil.ignore_patterns("__pycache__"))
    target = tmp_path / relative
    text = target.read_text()
    lines = len(text.splitlines())
    target.write_text(text + "\n\n# deliberate test fault: an import up the house, planted by "
                      "tests/test_00_front_imports.py\n" + patch)
    at = lines + 4 if not patch.startswith("def ") else lines + 5
    assert arrows(tmp_path) == [f"{relative}:{at}: {arrow}"]


def test_a_module_no_stage_holds_is_reported(tmp_path):
    shutil.copytree(ROOT / "zith", tmp_path / "zith", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "zith" / "stray.py").write_text("# deliberate test fault: a module zith.house does not place\n")
    assert arrows(tmp_path) == ["zith/stray.py: zith.stray is in no stage of zith.house"]
