"""Series-parallel pull networks: "A*B + (A+B)*Y" -> tree -> devices between an output node and a rail.

Grammar: network := product ('+' product)* ; product := factor ('*' factor)* ;
factor := SIGNAL | '(' network ')'.  '*' is series, '+' is parallel.  In a series product the first
factor sits next to the stage's output node, the last next to the rail.  A pull-up string names the
pMOS gate signals with the same operators: `A*B` in a pull-up is two pMOS in series gated by A and B.
"""
import itertools
import re
from dataclasses import dataclass

from zith import ZithError

SIGNAL = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
RAILS = ("VSS", "VDD")      # the rails the pull-down and pull-up networks end on


class NetworkError(ZithError, ValueError):
    """A pull-network string that cannot be built; the message names the position."""


@dataclass(frozen=True)
class Gate:
    signal: str


@dataclass(frozen=True)
class Series:
    parts: tuple


@dataclass(frozen=True)
class Parallel:
    parts: tuple


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    a: str          # the terminal nearer the stage output
    b: str          # the terminal nearer the rail
    kind: str       # 'n' or 'p'


def _tokens(text, where):
    tokens, col = [], 0
    while col < len(text):
        ch = text[col]
        if ch.isspace():
            col += 1
            continue
        if ch in "*+()":
            tokens.append((ch, col + 1))
            col += 1
            continue
        m = SIGNAL.match(text, col)
        if not m:
            raise NetworkError(f"unexpected {ch!r} at column {col + 1} of {where}")
        tokens.append((m.group(0), col + 1))
        col = m.end()
    return tokens


def parse(text: str, signals, where: str = "network"):
    """Parse a pull-network string into a Gate/Series/Parallel tree; `signals` are the names allowed."""
    tokens = _tokens(text, where)
    if not tokens:
        raise NetworkError(f"empty network: {where} has no transistor")
    allowed = set(signals)
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else (None, len(text) + 1)

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def network():
        parts = [product()]
        while peek()[0] == "+":
            take()
            parts.append(product())
        return parts[0] if len(parts) == 1 else Parallel(tuple(parts))

    def product():
        parts = [factor()]
        while peek()[0] == "*":
            take()
            parts.append(factor())
        return parts[0] if len(parts) == 1 else Series(tuple(parts))

    def factor():
        tok, col = peek()
        if tok is None:
            raise NetworkError(f"expression ends early at column {col} of {where}")
        if tok == "(":
            take()
            if peek()[0] == ")":
                raise NetworkError(f"empty parentheses at column {col} of {where}")
            inner = network()
            if peek()[0] != ")":
                raise NetworkError(f"unbalanced '(' at column {col} of {where}")
            take()
            return inner
        if tok in "*+)":
            raise NetworkError(f"unexpected {tok!r} at column {col} of {where}")
        take()
        if tok not in allowed:
            raise NetworkError(f"unknown signal {tok!r} at column {col} of {where} "
                               f"(known: {', '.join(sorted(allowed))})")
        return Gate(tok)

    tree = network()
    if pos != len(tokens):
        tok, col = tokens[pos]
        what = "unbalanced ')'" if tok == ")" else f"unexpected {tok!r}"
        raise NetworkError(f"{what} at column {col} of {where}")
    return tree


def conducts(tree, level: dict, kind: str) -> bool:
    """Whether the network conducts for signal levels `level` (nMOS on at 1, pMOS on at 0)."""
    if isinstance(tree, Gate):
        return bool(level[tree.signal]) == (kind == "n")
    if isinstance(tree, Series):
        return all(conducts(p, level, kind) for p in tree.parts)
    return any(conducts(p, level, kind) for p in tree.parts)


def signals_of(tree) -> set:
    if isinstance(tree, Gate):
        return {tree.signal}
    return set().union(*(signals_of(p) for p in tree.parts))


def check_complementary(pull_down, pull_up, where: str):
    """A static stage: for every input level exactly one of the two networks conducts."""
    names = sorted(signals_of(pull_down) | signals_of(pull_up))
    for bits in itertools.product((0, 1), repeat=len(names)):
        level = dict(zip(names, bits))
        down, up = conducts(pull_down, level, "n"), conducts(pull_up, level, "p")
        if down == up:
            state = " ".join(f"{n}={b}" for n, b in level.items())
            both = "both networks conduct" if down else "neither network conducts"
            raise NetworkError(f"{where} is not static: {both} at {state}")


def devices(tree, out: str, rail: str, kind: str, prefix: str) -> list:
    """Expand the tree into devices between `out` and `rail`; inner nodes are named prefix1, prefix2, …"""
    counter = itertools.count(1)
    result = []

    def expand(node, a, b):
        if isinstance(node, Gate):
            result.append(Device(f"M{kind.upper()}{len(result)}", node.signal, a, b, kind))
        elif isinstance(node, Parallel):
            for part in node.parts:
                expand(part, a, b)
        else:
            nodes = [a] + [f"{prefix}{next(counter)}" for _ in node.parts[1:]] + [b]
            for part, (x, y) in zip(node.parts, zip(nodes, nodes[1:])):
                expand(part, x, y)

    expand(tree, out, rail)
    return result


@dataclass(frozen=True)
class Stage:
    node: str
    nmos: tuple
    pmos: tuple


def build_stages(cell: dict) -> list:
    """Parse, check and expand every stage of a catalogue cell into devices."""
    stage_nodes = [s["node"] for s in cell["stages"]]
    if len(set(stage_nodes)) != len(stage_nodes):
        raise NetworkError(f"stage nodes repeat in {cell['name']}: {stage_nodes}")
    signals = set(cell["inputs"]) | set(stage_nodes)
    stages = []
    for s in cell["stages"]:
        node = s["node"]
        down = parse(s["pull_down"], signals, f"pull-down of stage {node}")
        up = parse(s["pull_up"], signals, f"pull-up of stage {node}")
        check_complementary(down, up, f"stage {node}")
        stages.append(Stage(node,
                            tuple(devices(down, node, RAILS[0], "n", f"{node}_n")),
                            tuple(devices(up, node, RAILS[1], "p", f"{node}_p"))))
    undriven = set(cell["outputs"]) - set(stage_nodes)
    if undriven:
        raise NetworkError(f"outputs {sorted(undriven)} of {cell['name']} are driven by no stage")
    return stages
