"""The cost ledger: core-seconds (user + system) and wall seconds of the work each stage spends, per
cell and per design, in build/cost.json.

    done = cost.run(["ngspice", "-b", "x.cir"], cell, cwd=folder, capture_output=True, text=True)
    with cost.charged(cell, "generate"):      # in-process work of the calling thread (cell: a catalogue name)
        ...

Every entry names its stage ($ZITH_STAGE, set per test stage by .ci/stages and per target by the
Makefile; "manual" otherwise), its run ($ZITH_RUN, one per `.ci/stages` or `make` call), its subject (a
cell, a design, or "shared" for work no cell owns), the tool, the cores the process might use and
when it ended.
Tool runs are measured by the kernel's accounting of the child (wait4), so runs of several threads at
once are told apart; in-process work by the thread's own accounting. Entries are appended as JSON
lines to build/cost/entries/<pid>.jsonl (a file per process, no lock; $ZITH_COST_DIR moves that folder,
and the merged ledger then goes beside it); a stage's total, with the work nobody charged (pytest,
Python between tool runs), is written when the stage ends by its outermost process (`stage_total`,
`owns_stage_total`). A run's work is charged
once, by the process that started it: a child of `run` that is itself one of ours writes no entries.

`python -m zith.cost` (`make cost`) merges the entries into build/cost.json and prints:
- per stage of the latest run: cores, wall, core-seconds, each cell's and design's share, the rest;
- the marginal cost of one more cell per stage: the mean core-seconds of the cells it measured;
- the projection of the whole CI (the stages .ci/stages runs) for 10, 24 and 40 cells on 2 and 8
  cores, with its method.
"""
import json
import os
import resource
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from zith import catalogue, cli
from zith.catalogue import BUILD

SHARED = "shared"
ENTRIES = Path(os.environ.get("ZITH_COST_DIR") or BUILD / "cost" / "entries")
# a moved entries folder (a test's) gets its ledger beside it, never over build/cost.json
LEDGER = ENTRIES.parent / "cost.json" if os.environ.get("ZITH_COST_DIR") else BUILD / "cost.json"
ENTRY_FIELDS = ("run", "stage", "subject", "tool", "kind", "core_s", "wall_s", "cores")  # and "end"
# set in the environment of every child of run(): that child's own entries would count it twice
CHARGED_BY_PARENT = "ZITH_COST_CHARGED"
# the pid of the process that writes its stage's total; children of that process inherit it
STAGE_TOTAL_PID = "ZITH_STAGE_TOTAL_PID"
PROJECT_CELLS = (10, 24, 40)
PROJECT_CORES = (2, 8)


def stage() -> str:
    return os.environ.get("ZITH_STAGE", "manual")


_STARTED = time.strftime("%Y%m%dT%H%M%S")


def run_id() -> str:
    """$ZITH_RUN, else this process's start time: ids sort in time order."""
    return os.environ.get("ZITH_RUN", f"{_STARTED}-{os.getpid()}")


def cores() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def owner(name: str) -> str:
    """`name` when it is a catalogue cell or a design under block/, else SHARED: the subject of a
    run named only by its top cell (a kit reference cell, a damaged copy, a missing cell)."""
    return name if name in catalogue.names() or name in catalogue.designs() else SHARED


def record(subject: str, tool: str, core_s: float, wall_s: float, kind: str = "run") -> dict:
    """Append one entry to this process's ledger file (not when a run() of our parent charges this
    whole process already)."""
    entry = {"run": run_id(), "stage": stage(), "subject": subject or SHARED, "tool": tool,
             "kind": kind, "core_s": round(core_s, 4), "wall_s": round(wall_s, 4), "cores": cores(),
             "end": round(time.time(), 3)}
    if os.environ.get(CHARGED_BY_PARENT):
        return entry
    ENTRIES.mkdir(parents=True, exist_ok=True)
    with open(ENTRIES / f"{os.getpid()}.jsonl", "a") as out:
        out.write(json.dumps(entry) + "\n")
    return entry


