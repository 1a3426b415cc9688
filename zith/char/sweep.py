"""`make sweep`: every catalogue cell at every corner of spec/corners.json's sweep (five processes at
-40, 27, 125 and 150 C), as independent jobs of one cell, one corner and one bench each:

    liberty    the cell characterised (zith.char.characterise) on its extracted netlist;
    hold       (state-holding cells) both held states against the stated disturbance current over the
               stated interval, and the largest DC current each withstands (zith.char.hold);
    null       (state-holding cells) the state after the return to NULL, every DATA wave in every
               order (zith.char.hysteresis.return_to_null);
    vmin       (state-holding cells) the lowest supply at which hysteresis still holds, by bisection
               (zith.char.hysteresis.lowest_holding_supply); compared, never a pass mark;
    vmin_kit   the same bench on the kit-built equivalent (cell.json kit_equivalent);
    loads      delays against load at spec/sweep.json's load_plot_corner, ours and the kit-built
               equivalent's, both on their schematic netlists (as the datasheet's kit comparison).

Every job runs on the cell's extracted netlist as `make pex` wrote it (build/pex/<cell>/, zith.signoff.pex;
`make sweep` makes it first), copied into the sweep's folder (build/sweep/pex/<cell>/) by `prepare`: the
sweep extracts nothing itself. Each job has a run folder of its own (build/sweep/runs/<kind>/<cell>/<corner>) and runs one ngspice
at a time; a pool of worker processes runs as many jobs at once. A job's result
(build/sweep/jobs/<kind>/<cell>/<corner>.json) records the digest of everything it was made from (its
netlist, cell.json, spec/, the benches' code and the corner), and a rerun skips every job whose digest
has not changed. A line per job done says how many are done out of how many, and the slowest so far.
Then the results are assembled: a results file per cell (build/sweep/cells/<cell>.json, committed by
`make regen` as cells/<cell>/sweep.json) and the cross-cell table build/sweep/summary.md. The Liberty
of each corner (build/sweep/zith_<corner>.lib) is written from the Liberty jobs' results by the views
stage, `python -m zith.views.liberty --sweep build/sweep` (make sweep runs it after this).

    python -m zith.char.sweep --workers 8           # prepare, every job, assemble
    python -m zith.char.sweep --list                # the job ids, one a line
    python -m zith.char.sweep --prepare             # the netlists only (once, before --job)
    python -m zith.char.sweep --job hold/zith_th22_1/ss_1p08V_150C
    python -m zith.char.sweep --assemble            # from the job results present; names what is missing
"""
import hashlib
import inspect
import json
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from zith import catalogue, cli, pool, provenance, spec, ZithError
from zith.catalogue import BUILD, ROOT
from zith.char import characterise, hold, hysteresis, kit_built
from zith.files import write_aside
from zith.netlist import extracted

OUT = BUILD / "sweep"
KINDS = ("liberty", "hold", "null", "vmin", "vmin_kit", "loads")
STATE_KINDS = ("hold", "null", "vmin", "vmin_kit")      # only cells that hold state
# the code each kind of job's figures come from (with the source of its bench function in this module,
# bench_source): a change there makes the jobs of those kinds run again; the assembly and the reports
# of this module make none
COMMON_CODE = ("zith/logic.py", "zith/spec.py", "zith/catalogue.py", "zith/cli.py", "zith/kit.py",
               "zith/netlist.py", "zith/char/deck.py", "zith/char/ngspice.py")
CHARACTERISER = ("zith/char/characterise.py", "zith/char/benches.py", "zith/char/waveform.py",
                 "zith/libertyfile.py")
HYSTERESIS = ("zith/char/hysteresis.py", "zith/char/hold.py")
CODE = {"liberty": CHARACTERISER, "loads": CHARACTERISER + ("zith/char/kit_built.py",),
        "hold": ("zith/char/hold.py",), "null": HYSTERESIS, "vmin": HYSTERESIS,
        "vmin_kit": HYSTERESIS + CHARACTERISER + ("zith/char/kit_built.py",)}


