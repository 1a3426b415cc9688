"""The run behind a generated document: the command and the commit that made it, and the files its
figures come from (its sources).

A commit holds a document's sources when none of them differs between that commit and the working
tree; a source git does not track counts as differing (no commit holds it). A commit cannot name
itself, so a document names the commit its sources were committed in: commit the sources, run
`make regen`, commit what it wrote.

A document's sources are derived, never listed by hand: the files make's database reaches from the
make goals its figures are built by (their prerequisites, transitively), the zith modules its writer
imports (transitively, an import inside a function too), and the files its caller adds (the spec files
a figure may come from); kept where they are the repository's own (tracked, or untracked and not
ignored: a kit file, a build/ target or a venv is none), and under cells/ only the named cells' files.

A run is stated as "`<command>` at commit <full hash>", or "`<command>` in a checkout without git (no
commit holds its sources)" where there is no git (a tarball).
"""
import ast
import functools
import os
import re
import subprocess
from pathlib import Path

from zith import ZithError
from zith.catalogue import ROOT

NO_GIT = "in a checkout without git (no commit holds its sources)"
# a stated run: the command in backquotes, then the commit (a hash; a hash and "-dirty" when the
# sources differed from it) or the no-git words
RUN = re.compile(r"`(?P<command>[^`]+)` (?:at commit (?P<commit>[\w-]+)|(?P<nogit>" + re.escape(NO_GIT) + "))")
COMMIT = re.compile(r"[0-9a-f]{7,40}")
# make's flags of a calling make (its jobserver) are not this make's
MAKE_OWN = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")


class ProvenanceError(ZithError, RuntimeError):
    """make or git cannot say what a document's sources are or whether a commit holds them."""


def run_phrase(command: str, commit) -> str:
    """'`<command>` at commit <commit>', or the no-git words when `commit` is None."""
    return f"`{command}` {NO_GIT}" if commit is None else f"`{command}` at commit {commit}"


def stated_runs(text: str) -> list:
    """Every run stated in `text`: (command, commit or None where the no-git words stand)."""
    return [(m["command"], m["commit"]) for m in RUN.finditer(text)]


# ------------------------------------------------------------------ git

def _git(root: Path, *args) -> subprocess.CompletedProcess:
    try:
        return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    except FileNotFoundError as e:
        raise ProvenanceError("git is not installed: no commit can be named or checked") from e


def head_commit(root: Path = ROOT):
    """The full hash of HEAD, or None when `root` is no git checkout of its own (a tarball, perhaps
    unpacked inside another repository) or git is not installed."""
    try:
        top = _git(root, "rev-parse", "--show-toplevel")
    except ProvenanceError:
        return None
    if top.returncode != 0 or Path(top.stdout.strip()).resolve() != Path(root).resolve():
        return None
    head = _git(root, "rev-parse", "--verify", "-q", "HEAD^{commit}")
    return head.stdout.strip() if head.returncode == 0 else None


def commit_exists(commit: str, root: Path = ROOT) -> bool:
    return bool(COMMIT.fullmatch(commit or "")) and \
        _git(root, "cat-file", "-e", f"{commit}^{{commit}}").returncode == 0


def _listed(root: Path, paths: list, *options) -> set:
    done = _git(root, "ls-files", *options, "--", *paths)
    if done.returncode != 0:
        raise ProvenanceError(f"git ls-files in {root}: {done.stderr.strip()}")
    return set(done.stdout.splitlines())


def repository_files(paths, root: Path = ROOT) -> list:
    """Those of `paths` (relative to `root`) that are the repository's own files: tracked, or
    untracked and not ignored."""
    paths = sorted({p for p in paths if not os.path.isabs(p)})
    if not paths:
        return []
    return sorted(_listed(root, paths) | _listed(root, paths, "--others", "--exclude-standard"))


def differing(sources: list, commit: str = "HEAD", root: Path = ROOT) -> list:
    """The sources whose working-tree content is not the one `commit` holds (an untracked source
    among them: no commit holds it)."""
    if not sources:
        return []
    done = _git(root, "diff", "--name-only", "--no-renames", commit, "--", *sources)
    if done.returncode != 0:
        raise ProvenanceError(f"git diff {commit} in {root}: {done.stderr.strip()}")
    return sorted(set(done.stdout.splitlines()) | _listed(root, sources, "--others", "--exclude-standard"))


