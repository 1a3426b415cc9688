"""Stage front: the Makefile rebuilds what changed and only that; `make` writes nothing outside the
checkout; every command-line entry point ends a bad input with one line and exit 2.

The Makefile's graph is read on a copy of the sources whose targets `make -t` stamped as built (no
recipe runs): `make -q` says whether anything would be made, `make -n -W FILE` what a change of FILE
remakes. tests/test_08_views_make_reads.py checks that each rule names the files its recipe reads.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import make_env
from zith import catalogue, spec

ROOT = catalogue.ROOT
PY = Path(sys.executable)
SOURCES = ("Makefile", "requirements.txt", "requirements-kpex.txt", "cells", "spec", "zith")


def copy_sources(dest: Path) -> Path:
    """The files `make` reads and builds from, their times kept (a fresh copy would be newer than every
    target); no build/."""
    dest.mkdir(parents=True, exist_ok=True)
    for name in SOURCES:
        src = ROOT / name
        if src.is_dir():
            shutil.copytree(src, dest / name, ignore=shutil.ignore_patterns("__pycache__"), copy_function=shutil.copy2)
        else:
            shutil.copy2(src, dest / name)
    return dest


def make(tree: Path, *args, env=None) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "--no-print-directory", *args], cwd=tree, env=env or make_env(),
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def built_tree(tmp_path_factory) -> Path:
    """A copy of the sources with every target of `make` stamped as built, in the rules' order."""
    tree = copy_sources(tmp_path_factory.mktemp("built"))
    # make -t makes no folders
    folders = [".venv", ".venv-kpex", "build/gds"] + [f"build/pex/{c}" for c in catalogue.names()] + [
        f"build/views/parts/{c}" for c in spec.default_corners()]
    for folder in folders:
        (tree / folder).mkdir(parents=True)
    touched = make(tree, "-t", "all")
    assert touched.returncode == 0, touched.stdout + touched.stderr
    return tree


def commands_after_change(tree: Path, changed: str) -> list:
    """The recipe lines `make` would run if `changed` were new (make -n -W)."""
    done = make(tree, "-n", "-W", changed, "all")
    assert done.returncode == 0, done.stdout + done.stderr
    return [line for line in done.stdout.splitlines()
            if line and not line.startswith(" ") and line != "make: Nothing to be done for 'all'."]


def commands_of_cell(cell: str) -> dict:
    corners = spec.default_corners()
    return {"layout": [f".venv/bin/python -m zith.pcell.generate {cell}"],
            "extraction": [f".venv/bin/python -m zith.signoff.pex {cell} --run-dir build/pex/{cell}"],
            "parts": [f".venv/bin/python -m zith.char.characterise --part build/views/parts/{c}/{cell}.json "
                      f"--corner {c} --cells {cell} \\" for c in corners],
            "assembled": [f".venv/bin/python -m zith.views.liberty --assemble build/views/zith_{c}.lib"
                          for c in corners] + [".venv/bin/python -m zith.views.lef --out build/views/zith.lef",
                                               ".venv/bin/python -m zith.views.verilog build/views/zith.v"]}


def _heads(lines: list) -> list:
    """Each command cut where commands_of_cell's forms end (the parts listed after --assemble, the Liberty
    after the Verilog)."""
    out = []
    for line in lines:
        m = re.match(r"(.* --assemble \S+|.* zith\.views\.verilog \S+)", line)
        out.append(m.group(1) if m else line)
    return out


# ------------------------------------------------------------------ what a make remakes

def test_second_make_does_nothing(built_tree):
    assert make(built_tree, "-q", "all").returncode == 0, "make -q: something would be remade"
    again = make(built_tree, "all")
    assert again.returncode == 0, again.stderr
    assert again.stdout.strip() == "make: Nothing to be done for 'all'.", again.stdout


@pytest.mark.parametrize("cell", catalogue.names())
def test_touched_cell_json_remakes_that_cell_and_the_assembled_files(built_tree, cell):
    got = sorted(_heads(commands_after_change(built_tree, f"cells/{cell}/cell.json")))
    want = commands_of_cell(cell)
    assert got == sorted(sum(want.values(), [])), "\n".join(got)


def test_make_pex_and_make_gds_plan_every_cell(built_tree):
    """The targets the tests' shared layouts and extractions are made by (tests/conftest.py)."""
    for target, tool in (("pex", "zith.signoff.pex"), ("gds", "zith.pcell.generate")):
        done = make(built_tree, "-n", "-B", target)
        assert done.returncode == 0, done.stdout + done.stderr
        planned = sorted(re.findall(rf"-m {re.escape(tool)} (\S+)", done.stdout))
        assert planned == sorted(catalogue.names()), (target, done.stdout)


def _jobs_of(tree, *args) -> str:
    """The -j make settles on for a call (from its database, `make -p`)."""
    done = subprocess.run(["taskset", "-c", "0,1", "make", "--no-print-directory", "-pn", *args], cwd=tree,
                          env=make_env(), capture_output=True, text=True)
    flags = next(line for line in done.stdout.splitlines() if line.startswith("MAKEFLAGS"))
    return " ".join(re.findall(r"(?<![-\w])-j\d+", flags))