class SweepError(ZithError, RuntimeError):
    """A job or its assembly cannot give its figures (a missing netlist or result, a failed run)."""


@dataclass(frozen=True)
class SweepJob:
    kind: str
    cell: str
    corner: str

    @property
    def id(self) -> str:
        return f"{self.kind}/{self.cell}/{self.corner}"


def parse_job(text: str) -> SweepJob:
    parts = text.strip().split("/")
    if len(parts) != 3 or parts[0] not in KINDS:
        raise SweepError(f"job id {text!r} is not <kind>/<cell>/<corner> with kind one of {KINDS}")
    kind, cell, corner = parts
    if cell not in catalogue.names():
        raise SweepError(f"job id {text!r}: no cell {cell!r} in {catalogue.CELLS}")
    if corner not in spec.sweep_corners():
        raise SweepError(f"job id {text!r}: {corner!r} is not a sweep corner of spec/corners.json")
    job = SweepJob(kind, cell, corner)
    if job not in jobs([cell], [corner]):
        raise SweepError(f"job id {text!r} is no job of the sweep (`--list` gives them)")
    return job


# ------------------------------------------------------------------ the jobs

def holds_state(cell: str) -> bool:
    return "statetable" in catalogue.cell(cell)


def load_plot_corner() -> str:
    return spec.value("sweep", "load_plot_corner")


def jobs(cells: list = None, corners: list = None, kinds: list = None) -> list:
    """Every job of the sweep in a fixed order: by corner, then cell, then kind."""
    cells = cells or catalogue.names()
    corners = corners or list(spec.sweep_corners())
    kinds = kinds or list(KINDS)
    found = []
    for corner in corners:
        for cell in cells:
            for kind in kinds:
                if kind in STATE_KINDS and not holds_state(cell):
                    continue
                if kind == "loads" and corner != load_plot_corner():
                    continue
                found.append(SweepJob(kind, cell, corner))
    return found


def run_dir(job: SweepJob, out: Path) -> Path:
    return Path(out) / "runs" / job.kind / job.cell / job.corner


def result_path(job: SweepJob, out: Path) -> Path:
    return Path(out) / "jobs" / job.kind / job.cell / f"{job.corner}.json"


def extracted_netlist(cell: str, out: Path) -> Path:
    return extracted(cell, Path(out) / "pex")


def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def _files_digest(paths) -> str:
    h = hashlib.sha256()
    for path in sorted(paths):
        h.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    return h.hexdigest()


def code_digest(kind: str) -> str:
    return _files_digest(ROOT / name for name in COMMON_CODE + CODE[kind])


def without_reasons(data):
    """JSON data with every reason ("why", "..._why") left out: a reason changes no figure."""
    if isinstance(data, dict):
        return {k: without_reasons(v) for k, v in data.items() if k != "why" and not k.endswith("_why")}
    if isinstance(data, list):
        return [without_reasons(v) for v in data]
    return data


# spec files no figure comes from: the CI's own choices (its budgets, how sign-off runs are batched),
# the library plan (what is owed), the width goals (what a layout is judged by), the vector
# simulations' settings and the blocks' SDC (tests and flows that make no figure of a job); the
# generator's and the template's choices reach a figure only through the layout, whose extracted
# netlist is digested itself
NO_FIGURE_SPECS = ("ci.json", "plan.json", "widths.json", "sim.json", "sdc.json", "generator.json",
                   "template.json")


def figure_specs(folder: Path = ROOT / "spec") -> list:
    """The spec files a job's figures may come from."""
    return [p for p in Path(folder).glob("*.json") if p.name not in NO_FIGURE_SPECS]


def _json_digest(paths) -> str:
    return _sha("\n".join(f"{p.name} {json.dumps(without_reasons(json.loads(p.read_text())), sort_keys=True)}"
                          for p in sorted(paths)).encode())


