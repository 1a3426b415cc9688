"""Each Makefile rule names every file its recipe reads, and no module its recipe does not import: the
recipe's command runs here under a Python audit hook that records every file opened, and the rule's
prerequisites are read from make's own database (`make -pq`). A module or spec file the recipe reads
but the rule does not name would leave its target stale after a change; one the rule names but the
recipe never reads would rebuild it for nothing. The files ngspice reads are the decks' model and
OSDI paths, read from the decks the run wrote.
"""
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from conftest import make_env
from zith import catalogue, kit, spec

ROOT = catalogue.ROOT
CORNER = spec.default_corners()[0]

AUDIT = textwrap.dedent("""
    import os, runpy, sys
    record, module = sys.argv[1], sys.argv[2]
    opened = set()

    def hook(event, args):
        if event == "open" and isinstance(args[0], (str, bytes, os.PathLike)):
            opened.add(os.path.realpath(os.fsdecode(args[0])))

    sys.argv = [module] + sys.argv[3:]
    sys.addaudithook(hook)
    try:
        runpy.run_module(module, run_name="__main__", alter_sys=True)
    finally:
        with open(record, "w") as out:
            out.write("\\n".join(sorted(opened)))
""")


def files_read(tmp_path: Path, module: str, *args) -> set:
    """The files `python -m module args` opened: paths under the checkout relative to it, kit paths
    absolute; caches, scratch and run folders (build/ but for the layouts, extractions and views that
    are make's targets) left out."""
    record = tmp_path / "opened.txt"
    done = subprocess.run([sys.executable, "-c", AUDIT, str(record), module, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    root, pdk = str(ROOT) + "/", os.path.realpath(kit.root()) + "/"
    found = set()
    for path in record.read_text().split("\n"):
        if path.startswith(pdk):
            found.add(path)
        elif path.startswith(root) and "__pycache__" not in path:
            rel = path[len(root):]
            if not rel.startswith(("build/", ".venv")) or rel.startswith(("build/gds/", "build/pex/", "build/views/")):
                found.add(rel)
    return found


def prerequisites(target: str) -> set:
    """The target's prerequisites as make expands them (order-only ones too), kit paths made real."""
    done = subprocess.run(["make", "--no-print-directory", "-pq", target], cwd=ROOT, env=make_env(),
                          capture_output=True, text=True)
    assert done.returncode in (0, 1), done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith(target + ":")]
    assert lines, f"make's database has no rule for {target}"
    words = lines[-1][len(target) + 1:].replace("|", " ").split()
    return {os.path.realpath(w) if os.path.isabs(w) else w for w in words}


def python_sources(files) -> set:
    return {f for f in files if f.startswith("zith/") and f.endswith(".py")}


def check_rule(target: str, read: set, stands_for: dict = None):
    """Every file read is a prerequisite (`stands_for` maps a file the test gave in place of the one the
    rule names), and every zith module the rule names was read."""
    named = prerequisites(target)
    read = {stands_for.get(f, f) for f in read} if stands_for else read
    assert sorted(read - named) == [], f"{target}: read but not a prerequisite"
    assert sorted(python_sources(named) - python_sources(read)) == [], f"{target}: named but never read"


def test_layout_rule_names_what_the_generator_reads(tmp_path):
    out = tmp_path / "a.gds"
    read = files_read(tmp_path, "zith.pcell.generate", "zith_a32oi_1", "--out", out)
    assert "cells/zith_a32oi_1/cell.json" in read and "spec/generator.json" in read
    check_rule("build/gds/zith_a32oi_1.gds", read)


def test_extraction_rule_names_what_the_extraction_reads(tmp_path, cell_gds):
    cell_gds("zith_a32oi_1")
    read = files_read(tmp_path, "zith.signoff.pex", "zith_a32oi_1", "--run-dir", tmp_path / "pex")
    assert "cells/zith_a32oi_1/zith_a32oi_1.cdl" in read     # the layout is read by kpex, not by Python
    check_rule("build/pex/zith_a32oi_1/zith_a32oi_1.pex.spice", read)


def deck_includes(folder: Path) -> set:
    """The model files and OSDI libraries the decks under `folder` load, with the files the model
    files include in turn."""
    found, todo = set(), []
    for path in folder.rglob("*"):
        if path.name == ".spiceinit" or path.suffix == ".cir":
            todo += re.findall(r"^\s*(?:\.lib|\.include|osdi)\s+'?([^'\s]+)'?", path.read_text(), re.M)
    while todo:
        path = os.path.realpath(todo.pop())
        if path in found:
            continue
        found.add(path)
        if path.endswith(".lib"):
            todo += [os.path.join(os.path.dirname(path), inc) for inc in
                     re.findall(r"^\s*\.include\s+'?([^'\s]+)'?", Path(path).read_text(errors="replace"), re.M)]
    return found


@pytest.fixture(scope="module")
def part(tmp_path_factory) -> tuple:
    """zith_th22_1 at the first default corner, as the part rule makes it (on the hand CDL, which
    stands for the extraction: the same code reads either), and the files that run read."""
    folder = tmp_path_factory.mktemp("part")
    path = folder / "part.json"
    worker = "make-reads"
    read = files_read(folder, "zith.char.characterise", "--part", path, "--corner", CORNER, "--cells",
                      "zith_th22_1", "--netlist", catalogue.cdl("zith_th22_1"), "--worker", worker,
                      "--processes", "2", "--quiet")
    runs = catalogue.BUILD / "char" / worker / "zith_th22_1" / CORNER
    return path, read | deck_includes(runs)


def test_part_rule_names_what_the_characteriser_reads(part):
    _, read = part
    netlist = "build/pex/zith_th22_1/zith_th22_1.pex.spice"
    assert any(f.endswith("cornerMOSlv.lib") for f in read) and any(f.endswith(".osdi") for f in read)
    check_rule(f"build/views/parts/{CORNER}/zith_th22_1.json", read,
               {"cells/zith_th22_1/zith_th22_1.cdl": netlist})


def test_liberty_rule_names_what_the_assembly_reads(part, tmp_path):
    path, _ = part
    read = files_read(tmp_path, "zith.views.liberty", "--assemble", tmp_path / "x.lib", path)
    target = f"build/views/zith_{CORNER}.lib"
    named = prerequisites(target)
    assert {f"build/views/parts/{CORNER}/{c}.json" for c in catalogue.names()} <= named
    check_rule(target, read)


def test_lef_rule_names_what_the_lef_writer_reads(tmp_path, cell_gds):
    for cell in catalogue.names():
        cell_gds(cell)
    read = files_read(tmp_path, "zith.views.lef", "--out", tmp_path / "x.lef")
    check_rule("build/views/zith.lef", read)


def test_verilog_rule_names_what_the_verilog_writer_reads(tmp_path):
    committed = f"views/zith_{CORNER}.lib"
    read = files_read(tmp_path, "zith.views.verilog", tmp_path / "x.v", committed)
    check_rule("build/views/zith.v", read, {committed: f"build/views/zith_{CORNER}.lib"})


def test_a_rule_missing_a_module_is_found():
    """The check itself: a module taken out of the layout rule's prerequisites is reported."""
    named = prerequisites("build/gds/zith_a32oi_1.gds")
    read = set(named) | {"zith/pcell/extra_module.py"}
    with pytest.raises(AssertionError, match="read but not a prerequisite"):
        check_rule("build/gds/zith_a32oi_1.gds", read)


def test_a_rule_naming_a_module_never_read_is_found():
    named = prerequisites("build/gds/zith_a32oi_1.gds")
    read = set(named) - {"zith/pcell/route.py"}
    with pytest.raises(AssertionError, match="named but never read"):
        check_rule("build/gds/zith_a32oi_1.gds", read)
