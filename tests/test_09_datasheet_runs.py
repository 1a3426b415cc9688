"""Every committed datasheet names the runs its figures come from, and those runs are the ones its
sources hold: the head states the writer's command and a commit that exists and holds every source of
the datasheet (zith.views.datasheet.sources: none differs from that commit in the working tree), and
each paragraph over a table from the sweep states the sweep's run, whose commit holds the sweep's
sources (zith.char.sweep.sources). Must-fail copies: a statement removed, a commit that does not exist,
one that exists but whose tree differs in a source (from this repository's history, and in a repository
built here), the words of a run without git or on changed sources; the writer refuses, writing nothing,
when a source differs from HEAD. The sources are derived once (zith.provenance), by the writer and here."""
import os
import re
import subprocess
import sys

import pytest

from zith import catalogue, provenance
from zith.char import sweep
from zith.views import datasheet

CELLS = catalogue.names()
ROOT = catalogue.ROOT


def _git(*args, cwd=ROOT) -> str:
    done = subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


@pytest.mark.parametrize("name", CELLS)
def test_datasheet_names_runs_whose_commits_hold_its_sources(name):
    problems = datasheet.run_problems(name, datasheet.datasheet_path(name).read_text())
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("name", CELLS)
def test_sources_are_the_files_make_and_the_imports_reach(name):
    found = datasheet.sources(name)
    for path in (f"cells/{name}/cell.json", f"cells/{name}/{name}.cdl", "zith/views/datasheet.py",
                 "zith/char/sweep.py", "zith/char/hold.py", "zith/char/kit_built.py", "zith/pcell/route.py",
                 "zith/signoff/pex.py", "zith/views/lef.py", "spec/hold.json", "spec/corners.json",
                 "requirements.txt"):
        assert path in found, path
    assert not [p for p in found if p.startswith(("build/", "views/", ".venv", "/"))]
    assert not [p for p in found if p.startswith("cells/") and not p.startswith(f"cells/{name}/")]
    assert f"cells/{name}/datasheet.md" not in found and f"cells/{name}/sweep.json" not in found
    assert "spec/ci.json" not in found
    assert set(sweep.sources([name])) <= set(found)


# ---------------------------------------------------------------- must-fail copies

NAME = CELLS[0]


def _with_head(text: str, head: str) -> str:
    """The datasheet text with its head paragraph (the one stating the writer's run) replaced."""
    paragraphs = text.split("\n\n")
    at = next(k for k, p in enumerate(paragraphs) if p.startswith(datasheet.HEAD_OPENER))
    return "\n\n".join(paragraphs[:at] + [head] + paragraphs[at + 1:])


def _head_problems(head: str) -> list:
    text = _with_head(datasheet.datasheet_path(NAME).read_text(), head)
    return [p for p in datasheet.run_problems(NAME, text) if "'Written by'" in p]


def _stated(commit) -> str:
    return datasheet._head({"command": datasheet.COMMAND, "commit": commit})


def test_a_head_without_its_statement_fails():
    problems = _head_problems("Written by zith.views.datasheet from cell.json, the LEF and Liberty views, "
                              "the hold benches and the kit comparison; do not edit.")
    assert problems == [f"{NAME}: the paragraph opening 'Written by' states no run of "
                        f"`{datasheet.COMMAND}` (its command and commit)"]


def test_a_commit_that_does_not_exist_fails():
    missing = "0123456789abcdef" * 2 + "01234567"
    assert not provenance.commit_exists(missing)
    assert _head_problems(_stated(missing)) == [
        f"{NAME}: the paragraph opening 'Written by': commit {missing} does not exist in this repository"]


def test_a_commit_whose_tree_differs_in_a_source_fails():
    """The parent of the last commit that changed a source of the datasheet differs from the working
    tree in at least the files that commit changed."""
    sources = datasheet.sources(NAME)
    last = _git("log", "-1", "--format=%H", "--", *sources)
    older = _git("rev-parse", f"{last}^")
    changed = set(_git("diff", "--name-only", older, last, "--", *sources).splitlines())
    problems = _head_problems(_stated(older))
    assert len(problems) == 1 and f"commit {older[:12]} does not hold its sources" in problems[0]
    named = set(problems[0].split("sources: ")[1].split(" differ")[0].split(", "))
    assert changed <= named


def test_the_words_of_a_run_without_git_fail():
    head = _stated(None)
    assert provenance.NO_GIT in head and "at commit" not in head
    assert _head_problems(head) == [f"{NAME}: the paragraph opening 'Written by': it names no commit: "
                                    "it was written in a checkout without git"]