def inputs_digest(job: SweepJob, out: Path) -> str:
    """What the job's figures are made from: its netlist, its cell's data and CDL, spec/ (reasons
    left out), the code, its bench, the corner. A missing netlist is an error (run --prepare)."""
    netlist = extracted_netlist(job.cell, out)
    if not netlist.exists():
        raise SweepError(f"{job.id}: no extracted netlist {netlist}: run `python -m zith.char.sweep "
                         f"--prepare` (make sweep does)")
    folder = catalogue.CELLS / job.cell
    parts = [job.id, json.dumps(spec.corner(job.corner), sort_keys=True), _sha(netlist.read_bytes()),
             _json_digest([folder / "cell.json"]), _files_digest(folder.glob("*.cdl")),
             _json_digest(figure_specs()), code_digest(job.kind),
             bench_source(job.kind)]
    return _sha("\n".join(parts).encode())


# ------------------------------------------------------------------ the benches of one job

def _process_and_temperature(corner: str) -> tuple:
    entry = spec.sweep_corners()[corner]
    return entry["process"], entry["temperature"]


def _liberty(job: SweepJob, netlist: Path, folder: Path) -> dict:
    task = characterise.Job(job.cell, netlist, job.corner, folder)
    return characterise.characterise_many([task], processes=1)[0]


def _hold(job: SweepJob, netlist: Path, folder: Path) -> dict:
    process, temperature = _process_and_temperature(job.corner)
    kept, withstood = {}, {}
    for state in hold.STATES:
        run = hold.hold_run(netlist, job.cell, process, temperature, state, folder / f"hold_{state}")
        kept[state] = not run["lost"]
        withstood[state] = hold.max_disturbance(netlist, job.cell, process, temperature, state,
                                                folder / f"imax_{state}")
    return {"kept": kept, "max_disturbance_A": withstood}


def _null(job: SweepJob, netlist: Path, folder: Path) -> dict:
    return hysteresis.return_to_null(netlist, job.cell, job.corner, folder)


def _vmin(job: SweepJob, netlist: Path, folder: Path) -> dict:
    return hysteresis.lowest_holding_supply(netlist, job.cell, job.corner, folder)


def kit_state_net(cell: str) -> str:
    entry = catalogue.cell(cell).get("kit_equivalent") or {}
    if "state_net" not in entry:
        raise SweepError(f"{cell}: cell.json kit_equivalent names no state_net (the kit-built "
                         f"equivalent's state node, where the hold benches draw their current)")
    return entry["state_net"]


def _vmin_kit(job: SweepJob, netlist: Path, folder: Path) -> dict:
    kit_netlist = kit_built.write_netlist(catalogue.cell(job.cell), folder / "netlist")
    return hysteresis.lowest_holding_supply(kit_netlist, job.cell, job.corner, folder,
                                            subckt=kit_built.subckt_name(job.cell),
                                            state_net=kit_state_net(job.cell))


def load_row(corner: str) -> list:
    """The (slew index, load index) points of the delay-against-load plot."""
    slew = spec.value("sweep", "load_plot_slew_index")
    return [(slew, j) for j in range(len(characterise.conventions(corner)["loads"]))]


def _loads(job: SweepJob, netlist: Path, folder: Path) -> dict:
    """Ours and the kit-built equivalent on their schematic netlists (the kit has none extracted of
    the equivalent), so that the two stand on the same footing."""
    kit_netlist = kit_built.write_netlist(catalogue.cell(job.cell), folder / "netlist")
    points = load_row(job.corner)
    ours = characterise.Job(job.cell, catalogue.cdl(job.cell), job.corner, folder / "ours", points=points)
    kit = characterise.Job(job.cell, kit_netlist, job.corner, folder / "kit",
                           subckt=kit_built.subckt_name(job.cell), points=points)
    found_ours, found_kit = characterise.characterise_many([ours, kit], processes=1)
    return {"description": kit_built.description(catalogue.cell(job.cell)), "ours": found_ours, "kit": found_kit}


BENCHES = {"liberty": _liberty, "hold": _hold, "null": _null, "vmin": _vmin,
           "vmin_kit": _vmin_kit, "loads": _loads}
BENCH_HELPERS = (_process_and_temperature, kit_state_net, load_row)


