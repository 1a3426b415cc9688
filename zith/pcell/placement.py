"""Gate order: one row of straight gates shared by the nMOS and pMOS strips.

Each stage's devices are ordered along an Euler trail of its nMOS graph, and the pMOS graph must follow a
trail with the same gate sequence so that every gate column is one straight poly line.  Stages are
joined where their end diffusions are the same nets on both strips, otherwise with a diffusion break.

A cell may fix its order as a gate-order string: gate signals in row order, `#` for a diffusion break
and `=` for a widened diffusion (one more contact column on the same diffusion, which gives the
Metal1 a column to cross between the strips).
"""
import itertools
from dataclasses import dataclass

BREAK = None
JOIN = "="


@dataclass(frozen=True)
class Row:
    """gates[k] is the signal of gate column k (BREAK for a diffusion break); n_diff/p_diff hold the
    net of each diffusion column, len(gates) + 1 of them."""
    gates: tuple
    n_diff: tuple
    p_diff: tuple

    @property
    def breaks(self) -> int:
        return sum(g is BREAK for g in self.gates)


def is_gate(slot) -> bool:
    return slot is not BREAK and slot != JOIN


def _odd_nodes(devs):
    degree = {}
    for d in devs:
        degree[d.a] = degree.get(d.a, 0) + 1
        degree[d.b] = degree.get(d.b, 0) + 1
    return sorted(n for n, k in degree.items() if k % 2), sorted(degree)


def euler_trails(devs) -> list:
    """Every trail through all devices once: (node sequence, gate sequence)."""
    odd, nodes = _odd_nodes(devs)
    if len(odd) not in (0, 2):
        return []
    starts = odd if odd else nodes
    found = []

    def walk(node, used, path_nodes, path_gates):
        if len(used) == len(devs):
            found.append((tuple(path_nodes), tuple(path_gates)))
            return
        for i, d in enumerate(devs):
            if i in used or node not in (d.a, d.b):
                continue
            other = d.b if node == d.a else d.a
            walk(other, used | {i}, path_nodes + [other], path_gates + [d.gate])

    for s in starts:
        walk(s, frozenset(), [s], [])
    return sorted(set(found))


def trails_with_gates(devs, gates) -> list:
    """Node sequences of trails through all devices whose gate sequence is exactly `gates`."""
    found = []
    nodes = sorted({d.a for d in devs} | {d.b for d in devs})

    def walk(node, used, path):
        k = len(used)
        if k == len(devs):
            found.append(tuple(path))
            return
        for i, d in enumerate(devs):
            if i in used or d.gate != gates[k] or node not in (d.a, d.b):
                continue
            walk(d.b if node == d.a else d.a, used | {i}, path + [d.b if node == d.a else d.a])

    if len(devs) == len(gates):
        for s in nodes:
            walk(s, frozenset(), [s])
    return sorted(set(found))


def stage_pieces(stage) -> list:
    """Candidate (gates, n_nodes, p_nodes) orderings of one stage, both directions."""
    pieces = set()
    for n_nodes, gates in euler_trails(list(stage.nmos)):
        for p_nodes in trails_with_gates(list(stage.pmos), gates):
            pieces.add((gates, n_nodes, p_nodes))
            pieces.add((gates[::-1], n_nodes[::-1], p_nodes[::-1]))
    return sorted(pieces)


def _join(pieces) -> Row:
    gates, n_diff, p_diff = list(pieces[0][0]), list(pieces[0][1]), list(pieces[0][2])
    for g, n, p in pieces[1:]:
        if n_diff[-1] == n[0] and p_diff[-1] == p[0]:
            n, p = n[1:], p[1:]
        else:
            gates.append(BREAK)
        gates += g
        n_diff += n
        p_diff += p
    return Row(tuple(gates), tuple(n_diff), tuple(p_diff))


def rows(stages, limit: int = 4000) -> list:
    """Candidate rows, fewest breaks first; deterministic order."""
    per_stage = []
    for st in stages:
        pieces = stage_pieces(st)
        if not pieces:
            raise ValueError(f"stage {st.node}: no gate order serves both the nMOS and the pMOS network "
                             f"with straight gates")
        per_stage.append(pieces)
    found = set()
    for order in itertools.permutations(range(len(stages))):
        for choice in itertools.product(*(per_stage[i] for i in order)):
            found.add(_join(choice))
            if len(found) >= limit:
                break
    return sorted(found, key=lambda r: (r.breaks, len(r.gates), r.gates, r.n_diff, r.p_diff))


class OrderError(ValueError):
    """A gate-order string that no assignment of the cell's devices follows."""


def _order_tokens(order: str):
    tokens = order.split()
    if not tokens:
        raise OrderError("empty gate order")
    return [BREAK if t == "#" else t for t in tokens]


def rows_for_order(stages, order: str) -> list:
    """Every row whose gate sequence is `order`: devices of every stage, each used once, as paths
    that share their diffusion on both strips between consecutive gates."""
    tokens = _order_tokens(order)
    nmos = [d for st in stages for d in st.nmos]
    pmos = [d for st in stages for d in st.pmos]
    gates = [t for t in tokens if t is not BREAK and t != JOIN]
    if sorted(gates) != sorted(d.gate for d in nmos) or sorted(gates) != sorted(d.gate for d in pmos):
        raise OrderError(f"gate order {order!r} does not name each transistor's gate once: "
                         f"the cell's gates are {sorted(d.gate for d in nmos)}")

    found = []

    def walk(k, n_used, p_used, n_path, p_path):
        if k == len(tokens):
            found.append(Row(tuple(tokens), _diffusions(n_path), _diffusions(p_path)))
            return
        tok = tokens[k]
        if tok is BREAK or tok == JOIN:
            if not n_path or (k + 1 < len(tokens) and tokens[k + 1] in (BREAK, JOIN)):
                return None
            if tok == JOIN:
                return walk(k + 1, n_used, p_used, n_path + [n_path[-1]], p_path + [p_path[-1]])
            return walk(k + 1, n_used, p_used, n_path + [BREAK], p_path + [BREAK])
        for i, dn in enumerate(nmos):
            if i in n_used or dn.gate != tok:
                continue
            for a_n, b_n in ((dn.a, dn.b), (dn.b, dn.a)):
                if n_path and n_path[-1] is not BREAK and n_path[-1] != a_n:
                    continue
                for j, dp in enumerate(pmos):
                    if j in p_used or dp.gate != tok:
                        continue
                    for a_p, b_p in ((dp.a, dp.b), (dp.b, dp.a)):
                        if p_path and p_path[-1] is not BREAK and p_path[-1] != a_p:
                            continue
                        n_next = n_path + ([a_n] if not n_path or n_path[-1] is BREAK else []) + [b_n]
                        p_next = p_path + ([a_p] if not p_path or p_path[-1] is BREAK else []) + [b_p]
                        walk(k + 1, n_used | {i}, p_used | {j}, n_next, p_next)

    walk(0, frozenset(), frozenset(), [], [])
    if not found:
        raise OrderError(f"no assignment of the devices follows the gate order {order!r}")
    return sorted(set(found), key=lambda r: (r.n_diff, r.p_diff))


def _diffusions(path):
    """Diffusion nets per column: a break leaves the nets on both of its sides."""
    out = []
    for k, net in enumerate(path):
        if net is BREAK:
            continue
        out.append(net)
    return tuple(out)