def commit_problems(commit, sources: list, root: Path = ROOT) -> list:
    """Why `commit` (as a document states it; None: the no-git words) does not hold `sources`:
    empty when it exists and none of them differs from it in the working tree."""
    if commit is None:
        return ["it names no commit: it was written in a checkout without git"]
    if not COMMIT.fullmatch(commit):
        return [f"{commit!r} is no commit: the run was made on sources that differ from every commit"]
    if not commit_exists(commit, root):
        return [f"commit {commit} does not exist in this repository"]
    changed = differing(sources, commit, root)
    if changed:
        return [f"commit {commit[:12]} does not hold its sources: {', '.join(changed)} differ from it "
                "in the working tree"]
    return []


def commit_of(sources: list, root: Path = ROOT):
    """How a run made now states its commit: HEAD's hash when HEAD holds `sources`, the hash and
    '-dirty' when some differ, None without git."""
    head = head_commit(root)
    if head is None:
        return None
    return head if not differing(sources, head, root) else f"{head}-dirty"


# ------------------------------------------------------------------ what a document is made from

def _make_database(root: Path, goals: tuple) -> str:
    """make's database after a dry run of `goals` (-n walks every prerequisite; what the dry run
    prints comes before the database)."""
    env = {k: v for k, v in os.environ.items() if k not in MAKE_OWN}
    done = subprocess.run(["make", "--no-print-directory", "-pn", *goals], cwd=root, env=env,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ProvenanceError(f"`make -pn {' '.join(goals)}` in {root} failed: "
                              f"{(done.stderr.strip().splitlines() or ['no message'])[-1]}")
    _, found, base = done.stdout.partition("\n# Make data base")
    if not found:
        raise ProvenanceError(f"`make -pn {' '.join(goals)}` printed no database")
    return base


RULE = re.compile(r"^(?P<target>[^#\s%][^:=%]*?)::?(?!=)(?P<prerequisites>[^=]*)$")


@functools.lru_cache(maxsize=None)
def make_reached(goals: tuple, root: Path = ROOT) -> frozenset:
    """Every file make's database reaches from `goals`: the goals, their prerequisites (order-only
    too), theirs in turn; paths as make names them (relative to `root`, or absolute)."""
    rules = {}
    for line in _make_database(Path(root), tuple(goals)).splitlines():
        rule = RULE.match(line)
        if rule:
            rules.setdefault(rule["target"].strip(), set()).update(rule["prerequisites"].replace("|", " ").split())
    missing = [g for g in goals if g not in rules]
    if missing:
        raise ProvenanceError(f"make's database has no rule for {missing}")
    reached, todo = set(), list(goals)
    while todo:
        name = todo.pop()
        if name not in reached:
            reached.add(name)
            todo += rules.get(name, ())
    return frozenset(reached)


def _module_file(root: Path, name: str):
    base = Path(root, *name.split("."))
    for path in (base.with_suffix(".py"), base / "__init__.py"):
        if path.is_file():
            return path
    return None


def import_statements(path: Path, package: str) -> list:
    """[(line, module, names)] of every import in a file, anywhere in it, the module absolute (a
    relative one resolved against `package`); `import a.b` gives names (), `from a import b, c` ('b', 'c')."""
    found = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name, ()) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(parts + ([node.module] if node.module else []))
            found.append((node.lineno, base, tuple(alias.name for alias in node.names)))
    return found


def _imported_names(path: Path, package: str) -> set:
    """The modules a file imports anywhere in it, absolute; `from a import b` names a.b too (b may be
    a module)."""
    return {name for _, base, names in import_statements(path, package)
            for name in (base, *(f"{base}.{n}" for n in names))}


def imported_files(modules, root: Path = ROOT, top: str = "zith") -> set:
    """The files of `modules` and of every module of package `top` they import, transitively, with
    each package's __init__.py; relative to `root`."""
    found, todo = set(), list(modules)
    while todo:
        name = todo.pop()
        parts = name.split(".")
        if parts[0] != top:
            continue
        for k in range(1, len(parts) + 1):
            path = _module_file(root, ".".join(parts[:k]))
            if path is None:
                break
            rel = str(path.relative_to(root))
            if rel not in found:
                found.add(rel)
                package = ".".join(parts[:k]) if path.name == "__init__.py" else ".".join(parts[:k - 1])
                todo += _imported_names(path, package)
    return found


def of_cells(paths, cells) -> set:
    """`paths` without those under cells/ of a cell not in `cells`."""
    keep = tuple(f"cells/{c}/" for c in cells)
    return {p for p in paths if not p.startswith("cells/") or p.startswith(keep)}


def sources(goals, modules, files=(), cells=None, root: Path = ROOT) -> list:
    """The repository's files reached from make `goals` and imported by `modules`, with `files`
    (paths relative to `root`); under cells/ only those of `cells` (None: every cell's)."""
    found = set(make_reached(tuple(goals), Path(root))) | imported_files(modules, Path(root)) | set(files)
    return repository_files(found if cells is None else of_cells(found, cells), Path(root))
