"""Stage spec: the cost ledger (zith/cost.py) measures what each tool run and in-process step spends, per
cell and design, merges the latest run of each stage, and projects the CI from it.

Every test writes its entries to a folder of its own (cost.ENTRIES monkeypatched, or $ZITH_COST_DIR for a
child process), never to build/cost/.
"""
import json
import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from zith import catalogue, cost, spec

ROOT = catalogue.ROOT
PYTHON = sys.executable
STARTUP_S = 0.15    # what a Python child spends on start and exit beyond what it reports of itself


@pytest.fixture
def ledger_folder(tmp_path, monkeypatch):
    """Entries of this test go to tmp_path/entries, under stage `probe` of run `r1`."""
    folder = tmp_path / "entries"
    monkeypatch.setattr(cost, "ENTRIES", folder)
    monkeypatch.setenv("ZITH_STAGE", "probe")
    monkeypatch.setenv("ZITH_RUN", "r1")
    monkeypatch.delenv(cost.CHARGED_BY_PARENT, raising=False)
    return folder


def _burn(loops: int) -> list:
    """A Python child that spends `loops` additions and prints its own core-seconds."""
    return [PYTHON, "-c", f"import time; sum(range({loops})); print(time.process_time())"]


def _child_env(folder: Path, **more) -> dict:
    """This environment for a child of ours, its entries in `folder`, no stage claimed yet."""
    env = {k: v for k, v in os.environ.items() if k not in (cost.STAGE_TOTAL_PID, cost.CHARGED_BY_PARENT)}
    return {**env, "ZITH_COST_DIR": str(folder), **more}


# ---------------------------------------------------------------- (a) measuring a tool run

