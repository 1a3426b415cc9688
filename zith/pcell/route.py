"""Exact placement and routing of one row at one cell width, as one SAT problem.

The row (gate order, diffusion nets, breaks) is fixed; the SAT problem chooses
- where each gate column sits: a gap grows where a contact or a crossing needs room,
- one contact on every diffusion that must be wired, and one poly pad for every run of joined gates,
  beside its gate on either side, at any row between the strips,
- which net owns each Metal1 node.

The rules are clauses, not checks after the fact: nodes of two nets never sit at an offset the lattice
marks as too close; a contact is enclosed along one axis by its own wire or by a line-end cap, and a cap
keeps the Metal1 space; poly pads keep the poly space to other gates and pads.  Each net is a set of
two-terminal paths (a chain through its terminals, one path from each rail terminal to its rail, one
from a pin net to a routing-grid point), each path a chain of nodes with two path neighbours, one at
its ends, that touches itself only along its own edges, keeps within `reach` columns of the contacts
it joins, and never turns back along the strips (between two contacts of one strip) or across them
(between the strips, and down to a rail).  Every Metal1 node lies on a path of its net.  A gap between
two gates grows at most `spread` columns past its least.

`RowModel.solve` answers FEASIBLE (a route, then shortened while its conflict budget lasts), INFEASIBLE
(proved: no route of this model at this width) or UNKNOWN (the conflict budget ran out).  The solver
(CaDiCaL through PySAT) runs one thread and is deterministic: the same row and width give the same route.
"""
import itertools
import time
from dataclasses import dataclass, field
from typing import Optional

from pysat.card import CardEnc, EncType, ITotalizer
from pysat.solvers import Solver

from zith import rules
from zith.pcell.access import landing_sites
from zith.pcell.grid import DIRECTIONS, Lattice, holds_grid_point
from zith.pcell.network import RAILS
from zith.pcell.placement import BREAK, Row, is_gate
SOLVER = "cadical195"


@dataclass(frozen=True)
class Diffusion:
    strip: str                 # 'n' or 'p'
    net: str
    left: Optional[int]        # gate index on its left, None at the start of an island
    right: Optional[int]       # gate index on its right, None at the end of an island
    contacted: bool


@dataclass(frozen=True)
class PolyGroup:
    net: str
    first: int                 # gate indices joined by a poly bar
    last: int


@dataclass(frozen=True)
class RowPlan:
    gates: tuple               # signal of each gate, left to right
    gaps: tuple                # least gate-column step from gate k to gate k+1
    diffusions: tuple
    groups: tuple
    nets: tuple                # nets that need Metal1
    pins: tuple


def plan_row(row: Row, lat: Lattice, global_nets, pin_nets) -> RowPlan:
    """The row as gates, gaps, diffusions and poly groups; which diffusions need a contact."""
    gates, kinds, pending = [], [], "shared"
    for slot in row.gates:
        if is_gate(slot):
            if gates:
                kinds.append(pending)
            gates.append(slot)
            pending = "shared"
        else:
            pending = "break" if slot is BREAK else "join"
    found = []
    for strip, nets in (("n", row.n_diff), ("p", row.p_diff)):
        left, g = None, -1
        for slot, net in zip(row.gates, nets):
            if is_gate(slot):
                g += 1
                found.append((strip, net, left, g))
                left = g
            elif slot is BREAK:
                found.append((strip, net, left, None))
                left = None
        found.append((strip, nets[-1], left, None))
    count = {}
    for strip, net, _, _ in found:
        count[strip, net] = count.get((strip, net), 0) + 1
    diffusions = tuple(Diffusion(strip, net, left, right, net in global_nets or count[strip, net] > 1)
                       for strip, net, left, right in found)
    gaps = []
    for k, kind in enumerate(kinds):
        contacted = any(d.contacted for d in diffusions if d.left == k and d.right == k + 1)
        least = lat.contact_right + lat.contact_left if contacted else lat.gate_gap
        if kind == "break":
            least = lat.contact_right + lat.break_contacts + lat.contact_left
        elif kind == "join":
            least = lat.contact_right + lat.contact_left + 2
        gaps.append(max(least, lat.gate_gap))
    groups, g = [], 0
    while g < len(gates):
        last = g
        while last + 1 < len(gates) and gates[last + 1] == gates[g]:
            last += 1
        groups.append(PolyGroup(gates[g], g, last))
        g = last + 1
    nets = tuple(dict.fromkeys([d.net for d in diffusions if d.contacted] + [p.net for p in groups]))
    return RowPlan(tuple(gates), tuple(gaps), diffusions, tuple(groups), nets,
                   tuple(n for n in pin_nets if n in nets))


