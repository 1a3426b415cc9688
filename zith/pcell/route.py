"""Metal1 routing of one cell row on a grid of columns × rows.

A node is (column, row): columns half a contacted gate pitch apart, rows half a Metal1 track apart.
Both steps are closer than Metal1 width plus space, so wires of different nets may not sit on nodes
that touch, diagonals included; two steps apart they are clear, pads and end caps included.
A terminal is a set of alternative nodes (the contact rows of a diffusion, the columns and rows of a
poly group); a net is routed when one node of each of its terminals is joined.  Rail nets join each of
their terminals to the row nearest their rail, from which the wire drops onto the rail.
"""
import heapq
import random
from dataclasses import dataclass, field

from zith.pcell.placement import JOIN, Row, is_gate

RAILS = ("VSS", "VDD")


@dataclass(frozen=True)
class Terminal:
    net: str
    kind: str                 # 'ndiff', 'pdiff' or 'poly'
    alts: frozenset           # nodes that reach it


@dataclass
class Problem:
    columns: range
    rows: range
    terminals: list
    rail_rows: dict           # 'VSS'/'VDD' -> the row that drops onto that rail
    pin_rows: tuple
    pin_nets: tuple

    def nets(self) -> list:
        return list(dict.fromkeys(t.net for t in self.terminals))


@dataclass
class Solution:
    owner: dict = field(default_factory=dict)      # node -> net
    contacts: list = field(default_factory=list)   # (node, kind)
    drops: dict = field(default_factory=dict)      # node -> rail it drops onto


def _steps(node):
    c, j = node
    return ((c - 1, j), (c + 1, j), (c, j - 1), (c, j + 1))


def _touching(node):
    c, j = node
    return tuple((c + dc, j + dj) for dc in (-1, 0, 1) for dj in (-1, 0, 1) if dc or dj)


def poly_groups(row: Row) -> list:
    """Runs of adjacent gate columns with the same signal: joined by poly, one contact serves them."""
    groups, k = [], 0
    while k < len(row.gates):
        if not is_gate(row.gates[k]):
            k += 1
            continue
        end = k
        while end + 1 < len(row.gates) and row.gates[end + 1] == row.gates[k]:
            end += 1
        groups.append((row.gates[k], 2 * k + 1, 2 * end + 1))
        k = end + 1
    return groups


def diffusion_runs(row: Row, diff) -> list:
    """(net, [columns]) of each diffusion node: columns joined by a widened diffusion form one node."""
    runs = []
    for i, net in enumerate(diff):
        if i > 0 and row.gates[i - 1] == JOIN:
            runs[-1][1].append(2 * i)
        else:
            runs.append((net, [2 * i]))
    return runs


def problem_for(row: Row, geom, global_nets, pin_nets, margin_columns: int = 2) -> Problem:
    """The routing problem of a row: which nodes reach which net."""
    terms = []
    for kind, diff, rows in (("ndiff", row.n_diff, geom.n_cont_rows), ("pdiff", row.p_diff, geom.p_cont_rows)):
        runs = diffusion_runs(row, diff)
        for net, cols in runs:
            if net in global_nets or sum(n == net for n, _ in runs) > 1:
                terms.append(Terminal(net, kind, frozenset((c, j) for c in cols for j in rows)))
    for signal, first, last in poly_groups(row):
        terms.append(Terminal(signal, "poly",
                              frozenset((c, j) for c in range(first, last + 1) for j in geom.poly_rows)))
    return Problem(columns=range(-margin_columns, 2 * len(row.gates) + 1 + margin_columns),
                   rows=range(len(geom.row_y)), terminals=terms,
                   rail_rows={"VSS": geom.vss_row, "VDD": geom.vdd_row},
                   pin_rows=geom.pin_rows, pin_nets=tuple(pin_nets))


class Router:
    def __init__(self, problem: Problem):
        self.p = problem
        self.owner = {}
        self.done = set()           # indices of joined terminals

    def free_for(self, net, node):
        c, j = node
        if c not in self.p.columns or j not in self.p.rows or self.owner.get(node, net) != net:
            return False
        return all(self.owner.get(t, net) == net for t in _touching(node))

    def available_alts(self, index):
        t = self.p.terminals[index]
        return [n for n in t.alts if self.free_for(t.net, n)]

    def kills_terminal(self, net, node):
        """Taking `node` for `net` would leave another net's open terminal without a node."""
        taken = {node, *_touching(node)}
        for i, t in enumerate(self.p.terminals):
            if t.net != net and i not in self.done:
                alts = self.available_alts(i)
                if alts and all(a in taken for a in alts):
                    return True
        return False

    def step_cost(self, net, node):
        near = {node, *_touching(node)}
        cost = 1
        for i, t in enumerate(self.p.terminals):
            if t.net != net and i not in self.done and not near.isdisjoint(t.alts):
                cost += 4
        return cost

    def shortest(self, net, sources, targets):
        targets = set(targets)
        dist, prev, heap = {}, {}, []
        for s in sorted(sources):
            dist[s] = 0
            heapq.heappush(heap, (0, s))
        while heap:
            d, node = heapq.heappop(heap)
            if d > dist[node]:
                continue
            if node in targets:
                path = [node]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for nb in _steps(node):
                if not self.free_for(net, nb):
                    continue
                if self.owner.get(nb) != net and self.kills_terminal(net, nb):
                    continue
                nd = d + self.step_cost(net, nb)
                if nd < dist.get(nb, 1 << 30):
                    dist[nb], prev[nb] = nd, node
                    heapq.heappush(heap, (nd, nb))
        return None

    def claim(self, net, nodes):
        for n in nodes:
            self.owner[n] = net
        for i, t in enumerate(self.p.terminals):
            if t.net == net and any(self.owner.get(a) == net for a in t.alts):
                self.done.add(i)

    def rail_targets(self, net):
        row = self.p.rail_rows[net]
        return [(c, row) for c in self.p.columns if self.free_for(net, (c, row))]

    def route_net(self, net):
        mine = [i for i, t in enumerate(self.p.terminals) if t.net == net]
        for i in mine:
            if i in self.done:
                continue
            alts = self.available_alts(i)
            if not alts:
                return False
            tree = {n for n, o in self.owner.items() if o == net}
            if net in RAILS:
                path = self.shortest(net, alts, self.rail_targets(net))
            elif not tree:
                path = [min(alts)]
            else:
                path = self.shortest(net, tree, alts)
            if path is None:
                return False
            self.claim(net, path)
        return True