def test_run_records_the_childs_core_seconds_tool_and_subject(ledger_folder):
    done = cost.run(_burn(10 ** 7), "zith_th22_1", capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == ""
    [entry] = cost.entries(ledger_folder)
    assert entry["subject"] == "zith_th22_1" and entry["tool"] == Path(PYTHON).name
    assert entry["stage"] == "probe" and entry["run"] == "r1" and entry["kind"] == "run"
    own = float(done.stdout)
    assert own <= entry["core_s"] <= own + STARTUP_S
    assert entry["wall_s"] >= entry["core_s"] * 0.5 and entry["cores"] == len(os.sched_getaffinity(0))


def test_two_runs_at_once_on_two_threads_are_told_apart(ledger_folder):
    """Each entry is its own child's core-seconds, not the two together: the small run costs a
    quarter of the large one, and the runs overlapped in time."""
    done = {}

    def one(subject, loops):
        done[subject] = cost.run(_burn(loops), subject, capture_output=True, text=True)

    threads = [threading.Thread(target=one, args=a) for a in (("small", 2 * 10 ** 7), ("large", 8 * 10 ** 7))]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    found = {e["subject"]: e for e in cost.entries(ledger_folder)}
    assert set(found) == {"small", "large"}
    for subject, entry in found.items():
        own = float(done[subject].stdout)
        assert own <= entry["core_s"] <= own + STARTUP_S, (subject, own, entry)
    small, large = found["small"], found["large"]
    assert small["end"] - small["wall_s"] < large["end"] and large["end"] - large["wall_s"] < small["end"]


def test_run_keeps_subprocess_run_behaviour(ledger_folder, tmp_path):
    """check= raises as subprocess.run does (and the run is still charged); stdout to a file, cwd
    and env reach the child."""
    with pytest.raises(subprocess.CalledProcessError) as failed:
        cost.run([PYTHON, "-c", "import sys; print('out'); sys.exit(3)"], "zith_th22_1",
                 capture_output=True, text=True, check=True)
    assert failed.value.returncode == 3 and failed.value.stdout == "out\n"
    with open(tmp_path / "log", "w") as log:
        done = cost.run([PYTHON, "-c", "import os; print(os.getcwd(), os.environ['PROBE'])"], cost.SHARED,
                        cwd=tmp_path, env={**os.environ, "PROBE": "seen"}, stdout=log,
                        stderr=subprocess.STDOUT)
    assert done.returncode == 0 and done.stdout is None
    assert (tmp_path / "log").read_text().split() == [str(tmp_path), "seen"]
    assert [e["subject"] for e in cost.entries(ledger_folder)] == ["zith_th22_1", cost.SHARED]


def test_a_child_of_run_that_is_ours_writes_no_entries_of_its_own(ledger_folder, monkeypatch):
    """The child's work is charged once, by the run that started it."""
    monkeypatch.setenv("ZITH_COST_DIR", str(ledger_folder))
    code = "from zith import cost; cost.record('zith_th22_1', 'inner', 5.0, 5.0)"
    cost.run([PYTHON, "-c", code], "zith_th22_1", cwd=ROOT, check=True)
    assert [e["tool"] for e in cost.entries(ledger_folder)] == [Path(PYTHON).name]


def test_tool_name_is_the_program_behind_taskset_and_python():
    assert cost.tool_name(["taskset", "-c", "3", "/x/bin/kpex", "extract"]) == "kpex"
    assert cost.tool_name([PYTHON, "/kit/run_drc.py", "--path=a.gds"]) == "run_drc.py"
    assert cost.tool_name([PYTHON, "-m", "zith.pcell.generate", "c"]) == "zith.pcell.generate"
    assert cost.tool_name(["/usr/bin/ngspice", "-b", "x.cir"]) == "ngspice"


def test_charged_counts_the_threads_own_work(ledger_folder):
    with cost.charged("zith_th22_1", "generate"):
        sum(range(10 ** 7))
    [entry] = cost.entries(ledger_folder)
    assert entry["kind"] == "in-process" and entry["tool"] == "generate" and entry["core_s"] > 0.05


def test_generate_main_charges_the_generator_to_its_cell(ledger_folder, monkeypatch, tmp_path):
    from zith.pcell import generate
    monkeypatch.setattr(generate, "write_gds", lambda name, path=None: sum(range(10 ** 7)) and path)
    name = catalogue.names()[0]
    assert generate.main([name, "--out", str(tmp_path / "x.gds")]) == 0
    [entry] = cost.entries(ledger_folder)
    assert (entry["subject"], entry["tool"], entry["kind"]) == (name, "generate", "in-process")
    assert entry["core_s"] > 0.05


@pytest.mark.parametrize("topcell, subject, charged", [
    ("zith_th22_1", None, "zith_th22_1"),
    ("sg13g2_a21oi_1", None, cost.SHARED),         # a kit reference cell
    ("gcd", "gcd_zith", "gcd_zith"),                # a design whose top module has another name
])
def test_kit_drc_and_lvs_charge_the_cell_or_design(monkeypatch, tmp_path, topcell, subject, charged):
    from zith.signoff import drc, lvs
    seen = []
    monkeypatch.setattr(drc, "run_kit_script", lambda *args: seen.append(args[-1]) or 0)
    monkeypatch.setattr(lvs, "run_kit_script", lambda *args: seen.append(args[-1]) or 0)
    drc.run_drc(tmp_path / "a.gds", topcell, tmp_path / "drc", subject=subject)
    lvs.run_lvs(tmp_path / "a.gds", topcell, tmp_path / "a.cdl", tmp_path / "lvs", subject=subject)
    assert seen == [charged, charged]


def test_owner_is_a_cell_a_design_or_shared():
    cell, design = catalogue.names()[0], catalogue.designs()[0]
    assert (cost.owner(cell), cost.owner(design), cost.owner("sg13g2_inv_1")) == (cell, design, cost.SHARED)


# ---------------------------------------------------------------- (b) the ledger

def _entry(stage, run, subject, core, wall, kind="run", cores=2, end=None):
    found = {"run": run, "stage": stage, "subject": subject, "tool": "t", "kind": kind,
             "core_s": core, "wall_s": wall, "cores": cores}
    return found if end is None else {**found, "end": end}


CELLS = ["zith_a", "zith_b"]
HAND_MADE = [
    _entry("drc", "r1", "zith_a", 99.0, 99.0),                      # an older run: left out
    _entry("drc", "r1", cost.SHARED, 500.0, 300.0, kind="total", cores=4),
    _entry("drc", "r2", "zith_a", 30.0, 31.0),
    _entry("drc", "r2", "zith_a", 10.0, 11.0),
    _entry("drc", "r2", "zith_b", 20.0, 21.0),
    _entry("drc", "r2", "spine", 15.0, 16.0),
    _entry("drc", "r2", cost.SHARED, 5.0, 6.0),
    _entry("drc", "r2", cost.SHARED, 100.0, 40.0, kind="total"),
    _entry("make-gds", "r2", "zith_a", 3.0, 3.0, cores=8, end=1003.0),
    _entry("make-gds", "r2", "zith_b", 4.0, 4.0, cores=8, end=1002.0),   # ran beside zith_a
]


def test_ledger_gives_totals_shares_rest_and_cores_of_the_latest_run():
    book = cost.ledger(HAND_MADE, CELLS)
    assert book["drc"] == {"run": "r2", "cores": 2, "wall_s": 40.0, "core_s": 100.0,
                           "cells": {"zith_a": 40.0, "zith_b": 20.0}, "designs": {"spine": 15.0},
                           "rest_s": 25.0, "wall_s_of": {"zith_a": 42.0, "zith_b": 21.0, "spine": 16.0}}


def test_a_subjects_wall_is_the_span_of_its_own_runs():
    """zith_a ran 3 s ending at 1003, zith_b 4 s ending at 1002: each its own span, not the stage's."""
    gds = cost.ledger(HAND_MADE, CELLS)["make-gds"]
    assert gds["wall_s_of"] == {"zith_a": 3.0, "zith_b": 4.0}


def test_a_stage_without_a_total_is_the_sum_of_its_entries_over_their_span():
    gds = cost.ledger(HAND_MADE, CELLS)["make-gds"]
    assert (gds["core_s"], gds["wall_s"], gds["cores"], gds["rest_s"]) == (7.0, 5.0, 8, 0.0)


def test_ledger_takes_the_latest_run_of_each_stage_whatever_the_order():
    assert cost.ledger(HAND_MADE[::-1], CELLS) == cost.ledger(HAND_MADE, CELLS)
    older = cost.ledger([e for e in HAND_MADE if e["run"] == "r1"], CELLS)["drc"]
    assert (older["run"], older["core_s"], older["cores"]) == ("r1", 500.0, 4)


# ---------------------------------------------------------------- (c) a ledger that cannot be read

def _write(folder: Path, name: str, lines: list) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("bad", ['{"run": "r1", "stage"', '{"run": "r1"}', "[1, 2]"])
def test_a_garbled_line_raises_naming_the_file_and_line(tmp_path, bad):
    path = _write(tmp_path, "1.jsonl", [json.dumps(HAND_MADE[0]), bad])
    with pytest.raises(ValueError, match=rf"{path}:2: not a ledger entry"):
        cost.entries(tmp_path)


def _zith_cost(folder: Path) -> subprocess.CompletedProcess:
    return subprocess.run([PYTHON, "-m", "zith.cost"], cwd=ROOT, env=_child_env(folder),
                          capture_output=True, text=True)


def test_no_ledger_makes_the_cost_command_fail_with_one_line(tmp_path):
    done = _zith_cost(tmp_path / "entries")
    assert done.returncode != 0 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and "no ledger entries under" in done.stderr


def test_a_garbled_ledger_makes_the_cost_command_fail_with_one_line(tmp_path):
    path = _write(tmp_path / "entries", "7.jsonl", ["not json"])
    done = _zith_cost(tmp_path / "entries")
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.splitlines() == [done.stderr.strip()] and f"{path}:1" in done.stderr


# ---------------------------------------------------------------- (d) the projection

def _stage(cells: dict, core=200.0, wall=50.0, cores=8) -> dict:
    return {"run": "r", "cores": cores, "wall_s": wall, "core_s": core, "cells": cells, "designs": {},
            "rest_s": core - sum(cells.values())}


@pytest.mark.parametrize("cells", [{"zith_a": 10.0, "zith_b": 20.0, "zith_c": 60.0},
                                   {"zith_c": 60.0, "zith_b": 20.0, "zith_a": 10.0}])
def test_one_more_cell_costs_the_mean_of_the_cells_measured(cells):
    """10, 20 and 60: the mean is 30, the min 10, the median 20, the max 60."""
    assert cost.marginal(_stage(cells)) == pytest.approx(30.0)


def test_projection_at_the_measured_point_is_the_measurement_and_linear_in_cells():
    stage = _stage({"zith_a": 10.0, "zith_b": 20.0, "zith_c": 60.0}, core=200.0, wall=50.0, cores=8)
    assert cost.projected(stage, 3, 8) == pytest.approx((200.0, 50.0), abs=0.05)
    cores_at = [cost.projected(stage, n, 8)[0] for n in (0, 10, 20, 40)]
    assert cores_at == pytest.approx([110.0, 410.0, 710.0, 1310.0])


def test_projected_wall_keeps_a_serial_stage_and_spreads_a_parallel_one():
    """Measured on 8 cores with one busy, a stage takes as long on 2; measured on 2 cores with both
    busy, it takes a quarter of that on 8; measured on 8 with 6 busy, it has 2 on 2 cores."""
    assert cost.projected(_stage({}, core=100.0, wall=100.0, cores=8), 0, 2)[1] == pytest.approx(100.0)
    assert cost.projected(_stage({}, core=200.0, wall=100.0, cores=2), 0, 8)[1] == pytest.approx(25.0)
    assert cost.projected(_stage({}, core=600.0, wall=100.0, cores=8), 0, 2)[1] == pytest.approx(300.0)


# ---------------------------------------------------------------- (e) make cost

def test_make_cost_prints_the_table_and_the_projection_with_its_method(tmp_path):
    cells = catalogue.names()[:2]
    entries = [_entry("pcell", "r2", cells[0], 12.0, 12.0), _entry("pcell", "r2", cells[1], 20.0, 20.0),
               _entry("pcell", "r2", cost.SHARED, 40.0, 30.0, kind="total"),
               _entry("drc", "r2", cells[0], 30.0, 30.0), _entry("drc", "r2", "spine", 50.0, 50.0),
               _entry("make-gds", "r2", cells[0], 9.0, 9.0, end=100.0)]
    _write(tmp_path / "entries", "1.jsonl", [json.dumps(e) for e in entries])
    done = subprocess.run(["make", "--no-print-directory", "cost"], cwd=ROOT, capture_output=True, text=True,
                          env=_child_env(tmp_path / "entries"))
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if line.startswith("| ")]
    assert [r.split(" | ")[0] for r in rows[1:4]] == ["| pcell", "| drc", "| make-gds"]
    assert rows[1] == (f"| pcell | 2 | 30 | 40 | {cells[0].removeprefix('zith_')} 12, "
                       f"{cells[1].removeprefix('zith_')} 20 | - | 8 | 16.0 |")
    assert "Projection of pcell, drc:" in done.stdout          # the CI's stages, not make-gds
    assert [r.split(" | ")[0] for r in rows[5:8]] == ["| 10", "| 24", "| 40"]
    assert cost.METHOD in done.stdout
    assert f"Test stages: 120 core-s against {cost.allowance(len(catalogue.names())):.0f} allowed" in done.stdout
    assert rows[9:] == ["| drc | spine | 50 | 60 | within |"]           # the design against its budget
    book = json.loads((tmp_path / "cost.json").read_text())    # beside the entries, not build/
    assert set(book) == {"pcell", "drc", "make-gds"}


