"""Stage parse: every committed view is read by the tools that read it (zith.views.readable) in seconds,
and a damaged view fails with its file, the line and the tool, before any stage builds on it."""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from zith import spec
from zith.catalogue import ROOT
from zith.views import readable

VIEWS = ROOT / "views"
LIBS = sorted(VIEWS.glob("zith_*.lib"))
LEF, VERILOG = VIEWS / "zith.lef", VIEWS / "zith.v"


def _cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "zith.views.readable", *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def _copy(tmp_path, view: Path, lines: list) -> Path:
    out = tmp_path / view.name
    out.write_text("".join(lines))
    return out


def _lines(view: Path) -> list:
    return view.read_text().splitlines(keepends=True)


def _line_of(lines: list, text: str, start: int = 0) -> int:
    """1-based number of the first line from index `start` whose stripped text starts with `text`."""
    return next(i for i in range(start, len(lines)) if lines[i].strip().startswith(text)) + 1


def _problems_with(damaged: Path, others: list) -> list:
    """The problem lines of the damaged copy read beside the committed views; the others must have none."""
    problems, read = readable.check([damaged] + others)
    assert all(p.startswith(f"{damaged}:") for p in problems), problems
    assert len(read) == 1 + len(others)
    return problems


def test_committed_views_read_in_seconds():
    assert LIBS, "no views/zith_*.lib"
    started = time.monotonic()
    done = _cli()
    took = time.monotonic() - started
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stderr == ""
    out = done.stdout.splitlines()
    assert len(out) == 1 and out[0].startswith(f"read {len(LIBS) + 2} views: "), out
    for view in LIBS + [LEF, VERILOG]:
        assert str(view.relative_to(ROOT)) in out[0]
    assert "?" not in out[0], out[0]
    assert took < spec.value("ci", "views_read_s"), f"{took:.1f} s"


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_liberty_cut_in_the_middle_of_a_cell(tmp_path, lib):
    lines = _lines(lib)
    first = _line_of(lines, "cell (zith_th22n_1)")
    cut = (first + _line_of(lines, "cell (", first)) // 2     # a line inside zith_th22n_1's group
    half = lines[cut - 1][:len(lines[cut - 1]) // 2]
    damaged = _copy(tmp_path, lib, lines[:cut - 1] + [half])
    problems = _problems_with(damaged, [p for p in LIBS if p != lib] + [LEF, VERILOG])
    assert len(problems) == 2, problems
    assert problems[0].startswith(f"{damaged}:{cut}: zith.libertyfile: ") and "not closed" in problems[0]
    assert problems[1].startswith(f"{damaged}:{cut}: sta: Error "), problems


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_liberty_garbled_direction_is_found_by_sta(tmp_path, lib):
    lines = _lines(lib)
    n = _line_of(lines, "direction : input")
    lines[n - 1] = lines[n - 1].replace("input", "inptu")
    damaged = _copy(tmp_path, lib, lines)
    assert _problems_with(damaged, []) == [f"{damaged}:{n}: sta: Warning 1240: unknown port direction."]


@pytest.mark.parametrize("damage", ["letter in a number", "semicolon dropped"])
def test_liberty_damage_sta_reads_silently_is_found_by_the_projects_reader(tmp_path, damage):
    lib = LIBS[0]
    lines = _lines(lib)
    n = _line_of(lines, "area : ")
    value = lines[n - 1].split(":")[1].strip().rstrip(";")
    following = lines[n].split(":")[0].strip()
    if damage == "letter in a number":
        lines[n - 1] = lines[n - 1].replace(value, value[:2] + "x" + value[2:])
        shown = value[:2] + "x" + value[2:]
    else:
        lines[n - 1] = lines[n - 1].replace(";", "")
        shown = f"{value} {following} : "
    damaged = _copy(tmp_path, lib, lines)
    problems = _problems_with(damaged, [])
    assert len(problems) == 1, problems
    assert problems[0].startswith(f"{damaged}:{n}: zith.libertyfile: '{shown}"), problems
    assert problems[0].endswith("' is not a number"), problems


def _macros(lines: list) -> list:
    return [line.split()[1] for line in lines if line.startswith("MACRO ")]


@pytest.mark.parametrize("macro", _macros(_lines(LEF)))
def test_lef_macro_end_removed(tmp_path, macro):
    lines = _lines(LEF)
    gone = _line_of(lines, f"END {macro}")
    lines = lines[:gone - 1] + lines[gone:]
    damaged = _copy(tmp_path, LEF, lines)
    # klayout stops at the next END of a macro or of the library; ours names the MACRO that begins there
    klayout_at = next(i + 1 for i in range(gone - 1, len(lines))
                      if lines[i].startswith("END ") and lines[i].split()[1] in _macros(lines) + ["LIBRARY"])
    later = [m for m in _macros(lines) if _line_of(lines, f"MACRO {m}") > gone]
    ours_at = _line_of(lines, f"MACRO {later[0]}") if later else klayout_at
    problems = _problems_with(damaged, LIBS + [VERILOG])
    assert len(problems) == 2, problems
    assert problems[0].startswith(f"{damaged}:{ours_at}: zith.views.readable: ") and \
        f"END {macro} is missing" in problems[0], problems
    assert problems[1] == f"{damaged}:{klayout_at}: klayout.db: Expected token: {macro} (inside MACRO)", problems


def test_lef_without_end_library(tmp_path):
    lines = _lines(LEF)
    n = _line_of(lines, "END LIBRARY")
    damaged = _copy(tmp_path, LEF, lines[:n - 1])
    assert _problems_with(damaged, []) == \
        [f"{damaged}:{n}: zith.views.readable: the text ends without END LIBRARY"]


def test_verilog_syntax_error(tmp_path):
    lines = _lines(VERILOG)
    n = next(k for k, line in enumerate(lines, 1) if "assign Y = " in line and "));" in line)
    lines[n - 1] = lines[n - 1].replace("));", ");", 1)
    damaged = _copy(tmp_path, VERILOG, lines)
    problems = _problems_with(damaged, LIBS + [LEF])
    assert f"{damaged}:{n}: iverilog: syntax error" in problems, problems
    assert all(p.startswith(f"{damaged}:{n}: iverilog: ") for p in problems), problems


@pytest.mark.parametrize("gone", ["sta", "iverilog"])
def test_fails_when_a_tool_is_not_on_path(tmp_path, gone):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in {"sta", "iverilog"} - {gone}:
        (tools / name).symlink_to(shutil.which(name))
    done = _cli(env={**os.environ, "PATH": str(tools)})
    assert done.returncode == 1, done.stdout + done.stderr
    users = LIBS if gone == "sta" else [VERILOG]
    assert done.stdout.splitlines() == [f"{p.relative_to(ROOT)}:0: {gone}: {gone} is not on PATH" for p in users]


@pytest.mark.parametrize("output", ["an unknown line", "nothing"])
def test_sta_output_that_is_not_understood_fails(tmp_path, monkeypatch, output):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "sta"
    fake.write_text("#!/bin/sh\n" + ("echo 'Liberty read, more or less'\n" if output != "nothing" else "")
                    + f"echo '{readable.STA_MARK} 4 cells'\n" * (output != "nothing") + "exit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    problems, _ = readable.check([LIBS[0]])
    expected = (f"{LIBS[0]}:0: sta: unparsed output: Liberty read, more or less" if output != "nothing"
                else f"{LIBS[0]}:0: sta: the script did not reach its end")
    assert problems == [expected]


@pytest.mark.parametrize("view", [LIBS[0], LEF, VERILOG], ids=lambda p: p.suffix)
def test_empty_and_missing_files_fail(tmp_path, view):
    empty, missing = tmp_path / view.name, tmp_path / "gone" / view.name
    empty.write_text("")
    done = _cli(empty, missing)
    assert done.returncode == 1
    assert done.stdout.splitlines() == [f"{empty}:0: zith.views.readable: empty (0 bytes)",
                                        f"{missing}:0: zith.views.readable: missing"]