def bench_source(kind: str) -> str:
    """The source of a job kind's bench in this module and of the helpers the benches call."""
    return "\n".join(inspect.getsource(f) for f in (BENCHES[kind],) + BENCH_HELPERS)


def read_result(job: SweepJob, out: Path) -> dict:
    """The job's stored result ({"job", "inputs", "seconds", "result"}), or None if there is none."""
    path = result_path(job, out)
    if not path.exists():
        return None
    try:
        stored = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise SweepError(f"{path}: not a job result ({e}); remove it to run the job again") from e
    if not isinstance(stored, dict) or stored.get("job") != job.id or "result" not in stored:
        raise SweepError(f"{path}: not the result of {job.id}; remove it to run the job again")
    return stored


def up_to_date(job: SweepJob, out: Path, digest: str = None) -> bool:
    """The job's stored result was made from today's inputs (`digest`: inputs_digest, if known)."""
    stored = read_result(job, out)
    return stored is not None and stored.get("inputs") == (digest or inputs_digest(job, out))


def run_job(job: SweepJob, out: Path = OUT) -> tuple:
    """(job id, seconds, ran?): the job's bench unless its stored result has today's digest."""
    digest = inputs_digest(job, out)
    if up_to_date(job, out, digest):
        return job.id, 0.0, False
    started = time.monotonic()
    folder = run_dir(job, out)
    folder.mkdir(parents=True, exist_ok=True)
    result = BENCHES[job.kind](job, extracted_netlist(job.cell, out), folder)
    seconds = round(time.monotonic() - started, 1)
    path = result_path(job, out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"job": job.id, "inputs": digest, "seconds": seconds, "result": result},
                               indent=1) + "\n")
    return job.id, seconds, True


# ------------------------------------------------------------------ preparing and running them all

def prepare(netlists: dict, out: Path = OUT) -> dict:
    """{cell: the sweep's copy of its extracted netlist, out/pex/<cell>/<cell>.pex.spice}: each of
    `netlists` ({cell: path}, the extractions `make pex` wrote) copied there where the copy differs.
    The jobs read and digest that copy, so a later `make pex` changes nothing under a running sweep,
    and `--job` runs elsewhere read the same netlist."""
    found = {}
    for cell, source in netlists.items():
        source = Path(source)
        if not source.exists():
            raise SweepError(f"{cell}: no extracted netlist at {source}: run `make pex`")
        copy = extracted_netlist(cell, out)
        if not (copy.exists() and copy.read_bytes() == source.read_bytes()):
            copy.parent.mkdir(parents=True, exist_ok=True)
            write_aside(copy, lambda part: part.write_bytes(source.read_bytes()))
        found[cell] = copy
    return found


class Progress:
    """A line per job done: done out of total, the job's seconds (or that it was up to date, or
    failed), the slowest so far."""

    def __init__(self, total: int, report):
        self.total, self.report = total, report
        self.done, self.ran, self.slowest = 0, 0, (0.0, "none yet")

    def tick(self, job_id: str, seconds: float, ran: bool, failed: str = None):
        self.done += 1
        self.ran += ran
        if seconds > self.slowest[0]:
            self.slowest = (seconds, job_id)
        what = f"FAILED: {failed}" if failed else f"{seconds:.1f} s" if ran else "up to date"
        self.report(f"[sweep {self.done}/{self.total}] {job_id}: {what} "
                    f"(slowest so far {self.slowest[0]:.1f} s: {self.slowest[1]})")


def _work(job: SweepJob) -> int:
    """A rough cost, to start the longest first: a Liberty before the short benches."""
    return {"liberty": 0, "loads": 1, "vmin": 2, "vmin_kit": 2, "null": 3, "hold": 4}[job.kind]