# ---------------------------------------------------------------- the stages write their totals

def _pytest_stage(folder: Path, **env) -> None:
    subprocess.run([PYTHON, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                    f"{__file__}::test_owner_is_a_cell_a_design_or_shared"],
                   cwd=ROOT, env=_child_env(folder, ZITH_STAGE="probe", ZITH_RUN="r9", **env),
                   capture_output=True, check=True)


def test_a_pytest_stage_writes_its_total_at_the_end(tmp_path):
    _pytest_stage(tmp_path)
    [total] = [e for e in cost.entries(tmp_path) if e["kind"] == "total"]
    assert (total["stage"], total["run"], total["subject"]) == ("probe", "r9", cost.SHARED)
    assert total["core_s"] > 0 and total["wall_s"] > 0


def test_a_pytest_started_inside_a_stage_writes_no_total_of_its_own(tmp_path):
    _pytest_stage(tmp_path, **{cost.STAGE_TOTAL_PID: "1"})
    assert [e for e in cost.entries(tmp_path) if e["kind"] == "total"] == []


def test_ci_stages_run_each_stage_under_its_name_and_one_run(tmp_path):
    """.ci/stages with a stand-in for Python that notes the stage and run it was given."""
    seen, fake = tmp_path / "seen", tmp_path / "python"
    fake.write_text(f'#!/bin/bash\necho "$ZITH_STAGE $ZITH_RUN" >> {seen}\n')
    fake.chmod(0o755)
    env = {k: v for k, v in os.environ.items() if k not in ("ZITH_RUN", "ZITH_STAGE")}
    subprocess.run([str(ROOT / ".ci" / "stages")], env={**env, "PY": str(fake)}, capture_output=True, check=True)
    lines = [line.split() for line in seen.read_text().splitlines()]
    assert [stage for stage, _ in lines] == [s for s in cost.ci_stages() if s != "rest"]
    assert len({run for _, run in lines}) == 1
    seen.unlink()
    subprocess.run([str(ROOT / ".ci" / "stages")], env={**env, "PY": str(fake), "ZITH_RUN": "given"},
                   capture_output=True, check=True)
    assert {line.split()[1] for line in seen.read_text().splitlines()} == {"given"}


