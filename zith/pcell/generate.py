"""Generate a catalogue cell's layout from its pull networks alone.

    python -m zith.pcell.generate <cell>        # writes build/gds/<cell>.gds

Parse the stages, list the rows of straight gates (gate order, shared diffusions, breaks), then from the
narrowest width the gate columns allow, let the most promising rows race at each width with the exact
router (zith.pcell.route) and widen by one site when none routes.  The first route found is polished
and checked.  A pin out of the Metal2 tracks' reach at some placement, by the generator's model
(zith.pcell.access) or by OpenROAD's own pin access (zith.pcell.router), takes a via landing and the
search runs again, until both reach every pin; then the route is drawn.  A cell may name its order
(`gate_order`), which then fixes the rows tried.
"""
import json
import sys
import tempfile
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from zith import catalogue, cli, cost, rules, spec, ZithError
from zith.files import write_aside
from zith.pcell import abstract, network, placement, router
from zith.pcell.access import missing_offsets
from zith.pcell.draw import RowDrawing, draw_cell
from zith.pcell.grid import lattice_for
from zith.pcell.polish import Layout, polish, problems
from zith.pcell.route import RowModel, net_rows, plan_row
from zith.template import load


class LayoutError(ZithError, RuntimeError):
    pass


@dataclass
class Attempt:
    sites: int
    order: str
    status: str
    conflicts: int
    seconds: float


@dataclass
class Search:
    """What the search tried and what it drew."""
    cell: str
    landing_pins: tuple = ()
    attempts: list = field(default_factory=list)
    rounds: list = field(default_factory=list)      # each search's landing pins and what refused its route
    sites: int = 0
    order: str = ""
    drawing: object = None

    @property
    def conflicts(self) -> int:
        return sum(a.conflicts for a in self.attempts)

    @property
    def seconds(self) -> float:
        return sum(a.seconds for a in self.attempts)

    def proved_narrower(self) -> bool:
        """Whether every row tried at every narrower width was proved unroutable."""
        return all(a.status == "INFEASIBLE" for a in self.attempts if a.sites < self.sites)


def limits() -> dict:
    return {k: v["value"] for k, v in spec.load("generator").items() if isinstance(v, dict)}


def grid_nm() -> tuple:
    """The routing grid a pin must hold a point of (spec/limits.json lef_grid_um), in nm."""
    g = spec.load("limits")["lef_grid_um"]
    return rules.to_nm(g["x"]), rules.to_nm(g["y"])


def row_model(plan, lat, width: int, landing_pins: tuple = ()) -> RowModel:
    """The SAT problem of a row at `width` nm with the search limits of spec/generator.json."""
    lim = limits()
    return RowModel(plan, lat, width, grid_nm(), lim["reach"], lim["pin_reach"], lim["spread"], landing_pins)


def order_text(row) -> str:
    return " ".join("#" if g is placement.BREAK else g for g in row.gates)


def narrowest_sites(plan, lat, site) -> int:
    """The fewest sites whose node columns hold the row's gate columns."""
    sites = 1
    while not RowModel.fits(plan, lat, sites * site):
        sites += 1
    return sites


def promise(plan, lat) -> tuple:
    """Rank of a row before routing: shorter nets (the spans of their terminals with every gate at its
    leftmost column), then fewer poly pads (each wants its own stretch of the channel)."""
    at = [0]
    for gap in plan.gaps:
        at.append(at[-1] + gap)
    spans = {}
    for d in plan.diffusions:
        if d.contacted:
            g = d.left if d.left is not None else d.right
            spans.setdefault(d.net, []).append(at[g] + (1 if d.left is not None else -1))
    for grp in plan.groups:
        spans.setdefault(grp.net, []).append(at[grp.first])
    return sum(max(c) - min(c) for c in spans.values()), len(plan.groups)


