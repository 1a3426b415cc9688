"""Benchmark of the characteriser: core-seconds per cell and corner at the default corners, against
spec/char.json's cost goal; with --finer, the method's largest deviation per entry type from a run
with 16 times finer steps (spec/char.json finer_step) at the finer_step_points of the first default
corner, leakage included (the test of that check refines the leakage walk of one cell only).

    python -m zith.char.bench --netlists DIR [--processes N] [--finer] [CELL ...]     (make bench-char)

A benchmark, not a test: seconds depend on the machine and on what else runs on it. `make bench-char`
extracts every catalogue cell afresh (zith.signoff.pex, into build/char/bench_pex/<cell>/, one cell
after another) and then runs this on those netlists (DIR/<cell>/<cell>.pex.spice): each cell is
characterised at each default corner in its own pool, in a fresh run folder (build/char/bench). A
cell's cost at a corner is the core-seconds (user + system) of its ngspice processes there, from the
cost ledger (zith.cost), plus its extraction (the kpex runs of this run, $ZITH_RUN, charged to the
cell in the ledger) divided over the corners, plus an equal share of this process's own time at that
corner (reading waveforms, building tables). Written to build/char/bench/bench.json.
"""
import json
import os
import resource
import shutil
import time
from pathlib import Path

from zith import catalogue, cli, cost, pool, spec, ZithError
from zith.char import characterise, compare, ngspice
from zith.netlist import extracted

WORKER = "bench"


def _own_seconds() -> float:
    used = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime


def _ledger_lines() -> list:
    path = cost.ENTRIES / f"{os.getpid()}.jsonl"
    return path.read_text().splitlines() if path.exists() else []


def _charged(lines: list) -> dict:
    """{subject: core-seconds} of ledger lines."""
    found = {}
    for line in lines:
        entry = json.loads(line)
        found[entry["subject"]] = found.get(entry["subject"], 0.0) + entry["core_s"]
    return found


def extraction_core_s(cells: list) -> dict:
    """{cell: core-seconds} of the kpex runs of this run ($ZITH_RUN) charged to each cell in the cost
    ledger: `make bench-char` extracts every cell just before it runs this module."""
    found = {}
    for entry in cost.entries():
        if entry["run"] == cost.run_id() and entry["tool"] == "kpex" and entry["subject"] in cells:
            found[entry["subject"]] = found.get(entry["subject"], 0.0) + entry["core_s"]
    missing = [c for c in cells if c not in found]
    if missing:
        raise ZithError(f"no extraction of {', '.join(missing)} in the cost ledger of run {cost.run_id()}: "
                        f"run `make bench-char`, which extracts the cells first")
    return found


def netlists_in(folder: Path, cells: list) -> dict:
    """{cell: folder/<cell>/<cell>.pex.spice}, each of which must exist."""
    found = {c: extracted(c, folder) for c in cells}
    missing = [str(p) for p in found.values() if not p.exists()]
    if missing:
        raise ZithError(f"no extracted netlist {', '.join(missing)}: run `make bench-char`")
    return found


def measure(cells: list, corners: list, processes: int, netlists: dict, extraction: dict) -> dict:
    """{cell: {corner: core-seconds by part}, "_wall_s": {corner: s}} on `netlists` ({cell: path});
    `extraction` gives each cell's extraction core-seconds."""
    shutil.rmtree(ngspice.run_folder(WORKER), ignore_errors=True)
    table = {}
    for corner in corners:
        mark, own, started = len(_ledger_lines()), _own_seconds(), time.monotonic()
        characterise.characterise_cells(cells, netlists, [corner], worker=WORKER, processes=processes)
        wall = time.monotonic() - started
        ngspice_s = _charged(_ledger_lines()[mark:])
        python_share = (_own_seconds() - own) / len(cells)
        for cell in cells:
            parts = {"ngspice": ngspice_s.get(cell, 0.0),
                     "extraction": extraction.get(cell, 0.0) / len(corners),
                     "python": python_share}
            table.setdefault(cell, {})[corner] = {**{k: round(v, 1) for k, v in parts.items()},
                                                  "core_s": round(sum(parts.values()), 1)}
        table.setdefault("_wall_s", {})[corner] = round(wall, 1)
    return table


def finer_deviations(cells: list, processes: int, netlists: dict) -> dict:
    """{entry type: (largest |relative deviation|, where, method value, refined value)} of the
    method against characterise.finer at the finer_step_points of the first default corner, on
    `netlists` ({cell: path})."""
    corner, points = spec.default_corners()[0], [tuple(p) for p in spec.value("char", "finer_step_points")]
    jobs = [characterise.Job(c, netlists[c], corner, ngspice.run_folder(WORKER, kind, c, corner),
                             points=points, refined=kind == "refined")
            for kind in ("method", "refined") for c in cells]
    results = characterise.characterise_many(jobs, processes)
    worst = {}
    for method, refined in zip(results[:len(cells)], results[len(cells):]):
        for kind, where, u, v in compare.refinement_pairs(method, refined):
            deviation = abs(u - v) / abs(v) if v else float("inf") if u else 0.0
            if deviation >= worst.get(kind, (-1,))[0]:
                worst[kind] = (deviation, where, u, v)
    return worst


def main(argv=None) -> int:
    ap = cli.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="catalogue cell names (default: all)")
    ap.add_argument("--processes", type=int, default=None, help="ngspice at once (default: one per core)")
    ap.add_argument("--finer", action="store_true", help="the finer-step deviations instead of the cost")
    ap.add_argument("--netlists", type=Path, required=True,
                    help="the folder of the extractions, <DIR>/<cell>/<cell>.pex.spice (make bench-char's)")
    args = ap.parse_args(argv)
    cells, corners = args.cells or catalogue.names(), spec.default_corners()
    for cell in cells:
        catalogue.cell_json(cell)
    processes = args.processes or pool.cores()
    netlists = netlists_in(args.netlists, cells)
    if args.finer:
        for kind, (deviation, where, u, v) in sorted(finer_deviations(cells, processes, netlists).items()):
            print(f"{kind:<16}{100 * deviation:8.3f} %  {where}: {u:.6g} vs finer {v:.6g}")
        return 0
    table = measure(cells, corners, processes, netlists, extraction_core_s(cells))
    goal = spec.value("char", "cost_goal_core_s")
    print(f"{'cell':<16}" + "".join(f"{c:>16}" for c in corners) + "   (core-s: ngspice + extraction share + Python share)")
    for cell in cells:
        print(f"{cell:<16}" + "".join(f"{table[cell][c]['core_s']:>16.1f}" for c in corners))
    mean = sum(table[c][k]["core_s"] for c in cells for k in corners) / (len(cells) * len(corners))
    walls = ", ".join(f"{c} {table['_wall_s'][c]:.0f} s" for c in corners)
    print(f"mean {mean:.1f} core-s per cell and corner (goal {goal}: {'met' if mean <= goal else 'NOT met'}); "
          f"wall {walls} on {processes} process(es)")
    out = ngspice.run_folder(WORKER) / "bench.json"
    out.write_text(json.dumps({"processes": processes, "cores": pool.cores(), "goal_core_s": goal,
                               "mean_core_s": round(mean, 1), "cells": table}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