def net_rows(plan: RowPlan, lat: Lattice) -> dict:
    """net -> the node rows it may use: rails up to their strip's contacts, nets of one strip kept
    off the other strip, the rest anywhere."""
    strips = {}
    for d in plan.diffusions:
        if d.contacted:
            strips.setdefault(d.net, set()).add(d.strip)
    for grp in plan.groups:
        strips.setdefault(grp.net, set()).add("g")
    rows = len(lat.row_y)
    poly_lo, poly_hi = min(lat.poly_rows), max(lat.poly_rows)
    found = {}
    for net in plan.nets:
        if net == "VSS":
            found[net] = range(0, max(lat.n_rows) + 1)
        elif net == "VDD":
            found[net] = range(min(lat.p_rows), rows)
        elif strips[net] == {"n"}:
            found[net] = range(0, poly_hi + 1)
        elif strips[net] == {"p"}:
            found[net] = range(poly_lo, rows)
        else:
            found[net] = range(0, rows)
    return found


@dataclass
class Route:
    width: int
    gate_columns: tuple                 # node column left of each gate (gate x = x(column) + step/2)
    owner: dict                         # (column, row) -> net
    contacts: list                      # ((column, row), kind 'n' | 'p' | 'poly', net, caps)
    pads: list                          # ((column, row), PolyGroup)
    stats: dict = field(default_factory=dict)


@dataclass
class Answer:
    status: str                         # FEASIBLE, INFEASIBLE or UNKNOWN
    route: Optional[Route]
    stats: dict


class Cnf:
    """Clauses over integer literals, with the few shapes the model needs."""

    def __init__(self):
        self.top = 0
        self.clauses = []
        self.true = self.new()
        self.clauses.append([self.true])

    def new(self) -> int:
        self.top += 1
        return self.top

    def add(self, lits):
        lits = list(lits)
        if self.true in lits:
            return
        self.clauses.append([l for l in lits if l != -self.true])

    def implies(self, a, b):
        self.add([-a, b])

    def at_most_one(self, lits):
        lits = list(lits)
        if len(lits) <= 6:
            for a, b in itertools.combinations(lits, 2):
                self.add([-a, -b])
            return
        enc = CardEnc.atmost(lits, 1, top_id=self.top, encoding=EncType.seqcounter)
        self.top = max(self.top, enc.nv)
        self.clauses += enc.clauses

    def exactly_one(self, lits):
        lits = list(lits)
        self.add(lits)
        self.at_most_one(lits)

    def any_of(self, lits) -> int:
        """A literal true exactly when one of `lits` is."""
        lits = list(lits)
        if not lits:
            return -self.true
        v = self.new()
        for lit in lits:
            self.implies(lit, v)
        self.add([-v] + lits)
        return v

    def degree(self, edges, k, when):
        """Exactly k of `edges` when every literal of `when` holds."""
        unless = [-w for w in when]
        if len(edges) < k:
            self.add(unless)
            return
        for group in itertools.combinations(edges, k + 1):
            self.add(unless + [-e for e in group])
        for group in itertools.combinations(edges, len(edges) - k + 1):
            self.add(unless + list(group))