def _paragraph(text: str, opener: str) -> str:
    return next(p for p in text.split("\n\n") if p.startswith(opener))


def test_a_sweep_run_on_changed_sources_fails():
    text = datasheet.datasheet_path(NAME).read_text()
    damaged = re.sub(r"(made by `python -m zith\.char\.sweep[^`]*` at commit )[\w-]+", r"\g<1>464402b-dirty", text)
    assert "` at commit 464402b-dirty (" in _paragraph(damaged, "Every process at ")
    problems = [p for p in datasheet.run_problems(NAME, damaged) if "'Every process at'" in p]
    assert problems == [f"{NAME}: the paragraph opening 'Every process at': '464402b-dirty' is no commit: the "
                        "run was made on sources that differ from every commit"]


def test_a_sweep_table_without_its_run_fails():
    text = datasheet.datasheet_path(NAME).read_text()
    damaged = re.sub(r"from the sweep made by `python -m zith\.char\.sweep[^`]*` at commit [\w-]+ \([^)]*\)",
                     "from the sweep", text)
    assert "zith.char.sweep`" not in _paragraph(damaged, "Worst-edge delay (ns) against load ")
    problems = [p for p in datasheet.run_problems(NAME, damaged) if "'Worst-edge delay (ns) against load'" in p]
    assert problems == [f"{NAME}: the paragraph opening 'Worst-edge delay (ns) against load' states no run of "
                        f"`{datasheet.SWEEP_COMMAND}` (its command and commit)"]


# ---------------------------------------------------------------- a repository built here

@pytest.fixture
def repo(tmp_path):
    """A git repository with one commit of a.txt and b.txt, then b.txt changed in the working tree."""
    def git(*args):
        return _git("-c", "user.name=test", "-c", "user.email=test@localhost", *args, cwd=tmp_path)
    git("init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    (tmp_path / "b.txt").write_text("b\n")
    git("add", "a.txt", "b.txt")
    git("commit", "-q", "-m", "first")
    (tmp_path / "b.txt").write_text("b changed\n")
    return tmp_path, git("rev-parse", "HEAD")


def test_a_changed_source_differs_and_an_unchanged_one_does_not(repo):
    root, commit = repo
    assert provenance.differing(["a.txt"], commit, root) == []
    assert provenance.commit_problems(commit, ["a.txt"], root) == []
    assert provenance.commit_problems(commit, ["a.txt", "b.txt"], root) == [
        f"commit {commit[:12]} does not hold its sources: b.txt differ from it in the working tree"]


def test_an_untracked_source_differs_from_every_commit(repo):
    root, commit = repo
    (root / "c.txt").write_text("c\n")
    assert provenance.repository_files(["a.txt", "c.txt", "missing.txt"], root) == ["a.txt", "c.txt"]
    assert provenance.differing(["a.txt", "c.txt"], commit, root) == ["c.txt"]


def test_a_run_states_head_or_head_dirty(repo):
    root, commit = repo
    assert provenance.commit_of(["a.txt"], root) == commit
    assert provenance.commit_of(["a.txt", "b.txt"], root) == f"{commit}-dirty"


def test_a_folder_without_git_has_no_head(tmp_path):
    inner = tmp_path / "unpacked"
    inner.mkdir()
    assert provenance.head_commit(inner) is None


# ---------------------------------------------------------------- the writer refuses

def test_writer_refuses_and_writes_nothing_when_a_source_differs_from_head(tmp_path):
    """A clone of this repository's HEAD with one source changed: the writer ends with one line
    naming the cell and the file, and the clone's working tree holds that change only."""
    clone = tmp_path / "clone"
    _git("clone", "-q", "--shared", str(ROOT), str(clone))
    source = clone / "cells" / NAME / "cell.json"
    source.write_text(source.read_text() + "\n")
    env = dict(os.environ, PYTHONPATH=str(clone))
    env = {k: v for k, v in env.items() if k not in provenance.MAKE_OWN}
    done = subprocess.run([sys.executable, "-m", "zith.views.datasheet", NAME], cwd=clone, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 2, done.stdout + done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"error: {NAME}: no commit holds the sources of its datasheet: "
                                                   f"cells/{NAME}/cell.json differ from HEAD"), lines
    assert _git("status", "--porcelain", "--untracked-files=all", cwd=clone) == f"M cells/{NAME}/cell.json"
