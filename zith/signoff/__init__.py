"""Sign-off wrappers (DRC, LVS, XOR against kit cells, abutment), each returning a Verdict.

This module holds what the wrappers share: how a kit tool is run and logged, and small layout helpers.
"""
import math
import os
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from zith import catalogue, cli, cost, kit
from zith.files import write_aside


def kit_env() -> dict:
    """The environment for kit tools: the machine says PDK=sky130A, the kit needs its own name."""
    env = dict(os.environ)
    env["PDK"] = kit.KIT_NAME
    env["PDK_ROOT"] = str(kit.root().parent)
    return env


def run_kit_script(script: Path, args: list, run_dir: Path, log_name: str,
                   subject=cost.SHARED) -> int:
    """Run a kit Python script with an argument list; its output goes to run_dir/log_name, its
    core-seconds to `subject` (a cell or design, or a list of them that share it: cost.shares) in the
    cost ledger.

    The exit code is returned for the record only: the kit's scripts are judged by their reports.
    """
    run_dir.mkdir(parents=True, exist_ok=True)
    with open(run_dir / log_name, "w") as log:
        done = cost.run([sys.executable, str(script), *args], subject, cwd=run_dir, env=kit_env(),
                        stdout=log, stderr=subprocess.STDOUT, check=False)
    return done.returncode


def remove_stale(run_dir: Path, *patterns: str) -> None:
    """Delete reports of an earlier run so that only this run's reports can be judged."""
    for pattern in patterns:
        for old in run_dir.glob(pattern):
            old.unlink()


@lru_cache(maxsize=1)
def klayout_version() -> str:
    out = cost.run(["klayout", "-b", "-v"], cost.SHARED, capture_output=True, text=True, check=False)
    return out.stdout.strip() or "klayout (version unknown)"


def boundary_box(layout: db.Layout, cell: db.Cell) -> db.Box:
    """The cell's prBoundary box (its bounding box when it has none)."""
    li = layout.find_layer(*kit.layer("prBoundary.boundary"))
    if li is not None:
        box = cell.bbox(li)
        if not box.empty():
            return box
    return cell.bbox()


def copy_cell(source: db.Layout, name: str, target: db.Layout, new_name: str = None) -> db.Cell:
    """Copy cell `name` with its hierarchy from source into target, optionally under a new name."""
    if not source.has_cell(name):
        raise KeyError(f"no cell {name!r} in the layout read")
    if target.dbu != source.dbu and target.cells() == 0:
        target.dbu = source.dbu
    copy = target.create_cell(new_name or name)
    copy.copy_tree(source.cell(name))
    return copy


def batch_gap_um() -> float:
    """How far apart copies stand in one sign-off run (spec/ci.json)."""
    from zith import spec   # here, not above: the LEF writer imports this module and reads no spec/
    return spec.value("ci", "signoff_batch_gap_um")


def place_side_by_side(parts: list, top_name: str, gap_um: float) -> tuple:
    """(layout, top cell, [instance]): each part (gds, its cell, the copy's name, a tag) copied with
    its hierarchy under the copy's name, its children renamed `<child>__<tag>` so that no two copies
    share a cell, and placed in rows under `top_name`, gap_um apart from every other."""
    layout, sources, cells = db.Layout(), {}, []
    for gds, cell, name, tag in parts:
        if gds not in sources:
            sources[gds] = read_layout(gds)
        if not cells:
            layout.dbu = sources[gds].dbu
        copy = copy_cell(sources[gds], cell, layout, name)
        for child in copy.called_cells():
            layout.rename_cell(child, f"{layout.cell(child).name}__{tag}")
        cells.append(copy)
    top = layout.create_cell(top_name)
    gap = round(gap_um / layout.dbu)
    pitch = db.Vector(max(c.bbox().width() for c in cells) + gap, max(c.bbox().height() for c in cells) + gap)
    columns = math.ceil(math.sqrt(len(cells)))
    placed = []
    for n, cell in enumerate(cells):
        at = db.Vector((n % columns) * pitch.x, (n // columns) * pitch.y) - db.Vector(cell.bbox().p1)
        placed.append(top.insert(db.CellInstArray(cell.cell_index(), db.Trans(at))))
    return layout, top, placed


def read_layout(gds: Path) -> db.Layout:
    if not Path(gds).exists():
        raise FileNotFoundError(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def extract_cell(gds: Path, name: str, out_gds: Path, new_name: str = None) -> Path:
    """Write cell `name` of gds (with its children) alone to out_gds, optionally renamed."""
    out = db.Layout()
    copy_cell(read_layout(gds), name, out, new_name)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return out_gds


RUNS = catalogue.BUILD / "signoff"


def run_folder(*names: str) -> Path:
    """build/signoff/<names...>/, created: each sign-off run gets a folder of its own."""
    path = RUNS.joinpath(*names)
    path.mkdir(parents=True, exist_ok=True)
    return path


def kit_cell_gds(name: str) -> Path:
    """A kit cell alone in build/signoff/kit/<name>.gds (a reference subject for the gates)."""
    out = run_folder("kit") / f"{name}.gds"
    return write_aside(out, lambda part: extract_cell(kit.stdcell_gds(), name, part))


def kit_cell_cdl(name: str) -> Path:
    """The kit CDL's subcircuit of one cell in build/signoff/kit/<name>.cdl."""
    from zith.netlist import select_subckts   # here, not above: the LEF writer imports this module
    out = run_folder("kit") / f"{name}.cdl"
    text = select_subckts(kit.stdcell_cdl().read_text(), [name])
    return write_aside(out, lambda part: part.write_text(text))


def verdict_main(check, argv=None, doc: str = "") -> int:
    """`python -m zith.signoff.<gate> CELL [--cores N]` for a catalogue cell: prints the verdict;
    exit code 0 only on PASS. check(name, cores) -> Verdict."""
    parser = cli.ArgumentParser(description=doc)
    parser.add_argument("cell", help="a catalogue cell (cells/<cell>/cell.json; layout from build/gds/)")
    parser.add_argument("--cores", type=int, default=1)
    args = parser.parse_args(argv)
    verdict = check(args.cell, args.cores)
    print(verdict)
    return 0 if verdict.ok else 1