def search(params: dict, landing_pins: tuple = (), least_sites: int = 0) -> Search:
    """The first route found, narrowest width first (from `least_sites` up, when that is wider); the
    pins of `landing_pins` hold a via landing for every track offset (zith.pcell.access)."""
    lim = limits()
    stages = network.build_stages(params)
    lat = lattice_for(params["w_nmos"], params["w_pmos"])
    site = load().site_width
    global_nets = set(params["inputs"]) | {s.node for s in stages} | set(network.RAILS)
    pins = tuple(params["outputs"]) + tuple(params["inputs"])
    order = params.get("gate_order")
    rows = placement.rows_for_order(stages, order) if order else placement.rows(stages)
    plans = []
    for row in rows:
        plan = plan_row(row, lat, global_nets, pins)
        plans.append((narrowest_sites(plan, lat, site),) + promise(plan, lat) + (order_text(row), plan, row))
    plans.sort(key=lambda p: p[:4])      # stable: rows alike in rank keep the placement's order
    start = max(plans[0][0], least_sites)
    found = Search(params["name"], landing_pins)
    for sites in range(start, start + lim["extra_sites"] + 1):
        ready = [(plan, row) for narrowest, *_, plan, row in plans if narrowest <= sites]
        winner = race_width(ready, lat, sites, lim, found)
        if winner is not None:
            plan, row, answer = winner
            lay = polish(Layout(answer.route, plan, lat, net_rows(plan, lat), grid_nm(), landing_pins))
            wrong = problems(lay)
            if wrong:
                raise LayoutError(f"{params['name']}: the route breaks the rules: {wrong[:5]}")
            found.sites, found.order = sites, order_text(row)
            found.drawing = RowDrawing(plan, lat, sites * site, answer.route.gate_columns, lay.owner,
                                       [(p, *e) for p, e in sorted(lay.contacts.items())], answer.route.pads)
            return found
    raise LayoutError(f"{params['name']}: no row of {len(plans)} routes within {lim['extra_sites']} sites "
                      f"past {start} ({found.conflicts} conflicts)")


def race_width(ready: list, lat, sites: int, lim: dict, found: Search):
    """The rows at one width, best estimate first, in up to `batches_per_width` batches of
    `candidates_per_width`: the next batch races only when every row of the last was proved
    unroutable and the width's budget lasts."""
    left = lim["width_conflicts"]
    size = lim["candidates_per_width"]
    for first in range(0, min(len(ready), size * lim["batches_per_width"]), size):
        winner, spent, proved = race(ready[first:first + size], lat, sites, lim, left, found)
        left -= spent
        if winner is not None or not proved or left <= 0:
            return winner
    return None


def race(candidates: list, lat, sites: int, lim: dict, budget: int, found: Search):
    """Let the rows take turns at one width, in slices of conflicts that double each round, until one
    routes, every row is proved unroutable, or `budget` is spent.  The k-th row's slice is half the
    (k-1)-th's, so the best estimate gets about half the budget and a row refuted in few conflicts
    still finishes early.  Each row keeps its solver between turns, so no work is lost; the turns are
    in a fixed order.  Returns (winner or None, conflicts spent, whether every row was proved
    unroutable)."""
    models = [(plan, row, row_model(plan, lat, sites * load().site_width, found.landing_pins).start())
              for plan, row in candidates]
    spent, slice_, winner = 0, lim["slice_conflicts"], None
    while winner is None and spent < budget:
        running = [m for m in models if m[2].status == "RUNNING"]
        if not running:
            break
        for plan, row, model in running:
            rank = next(k for k, m in enumerate(models) if m[2] is model)
            before = model.stats["conflicts"]
            model.advance(min(max(slice_ >> rank, 1), budget - spent))
            spent += model.stats["conflicts"] - before
            if model.status == "FEASIBLE":
                winner = (plan, row, model.finish(lim["improve_conflicts"]))
                break
            if spent >= budget:
                break
        slice_ *= 2
    proved = all(model.status == "INFEASIBLE" for _, _, model in models)
    for plan, row, model in models:
        status = "UNKNOWN" if model.status == "RUNNING" else model.status
        found.attempts.append(Attempt(sites, order_text(row), status, model.stats["conflicts"],
                                      model.stats["seconds"]))
        model.close()
    return winner, spent, proved


def draw(params: dict, found: Search, layout: db.Layout = None) -> db.Cell:
    layout = layout or db.Layout()
    layout.dbu = rules.DBU_UM
    return draw_cell(layout, params["name"], found.drawing, tuple(params["outputs"]) + tuple(params["inputs"]),
                     grid_nm())


