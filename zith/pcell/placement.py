"""Gate order: one row of straight gates shared by the nMOS and pMOS strips.

Each gate column holds one nMOS and one pMOS device with the same gate signal.  Consecutive columns
share their diffusion on both strips where the nets allow (one source/drain region serves both
devices); elsewhere the row breaks into two diffusion islands.  `rows` finds the orders from the pull
networks alone: a depth-first search over both strips together, fewest breaks first, one of each
mirrored pair.

A cell may still fix its order as a gate-order string: gate signals in row order, `#` for a diffusion
break and `=` for a widened diffusion (its gates kept at least one Metal1 pitch further apart).
"""
from collections import Counter
from dataclasses import dataclass

from zith import ZithError

BREAK = None
JOIN = "="


@dataclass(frozen=True)
class Row:
    """gates[k] is the signal of gate column k (BREAK for a diffusion break, JOIN for a widened
    diffusion); n_diff/p_diff hold the net of each diffusion, one more than the gate columns."""
    gates: tuple
    n_diff: tuple
    p_diff: tuple

    @property
    def breaks(self) -> int:
        return sum(g is BREAK for g in self.gates)

    def reversed(self) -> "Row":
        return Row(self.gates[::-1], self.n_diff[::-1], self.p_diff[::-1])


def is_gate(slot) -> bool:
    return slot is not BREAK and slot != JOIN


class OrderError(ZithError, ValueError):
    """A gate order that no assignment of the cell's devices follows, or a cell no row can hold."""


def _check_pairs(nmos, pmos):
    n, p = Counter(d.gate for d in nmos), Counter(d.gate for d in pmos)
    if n != p:
        raise OrderError(f"straight gates need as many nMOS as pMOS devices per gate signal: "
                         f"nMOS {dict(sorted(n.items()))}, pMOS {dict(sorted(p.items()))}")


def _components_trails(devs, used) -> int:
    """Trails needed to cover the unused devices: per connected piece, half its odd nodes (at least 1)."""
    left = [d for i, d in enumerate(devs) if i not in used]
    parent = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            x = parent[x]
        return x

    degree = Counter()
    for d in left:
        parent[find(d.a)] = find(d.b)
        degree[d.a] += 1
        degree[d.b] += 1
    pieces = {}
    for node, k in degree.items():
        pieces.setdefault(find(node), 0)
        pieces[find(node)] += k % 2
    return sum(max(1, odd // 2) for odd in pieces.values())


def rows(stages) -> list:
    """Every row of the cell's devices with the fewest breaks, one of each mirrored pair, in a
    deterministic order.  Identical devices (same gate and nodes) count once."""
    nmos = [d for st in stages for d in st.nmos]
    pmos = [d for st in stages for d in st.pmos]
    _check_pairs(nmos, pmos)
    least = max(_components_trails(nmos, ()), _components_trails(pmos, ())) - 1
    for fewest in range(least, len(nmos)):
        found = {_canonical(Row(*tail)) for tail in _tails(tuple(nmos), tuple(pmos), fewest)}
        if found:
            return sorted(found, key=_row_key)
    raise OrderError("no row of straight gates holds the cell's devices")


def _canonical(row: Row) -> Row:
    return min(row, row.reversed(), key=_row_key)


def _tails(nmos, pmos, budget) -> set:
    """(gates, n_diff, p_diff) of every whole row within `budget` breaks: the search lays one column
    after another, memoised on the devices used, the two diffusions it ends on and the breaks left."""
    memo = {}

    def moves(devs, used, signal):
        seen = set()
        for i, d in enumerate(devs):
            if i in used or d.gate != signal:
                continue
            for a, b in ((d.a, d.b), (d.b, d.a)):
                if (a, b) not in seen:
                    seen.add((a, b))
                    yield i, a, b

    def rest(n_used, p_used, n_end, p_end, left):
        """Tails after diffusions (n_end, p_end) with `left` breaks allowed."""
        key = (n_used, p_used, n_end, p_end, left)
        if key in memo:
            return memo[key]
        found = set()
        if len(n_used) == len(nmos):
            found.add(((), (), ()))
        elif max(_components_trails(nmos, n_used), _components_trails(pmos, p_used)) - 1 <= left:
            for signal in sorted({d.gate for i, d in enumerate(nmos) if i not in n_used}):
                for i, an, bn in moves(nmos, n_used, signal):
                    for j, ap, bp in moves(pmos, p_used, signal):
                        start = n_end is None
                        shared = not start and (an, ap) == (n_end, p_end)
                        if not (start or shared or left):
                            continue
                        cost = 0 if start or shared else 1
                        for g, nd, pd in rest(n_used | {i}, p_used | {j}, bn, bp, left - cost):
                            head_g = (signal,) if start or shared else (BREAK, signal)
                            head_n = (an, bn) if start or not shared else (bn,)
                            head_p = (ap, bp) if start or not shared else (bp,)
                            found.add((head_g + g, head_n + nd, head_p + pd))
        memo[key] = found
        return found

    return rest(frozenset(), frozenset(), None, None, budget)


def _row_key(row: Row):
    return (row.breaks, len(row.gates), tuple("#" if g is BREAK else g for g in row.gates),
            row.n_diff, row.p_diff)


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
    return tuple(net for net in path if net is not BREAK)