def run_all(todo: list, out: Path = OUT, workers: int = None, report=print) -> dict:
    """Run every job of `todo`, `workers` at once (default: the cores this process may use), each
    in a worker process of its own; returns {"ran", "skipped", "failed": {id: error}, "slowest",
    "seconds"}. A failed job does not stop the others."""
    workers = max(1, workers or pool.cores())
    progress = Progress(len(todo), report)
    failed = {}
    started = time.monotonic()
    ordered = sorted(todo, key=_work)
    with ProcessPoolExecutor(max_workers=workers,
                             mp_context=multiprocessing.get_context("spawn")) as executor:
        futures = {executor.submit(run_job, job, out): job for job in ordered}
        for future in as_completed(futures):
            job = futures[future]
            try:
                job_id, seconds, ran = future.result()
            except Exception as e:          # a failed job is reported with the others at the end
                failed[job.id] = f"{type(e).__name__}: {e}".splitlines()[0]
                progress.tick(job.id, 0.0, False, failed[job.id])
                continue
            progress.tick(job_id, seconds, ran)
    return {"ran": progress.ran, "skipped": len(todo) - progress.ran - len(failed), "failed": failed,
            "slowest": progress.slowest, "seconds": round(time.monotonic() - started, 1)}


# ------------------------------------------------------------------ assembling the results

def results_of(todo: list, out: Path) -> dict:
    """{job: stored result} of every job, each current with its inputs; one error naming every job
    whose result is missing or out of date."""
    found, missing = {}, []
    for job in todo:
        stored = read_result(job, out)
        if stored is None or stored["inputs"] != inputs_digest(job, out):
            missing.append(job.id)
        else:
            found[job] = stored["result"]
    if missing:
        raise SweepError(f"{len(missing)} job result(s) missing or out of date (run them): "
                         + ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else ""))
    return found


def worst_edge(result: dict, point: tuple) -> tuple:
    """(delay, 'A->Y rise') of the slowest arc edge of a characterisation result at table point
    (slew index, load index)."""
    i, j = point
    edges = [(arc[f"cell_{edge}"][i][j], f"{arc['related_pin']}->{arc['output']} {edge}")
             for arc in result["arcs"] for edge in ("rise", "fall") if arc[f"cell_{edge}"][i][j] is not None]
    if not edges:
        raise SweepError(f"{result['cell']}: no arc edge at table point {point}")
    return max(edges, key=lambda e: e[0])


def highest_supply(entries: dict) -> tuple:
    """(corner, vmin entry) of the worst lowest-holding-supply among {corner: entry}: the highest,
    where a supply that holds nowhere up to the corner's own (vdd_min_V None) is worse than any."""
    def badness(item):
        v = item[1]["vdd_min_V"]
        return float("inf") if v is None else v
    return max(entries.items(), key=badness)


def lowest_current(entries: dict) -> tuple:
    """(corner, amps) of the smallest largest-withstood-current among {corner: amps}."""
    return min(entries.items(), key=lambda item: item[1])


def sources(cells: list = None) -> list:
    """The files the sweep's figures of `cells` (default: every catalogue cell) come from
    (zith.provenance): what make's database reaches from the layouts and the extractions (the
    sweep's own extraction is `make pex`'s), the zith modules this module imports, and the spec files
    a figure may come from."""
    return provenance.sources(("sweep", "pex"), ["zith.char.sweep"],
                              [str(p.relative_to(ROOT)) for p in figure_specs()], cells or catalogue.names())


def run_commit(cells: list) -> str:
    """The commit a sweep run states (zith.provenance.commit_of): HEAD when it holds every source of
    the cells' figures, else HEAD and '-dirty'; None without git."""
    return provenance.commit_of(sources(cells))


def corner_figures(cell: str, corner: str, by_kind: dict) -> dict:
    """The figures of one cell at one corner from its job results {kind: result}."""
    entry = spec.sweep_corners()[corner]
    delay, edge = worst_edge(by_kind["liberty"], tuple(spec.value("sweep", "delay_point")))
    figures = {"process": entry["process"], "temperature": entry["temperature"],
               "voltage": entry["voltage"], "worst_delay_ns": delay, "worst_edge": edge}
    if holds_state(cell):
        cases = by_kind["null"]["cases"]
        figures["hold"] = by_kind["hold"]
        figures["return_to_null"] = {"cases": len(cases),
                                     "failures": [_null_failure(c) for c in cases if not c["ok"]]}
        figures["vmin"] = {"ours": _vmin_entry(by_kind["vmin"]), "kit": _vmin_entry(by_kind["vmin_kit"])}
    return figures


