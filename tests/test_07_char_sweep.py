"""The sweep (zith.char.sweep, `make sweep`) in CI: the whole sweep runs longer than CI's hour, so one
sweep corner (spec/sweep.json ci_corner) of one state-holding cell goes through every bench the sweep
runs, as `make sweep` runs it (prepared, pooled, stored), and its figures must agree with the
committed cells/<cell>/sweep.json. The other corners and cells of sweep.json are not run here.
Also: the job engine skips what is up to date and runs what changed; what cannot run fails; the
worst and least values the sweep reports, in both orders; the committed results cover every cell and
corner; summary.md sets our TH22 beside the kit-built one."""
import json
import shutil

import pytest

from zith import catalogue, pool, provenance, spec
from zith.char import hold, sweep

CELL = hold.th_cells()[0]
CORNER = spec.value("sweep", "ci_corner")
OUT = catalogue.BUILD / "sweep_ci"
RESOLUTION = spec.value("sweep", "vmin_resolution_V")
DC_STEP = spec.value("hold", "dc_step_A")
DELAY = spec.tolerance("recharacterisation")
EDGE = spec.value("limits", "tolerance_edge_fraction")     # just past: 1 + EDGE of a band; just inside: 1 - EDGE


def committed(cell: str) -> dict:
    return json.loads((catalogue.CELLS / cell / "sweep.json").read_text())


@pytest.fixture(scope="module")
def fresh(cell_pex):
    """The CI corner of CELL through every job of the sweep: (run summary, {kind: result})."""
    shutil.rmtree(OUT, ignore_errors=True)
    sweep.prepare({CELL: cell_pex(CELL)}, OUT)
    todo = sweep.jobs([CELL], [CORNER])
    lines = []
    done = sweep.run_all(todo, OUT, pool.cores(), report=lines.append)
    assert done["failed"] == {}, done["failed"]
    found = sweep.results_of(todo, OUT)
    return done, lines, {job.kind: result for job, result in found.items()}


def test_ci_corner_is_a_sweep_corner_no_default_corner_covers():
    assert CORNER in spec.sweep_corners() and CORNER not in spec.default_corners()


def test_every_bench_of_a_state_holding_cell_runs_at_the_corner(fresh):
    done, lines, results = fresh
    assert set(results) == {"liberty", "hold", "null", "vmin", "vmin_kit"}
    assert done["ran"] == len(results) and done["skipped"] == 0
    assert lines[-1].startswith(f"[sweep {len(results)}/{len(results)}] ") and "slowest so far" in lines[-1]


def test_fresh_figures_agree_with_the_committed_sweep(fresh):
    figures = sweep.corner_figures(CELL, CORNER, fresh[2])
    assert sweep.corner_differences(committed(CELL)["corners"][CORNER], figures) == []


def test_bisection_ends_within_its_resolution_and_its_stated_count(fresh):
    for kind in ("vmin", "vmin_kit"):
        found = fresh[2][kind]
        assert found["holds_at_supply"] and not found["holds_at_floor"], (kind, found)
        lo, hi = found["bracket_V"]
        assert 0 < hi - lo <= RESOLUTION * (1 + 1e-9) and found["vdd_min_V"] == hi, (kind, found)
        assert found["steps"] <= spec.value("sweep", "vmin_max_steps"), (kind, found)


def test_the_intact_cell_holds_every_state_and_returns_to_null_in_every_order(fresh):
    results = fresh[2]
    assert all(results["hold"]["kept"].values()), results["hold"]
    assert results["null"]["ok"] and len(results["null"]["cases"]) >= 2, results["null"]


def test_a_rerun_runs_nothing_and_a_changed_netlist_runs_its_jobs_again(fresh, tmp_path):
    todo = sweep.jobs([CELL], [CORNER])
    again = sweep.run_all(todo, OUT, 2, report=lambda line: None)
    assert again["ran"] == 0 and again["skipped"] == len(todo) and again["failed"] == {}
    copy = tmp_path / "sweep"
    shutil.copytree(OUT / "pex", copy / "pex")
    shutil.copytree(OUT / "jobs", copy / "jobs")
    assert all(sweep.up_to_date(job, copy) for job in todo)
    netlist = sweep.extracted_netlist(CELL, copy)
    netlist.write_text(netlist.read_text() + "* one more line\n")
    assert not any(sweep.up_to_date(job, copy) for job in todo)


