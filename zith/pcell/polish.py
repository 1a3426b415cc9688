"""After the solver: a route checked against the rules, trimmed, shortened and given more contacts.

- `problems` reads the rules the SAT model encodes (Metal1 space, line-end caps, contact and poly
  spacing, contacts beside their gates, pins on the routing grid, Metal1 area, every net joined) a
  second way, on the finished route, so that a slip in the encoding shows here and not first in DRC.
- `polish` drops Metal1 that joins nothing, then rips up each net in turn and lays it again by
  shortest paths around the others (kept only when shorter and legal), then gives each Activ contact
  companions in its column where the rules allow, as the kit's cells carry two or three per diffusion.
"""
import heapq
from collections import deque

from zith import rules
from zith.pcell.access import has_landing
from zith.pcell.grid import DIRECTIONS, Lattice, holds_grid_point
from zith.pcell.network import RAILS


class Layout:
    """The mutable state of a route on the lattice."""

    def __init__(self, route, plan, lat: Lattice, rows_of: dict, grid: tuple, landing_pins: tuple = ()):
        self.route, self.plan, self.lat, self.grid = route, plan, lat, grid
        self.landing_pins = landing_pins
        self.cols, self.rows = lat.columns(route.width), len(lat.row_y)
        self.owner = dict(route.owner)
        self.contacts = {node: [kind, net, tuple(caps)] for node, kind, net, caps in route.contacts}
        self.rows_of = rows_of
        self.least = lat.area_nodes

    # ---- queries --------------------------------------------------------------------------------
    def inside(self, node) -> bool:
        return 0 <= node[0] < self.cols and 0 <= node[1] < self.rows

    def nodes_of(self, net) -> set:
        return {p for p, n in self.owner.items() if n == net}

    def cap_zone(self, node, direction) -> list:
        return [(node[0] + dc, node[1] + dr) for dc, dr in self.lat.endcap_conflicts[direction]]

    def blocked(self, net) -> set:
        """Nodes where `net` may not lie: too close to another net's metal or to its line-end caps."""
        found = set()
        for p, n in self.owner.items():
            if n != net:
                found.add(p)
                found.update((p[0] + dc, p[1] + dr) for dc, dr in self.lat.metal_conflicts)
        for p, (kind, n, caps) in self.contacts.items():
            if n != net:
                for d in caps:
                    found.update(self.cap_zone(p, d))
        return found

    def free_for(self, net, node, blocked) -> bool:
        return self.inside(node) and node not in blocked and node[1] in self.rows_of[net]

    def components(self, net) -> list:
        left, found = self.nodes_of(net), []
        while left:
            start = min(left)
            seen, todo = {start}, deque([start])
            while todo:
                c, r = todo.popleft()
                for dc, dr in DIRECTIONS.values():
                    q = (c + dc, r + dr)
                    if q in left and q not in seen:
                        seen.add(q)
                        todo.append(q)
            left -= seen
            found.append(seen)
        return found

    def rail_row(self, net) -> int:
        return 0 if net == "VSS" else self.rows - 1

    def holds_grid(self, nodes) -> bool:
        half = rules.nm("M1_a") // 2
        gx, gy = self.grid
        for c, r in nodes:
            x, y = self.lat.x(c), self.lat.row_y[r]
            if holds_grid_point(x - half, y - half, x + half, y + half, gx, gy):
                return True
            for q in ((c + 1, r), (c, r + 1)):
                if q in nodes:
                    x1, y1 = self.lat.x(q[0]), self.lat.row_y[q[1]]
                    if holds_grid_point(x - half, y - half, x1 + half, y1 + half, gx, gy):
                        return True
        return False

    # ---- line-end caps --------------------------------------------------------------------------
    def caps_for(self, node, net):
        """The fewest line-end caps that enclose a contact at node along one axis, keeping the Metal1
        space to other nets; None when no axis can."""
        blocked = {p for p, n in self.owner.items() if n != net}
        options = []
        for axis, pair in (("v", ("up", "down")), ("h", ("left", "right"))):
            need = []
            for d in pair:
                dc, dr = DIRECTIONS[d]
                if self.owner.get((node[0] + dc, node[1] + dr)) != net:
                    need.append(d)
            if all(blocked.isdisjoint(self.cap_zone(node, d)) for d in need):
                options.append((len(need), axis != "v", tuple(need)))
        return min(options)[2] if options else None

    def recap(self, net) -> bool:
        for node, entry in self.contacts.items():
            if entry[1] == net:
                caps = self.caps_for(node, net)
                if caps is None:
                    return False
                entry[2] = caps
        return True