class _Popen(subprocess.Popen):
    """Popen that keeps the child's resource usage (wait4) when it reaps it."""
    rusage = None

    def _try_wait(self, wait_flags):
        try:
            pid, status, usage = os.wait4(self.pid, wait_flags)
        except ChildProcessError:
            return self.pid, 0
        if pid == self.pid:
            self.rusage = usage
        return pid, status


def tool_name(args: list) -> str:
    """The program a command line runs: through `taskset`, and a Python script's or module's name
    rather than the interpreter's."""
    words = str(args).split() if isinstance(args, (str, os.PathLike)) else [str(a) for a in args]
    if Path(words[0]).name == "taskset":
        rest = words[1:]
        while rest and rest[0].startswith("-"):
            rest = rest[1:]
        return tool_name(rest[1:]) if len(rest) > 1 else "taskset"
    if Path(words[0]).name.startswith("python") and len(words) > 1:
        if words[1] == "-m" and len(words) > 2:
            return words[2]
        if not words[1].startswith("-"):
            return Path(words[1]).name
    return Path(words[0]).name


def _child_env(env) -> dict:
    return {**(os.environ if env is None else env), CHARGED_BY_PARENT: "1"}


def shares(subject) -> dict:
    """{subject: fraction} of a run's cost: a name takes all of it; a list of names (one per copy a
    batch run checks, a name as often as it has copies) splits it by count."""
    if isinstance(subject, str) or subject is None:
        return {subject or SHARED: 1.0}
    names = list(subject)
    if not names:
        raise ValueError("a run's cost split among no subject")
    return {name: names.count(name) / len(names) for name in dict.fromkeys(names)}


def run(args: list, subject, check: bool = False, input=None, timeout=None,
        **kwargs) -> subprocess.CompletedProcess:
    """subprocess.run(args, **kwargs) whose core-seconds (the child's and its waited-for
    descendants', from wait4) and wall seconds go to the ledger under `subject` (a name, or a list
    of names that share the core-seconds, each entry keeping the run's whole wall: `shares`)."""
    if kwargs.pop("capture_output", False):
        if "stdout" in kwargs or "stderr" in kwargs:
            raise ValueError("stdout and stderr arguments may not be used with capture_output.")
        kwargs["stdout"] = kwargs["stderr"] = subprocess.PIPE
    if input is not None:
        if "stdin" in kwargs:
            raise ValueError("stdin and input arguments may not both be used.")
        kwargs["stdin"] = subprocess.PIPE
    kwargs["env"] = _child_env(kwargs.get("env"))
    started = time.monotonic()
    proc = _Popen(args, **kwargs)
    try:
        with proc:
            try:
                out, err = proc.communicate(input, timeout=timeout)
            except subprocess.TimeoutExpired:
                proc.kill()
                proc.wait()      # as subprocess.run: the output so far is in the exception
                raise
            except BaseException:
                proc.kill()
                raise
    finally:
        if proc.rusage is not None:    # None: the child was not reaped here, nothing was measured
            used, wall = proc.rusage, time.monotonic() - started
            for name, part in shares(subject).items():
                record(name, tool_name(args), part * (used.ru_utime + used.ru_stime), wall)
    done = subprocess.CompletedProcess(args, proc.returncode, out, err)
    if check:
        done.check_returncode()
    return done


@contextmanager
def charged(subject: str, tool: str):
    """Charge the calling thread's own core-seconds in the block to `subject`."""
    before, started = resource.getrusage(resource.RUSAGE_THREAD), time.monotonic()
    try:
        yield
    finally:
        after = resource.getrusage(resource.RUSAGE_THREAD)
        record(subject, tool, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
               time.monotonic() - started, kind="in-process")