def cell_results(cell: str, found: dict, run: dict) -> dict:
    """The results file of one cell (the form cells/<cell>/sweep.json holds, zith.views.plots and
    zith.views.datasheet read) from every job result {job: result}."""
    point = tuple(spec.value("sweep", "delay_point"))
    by_corner = {}
    for job, result in found.items():
        if job.cell == cell:
            by_corner.setdefault(job.corner, {})[job.kind] = result
    conv = next(iter(by_corner.values()))["liberty"]["conventions"]
    out = {"cell": cell, "run": run,
           "processes": list(spec.load("corners")["sweep"]["processes"]),
           "temperatures": list(spec.load("corners")["sweep"]["temperatures"]),
           "delay_point": {"index": list(point), "slew_ns": conv["slews"][point[0]],
                           "load_pf": conv["loads"][point[1]]},
           "corners": {name: corner_figures(cell, name, by_corner[name]) for name in spec.sweep_corners()}}
    corner = load_plot_corner()
    loads, row = by_corner[corner]["loads"], load_row(corner)
    out["loads"] = {"corner": corner, "slew_index": row[0][0], "slew_ns": conv["slews"][row[0][0]],
                    "netlists": "schematic", "loads_pf": list(conv["loads"]),
                    "ours_ns": [worst_edge(loads["ours"], p)[0] for p in row],
                    "kit_ns": [worst_edge(loads["kit"], p)[0] for p in row],
                    "kit": loads["description"]}
    return out


def corner_differences(committed: dict, fresh: dict) -> list:
    """Where a fresh run's figures of one cell at one corner leave the committed ones: the delay
    beyond spec/limits.json's recharacterisation tolerance, a largest withstood current by more than
    spec/hold.json's DC step, a lowest holding supply by more than spec/sweep.json's resolution, or
    any verdict (kept, return-to-NULL failures, the edge, where the bisection ended) changed."""
    found = []
    delay = spec.tolerance("recharacterisation")
    if not delay.allows(fresh["worst_delay_ns"], committed["worst_delay_ns"]):
        found.append(f"worst-edge delay {fresh['worst_delay_ns']:.4f} ns, committed {committed['worst_delay_ns']:.4f}")
    for key in ("process", "temperature", "voltage", "worst_edge"):
        if fresh[key] != committed[key]:
            found.append(f"{key} {fresh[key]!r}, committed {committed[key]!r}")
    if ("hold" in fresh) != ("hold" in committed):
        return found + ["the state benches are in one and not the other"]
    if "hold" not in fresh:
        return found
    step = spec.value("hold", "dc_step_A")
    for state, kept in fresh["hold"]["kept"].items():
        if committed["hold"]["kept"].get(state) != kept:
            found.append(f"held {state} {'kept' if kept else 'lost'}, committed otherwise")
        amps, was = fresh["hold"]["max_disturbance_A"][state], committed["hold"]["max_disturbance_A"][state]
        if abs(amps - was) > step * (1 + 1e-9):
            found.append(f"largest withstood current of held {state} {amps:.4g} A, committed {was:.4g}")
    if fresh["return_to_null"] != committed["return_to_null"]:
        found.append(f"return to NULL {fresh['return_to_null']}, committed {committed['return_to_null']}")
    resolution = spec.value("sweep", "vmin_resolution_V")
    for who in ("ours", "kit"):
        now, was = fresh["vmin"][who], committed["vmin"][who]
        flags = ("holds_at_supply", "holds_at_floor")
        if any(now[f] != was[f] for f in flags) or (now["vdd_min_V"] is None) != (was["vdd_min_V"] is None):
            found.append(f"lowest holding supply ({who}) {now}, committed {was}")
        elif now["vdd_min_V"] is not None and abs(now["vdd_min_V"] - was["vdd_min_V"]) > resolution * (1 + 1e-9):
            found.append(f"lowest holding supply ({who}) {now['vdd_min_V']:.4f} V, committed {was['vdd_min_V']:.4f}")
    return found