def router_refusals(params: dict, found: Search) -> set:
    """The pins of the drawn route that OpenROAD's own pin access (zith.pcell.router) reaches at no
    access point at some track offset, upright or flipped, read from the layout's abstract
    (zith.pcell.abstract) in a scratch folder."""
    layout = db.Layout()
    cell = draw(params, found, layout)
    macro = abstract.macro_from_layout(layout, cell, params["name"], params["inputs"], params["outputs"])
    with tempfile.TemporaryDirectory(prefix="pin_access.") as tmp:
        lef = Path(tmp) / "cell.lef"
        lef.write_text(abstract.library_text([macro]))
        return router.refused_pins(lef, Path(tmp), params["name"])


def search_accepted(params: dict) -> Search:
    """The route of `search` whose every pin reaches a Metal2 track at every placement: by the
    generator's model (zith.pcell.access) first, then, where the model passes, by OpenROAD's own pin
    access (zith.pcell.router), which can refuse a pin the model passed. Each pin either refuses
    takes a via landing and the search runs again, from the width reached (a landing only adds
    constraints). The set of landing pins only grows (a route that moves gates to make room for one
    landing can take the access of another pin), so the repair ends within one search per pin; a pin
    refused with its own landing stops it. Each round (its landing pins, the model's missing offsets
    per pin, the pins OpenROAD refused) stands in the search's record."""
    landing, least, attempts, rounds = (), 0, [], []
    while True:
        found = search(params, landing, least)
        attempts += found.attempts
        layout = db.Layout()
        missing = missing_offsets(draw(params, found, layout), layout)
        refused = set() if missing else router_refusals(params, found)
        rounds.append({"landing_pins": list(landing), "model_missing": missing,
                       "router_refused": None if missing else sorted(refused)})
        lost = set(missing) | refused
        if not lost:
            found.attempts, found.rounds = attempts, rounds
            return found
        if lost <= set(landing):
            if missing:
                raise LayoutError(f"{params['name']}: pins out of the tracks' reach with landings: {missing}")
            raise LayoutError(f"{params['name']}: OpenROAD's pin access reaches no access point of "
                              f"{', '.join(sorted(refused))} with landings")
        landing, least = tuple(sorted(set(landing) | lost)), found.sites


def build(params: dict, layout: db.Layout = None) -> db.Cell:
    """Draw the cell described by `params` (a catalogue cell.json) into `layout`."""
    return draw(params, search_accepted(params), layout)


def report(found: Search) -> dict:
    return {"cell": found.cell, "sites": found.sites, "order": found.order, "landing_pins": list(found.landing_pins),
            "rounds": found.rounds, "conflicts": found.conflicts,
            "solver_seconds": round(found.seconds, 3), "proved_narrower": found.proved_narrower(),
            "attempts": [asdict(a) for a in found.attempts]}


def report_path(gds: Path) -> Path:
    """The search report written beside a generated GDS (what was tried, what it cost)."""
    return Path(gds).with_suffix(".search.json")


def write_gds(name: str, path: Path = None) -> Path:
    """Write the cell's GDS (default build/gds/<cell>.gds) and its search report beside it."""
    params = catalogue.cell(name)
    try:
        found = search_accepted(params)
    except (network.NetworkError, placement.OrderError, LayoutError) as err:  # named with the file to fix
        raise type(err)(f"{catalogue.cell_json(name).relative_to(catalogue.ROOT)}: {err}") from None
    path = Path(path or catalogue.gds(name))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    draw(params, found, layout)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False      # the same cell data gives the same file, byte for byte
    write_aside(path, lambda part: layout.write(str(part), options))
    text = json.dumps(report(found), indent=1) + "\n"
    write_aside(report_path(path), lambda part: part.write_text(text))
    return path


def main(argv=None):
    ap = cli.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="*", help="catalogue cell names (default: all)")
    ap.add_argument("--out", type=Path, help="output GDS (one cell only)")
    args = ap.parse_args(argv)
    names = args.cells or catalogue.names()
    for name in names:
        catalogue.cell_json(name)           # every name known before the first cell is generated
    for name in names:
        with cost.charged(name, "generate"):
            path = write_gds(name, args.out if len(names) == 1 else None)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