def _orders(nets, tries, seed):
    yield sorted(nets, key=lambda n: (n not in RAILS, n))
    rng = random.Random(seed)
    for _ in range(tries):
        order = list(nets)
        rng.shuffle(order)
        yield order


def route(problem: Problem, tries: int = 40, seed: int = 1):
    """Route the nets one after another; a net that cannot be joined (or given its pin run) moves to
    the front and the routing starts again.  Returns the router once every net is joined, or None
    after `tries` restarts from each of a fixed sequence of first orders."""
    for first in _orders(problem.nets(), 4, seed):
        order = list(first)
        for _ in range(tries):
            r = Router(problem)
            failed = next((n for n in order if not (r.route_net(n) and
                                                    (n not in problem.pin_nets or add_pin_run(r, n)))), None)
            if failed is None:
                failed = close_notches(r)
                if failed is None:
                    return r
            order.remove(failed)
            order.insert(0, failed)
    return None


def close_notches(router: Router):
    """Join same-net nodes that touch only at a corner through one of the two corner nodes (drawn as
    squares they would leave a notch narrower than the Metal1 space).  Returns None when all are
    closed, else the net whose corner could not be filled."""
    for (c, j), net in sorted(router.owner.items()):
        for dc in (-1, 1):
            other = (c + dc, j + 1)
            if router.owner.get(other) != net:
                continue
            corners = ((c + dc, j), (c, j + 1))
            if any(router.owner.get(k) == net for k in corners):
                continue
            fill = next((k for k in corners if router.free_for(net, k)), None)
            if fill is None:
                return net
            router.owner[fill] = net
    return None


def _has_pin_run(owner, net, rows, span):
    return any(o == net and j in rows and all(owner.get((c + k, j)) == net for k in range(span + 1))
               for (c, j), o in owner.items())


def add_pin_run(router: Router, net: str, span: int = 2, nearest: int = 6) -> bool:
    """Give a pin net a run of `span` column steps on a Metal1 track: a gate pitch, wider than the
    0.48 µm x-grid, so it holds a routing-grid point wherever the cell sits.  The run may hang off the
    net by a short stub.  False if it cannot have one."""
    rows = router.p.pin_rows
    if _has_pin_run(router.owner, net, rows, span):
        return True
    tree = {n for n, o in router.owner.items() if o == net}
    runs = []
    for j in rows:
        for lo in router.p.columns:
            run = [(lo + k, j) for k in range(span + 1)]
            if all(router.owner.get(n) == net or (router.free_for(net, n) and
                                                  not router.kills_terminal(net, n)) for n in run):
                gap = min(abs(c - rc) + abs(r - rj) for c, r in tree for rc, rj in run)
                runs.append((gap, run))
    best = None
    for gap, run in sorted(runs)[:nearest]:
        path = run if tree & set(run) else router.shortest(net, tree, run)
        if path is not None and (best is None or len(path) < len(best[0])):
            best = (path, run)
    if best is None:
        return False
    router.claim(net, best[0] + best[1])
    return True


def choose_contacts(router: Router, min_rows: int = 2) -> list:
    """Contacts at every owned node of a terminal, and at free ones beside them on the same diffusion,
    keeping contacts of one column `min_rows` rows apart (closer would break the contact space)."""
    contacts = []
    for t in router.p.terminals:
        if t.kind != "poly":
            for node in sorted(t.alts):
                if router.owner.get(node) != t.net and router.free_for(t.net, node) and \
                        any(router.owner.get(s) == t.net for s in _steps(node)):
                    router.owner[node] = t.net
        chosen = []
        for node in sorted((a for a in t.alts if router.owner.get(a) == t.net), key=lambda n: (n[0], n[1])):
            if all(node[0] != c or abs(node[1] - j) >= min_rows for c, j in chosen):
                chosen.append(node)
        if t.kind == "poly":
            chosen = chosen[:1]
        contacts += [(n, t.kind) for n in chosen]
    return contacts


def solve(row: Row, geom, global_nets, pin_nets, tries: int = 40):
    problem = problem_for(row, geom, global_nets, pin_nets)
    router = route(problem, tries=tries)
    if router is None:
        return None
    contacts = choose_contacts(router)
    drops = {n: o for n, o in router.owner.items() if o in RAILS and n[1] == problem.rail_rows[o]}
    return problem, Solution(owner=dict(router.owner), contacts=contacts, drops=drops)