# ---- the rules, read a second way ---------------------------------------------------------------
def problems(lay: Layout) -> list:
    found = []
    lat = lay.lat
    for p, n in sorted(lay.owner.items()):
        for dc, dr in lat.metal_conflicts:
            q = (p[0] + dc, p[1] + dr)
            if lay.owner.get(q, n) != n and p < q:
                found.append(f"Metal1 space: {n} at {p} and {lay.owner[q]} at {q}")
    for p, (kind, n, caps) in sorted(lay.contacts.items()):
        if lay.owner.get(p) != n:
            found.append(f"contact of {n} at {p} has no Metal1 of its net")
        ok = False
        for pair in (("up", "down"), ("left", "right")):
            if all(d in caps or lay.owner.get((p[0] + DIRECTIONS[d][0], p[1] + DIRECTIONS[d][1])) == n
                   for d in pair):
                ok = True
        if not ok:
            found.append(f"contact of {n} at {p}: Metal1 encloses it along no axis (M1.c1)")
        for d in caps:
            for q in lay.cap_zone(p, d):
                if lay.owner.get(q, n) != n:
                    found.append(f"line-end cap {d} of {n} at {p} too close to {lay.owner[q]} at {q}")
        for q, (_, m, _) in lay.contacts.items():
            if p < q and (q[0] - p[0], q[1] - p[1]) in lat.contact_conflicts:
                found.append(f"contact space: {n} at {p} and {m} at {q}")
    found += _placement_problems(lay)
    for net in lay.plan.nets:
        parts = lay.components(net)
        mine = [p for p, (_, n, _) in lay.contacts.items() if n == net]
        if net in RAILS:
            for part in parts:
                if not any(r == lay.rail_row(net) for _, r in part):
                    found.append(f"{net} Metal1 at {min(part)} does not reach its rail")
        else:
            joined = [part for part in parts if any(p in part for p in mine)]
            if len(joined) != 1 or len(parts) != 1:
                found.append(f"{net} is {len(parts)} pieces of Metal1")
            elif len(parts[0]) < lay.least:
                found.append(f"{net} has {len(parts[0])} Metal1 nodes, the area needs {lay.least} (M1.d)")
        if net in lay.plan.pins and not lay.holds_grid(lay.nodes_of(net)):
            found.append(f"pin {net} holds no routing-grid point")
        if net in lay.landing_pins and not has_landing(lay.owner, lat, lay.cols, lay.rows, net):
            found.append(f"pin {net} holds no via landing for every track offset")
    return found


def _placement_problems(lay: Layout) -> list:
    lat, plan, gates = lay.lat, lay.plan, lay.route.gate_columns
    found = []
    for k, gap in enumerate(plan.gaps):
        if gates[k + 1] - gates[k] < gap:
            found.append(f"gates {k} and {k + 1} closer than {gap} columns")
    for p, (kind, n, _) in lay.contacts.items():
        if kind == "poly":
            continue
        d = next((d for d in plan.diffusions if d.strip == kind and d.net == n and
                  _contact_fits(d, p[0], gates, lat)), None)
        if d is None:
            found.append(f"contact of {n} at {p} lies on no diffusion of its net")
    for (p, grp) in lay.route.pads:
        if not any(_pad_covers(p[0], g, gates, lat) for g in range(grp.first, grp.last + 1)):
            found.append(f"pad of {grp.net} at {p} covers none of its gates with the poly space around")
    for a, (pa, ga) in enumerate(lay.route.pads):
        for pb, gb in lay.route.pads[a + 1:]:
            if ga != gb and (pb[0] - pa[0], pb[1] - pa[1]) in lat.pad_conflicts:
                found.append(f"poly pads of {ga.net} at {pa} and {gb.net} at {pb} too close")
    return found


def _pad_covers(column, g, gates, lat) -> bool:
    own = [gates[g] + o + 1 for o in lat.pad_own]
    return column in own and (g == 0 or gates[g - 1] <= column - lat.pad_left_gate) and \
        (g + 1 == len(gates) or gates[g + 1] >= column + lat.pad_right_gate)


def _contact_fits(d, column, gates, lat) -> bool:
    if d.left is not None and column < gates[d.left] + lat.contact_right:
        return False
    if d.right is not None and column > gates[d.right] - lat.contact_left:
        return False
    if d.left is None and column != gates[d.right] - lat.contact_left:
        return False
    if d.right is None and column != gates[d.left] + lat.contact_right:
        return False
    return True


# ---- polishing ----------------------------------------------------------------------------------
def polish(lay: Layout, passes: int = 3) -> Layout:
    prune(lay)
    for _ in range(passes):
        before = len(lay.owner)
        for net in lay.plan.nets:
            shorten(lay, net)
        if len(lay.owner) == before:
            break
    for node in sorted(p for p, (kind, _, _) in lay.contacts.items() if kind != "poly"):
        add_companions(lay, node)
    return lay