def test_make_gds_and_pex_alone_run_one_job_per_core_they_may_use(built_tree):
    assert _jobs_of(built_tree, "gds") == _jobs_of(built_tree, "pex") == "-j2"
    assert _jobs_of(built_tree, "-j", "3", "gds") == "-j3"
    assert _jobs_of(built_tree, "all") == _jobs_of(built_tree, "gds", "views") == ""


@pytest.mark.parametrize("cell", catalogue.names())
def test_touched_cdl_remakes_the_extraction_and_not_the_layout(built_tree, cell):
    got = sorted(_heads(commands_after_change(built_tree, f"cells/{cell}/{cell}.cdl")))
    want = commands_of_cell(cell)
    assert got == sorted(want["extraction"] + want["parts"] + want["assembled"][:-2]
                         + [want["assembled"][-1]]), "\n".join(got)


def test_changed_characteriser_remakes_every_part_and_no_layout(built_tree):
    got = _heads(commands_after_change(built_tree, "zith/char/waveform.py"))
    parts = [line for c in catalogue.names() for line in commands_of_cell(c)["parts"]]
    assert sorted(line for line in got if "--part" in line) == sorted(parts)
    assert not [line for line in got if "zith.pcell.generate" in line or "zith.signoff.pex" in line], got


def test_changed_generator_remakes_every_layout(built_tree):
    got = commands_after_change(built_tree, "zith/pcell/route.py")
    assert sorted(line for line in got if "zith.pcell.generate" in line) == sorted(
        commands_of_cell(c)["layout"][0] for c in catalogue.names())


def test_changed_kit_rule_deck_remakes_every_layout(built_tree):
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    got = commands_after_change(built_tree, deck)
    assert sum("zith.pcell.generate" in line for line in got) == len(catalogue.names())


def test_unrelated_source_remakes_nothing(built_tree):
    for changed in ("zith/block.py", "zith/char/sweep.py", "spec/sdc.json", "cells/zith_th22_1/datasheet.md"):
        assert commands_after_change(built_tree, changed) == [], changed


def test_parallel_make_plans_every_part_once(built_tree):
    """`make -j` runs each part once, in a run folder of its own (build/char/views/<cell>/<corner>)."""
    done = make(built_tree, "-n", "-j", "8", "-W", "zith/char/waveform.py", "all")
    assert done.returncode == 0, done.stderr
    parts = re.findall(r"--corner (\S+) --cells (\S+)", done.stdout)
    assert len(parts) == len(set(parts)) == len(catalogue.names()) * len(spec.default_corners())


# ------------------------------------------------------------------ nothing outside the checkout

def test_make_gds_writes_nothing_to_home_or_tmpdir(tmp_path):
    tree = copy_sources(tmp_path / "tree")
    for venv in (".venv", ".venv-kpex"):
        (tree / venv).symlink_to(ROOT / venv)
    home, scratch = tmp_path / "home", tmp_path / "tmp"
    home.mkdir()
    scratch.mkdir()
    env = dict(make_env(), HOME=str(home), TMPDIR=str(scratch))
    for name in ("XDG_CACHE_HOME", "XDG_CONFIG_HOME", "XDG_DATA_HOME", "PIP_CACHE_DIR", "MPLCONFIGDIR",
                 "KLAYOUT_HOME"):
        env.pop(name, None)
    done = make(tree, "gds", "CELLS=zith_a32oi_1", env=env)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert (tree / "build" / "gds" / "zith_a32oi_1.gds").is_file()
    assert list(home.iterdir()) == [] and list(scratch.iterdir()) == [], \
        (sorted(home.rglob("*")), sorted(scratch.rglob("*")))


# ------------------------------------------------------------------ one line per error

def run_module(module: str, *args, cwd=ROOT, env=None) -> subprocess.CompletedProcess:
    return subprocess.run([str(PY), "-m", module, *args], cwd=cwd, env=env or dict(os.environ),
                          capture_output=True, text=True)


def one_line(done: subprocess.CompletedProcess) -> str:
    """The single line a failed entry point printed (exit 2, nothing on stdout, no traceback)."""
    lines = done.stderr.splitlines()
    assert done.returncode == 2, (done.returncode, done.stdout, done.stderr)
    assert len(lines) == 1 and not done.stdout.strip(), done.stdout + done.stderr
    return lines[0]


def empty_folders(tree: Path) -> list:
    return [p for p in tree.rglob("*") if p.is_dir() and not any(p.iterdir())]


def test_unknown_cell_names_the_known_cells():
    line = one_line(run_module("zith.pcell.generate", "zith_nand9_1"))
    assert line.startswith("error: no cell 'zith_nand9_1'")
    assert all(name in line for name in catalogue.names()), line


@pytest.fixture
def source_tree(tmp_path) -> Path:
    """A copy of the sources an entry point may change or break."""
    return copy_sources(tmp_path / "tree")