def test_shares_split_a_batch_runs_cost_by_copies():
    assert cost.shares("zith_th22_1") == {"zith_th22_1": 1.0}
    assert cost.shares(None) == {cost.SHARED: 1.0}
    assert cost.shares(["zith_th22_1", cost.SHARED, "zith_th22_1", "zith_th22_1"]) == {
        "zith_th22_1": 0.75, cost.SHARED: 0.25}
    with pytest.raises(ValueError, match="no subject"):
        cost.shares([])


def test_run_charges_each_subject_its_share_of_one_run(ledger_folder):
    cost.run([PYTHON, "-c", "sum(range(10 ** 7))"], ["zith_th22_1", "zith_th22_1", cost.SHARED])
    found = {e["subject"]: e for e in cost.entries(ledger_folder)}
    assert set(found) == {"zith_th22_1", cost.SHARED}
    assert found["zith_th22_1"]["core_s"] == pytest.approx(2 * found[cost.SHARED]["core_s"], rel=1e-3, abs=2e-4)
    assert found["zith_th22_1"]["wall_s"] == found[cost.SHARED]["wall_s"]


def test_batch_drc_splits_its_run_among_the_copies_cells(monkeypatch, tmp_path):
    from zith.signoff import drc
    seen = []
    monkeypatch.setattr(drc, "run_kit_script", lambda *args: seen.append(args[-1]) or 0)
    name = catalogue.names()[0]
    gds = catalogue.gds(name)
    copies = [drc.Copy("a", gds, name), drc.Copy("b", gds, name), drc.Copy("c", gds, name)]
    verdicts = drc.run_drc_batch(copies, tmp_path / "drc")
    assert seen == [[name, name, name]]
    assert {v.status for v in verdicts.values()} == {"UNKNOWN"}   # the stand-in wrote no report