class RowModel:
    """The SAT problem of one row at one width."""

    def __init__(self, plan: RowPlan, lat: Lattice, width: int, grid: tuple, reach: int, pin_reach: int,
                 spread: int, landing_pins: tuple = ()):
        self.plan, self.lat, self.width, self.grid = plan, lat, width, grid
        self.landing_pins = landing_pins
        self.reach, self.pin_reach, self.spread = reach, pin_reach, spread
        self.cols = lat.columns(width)
        self.rows = len(lat.row_y)
        self.cnf = Cnf()
        self.feasible = self._bounds()
        if self.feasible:
            self._gates()
            self.allowed = net_rows(plan, lat)
            self._occupancy()
            self.caps = {}
            self._contacts()
            self._pads()
            self._spacing()
            self._paths()
            self._landings()

    # ---- gate columns ---------------------------------------------------------------------------
    @staticmethod
    def gate_bounds(plan: RowPlan, lat: Lattice, width: int) -> tuple:
        """Least and greatest column of each gate, from the gaps and the cell edges."""
        n = len(plan.gates)
        lo, hi = [0] * n, [0] * n
        lo[0] = lat.edge_contact + lat.contact_left
        for k in range(n - 1):
            lo[k + 1] = lo[k] + plan.gaps[k]
        hi[-1] = lat.last_contact(width) - lat.contact_right
        for k in range(n - 2, -1, -1):
            hi[k] = hi[k + 1] - plan.gaps[k]
        return lo, hi

    @staticmethod
    def fits(plan: RowPlan, lat: Lattice, width: int) -> bool:
        lo, hi = RowModel.gate_bounds(plan, lat, width)
        return all(a <= b for a, b in zip(lo, hi))

    def _bounds(self) -> bool:
        self.lo, self.hi = self.gate_bounds(self.plan, self.lat, self.width)
        return all(a <= b for a, b in zip(self.lo, self.hi))

    def _gates(self):
        """Order encoding: ge(k, j) is true when gate k sits at column j or right of it."""
        cnf = self.cnf
        self.ge_vars = [{j: cnf.new() for j in range(self.lo[k] + 1, self.hi[k] + 1)}
                        for k in range(len(self.plan.gates))]
        for k, vs in enumerate(self.ge_vars):
            for j in range(self.lo[k] + 1, self.hi[k]):
                cnf.implies(vs[j + 1], vs[j])
        for k, gap in enumerate(self.plan.gaps):
            for j in range(self.lo[k] + 1, self.hi[k] + 1):
                cnf.implies(self.ge(k, j), self.ge(k + 1, j + gap))
            for j in range(self.lo[k], self.hi[k] + 1):
                cnf.implies(self.ge(k + 1, j + gap + self.spread + 1), self.ge(k, j + 1))
        cnf.add([-self.ge(0, self.lo[0] + self.spread + 1)])

    def ge(self, k, j) -> int:
        if j <= self.lo[k]:
            return self.cnf.true
        if j > self.hi[k]:
            return -self.cnf.true
        return self.ge_vars[k][j]

    def at_most(self, v, k, j):
        """v -> gate k at column j or left of it."""
        self.cnf.add([-v, -self.ge(k, j + 1)])

    def at_least(self, v, k, j):
        self.cnf.add([-v, self.ge(k, j)])

    # ---- Metal1 nodes ---------------------------------------------------------------------------
    def _occupancy(self):
        cnf = self.cnf
        self.o, self.u = {}, {}
        for c in range(self.cols):
            for r in range(self.rows):
                lits = []
                for net in self.plan.nets:
                    if r in self.allowed[net]:
                        v = cnf.new()
                        self.o[(c, r), net] = v
                        lits.append(v)
                cnf.at_most_one(lits)
                self.u[(c, r)] = cnf.any_of(lits)

    def occ(self, node, net):
        return self.o.get((node, net))

    def _spacing(self):
        """Two nets never on nodes the Metal1 space forbids: a used neighbour carries the same net."""
        half = [o for o in self.lat.metal_conflicts if o > (0, 0)]
        for (node, net), v in self.o.items():
            for dc, dr in half:
                q = (node[0] + dc, node[1] + dr)
                if q in self.u:
                    same = self.occ(q, net)
                    self.cnf.add([-v, -self.u[q]] + ([same] if same else []))

    def _landings(self):
        """Each pin of `landing_pins` holds a run of nodes that a Metal2 track reaches at any placement
        (zith.pcell.access), the rows beside it free of other nets. The run lies on the path from the
        pin's terminal and ends where that path ends, so it is joined to the pin (a closed loop of
        nodes elsewhere would meet the path rules too)."""
        cnf = self.cnf
        for net in self.landing_pins:
            x, out = self.pin_paths[net]
            choices = []
            for run, clear in landing_sites(self.lat, self.cols, self.rows, self.allowed[net]):
                ends = [out[p] for p in (run[0], run[-1]) if p in out]
                if not ends or any(p not in x for p in run):
                    continue
                v = cnf.new()
                cnf.add([-v] + ends)
                for p in run:
                    cnf.implies(v, x[p])
                for q in clear:
                    if q in self.u:
                        same = self.occ(q, net)
                        cnf.add([-v, -self.u[q]] + ([same] if same else []))
                choices.append(v)
            cnf.add([-self.active[net]] + choices)

    # ---- contacts and pads ----------------------------------------------------------------------
    def _contact(self, node, net) -> int:
        """A contact at node for net: the node is the net's, and a line-end cap where the wire stops."""
        cnf, lat = self.cnf, self.lat
        v = cnf.new()
        o = self.occ(node, net)
        if o is None:
            cnf.add([-v])
            return v
        cnf.implies(v, o)
        vertical = cnf.new()
        caps = {}
        for d, (dc, dr) in DIRECTIONS.items():
            cap = cnf.new()
            cnf.implies(cap, v)
            caps[d] = cap
            beside = self.u.get((node[0] + dc, node[1] + dr))
            along = -vertical if dr else vertical
            cnf.add([-v, along, cap] + ([beside] if beside else []))
            for oc, orow in lat.endcap_conflicts[d]:
                q = (node[0] + oc, node[1] + orow)
                if q in self.u:
                    same = self.occ(q, net)
                    cnf.add([-cap, -self.u[q]] + ([same] if same else []))
        self.caps[v] = caps
        return v

    def _contacts(self):
        lat, plan, cnf = self.lat, self.plan, self.cnf
        self.ct = {}
        last = lat.last_contact(self.width)
        for k, d in enumerate(plan.diffusions):
            if not d.contacted:
                continue
            rows = lat.n_rows if d.strip == "n" else lat.p_rows
            if d.left is not None and d.right is not None:
                cols = range(self.lo[d.left] + lat.contact_right, self.hi[d.right] - lat.contact_left + 1)
            elif d.left is None:
                cols = range(self.lo[d.right] - lat.contact_left, self.hi[d.right] - lat.contact_left + 1)
            else:
                cols = range(self.lo[d.left] + lat.contact_right, self.hi[d.left] + lat.contact_right + 1)
            here = []
            for c in (c for c in cols if lat.edge_contact <= c <= last):
                at_c = [self._contact((c, r), d.net) for r in rows]
                for r, v in zip(rows, at_c):
                    self.ct[k, c, r] = v
                col = cnf.any_of(at_c)
                here += at_c
                if d.left is not None:
                    self.at_most(col, d.left, c - lat.contact_right)
                    if d.right is None:
                        self.at_least(col, d.left, c - lat.contact_right)
                if d.right is not None:
                    self.at_least(col, d.right, c + lat.contact_left)
                    if d.left is None:
                        self.at_most(col, d.right, c + lat.contact_left)
            cnf.exactly_one(here)

    def _pads(self):
        """One poly pad per group of joined gates.  The pad covers one gate of the group (offset to
        either side of it) and keeps the poly space to the gates beside that gate, in or out of the
        group: a pad between two joined gates would leave a notch narrower than the poly space."""
        lat, plan, cnf = self.lat, self.plan, self.cnf
        self.pc = {}
        last = lat.last_pad(self.width)
        own_lo, own_hi = min(lat.pad_own) + 1, max(lat.pad_own) + 1
        for k, grp in enumerate(plan.groups):
            here = []
            for c in range(max(lat.edge_pad, self.lo[grp.first] + own_lo),
                           min(last, self.hi[grp.last] + own_hi) + 1):
                at_c = [self._contact((c, r), grp.net) for r in lat.poly_rows]
                for r, v in zip(lat.poly_rows, at_c):
                    self.pc[k, c, r] = v
                col = cnf.any_of(at_c)
                here += at_c
                covers = []
                for g in range(grp.first, grp.last + 1):
                    if not self.lo[g] + own_lo <= c <= self.hi[g] + own_hi:
                        continue
                    a = cnf.new()
                    self.at_most(a, g, c - own_lo)
                    self.at_least(a, g, c - own_hi)
                    if g > 0:
                        self.at_most(a, g - 1, c - lat.pad_left_gate)
                    if g + 1 < len(plan.gates):
                        self.at_least(a, g + 1, c + lat.pad_right_gate)
                    covers.append(a)
                cnf.add([-col] + covers)
            cnf.exactly_one(here)
        items = list(self.pc.items())
        for a, ((ka, ca, ra), va) in enumerate(items):
            for (kb, cb, rb), vb in items[a + 1:]:
                if ka != kb and (cb - ca, rb - ra) in lat.pad_conflicts:
                    cnf.add([-va, -vb])

    # ---- connectivity ---------------------------------------------------------------------------
    def _terminals(self) -> dict:
        """net -> its terminals, each {node: contact literal}, left to right."""
        found = {}
        for k, d in enumerate(self.plan.diffusions):
            if d.contacted:
                found.setdefault(d.net, []).append({(c, r): v for (kk, c, r), v in self.ct.items() if kk == k})
        for k, grp in enumerate(self.plan.groups):
            found.setdefault(grp.net, []).append({(c, r): v for (kk, c, r), v in self.pc.items() if kk == k})
        return {net: sorted(terms, key=lambda t: (sum(c for c, _ in t) / len(t), min(t)))
                for net, terms in found.items()}

    def _connections(self) -> list:
        """(net, terminal a, terminal b or None, virtual end nodes or None) of every path."""
        conns = []
        grid_nodes = [p for p in self.u if self._holds_grid(p)]
        for net, terms in self._terminals().items():
            if net in RAILS:
                row = 0 if net == "VSS" else self.rows - 1
                for t in terms:
                    near = _span(t, self.reach)
                    conns.append((net, t, None, [(c, row) for c in near if (c, row) in self.u]))
                continue
            conns += [(net, a, b, None) for a, b in zip(terms, terms[1:])]
            if net in self.plan.pins:
                home = min(terms, key=len)
                near = _span(home, self.pin_reach)
                conns.append((net, home, None, [p for p in grid_nodes if p[0] in near]))
        return conns

    def _holds_grid(self, node) -> bool:
        half = rules.nm("M1_a") // 2
        x, y = self.lat.x(node[0]), self.lat.row_y[node[1]]
        return holds_grid_point(x - half, y - half, x + half, y + half, *self.grid)

    def _column_at_least(self, terminal) -> dict:
        """(lo, hi, {j: literal 'the terminal's contact sits at column j or right of it'})."""
        cnf = self.cnf
        by_col = {}
        for (c, _), lit in terminal.items():
            by_col.setdefault(c, []).append(lit)
        lo, hi = min(by_col), max(by_col)
        found, right = {}, -cnf.true
        for j in range(hi, lo, -1):
            right = cnf.any_of(by_col.get(j, []) + [right])
            found[j] = right
        return lo, hi, found

    def _paths(self):
        cnf = self.cnf
        self.pin_paths = {}
        on_path = {}
        at_least = {}
        connections = self._connections()
        # a net's paths are asked for only while the net is switched on (see solve)
        self.active = {net: cnf.new() for net in dict.fromkeys(c[0] for c in connections)}
        for net, a, b, virtual in connections:
            act = self.active[net]
            ends = list(a) + list(b or []) + list(virtual or [])
            cols = [c for c, _ in ends]
            lo, hi = min(cols) - self.reach, max(cols) + self.reach
            x = {p: cnf.new() for p in self.u if lo <= p[0] <= hi and self.occ(p, net) is not None}
            ge = [at_least.setdefault(id(t), self._column_at_least(t)) for t in (a, b) if t]
            for (c, r), xp in x.items():
                # the path keeps within `reach` columns of the columns its terminals sit at
                cnf.add([-xp] + [-_ge(g, c + self.reach + 1, cnf) for g in ge])
                cnf.add([-xp] + [_ge(g, c - self.reach, cnf) for g in ge])
            self._one_run_per_line(x, self._line_of(a, b, virtual))
            edges = {p: [] for p in x}
            for p, xp in x.items():
                cnf.implies(xp, self.occ(p, net))
                on_path.setdefault((p, net), []).append(xp)
                for dc, dr in ((1, 0), (0, 1)):
                    q = (p[0] + dc, p[1] + dr)
                    if q in x:
                        e = cnf.new()
                        cnf.implies(e, xp)
                        cnf.implies(e, x[q])
                        cnf.add([-xp, -x[q], e])      # an induced path: it touches itself only along its edges
                        edges[p].append(e)
                        edges[q].append(e)
            if virtual is not None:
                out = {}
                for p in virtual:
                    if p in x:
                        e = cnf.new()
                        cnf.implies(e, x[p])
                        edges[p].append(e)
                        out[p] = e
                cnf.add([-act] + list(out.values()))
                cnf.at_most_one(out.values())
                if net not in RAILS and b is None:
                    self._far_enough(a, out)
                    self.pin_paths[net] = (x, out)
            for p, xp in x.items():
                end = (a.get(p) or (b or {}).get(p))
                if end:
                    cnf.add([-end, -act, xp])
                    cnf.degree(edges[p], 1, [end, act])
                    cnf.degree(edges[p], 2, [xp, -end])
                else:
                    cnf.degree(edges[p], 2, [xp])
            for p, lit in list(a.items()) + list((b or {}).items()):
                if p not in x:
                    cnf.add([-lit])
        for (p, net), v in self.o.items():
            if net in self.active:
                cnf.add([-v, -self.active[net]] + on_path.get((p, net), []))

    def _line_of(self, a, b, virtual):
        """Along which lines a path keeps one run: 'column' (it never turns back in x) between two
        terminals on the same strip or both pads, 'row' (never back in y) across the strips and down
        to a rail, None for a pin."""
        if virtual is not None:
            return "row" if b is None and self._strip(a) in ("n", "p") else None
        return "column" if self._strip(a) == self._strip(b) else "row"

    def _strip(self, terminal):
        r = next(iter(terminal))[1]
        return "n" if r in self.lat.n_rows else "p" if r in self.lat.p_rows else "g"

    def _one_run_per_line(self, x, line):
        """The path's nodes on each column (or row) form one unbroken run."""
        if line is None:
            return
        cnf = self.cnf
        lines = {}
        for (c, r) in x:
            key, pos = (c, r) if line == "column" else (r, c)
            lines.setdefault(key, []).append(((c, r), pos))
        for nodes in lines.values():
            nodes.sort(key=lambda n: n[1])
            beyond = {}
            later = None
            for node, pos in reversed(nodes):
                v = cnf.new()
                cnf.implies(x[node], v)
                if later is not None:
                    cnf.implies(later, v)
                beyond[pos] = v
                later = v
            for node, pos in nodes:
                nxt = x.get((node[0], pos + 1) if line == "column" else (pos + 1, node[1]))
                far = beyond.get(pos + 2)
                if far is not None:
                    cnf.add([-x[node], -far] if nxt is None else [-x[node], nxt, -far])

    def _far_enough(self, anchor, targets):
        """The path from a net's only terminal to its pin runs at least as many nodes as the Metal1 area
        (M1.d) needs: the grid point it ends on lies that many steps from the anchor."""
        for p, lit in anchor.items():
            for q, e in targets.items():
                if abs(q[0] - p[0]) + abs(q[1] - p[1]) < self.lat.area_nodes - 1:
                    self.cnf.add([-lit, -e])

    # ---- solving --------------------------------------------------------------------------------
    # The nets are switched on one at a time, each call starting from the last answer (the solver keeps
    # its phases and what it learnt): a net that cannot join the others shows as INFEASIBLE at once, and
    # the whole problem is solved as a sequence of small repairs.  All nets on is the real question.
    # `advance` runs for a slice of conflicts and may be called again, so that several rows can take
    # turns (zith.pcell.generate races them); `solve` is the one-row, one-call form.
    def start(self):
        self.stats = {"conflicts": 0, "calls": 0, "variables": self.cnf.top, "clauses": len(self.cnf.clauses),
                      "seconds": 0.0}
        self.status = "RUNNING" if self.feasible else "INFEASIBLE"
        if not self.feasible:
            self.stats["reason"] = "gate columns do not fit"
            self.solver = None
            return self
        self.solver = Solver(name=SOLVER, bootstrap_with=self.cnf.clauses)
        self.order = [self.active[net] for net in self.switch_order()]
        self.switched = 1
        return self

    def advance(self, budget: int) -> str:
        """Spend up to `budget` more conflicts; the status is then FEASIBLE, INFEASIBLE or RUNNING."""
        t0 = time.process_time()
        while self.status == "RUNNING" and budget > 0:
            before = self.stats["conflicts"]
            found = self._call(self.solver, budget, self.order[:self.switched], self.stats)
            budget -= self.stats["conflicts"] - before
            if found is False:
                self.status = "INFEASIBLE"
            elif found is True and self.switched == len(self.order):
                self.status = "FEASIBLE"
            elif found is True:
                self.switched += 1
        self.stats["seconds"] += time.process_time() - t0
        return self.status

    def finish(self, improve_conflicts: int) -> Answer:
        """The answer: for a route, its Metal1 first shortened within `improve_conflicts`."""
        if self.status != "FEASIBLE":
            self.close()
            return Answer("UNKNOWN" if self.status == "RUNNING" else self.status, None, self.stats)
        t0 = time.process_time()
        s = self.solver
        best = s.get_model()
        nodes = list(self.u.values())
        metal = _count(best, nodes)
        total = ITotalizer(lits=nodes, ubound=metal, top_id=max(self.cnf.top, s.nof_vars()))
        s.append_formula(total.cnf.clauses)
        left = improve_conflicts
        while left > 0 and metal > 0:
            before = self.stats["conflicts"]
            shorter = self._call(s, left, self.order + [-total.rhs[metal - 1]], self.stats)
            left -= self.stats["conflicts"] - before
            if not shorter:
                self.stats["shortest"] = shorter is False
                break
            best = s.get_model()
            metal = _count(best, nodes)
        total.delete()
        self.close()
        self.stats["metal_nodes"] = metal
        self.stats["seconds"] += time.process_time() - t0
        return Answer("FEASIBLE", self._route(set(l for l in best if l > 0), self.stats), self.stats)

    def close(self):
        if getattr(self, "solver", None) is not None:
            self.solver.delete()
            self.solver = None

    def solve(self, conflicts: int, improve_conflicts: int) -> Answer:
        """Find a route within `conflicts`, then shorten its Metal1 within `improve_conflicts`."""
        self.start()
        self.advance(conflicts)
        return self.finish(improve_conflicts)

    def switch_order(self) -> list:
        """Rails first, then the nets with most terminals."""
        terms = self._terminals()
        return sorted(self.active, key=lambda n: (n not in RAILS, -len(terms.get(n, ())), self.plan.nets.index(n)))

    @staticmethod
    def _call(s, budget, assumptions, stats):
        s.conf_budget(max(1, budget))
        result = s.solve_limited(assumptions=assumptions)
        stats["calls"] += 1
        stats["conflicts"] = s.accum_stats()["conflicts"]
        return result

    def _route(self, true, stats) -> Route:
        owner = {node: net for (node, net), v in self.o.items() if v in true}
        gate_columns = tuple(max([self.lo[k]] + [j for j, v in vs.items() if v in true])
                             for k, vs in enumerate(self.ge_vars))
        contacts, pads = [], []
        for (k, c, r), v in self.ct.items():
            if v in true:
                d = self.plan.diffusions[k]
                contacts.append(((c, r), d.strip, d.net, self._caps_of(true, v)))
        for (k, c, r), v in self.pc.items():
            if v in true:
                grp = self.plan.groups[k]
                contacts.append(((c, r), "poly", grp.net, self._caps_of(true, v)))
                pads.append(((c, r), grp))
        return Route(self.width, gate_columns, owner, sorted(contacts), sorted(pads, key=lambda p: p[0]),
                     dict(stats))

    def _caps_of(self, true, v):
        return tuple(d for d, cap in self.caps[v].items() if cap in true)


def _count(model, lits) -> int:
    true = set(l for l in model if l > 0)
    return sum(1 for l in lits if l in true)


def _ge(order, j: int, cnf: Cnf) -> int:
    """The literal 'column >= j' of a terminal from its order encoding (lo, hi, {j: literal})."""
    lo, hi, found = order
    if j <= lo:
        return cnf.true
    if j > hi:
        return -cnf.true
    return found[j]


def _span(terminal, reach):
    cols = [c for c, _ in terminal]
    return range(min(cols) - reach, max(cols) + reach + 1)
