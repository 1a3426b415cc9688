"""Benchmark of the layout generator: per cell, the seconds it takes on one core against the goal
(spec/generator.json generation_goal_s), the solver's conflicts and the width it reaches, beside its
width goal and the kit cell that goal is scaled from (spec/widths.json), with that cell's width from
the kit's LEF.

    python -m zith.pcell.bench [CELL ...]          (make bench)

A benchmark, not a test: seconds depend on the machine.  Each cell is generated in a fresh process
pinned to one core, so that cells do not share caches and the figure is one core's.
"""
import json
import os
import re
import sys
import tempfile
import time
from pathlib import Path

from zith import ZithError, catalogue, cli, cost, kit, spec
from zith.pcell import generate
from zith.template import load


def kit_sites(kit_cell: str) -> int:
    """A kit cell's width in sites, from the kit's LEF."""
    body = re.search(rf"^MACRO {re.escape(kit_cell)}\n(.*?)^END {re.escape(kit_cell)}\b",
                     kit.stdcell_lef().read_text(), re.S | re.M)
    if body is None:
        raise ZithError(f"the kit's LEF has no cell {kit_cell} (spec/widths.json kit_reference)")
    width = float(re.search(r"SIZE\s+([\d.]+)\s+BY", body.group(1)).group(1))
    return round(width * 1000 / load().site_width)


def reference_text(name: str) -> str:
    """'sg13g2_nand4_1 6' for a goal scaled from a kit cell, '-' for one without."""
    ref = spec.width_reference(name)
    return f"{ref} {kit_sites(ref)}" if ref else "-"


def measure(name: str, out_dir: Path) -> dict:
    gds = out_dir / f"{name}.gds"
    core = str(min(os.sched_getaffinity(0)))
    start = time.perf_counter()
    cost.run(["taskset", "-c", core, sys.executable, "-m", "zith.pcell.generate", name, "--out", str(gds)],
             name, cwd=catalogue.ROOT, check=True, capture_output=True)
    seconds = time.perf_counter() - start
    found = json.loads(generate.report_path(gds).read_text())
    return {"cell": name, "seconds": round(seconds, 1), "conflicts": found["conflicts"], "sites": found["sites"],
            "goal_sites": spec.width_goal(name), "proved_narrower": found["proved_narrower"],
            "attempts": len(found["attempts"]), "order": found["order"]}


def main(argv=None) -> int:
    ap = cli.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="*", help="catalogue cell names (default: all)")
    args = ap.parse_args(argv)
    goal_s = spec.value("generator", "generation_goal_s")
    print(f"time goal {goal_s:g} s a cell on one core (spec/generator.json generation_goal_s); "
          "goal: the width goal in sites (spec/widths.json)")
    print(f"{'cell':<16}{'seconds':>9}{'conflicts':>11}{'sites':>7}{'goal':>6}  {'kit reference, sites':<22}"
          "narrower widths")
    with tempfile.TemporaryDirectory() as tmp:
        for name in args.cells or catalogue.names():
            m = measure(name, Path(tmp))
            proved = "proved unroutable" if m["proved_narrower"] else "not all proved"
            over = f"; {m['seconds'] - goal_s:.1f} s over the time goal" if m["seconds"] > goal_s else ""
            print(f"{m['cell']:<16}{m['seconds']:>9.1f}{m['conflicts']:>11}{m['sites']:>7}{m['goal_sites'] or '-':>6}"
                  f"  {reference_text(name):<22}{proved} ({m['attempts']} rows tried; order {m['order']}){over}",
                  flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