def _book(designs: dict, run="r1") -> dict:
    return {"block": {"run": run, "cores": 2, "wall_s": 10.0, "core_s": sum(designs.values()), "cells": {},
                      "designs": designs, "rest_s": 0.0, "wall_s_of": {}}}


@pytest.mark.parametrize("spent, verdict", [(100.0, "within"), (100.01, "over"), (99.99, "within")])
def test_a_design_is_over_its_budget_just_past_it(spent, verdict):
    rows = cost.budget_rows(_book({"spine": spent, "gcd_zith": 1.0, "sg13g2_inv_1": 9.0}),
                            {"spine": 100.0, "gcd_zith": 1.0}, ["spine", "gcd_zith", "ncl_add4"])
    assert sorted(rows) == [("block", "gcd_zith", 1.0, 1.0, "within"), ("block", "spine", spent, 100.0, verdict)]


def test_a_design_without_a_budget_says_so():
    assert cost.budget_rows(_book({"new_block": 5.0}), {"spine": 100.0}, ["new_block"]) == [
        ("block", "new_block", 5.0, None, "no budget")]


def test_every_design_under_block_has_a_budget_in_spec():
    assert set(cost.design_budgets()) == set(catalogue.designs())
    assert all(v > 0 for v in cost.design_budgets().values())