def owns_stage_total() -> bool:
    """True in the outermost process of a stage (the first to ask): a pytest or make that it
    starts in turn writes no total, whose work the outer total holds already."""
    return os.environ.setdefault(STAGE_TOTAL_PID, str(os.getpid())) == str(os.getpid())


def stage_total(wall_s: float) -> dict:
    """The whole process's core-seconds so far, itself and every child it waited for: written once
    at the end of a stage (tests/conftest.py) as the stage's total."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    core = own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
    return record(SHARED, "stage", core, wall_s, kind="total")


# ---------------------------------------------------------------- the ledger and its projection

def entries(folder: Path = None) -> list:
    """Every entry under `folder` (default ENTRIES). A line that is not a whole entry raises
    ValueError naming its file and line: a ledger that cannot be read is no ledger."""
    found = []
    for path in sorted(Path(folder or ENTRIES).glob("*.jsonl")):
        for n, line in enumerate(path.read_text().splitlines(), 1):
            try:
                entry = json.loads(line)
            except json.JSONDecodeError as err:
                raise ValueError(f"{path}:{n}: not a ledger entry ({err})") from None
            missing = [k for k in ENTRY_FIELDS if k not in entry] if isinstance(entry, dict) else ENTRY_FIELDS
            if missing:
                raise ValueError(f"{path}:{n}: not a ledger entry (no {', '.join(missing)})")
            found.append(entry)
    return found


def span(parts: list) -> float:
    """Wall seconds from the first entry's start to the last one's end: runs at once overlap. The
    sum of their walls where an entry has no end time (entries written before it was recorded)."""
    if not parts:
        return 0.0
    if any("end" not in e for e in parts):
        return sum(e["wall_s"] for e in parts)
    return max(e["end"] for e in parts) - min(e["end"] - e["wall_s"] for e in parts)


def ledger(found: list, cells: list) -> dict:
    """{stage: {"run", "cores", "wall_s", "core_s", "cells": {cell: core_s}, "designs": {...},
    "rest_s", "wall_s_of": {cell or design: wall seconds}}} of each stage's latest run. A stage's
    total is its `total` entry where it has one, else its entries' core-seconds and span; the rest
    is what no cell or design took; a subject's wall is the span of its own entries."""
    latest = {}
    for e in found:
        latest[e["stage"]] = max(latest.get(e["stage"], ""), e["run"])
    out = {}
    for name, run_ in latest.items():
        mine = [e for e in found if e["stage"] == name and e["run"] == run_]
        totals = [e for e in mine if e["kind"] == "total"]
        parts = [e for e in mine if e["kind"] != "total"]
        per = {}
        for e in parts:
            per[e["subject"]] = per.get(e["subject"], 0.0) + e["core_s"]
        core = sum(e["core_s"] for e in totals) if totals else sum(per.values())
        wall = sum(e["wall_s"] for e in totals) if totals else span(parts)
        cell_part = {s: round(v, 2) for s, v in sorted(per.items()) if s in cells}
        design_part = {s: round(v, 2) for s, v in sorted(per.items()) if s not in cells and s != SHARED}
        out[name] = {"run": run_, "cores": max(e["cores"] for e in mine), "wall_s": round(wall, 1),
                     "core_s": round(core, 1), "cells": cell_part, "designs": design_part,
                     "rest_s": round(core - sum(cell_part.values()) - sum(design_part.values()), 1),
                     "wall_s_of": {s: round(span([e for e in parts if e["subject"] == s]), 1)
                                   for s in list(cell_part) + list(design_part)}}
    return out


def marginal(entry: dict) -> float:
    """Core-seconds one more cell adds to a stage: the mean over the cells it measured."""
    values = list(entry["cells"].values())
    return sum(values) / len(values) if values else 0.0


def parallelism(entry: dict, n_cores: int) -> float:
    """Cores a stage keeps busy on n_cores: as many as measured (core-seconds / wall), at most
    n_cores; on more cores than measured, that many times more (a stage that runs a tool per core)."""
    measured = entry["core_s"] / max(entry["wall_s"], 1e-9)
    return max(min(n_cores, measured * max(1.0, n_cores / entry["cores"])), 1e-9)