def _null_failure(case: dict) -> str:
    return f"wave {'+'.join(case['wave'])} returned {'>'.join(case['order'])}: {case['problem']}"


VMIN_KEYS = ("vdd_min_V", "bracket_V", "steps", "resolution_V", "holds_at_supply", "holds_at_floor")


def _vmin_entry(found: dict) -> dict:
    missing = [k for k in VMIN_KEYS if k not in found]
    if missing:
        raise SweepError(f"a lowest-supply result lacks {missing}")
    return {k: found[k] for k in VMIN_KEYS}


def _volts(entry: dict) -> str:
    v = entry["vdd_min_V"]
    if v is None:
        return "none up to its supply"
    return f"≤ {v:.3f}" if entry["holds_at_floor"] else f"{v:.3f}"


def run_text(run: dict) -> str:
    """'`python -m zith.char.sweep --workers 8` at commit abc1234 (8 workers, 324 jobs run)': the run
    that made the figures, and how many of its jobs it took up to date from an earlier run."""
    jobs = ""
    if "jobs_run" in run:
        jobs = f", {run['jobs_run']} jobs run"
        if run["jobs_up_to_date"]:
            jobs += f", {run['jobs_up_to_date']} taken up to date from an earlier run with the same inputs"
    workers = "jobs run by `--job`" if run["workers"] is None else f"{run['workers']} workers"
    return f"{provenance.run_phrase(run['command'], run['commit'])} ({workers}{jobs})"