def test_malformed_network_names_cell_file_and_column(source_tree):
    path = source_tree / "cells" / "zith_a32oi_1" / "cell.json"
    text = path.read_text()
    down = re.search(r'"pull_down": "([^"]*)"', text)
    path.write_text(text[:down.end(1)] + ")" + text[down.end(1):])
    line = one_line(run_module("zith.pcell.generate", "zith_a32oi_1", cwd=source_tree))
    assert line.startswith("error: cells/zith_a32oi_1/cell.json: ")
    assert f"column {len(down.group(1)) + 1}" in line, line
    assert not (source_tree / "build" / "gds").exists()
    assert empty_folders(source_tree) == []


def test_cell_json_that_is_not_json_is_one_line(source_tree):
    path = source_tree / "cells" / "zith_th22_1" / "cell.json"
    path.write_text(path.read_text()[:-20])
    line = one_line(run_module("zith.pcell.generate", "zith_th22_1", cwd=source_tree))
    assert line.startswith("error: cells/zith_th22_1/cell.json: not JSON"), line


@pytest.mark.parametrize("how", ["unset", "empty folder"])
def test_missing_kit_is_one_nokit_line(tmp_path, how):
    env = dict(os.environ)
    if how == "unset":
        env.pop("PDK_ROOT")
    else:
        env["PDK_ROOT"] = str(tmp_path)
    for module, args in (("zith.kit", ()), ("zith.pcell.generate", ("zith_a32oi_1", "--out", str(tmp_path / "o" / "a.gds")))):
        assert one_line(run_module(module, *args, env=env)).startswith("nokit: "), module
    assert not (tmp_path / "o").exists()


def test_characterise_unknown_cell_leaves_no_folder(tmp_path):
    out = tmp_path / "out"
    line = one_line(run_module("zith.views.liberty", "--corner", spec.default_corners()[0],
                               "--cells", "zith_nand9_1", "--out-dir", str(out)))
    assert line.startswith("error: no cell 'zith_nand9_1'") and not out.exists()


def test_characterise_unknown_corner_names_the_corners(tmp_path):
    line = one_line(run_module("zith.views.liberty", "--corner", "tt_9p99V_27C", "--out-dir",
                               str(tmp_path / "out")))
    assert line.startswith("error: no corner 'tt_9p99V_27C'") and spec.default_corners()[0] in line


def test_assembling_what_is_not_a_part_is_one_line(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"cell": "zith_th22_1"}\n')
    line = one_line(run_module("zith.views.liberty", "--assemble", str(tmp_path / "x.lib"), str(bad)))
    assert line == f"error: {bad}: not a Liberty part (keys cell, corner, netlist_kind, result)"


def test_lef_without_layout_is_one_line(source_tree):
    out = source_tree / "out" / "zith.lef"
    line = one_line(run_module("zith.views.lef", "--out", str(out), "zith_th22_1", cwd=source_tree))
    assert "zith_th22_1.gds is missing" in line and not out.parent.exists()


def test_verilog_from_missing_liberty_is_one_line(tmp_path):
    out = tmp_path / "v" / "zith.v"
    line = one_line(run_module("zith.views.verilog", str(out), str(tmp_path / "none.lib")))
    assert line == f"error: {tmp_path / 'none.lib'}: no such Liberty file" and not out.parent.exists()


def test_datasheet_of_unknown_cell_is_one_line():
    line = one_line(run_module("zith.views.datasheet", "zith_nand9_1"))
    assert line.startswith("error: no cell 'zith_nand9_1'")


def test_block_unknown_design_is_one_line(tmp_path):
    line = one_line(run_module("zith.block", "nosuch", str(tmp_path / "run")))
    assert line.startswith("error: python -m zith.block: argument design: invalid choice: 'nosuch'")
    assert not (tmp_path / "run").exists()


def test_traceback_only_with_zith_debug():
    done = run_module("zith.pcell.generate", "zith_nand9_1", env=dict(os.environ, ZITH_DEBUG="1"))
    assert done.returncode != 0 and "Traceback (most recent call last)" in done.stderr
    assert "UnknownCell" in done.stderr


def test_views_are_read_and_the_front_door_checked_before_any_flow():
    """.ci/stages: the committed views are read (stage parse), and this file and the house order of the
    imports (tests/test_00_front_imports.py) run (stage front), before the template, the layouts and the
    routed blocks."""
    done = subprocess.run([".ci/stages"], cwd=ROOT, env=dict(os.environ, LIST="1"), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    order = [line.split()[1].rstrip(":") for line in done.stdout.splitlines() if line.startswith("stage ")]
    assert order[:4] == ["nokit", "parse", "front", "template"], order
    assert order.index("front") < order.index("block")
    plan = dict(line.split(": ", 1) for line in done.stdout.splitlines() if line.startswith("stage "))
    assert plan["stage parse"] == "tests/test_00_parse_views.py"
    assert plan["stage front"].split() == ["tests/test_00_front_door.py", "tests/test_00_front_faults.py",
                                           "tests/test_00_front_imports.py"]