def test_the_whole_ci_allowance_is_the_spec_s():
    budget = spec.value("ci", "ci_core_s")
    assert budget == {"fixed": 800, "per_cell": 200}
    assert cost.allowance(4) == 1600 and cost.allowance(24, 250.0) == 5850


@pytest.mark.parametrize("order", [(300.0, 50.0), (50.0, 300.0)])
def test_generation_beyond_counts_each_slow_cells_seconds_past_the_goal_once(order):
    """Two entries of one slow cell in either order, a fast cell past the goal too, and an entry of
    an older run: only the slow cell's latest-run seconds past spec/generator.json's goal count."""
    goal = spec.value("generator", "generation_goal_s")
    book = {"pcell": {"run": "r2"}}
    found = [{"stage": "pcell", "run": "r2", "subject": "zith_th23_1", "tool": "generate", "core_s": order[0]},
             {"stage": "pcell", "run": "r2", "subject": "zith_th23_1", "tool": "generate", "core_s": order[1]},
             {"stage": "pcell", "run": "r2", "subject": "zith_th22_1", "tool": "generate", "core_s": 90.0},
             {"stage": "pcell", "run": "r1", "subject": "zith_th23_1", "tool": "generate", "core_s": 500.0},
             {"stage": "pcell", "run": "r2", "subject": "zith_th23_1", "tool": "kpex", "core_s": 500.0}]
    slow = max(0.0, sum(order) - goal)
    assert cost.generation_beyond(found, book, {"zith_th23_1"}) == pytest.approx(slow)
    assert cost.generation_beyond(found, book, {"zith_th23_1", "zith_th22_1"}) == pytest.approx(
        slow + max(0.0, 90.0 - goal))


def test_allowance_text_says_over_just_past_the_allowance():
    book = {"pcell": {"run": "r", "cores": 2, "wall_s": 1.0, "core_s": 1600.5, "cells": {}, "designs": {}, "rest_s": 0.0,
                      "wall_s_of": {}}}
    assert "1600 allowed for 4 cells" in cost.allowance_text(book, ["pcell"], 4, 0.0)
    assert ": over" in cost.allowance_text(book, ["pcell"], 4, 0.0)
    assert ": within" in cost.allowance_text(book, ["pcell"], 4, 0.5)