def prune(lay: Layout):
    """Drop every piece of Metal1 that holds none of its net's contacts (or, for a rail, its rail)."""
    for net in lay.plan.nets:
        mine = {p for p, (_, n, _) in lay.contacts.items() if n == net}
        for part in lay.components(net):
            if part.isdisjoint(mine):
                for p in part:
                    del lay.owner[p]


def shorten(lay: Layout, net: str):
    """Lay `net` again by shortest paths between its contacts (and to its rail or a grid point);
    keep the new wiring when it is legal and uses fewer nodes."""
    before = dict(lay.owner)
    caps_before = {p: list(e) for p, e in lay.contacts.items()}
    old = lay.nodes_of(net)
    contacts = sorted(p for p, (_, n, _) in lay.contacts.items() if n == net)
    for p in old - set(contacts):
        del lay.owner[p]
    for p, e in lay.contacts.items():
        if e[1] == net:
            e[2] = ()
    blocked = lay.blocked(net)
    wired = _wire(lay, net, contacts, blocked)
    if wired is not None:
        for p in wired:
            lay.owner[p] = net
        if len(lay.nodes_of(net)) < len(old) and lay.recap(net) and _net_ok(lay, net):
            return
    lay.owner = before
    for p, e in caps_before.items():
        lay.contacts[p] = e


def _net_ok(lay: Layout, net) -> bool:
    """No problem anywhere: a net laid again may also take the room beside another pin's landing."""
    return not problems(lay)


def _wire(lay: Layout, net, contacts, blocked):
    """Nodes joining the contacts (Steiner tree by repeated shortest paths), or None."""
    tree = set()
    if net in RAILS:
        row = lay.rail_row(net)
        for c in contacts:
            path = _shortest(lay, net, {c}, lambda p: p[1] == row or p in tree, blocked)
            if path is None:
                return None
            tree |= set(path)
        return tree
    tree = {contacts[0]}
    for c in contacts[1:]:
        if c in tree:
            continue
        path = _shortest(lay, net, tree, lambda p, c=c: p == c, blocked)
        if path is None:
            return None
        tree |= set(path)
    if net in lay.plan.pins and not lay.holds_grid(tree):
        path = _shortest(lay, net, tree, lambda p: lay.holds_grid({p}), blocked)
        if path is None:
            return None
        tree |= set(path)
    while len(tree) < lay.least:
        grow = next((q for p in sorted(tree) for q in _steps(p)
                     if q not in tree and lay.free_for(net, q, blocked)), None)
        if grow is None:
            return None
        tree.add(grow)
    return tree


def _steps(p):
    return [(p[0] + dc, p[1] + dr) for dc, dr in DIRECTIONS.values()]


def _shortest(lay: Layout, net, sources, is_target, blocked):
    """Fewest steps (a turn costs half a step more) from a source node to a target node, or None."""
    for s in sorted(sources):
        if is_target(s):
            return [s]
    heap = [(0, 0, s, None, None) for s in sorted(sources)]
    prev, order = {}, 0
    while heap:
        cost, _, node, came, parent = heapq.heappop(heap)
        if (node, came) in prev:
            continue
        prev[node, came] = parent
        if is_target(node):
            path, key = [], (node, came)
            while key is not None:
                path.append(key[0])
                key = prev[key]
            return path
        for d, (dc, dr) in DIRECTIONS.items():
            q = (node[0] + dc, node[1] + dr)
            if q in sources or (q, d) in prev or not lay.free_for(net, q, blocked):
                continue
            order += 1
            heapq.heappush(heap, (cost + 2 + (1 if came not in (None, d) else 0), order, q, d, (node, came)))
    return None


def add_companions(lay: Layout, node):
    """More contacts in the column of an Activ contact, nearest rows first, where the wire to them
    stays clear of other nets and the contacts keep their space."""
    kind, net, _ = lay.contacts[node]
    rows = lay.lat.n_rows if kind == "n" else lay.lat.p_rows
    for r in sorted(rows, key=lambda r: (abs(r - node[1]), r)):
        target = (node[0], r)
        if target in lay.contacts:
            continue
        if any((q[0] - target[0], q[1] - target[1]) in lay.lat.contact_conflicts for q in lay.contacts):
            continue
        span = [(node[0], y) for y in range(min(r, node[1]), max(r, node[1]) + 1)]
        blocked = lay.blocked(net)
        if not all(lay.owner.get(p) == net or lay.free_for(net, p, blocked) for p in span):
            continue
        before = dict(lay.owner)
        caps_before = {p: list(e) for p, e in lay.contacts.items()}
        for p in span:
            lay.owner[p] = net
        lay.contacts[target] = [kind, net, ()]
        if lay.recap(net) and _net_ok(lay, net):
            continue
        lay.owner = before
        lay.contacts = {p: e for p, e in caps_before.items()}