def projected(entry: dict, n_cells: int, n_cores: int) -> tuple:
    """(core-seconds, wall seconds) of a stage with n_cells cells on n_cores cores: the measured
    cells' mean cost times n_cells plus everything else as measured; the wall is those core-seconds
    over the cores it keeps busy (`parallelism`)."""
    core = entry["core_s"] - sum(entry["cells"].values()) + n_cells * marginal(entry)
    return core, core / parallelism(entry, n_cores)


METHOD = ("Projection: a stage's core-seconds are the mean core-seconds of the cells it measured (column "
          "'one more cell') times the number of cells, plus all it spent on designs and shared work, "
          "unchanged. Its wall is those core-seconds over the cores it keeps busy: as many as when "
          "measured (core-seconds / wall), at most the cores there are, and on more cores than "
          "measured that many times more (a stage that runs a tool per core). The CI's wall is the sum "
          "over its stages, which run one after another. Not modelled: work that does not spread over "
          "more cores, designs that grow with the library, the setup before the tests; so the wall "
          "is a lower bound.")


def table(book: dict, order: list, projected_stages: list = None) -> str:
    """The stages in `order`, then the projection of `projected_stages` (default: all of `order`)
    run one after another, and its method."""
    lines = ["| stage | cores | wall s | core-s | per cell (core-s) | designs (core-s) | rest core-s | one more cell core-s |",
             "|---|---|---|---|---|---|---|---|"]
    for name in order:
        e = book[name]
        cells = ", ".join(f"{c.removeprefix('zith_')} {v:g}" for c, v in e["cells"].items()) or "-"
        designs = ", ".join(f"{d} {v:g}" for d, v in e["designs"].items()) or "-"
        lines.append(f"| {name} | {e['cores']} | {e['wall_s']:g} | {e['core_s']:g} | {cells} | {designs} "
                     f"| {e['rest_s']:g} | {marginal(e):.1f} |")
    stages = order if projected_stages is None else projected_stages
    lines += ["", f"Projection of {', '.join(stages) or 'no stage'}:", "",
              "| cells | " + " | ".join(f"{c} cores: wall min" for c in PROJECT_CORES) + " | core-h |",
              "|---|" + "---|" * (len(PROJECT_CORES) + 1)]
    for n in PROJECT_CELLS:
        walls = [sum(projected(book[s], n, c)[1] for s in stages) / 60 for c in PROJECT_CORES]
        core = sum(projected(book[s], n, 1)[0] for s in stages) / 3600
        lines.append(f"| {n} | " + " | ".join(f"{w:.0f}" for w in walls) + f" | {core:.2f} |")
    return "\n".join(lines + ["", METHOD])


def ci_stages() -> list:
    """The stage names of .ci/stages, in its order, and "rest" (the files no stage claims)."""
    listed = []
    stages_file = Path(__file__).resolve().parents[1] / ".ci" / "stages"
    if stages_file.exists():
        for line in stages_file.read_text().splitlines():
            line = line.strip()
            if line.startswith('"') and ":" in line:
                listed.append(line.strip('"').split(":")[0])
    return listed + ["rest"]


def stage_order(book: dict) -> list:
    """Stages in .ci/stages order where they are there, the rest after them by name."""
    listed = ci_stages()
    return [s for s in listed if s in book] + sorted(s for s in book if s not in listed)


def _spec_value(name: str, key: str):
    """spec/<name>.json's value: read only by the ledger's report, so that a tool run that charges the
    ledger (every rule of the Makefile) does not read spec/."""
    from zith import spec
    return spec.value(name, key)


def allowance(n_cells: int, beyond_s: float = 0.0) -> float:
    """Core-seconds the whole CI may cost with n_cells cells (spec/ci.json ci_core_s), beyond_s being
    the generator's seconds past the goal of the cells UNMET.md lists as slow to generate."""
    budget = _spec_value("ci", "ci_core_s")
    return budget["fixed"] + budget["per_cell"] * n_cells + beyond_s