def summary_text(cells: dict, run: dict) -> str:
    """build/sweep/summary.md: the lowest holding supply of every state-holding cell and its
    kit-built equivalent per temperature, the worst process named; the hold and return-to-NULL
    verdicts counted. Compared, never a pass mark."""
    temps = spec.load("corners")["sweep"]["temperatures"]
    lines = ["# Sweep summary", "",
             f"Made by {run_text(run)}. "
             "Every cell at five processes x four temperatures (spec/corners.json sweep). "
             "The lowest supply at which hysteresis still holds (both held states distinct and stable "
             "for spec/hold.json's interval under its disturbance current; zith.char.hysteresis) is "
             "compared here, never used as a pass mark: per temperature its worst (highest) value "
             "over the processes, with that process, for our cell and for the kit-built equivalent "
             "from the same bench. The stated current sets it more than the loop does: it is the supply "
             "at which the hold chains still carry that current, so it is highest where the devices "
             "are weakest (the cold corners), not where leakage is largest.", "",
             "## Lowest holding supply (V), worst process", "",
             "| cell | " + " | ".join(f"{t} C" for t in temps) + " |", "|---|" + "---|" * len(temps)]
    state_cells = [c for c in cells if "vmin" in next(iter(cells[c]["corners"].values()))]
    for cell in state_cells:
        for who, label in (("ours", cell), ("kit", f"kit-built {cell}")):
            row = []
            for t in temps:
                entries = {n: e["vmin"][who] for n, e in cells[cell]["corners"].items() if e["temperature"] == t}
                corner, worst = highest_supply(entries)
                row.append(f"{_volts(worst)} ({cells[cell]['corners'][corner]['process']})")
            lines.append(f"| {label} | " + " | ".join(row) + " |")
    lines += ["", "## Hold and return to NULL", "",
              "| cell | held states kept | return-to-NULL cases passed |", "|---|---|---|"]
    for cell in state_cells:
        entries = cells[cell]["corners"].values()
        kept = sum(v for e in entries for v in e["hold"]["kept"].values())
        states = sum(len(e["hold"]["kept"]) for e in entries)
        cases = sum(e["return_to_null"]["cases"] for e in entries)
        failed = sum(len(e["return_to_null"]["failures"]) for e in entries)
        lines.append(f"| {cell} | {kept} of {states} | {cases - failed} of {cases} |")
    lines += ["", "## Worst-edge delay (ns), slowest process", "",
              "| cell | " + " | ".join(f"{t} C" for t in temps) + " |", "|---|" + "---|" * len(temps)]
    for cell, data in cells.items():
        row = []
        for t in temps:
            entries = [e for e in data["corners"].values() if e["temperature"] == t]
            worst = max(entries, key=lambda e: e["worst_delay_ns"])
            row.append(f"{worst['worst_delay_ns']:.3f} ({worst['process']})")
        lines.append(f"| {cell} | " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def assemble(cells: list, out: Path = OUT, run: dict = None) -> dict:
    """Every cell's results file and summary.md from the stored job results (all of them must be
    there and current); returns {cell: results}."""
    out = Path(out)
    todo = jobs(cells)
    found = results_of(todo, out)
    # jobs run by --job elsewhere (a cluster's array): their results carry no workers count
    run = run or {"command": "python -m zith.char.sweep --assemble", "commit": run_commit(cells), "workers": None}
    per_cell = {cell: cell_results(cell, found, run) for cell in cells}
    folder = out / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for cell, data in per_cell.items():
        (folder / f"{cell}.json").write_text(json.dumps(data, indent=1) + "\n")
    (out / "summary.md").write_text(summary_text(per_cell, run))
    return per_cell


# ------------------------------------------------------------------ command line

def main(argv=None) -> int:
    parser = cli.ArgumentParser(prog="python -m zith.char.sweep", description=__doc__.split("\n")[0])
    parser.add_argument("--workers", type=int, default=None,
                        help="jobs at once, one ngspice each (default: the cores this process may use)")
    parser.add_argument("--cells", nargs="+", default=None, help="default: every catalogue cell")
    parser.add_argument("--out", default=str(OUT), help="the sweep's folder (default build/sweep)")
    what = parser.add_mutually_exclusive_group()
    what.add_argument("--list", action="store_true", help="print the job ids, one a line")
    what.add_argument("--prepare", action="store_true",
                      help="only copy the cells' extracted netlists (make pex's) into the sweep's folder")
    what.add_argument("--job", help="run one job (kind/cell/corner), skipped when up to date")
    what.add_argument("--assemble", action="store_true", help="only assemble the stored results")
    args = parser.parse_args(argv)
    out = Path(args.out)
    unknown = [c for c in args.cells or [] if c not in catalogue.names()]
    if unknown:
        parser.error(f"no cell {unknown} in {catalogue.CELLS}")
    cells = args.cells or catalogue.names()
    todo = jobs(cells)
    if args.list:
        print("\n".join(job.id for job in todo))
        return 0
    if args.job:
        job_id, seconds, ran = run_job(parse_job(args.job), out)
        print(f"{job_id}: {f'{seconds:.1f} s' if ran else 'up to date'}")
        return 0
    if args.assemble:
        assemble(cells, out)
        print(f"{out / 'summary.md'} written")
        return 0
    workers = args.workers or pool.cores()
    started = time.monotonic()
    prepare({cell: extracted(cell) for cell in cells}, out)
    print(f"sweep: {len(cells)} extracted netlist(s) ready in {time.monotonic() - started:.1f} s", flush=True)
    if args.prepare:
        return 0
    done = run_all(todo, out, workers, report=lambda line: print(line, flush=True))
    if done["failed"]:
        print(f"sweep: {len(done['failed'])} of {len(todo)} job(s) failed; their results are missing, "
              f"the others are kept (run again to retry only those):", file=sys.stderr)
        for job_id, error in done["failed"].items():
            print(f"  {job_id}: {error}", file=sys.stderr)
        return 1
    run = {"command": " ".join(["python -m zith.char.sweep"] + (argv if argv is not None else sys.argv[1:])),
           "commit": run_commit(cells), "workers": workers, "jobs_run": done["ran"], "jobs_up_to_date": done["skipped"]}
    assemble(cells, out, run)
    print(f"sweep: {len(todo)} jobs ({done['ran']} run, {done['skipped']} up to date) in "
          f"{time.monotonic() - started:.1f} s on {workers} worker(s); slowest job "
          f"{done['slowest'][0]:.1f} s ({done['slowest'][1]}); {out / 'summary.md'} written")
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