def test_a_job_without_its_extracted_netlist_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no extracted netlist"):
        sweep.run_job(sweep.SweepJob("null", CELL, CORNER), tmp_path)


def test_preparing_without_an_extraction_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no extracted netlist .*: run `make pex`"):
        sweep.prepare({CELL: tmp_path / "absent" / f"{CELL}.pex.spice"}, tmp_path / "sweep")


def test_a_garbled_job_result_is_an_error_not_a_skip(fresh, tmp_path):
    job = sweep.SweepJob("hold", CELL, CORNER)
    shutil.copytree(OUT / "pex", tmp_path / "pex")
    path = sweep.result_path(job, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(sweep.result_path(job, OUT).read_text()[:-40])
    with pytest.raises(sweep.SweepError, match="not a job result"):
        sweep.up_to_date(job, tmp_path)


def test_assembly_names_every_missing_result(fresh, tmp_path):
    shutil.copytree(OUT / "pex", tmp_path / "pex")
    with pytest.raises(sweep.SweepError, match=r"5 job result\(s\) missing") as caught:
        sweep.results_of(sweep.jobs([CELL], [CORNER]), tmp_path)
    assert f"vmin_kit/{CELL}/{CORNER}" in str(caught.value)


def test_an_unknown_job_id_is_one_clear_error():
    for text in ("hold/nokit_cell/ss_1p08V_150C", f"hold/{CELL}/xx_1p00V_27C", f"tea/{CELL}/{CORNER}", "hold"):
        with pytest.raises(sweep.SweepError, match="job id"):
            sweep.parse_job(text)


# ---------------------------------------------------------------- the comparison with the committed figures

def _entry() -> dict:
    return json.loads(json.dumps(committed(CELL)["corners"][CORNER]))


def _changed(change) -> list:
    entry = _entry()
    change(entry)
    return sweep.corner_differences(_entry(), entry)


def _delay_moved(sign: int, past: bool):
    """A change that moves the worst-edge delay 1 + EDGE (past) or 1 - EDGE (inside) of the
    recharacterisation tolerance's band away from the committed value."""
    def change(e):
        e["worst_delay_ns"] += sign * DELAY.band(e["worst_delay_ns"]) * (1 + EDGE if past else 1 - EDGE)
    return change


@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_fails_a_delay_just_past_the_tolerance_either_side(sign):
    assert len(_changed(_delay_moved(sign, past=True))) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_passes_a_delay_just_inside_the_tolerance(sign):
    assert _changed(_delay_moved(sign, past=False)) == []


@pytest.mark.parametrize("state", hold.STATES)
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_fails_one_withstood_current_just_past_one_dc_step(state, sign):
    def change(e):
        e["hold"]["max_disturbance_A"][state] += sign * DC_STEP * (1 + EDGE)
    found = _changed(change)
    assert len(found) == 1 and f"held {state}" in found[0]


@pytest.mark.parametrize("state", hold.STATES)
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_passes_one_withstood_current_just_inside_one_dc_step(state, sign):
    def change(e):
        e["hold"]["max_disturbance_A"][state] += sign * DC_STEP * (1 - EDGE)
    assert _changed(change) == []


@pytest.mark.parametrize("who", ["ours", "kit"])
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_fails_one_lowest_supply_just_past_the_resolution(who, sign):
    def change(e):
        e["vmin"][who]["vdd_min_V"] += sign * RESOLUTION * (1 + EDGE)
    found = _changed(change)
    assert len(found) == 1 and f"({who})" in found[0]


@pytest.mark.parametrize("who", ["ours", "kit"])
def test_comparison_passes_a_lowest_supply_one_resolution_off(who):
    def change(e):
        e["vmin"][who]["vdd_min_V"] += RESOLUTION
    assert _changed(change) == []


@pytest.mark.parametrize("state", hold.STATES)
def test_comparison_fails_one_held_state_lost(state):
    def change(e):
        e["hold"]["kept"][state] = not e["hold"]["kept"][state]
    assert len(_changed(change)) == 1


def test_comparison_fails_a_return_to_null_failure_and_a_supply_that_no_longer_holds():
    def fail(e):
        e["return_to_null"]["failures"].append("wave A+B returned A>B: Y fell early")
    def gone(e):
        e["vmin"]["ours"].update(vdd_min_V=None, holds_at_supply=False)
    assert len(_changed(fail)) == 1 and len(_changed(gone)) == 1


# ---------------------------------------------------------------- worst and least values, both orders

def test_highest_supply_is_the_highest_in_either_order_and_none_is_worst():
    low, high = {"vdd_min_V": 0.30}, {"vdd_min_V": 0.35}
    assert sweep.highest_supply({"a": low, "b": high}) == ("b", high)
    assert sweep.highest_supply({"a": high, "b": low}) == ("a", high)
    never = {"vdd_min_V": None}
    assert sweep.highest_supply({"a": high, "b": never}) == ("b", never)
    assert sweep.highest_supply({"a": never, "b": high}) == ("a", never)


def test_lowest_current_is_the_least_in_either_order():
    assert sweep.lowest_current({"a": 5e-5, "b": 4e-5}) == ("b", 4e-5)
    assert sweep.lowest_current({"a": 4e-5, "b": 5e-5}) == ("a", 4e-5)


def _result(rise: float, fall: float) -> dict:
    table = lambda v: [[v] * 2 for _ in range(2)]
    return {"cell": "x", "arcs": [{"related_pin": "A", "output": "Y", "cell_rise": table(rise),
                                   "cell_fall": table(fall)}]}


def test_worst_edge_is_the_slowest_in_either_order():
    assert sweep.worst_edge(_result(0.2, 0.3), (1, 1)) == (0.3, "A->Y fall")
    assert sweep.worst_edge(_result(0.3, 0.2), (1, 1)) == (0.3, "A->Y rise")


def test_a_job_the_sweep_does_not_run_is_refused_by_its_id():
    other = next(c for c in catalogue.names() if not sweep.holds_state(c))
    for text in (f"vmin/{other}/{CORNER}", f"loads/{CELL}/{CORNER}"):
        with pytest.raises(sweep.SweepError, match="no job of the sweep"):
            sweep.parse_job(text)


def test_progress_says_a_failed_job_failed():
    lines = []
    sweep.Progress(2, lines.append).tick("a", 0.0, False, "NgspiceError: no zm_x")
    assert lines == ["[sweep 1/2] a: FAILED: NgspiceError: no zm_x (slowest so far 0.0 s: none yet)"]


def test_progress_names_the_slowest_job_not_the_last():
    lines = []
    progress = sweep.Progress(3, lines.append)
    progress.tick("a", 5.0, True)
    progress.tick("b", 2.0, True)
    progress.tick("c", 0.0, False)
    assert lines[1] == "[sweep 2/3] b: 2.0 s (slowest so far 5.0 s: a)"
    assert lines[2] == "[sweep 3/3] c: up to date (slowest so far 5.0 s: a)"


# ---------------------------------------------------------------- the committed results

@pytest.mark.parametrize("cell", catalogue.names())
def test_committed_results_cover_every_sweep_corner_with_the_run_that_made_them(cell):
    data = committed(cell)
    assert set(data["corners"]) == set(spec.sweep_corners())
    assert data["run"]["command"].startswith("python -m zith.char.sweep") and data["run"]["commit"]
    for entry in data["corners"].values():
        assert ("vmin" in entry) == sweep.holds_state(cell)
    assert len(data["loads"]["ours_ns"]) == len(data["loads"]["kit_ns"]) == len(data["loads"]["loads_pf"])


def test_summary_sets_each_state_holding_cell_beside_its_kit_built_equivalent_at_every_temperature():
    cells = {c: committed(c) for c in catalogue.names()}
    text = sweep.summary_text(cells, cells[CELL]["run"])
    temps = spec.load("corners")["sweep"]["temperatures"]
    for cell in hold.th_cells():
        for label in (cell, f"kit-built {cell}"):
            row = next(l for l in text.splitlines() if l.startswith(f"| {label} |"))
            assert row.count("|") == len(temps) + 2, row


# ---------------------------------------------------------------- what a job's digest covers

# modules that change no figure: the cost ledger, the pool, file writing, the package files (the
# extraction, zith.signoff.pex, is covered by the netlist's own digest)
NO_FIGURES = {"zith/cost.py", "zith/pool.py", "zith/files.py", "zith/__init__.py", "zith/char/__init__.py"}


@pytest.mark.parametrize("kind", sweep.KINDS)
def test_each_kind_of_job_is_digested_with_every_module_its_figures_come_from(kind):
    listed = set(sweep.COMMON_CODE + sweep.CODE[kind])
    seen = provenance.imported_files([path[:-len(".py")].replace("/", ".") for path in listed])
    assert listed <= seen and seen - listed - NO_FIGURES == set()


LEFT_OUT = ("ci.json", "plan.json", "widths.json", "sim.json", "sdc.json", "generator.json", "template.json")


def test_the_spec_files_no_figure_comes_from_are_in_no_digest_and_every_other_spec_file_is(tmp_path):
    import shutil
    shutil.copytree(catalogue.ROOT / "spec", tmp_path / "spec")
    names = sorted(p.name for p in sweep.figure_specs(tmp_path / "spec"))
    assert set(sweep.NO_FIGURE_SPECS) == set(LEFT_OUT) and not set(LEFT_OUT) & set(names)
    assert names == sorted(p.name for p in (catalogue.ROOT / "spec").glob("*.json") if p.name not in LEFT_OUT)


def _spec_readers(tree, stems: set) -> set:
    """Names of the functions of a module's syntax tree that read one of the spec files `stems`
    through zith.spec's load or value (spec.load("widths"), or load("widths") inside zith/spec.py)."""
    import ast

    def reads(node) -> bool:
        func = getattr(node, "func", None)
        name = getattr(func, "attr", None) or getattr(func, "id", None)
        return (isinstance(node, ast.Call) and name in ("load", "value") and bool(node.args)
                and isinstance(node.args[0], ast.Constant) and node.args[0].value in stems)
    return {f.name for f in ast.walk(tree) if isinstance(f, ast.FunctionDef) and any(map(reads, ast.walk(f)))}


def test_a_module_reading_a_left_out_spec_file_is_seen():
    import ast
    code = ('def goal(cell):\n    return spec.value("widths", cell)\n'
            'def step():\n    return spec.load("char")["lte"]\n'
            'def kind():\n    return "widths"\n')
    assert _spec_readers(ast.parse(code), {"widths", "sim"}) == {"goal"}


def test_no_module_a_job_runs_reads_a_spec_file_left_out_of_the_digests():
    """No digested module (nor zith/char/sweep.py) names a left-out spec file, and none calls a
    function of zith/spec.py that reads one (the width goals, the SDC)."""
    import ast
    stems = {name.removesuffix(".json") for name in LEFT_OUT}
    modules = set(sweep.COMMON_CODE) | {m for code in sweep.CODE.values() for m in code} | {"zith/char/sweep.py"}
    trees = {m: ast.parse((catalogue.ROOT / m).read_text()) for m in modules}
    readers = _spec_readers(trees.pop("zith/spec.py"), stems)
    assert readers, "zith/spec.py reads none of the left-out files: this test looks at the wrong names"
    for module, tree in trees.items():
        assert not _spec_readers(tree, stems), module
        called = {n.attr for n in ast.walk(tree) if isinstance(n, ast.Attribute)}
        assert not called & readers, (module, called & readers)


def test_a_changed_reason_runs_no_job_again_and_a_changed_value_does():
    data = {"x": {"value": 1, "why": "a"}, "y_why": "b", "z": [{"why": "c", "value": 2}]}
    same = {"x": {"value": 1, "why": "another"}, "y_why": "d", "z": [{"why": "e", "value": 2}]}
    assert sweep.without_reasons(data) == sweep.without_reasons(same) == {"x": {"value": 1}, "z": [{"value": 2}]}
    assert sweep.without_reasons(dict(data, x={"value": 3, "why": "a"})) != sweep.without_reasons(data)


def test_the_run_named_says_how_many_jobs_it_took_up_to_date():
    run = {"command": "python -m zith.char.sweep --workers 8", "commit": "abc1234", "workers": 8,
           "jobs_run": 4, "jobs_up_to_date": 320}
    assert sweep.run_text(run) == ("`python -m zith.char.sweep --workers 8` at commit abc1234 (8 workers, 4 jobs "
                                   "run, 320 taken up to date from an earlier run with the same inputs)")
    assert sweep.run_text(dict(run, jobs_run=324, jobs_up_to_date=0)).endswith("(8 workers, 324 jobs run)")
    assembled = {"command": "python -m zith.char.sweep --assemble", "commit": "abc1234", "workers": None}
    assert sweep.run_text(assembled) == "`python -m zith.char.sweep --assemble` at commit abc1234 (jobs run by `--job`)"