def generation_beyond(found: list, book: dict, slow: set) -> float:
    """The generator's core-seconds past spec/generator.json's goal for each slow cell, in the latest
    run of the stages the book holds (the generator's own entries, "generate")."""
    goal = _spec_value("generator", "generation_goal_s")
    spent = {}
    for e in found:
        if e["subject"] in slow and e["tool"] == "generate" and book.get(e["stage"], {}).get("run") == e["run"]:
            spent[e["subject"]] = spent.get(e["subject"], 0.0) + e["core_s"]
    return sum(max(0.0, s - goal) for s in spent.values())


def allowance_text(book: dict, stages: list, n_cells: int, beyond_s: float) -> str:
    """The stages' core-seconds against the allowance, and the allowance of each projected size."""
    spent = sum(book[s]["core_s"] for s in stages)
    allowed = allowance(n_cells, beyond_s)
    lines = [f"Test stages: {spent:.0f} core-s against {allowed:.0f} allowed for {n_cells} cells (spec/ci.json "
             f"ci_core_s, {beyond_s:.0f} of them for generation past its goal): "
             f"{'within' if spent <= allowed else 'over'} (the setup before the tests is not in the ledger)."]
    for n in PROJECT_CELLS:
        core = sum(projected(book[s], n, 1)[0] for s in stages)
        lines.append(f"- {n} cells: {core:.0f} core-s projected, {allowance(n):.0f} allowed")
    return "\n".join(lines)


def design_budgets() -> dict:
    """{design: core-seconds its flows and sign-off may spend in one stage} (spec/ci.json)."""
    return _spec_value("ci", "design_budget_core_s")


def budget_rows(book: dict, budgets: dict, designs: list) -> list:
    """(stage, design, core-seconds, budget, verdict) of every design under block/ (`designs`) a stage
    spent on: "within" or "over" its budget, "no budget" for one spec/ci.json does not name. (The
    book's designs column also holds kit cells a stage charged by name, which have no budget.)"""
    rows = []
    for name, entry in book.items():
        for design, spent in entry["designs"].items():
            if design not in designs:
                continue
            budget = budgets.get(design)
            verdict = "no budget" if budget is None else ("over" if spent > budget else "within")
            rows.append((name, design, spent, budget, verdict))
    return rows


def budget_table(rows: list) -> str:
    lines = ["| stage | design | core-s | budget core-s (spec/ci.json) | |", "|---|---|---|---|---|"]
    lines += [f"| {s} | {d} | {c:g} | {'-' if b is None else f'{b:g}'} | {v} |" for s, d, c, b, v in rows]
    return "\n".join(lines)


def main(argv=None) -> int:
    try:
        found = entries()
        book = ledger(found, catalogue.names())
    except ValueError as err:
        print(f"cost: {err}", file=sys.stderr)
        return 1
    if not book:
        print(f"cost: no ledger entries under {ENTRIES}: run `make test` (or a make target) first",
              file=sys.stderr)
        return 2
    LEDGER.parent.mkdir(parents=True, exist_ok=True)
    LEDGER.write_text(json.dumps(book, indent=1) + "\n")
    order = stage_order(book)
    # the whole CI is the stages .ci/stages runs; a ledger without any projects what it holds
    ci = [s for s in order if s in ci_stages()] or order
    print(table(book, order, ci))
    from zith import spec
    cells = catalogue.names()
    beyond = generation_beyond(found, book, spec.slow_to_generate(cells, spec.unmet()))
    print("\n" + allowance_text(book, ci, len(cells), beyond))
    rows = budget_rows(book, design_budgets(), catalogue.designs())
    if rows:
        print("\nEach design's core-seconds against its budget:\n")
        print(budget_table(rows))
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
