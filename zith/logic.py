"""The logic of a catalogue cell, from its cell.json alone: the next output of every input state,
the stable states, and walks between them that change one input at a time (as NCL does).

A state is (inputs, outputs): two tuples of 0/1 in the cell's pin order. A state-holding cell
(`statetable`) gives its output from the rows [inputs..., state, next] with L/H/- entries and next
L, H or N (no change); a combinational cell gives `function`, a Liberty expression with ! & | and
parentheses (one output) or {output: expression}.

    logic = CellLogic(catalogue.cell(name))
    logic.contexts("A", "Y", "rise")      # stable states from which A's edge makes Y rise
    logic.walk(logic.initial(), [state])  # pin toggles from one state to another
"""
import itertools
import re
from collections import deque
from functools import lru_cache

from zith import ZithError

_LEVEL = {"L": 0, "H": 1}
EDGE = {"rise": 1, "fall": 0}          # output edge -> level after it


class LogicError(ZithError, ValueError):
    """cell.json describes no logic these functions understand (or an unreachable state)."""


# ---------------------------------------------------------------- Liberty boolean expressions

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<op>[!&|*+()'^]))")


def _tokens(text: str) -> list:
    out, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LogicError(f"cannot read {text[pos:]!r} at column {pos + 1} of {text!r}")
        out.append(m.group("name") or m.group("op"))
        pos = m.end()
    return out


def parse_function(text: str):
    """A Liberty function ('!((A1&A2&A3)|(B1&B2))', also * + and postfix ') as a callable of
    {pin: 0/1}; precedence ! > & > ^ > |."""
    tokens, pos = _tokens(text), 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take(expected=None):
        nonlocal pos
        tok = peek()
        if tok is None or (expected and tok != expected):
            raise LogicError(f"expected {expected or 'more'} in {text!r}, found {tok!r}")
        pos += 1
        return tok

    def atom():
        tok = take()
        if tok == "!":
            inner = atom()
            node = lambda v, f=inner: 1 - f(v)
        elif tok == "(":
            node = either()
            take(")")
        elif re.fullmatch(r"[A-Za-z_]\w*", tok):
            node = lambda v, n=tok: v[n]
        else:
            raise LogicError(f"unexpected {tok!r} in {text!r}")
        while peek() == "'":
            take()
            node = lambda v, f=node: 1 - f(v)
        return node

    def both():
        node = atom()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            right = atom()
            node = lambda v, a=node, b=right: a(v) & b(v)
        return node

    def exclusive():
        node = both()
        while peek() == "^":
            take()
            right = both()
            node = lambda v, a=node, b=right: a(v) ^ b(v)
        return node

    def either():
        node = exclusive()
        while peek() in ("|", "+"):
            take()
            right = exclusive()
            node = lambda v, a=node, b=right: a(v) | b(v)
        return node

    result = either()
    if peek() is not None:
        raise LogicError(f"unexpected {peek()!r} after a complete expression in {text!r}")
    return result


# ---------------------------------------------------------------- statetables

def statetable_next(rows: list, levels: tuple, state: int) -> int:
    """Next state of statetable `rows` ([inputs..., state, next] with L/H/- entries and next L, H
    or N for no change) for input levels in the table's input order and the current state (0/1)."""
    for row in rows:
        *row_ins, now, nxt = row
        if all(r == "-" or _LEVEL[r] == v for r, v in zip((*row_ins, now), (*levels, state))):
            return state if nxt == "N" else _LEVEL[nxt]
    raise LogicError(f"statetable has no row for inputs {levels} in state {state}")


# ---------------------------------------------------------------- the cell

class CellLogic:
    def __init__(self, data: dict):
        self.name = data["name"]
        self.inputs = tuple(data["inputs"])
        self.outputs = tuple(data["outputs"])
        self.reset = data.get("reset")
        self._reachable = None
        self.statetable = data.get("statetable")
        if self.statetable:
            if len(self.outputs) != 1:
                raise LogicError(f"{self.name}: a statetable drives one output, the cell has {self.outputs}")
            self._order = [self.inputs.index(p) for p in self.statetable["inputs"]]
            self.functions = None
        elif "function" in data:
            given = data["function"]
            given = given if isinstance(given, dict) else {self.outputs[0]: given}
            if set(given) != set(self.outputs):
                raise LogicError(f"{self.name}: functions for {sorted(given)}, outputs {self.outputs}")
            self.function_text = given
            self.functions = {o: parse_function(t) for o, t in given.items()}
        else:
            raise LogicError(f"{self.name}: cell.json has neither statetable nor function")

    # ------------------------------------------------------------ evaluation

    @property
    def sequential(self) -> bool:
        return self.statetable is not None

    def next_outputs(self, ins: tuple, outs: tuple) -> tuple:
        """Outputs after the inputs `ins` act on a cell whose outputs are `outs`."""
        if self.functions:
            values = dict(zip(self.inputs, ins))
            return tuple(self.functions[o](values) for o in self.outputs)
        levels = tuple(ins[k] for k in self._order)
        return (statetable_next(self.statetable["rows"], levels, outs[0]),)

    def settle(self, ins: tuple, outs: tuple) -> tuple:
        """The outputs the cell settles to (a fixed point of next_outputs)."""
        seen = []
        while outs not in seen:
            seen.append(outs)
            nxt = self.next_outputs(ins, outs)
            if nxt == outs:
                return outs
            outs = nxt
        raise LogicError(f"{self.name}: inputs {ins} make the outputs oscillate")

    def stable_states(self) -> list:
        """Every (inputs, outputs) that is a fixed point, reachable or not, in a fixed order."""
        out = []
        for ins in itertools.product((0, 1), repeat=len(self.inputs)):
            for outs in itertools.product((0, 1), repeat=len(self.outputs)):
                if self.next_outputs(ins, outs) == outs:
                    out.append((ins, outs))
        return out

    def initial(self) -> tuple:
        """All inputs 0 (NULL, reset inactive) and the one output state that allows."""
        ins = (0,) * len(self.inputs)
        fixed = {outs for i, outs in self.stable_states() if i == ins}
        if len(fixed) != 1:
            raise LogicError(f"{self.name}: all inputs at 0 leave the outputs {sorted(fixed)} "
                             "(a bench needs one start state)")
        return ins, fixed.pop()

    def toggle(self, state: tuple, pin: str) -> tuple:
        ins, outs = state
        k = self.inputs.index(pin)
        ins = ins[:k] + (1 - ins[k],) + ins[k + 1:]
        return ins, self.settle(ins, outs)

    def reachable_states(self) -> list:
        """The stable states a walk from initial() reaches, in the order a breadth-first search finds
        them (searched once per CellLogic: contexts, walks and benches all ask for it)."""
        if self._reachable is None:
            self._reachable = self._search_reachable()
        return list(self._reachable)

    def _search_reachable(self) -> list:
        start = self.initial()
        seen, queue = [start], deque([start])
        while queue:
            state = queue.popleft()
            for pin in self.inputs:
                nxt = self.toggle(state, pin)
                if nxt not in seen:
                    seen.append(nxt)
                    queue.append(nxt)
        return seen

    def tells_apart(self, p: str, q: str) -> bool:
        """Whether exchanging inputs p and q changes the next outputs in some stable state: a netlist
        or layout with the two swapped is then another cell."""
        i, j = self.inputs.index(p), self.inputs.index(q)
        for ins, outs in self.stable_states():
            swapped = list(ins)
            swapped[i], swapped[j] = ins[j], ins[i]
            if self.next_outputs(tuple(swapped), outs) != self.next_outputs(ins, outs):
                return True
        return False

    def distinguishable_pairs(self) -> list:
        """Every input pair (in pin order) that tells_apart."""
        return [(p, q) for p, q in itertools.combinations(self.inputs, 2) if self.tells_apart(p, q)]

    # ------------------------------------------------------------ arcs

    def level(self, state: tuple, pin: str) -> int:
        ins, outs = state
        return ins[self.inputs.index(pin)] if pin in self.inputs else outs[self.outputs.index(pin)]

    def contexts(self, pin: str, output: str, edge: str) -> list:
        """Reachable stable states from which toggling `pin` makes `output` rise or fall."""
        want = EDGE[edge]
        return [s for s in self.reachable_states()
                if self.level(s, output) != want and self.level(self.toggle(s, pin), output) == want]

    def hidden_contexts(self, pin: str, edge: str) -> list:
        """Reachable stable states from which `pin` rising (edge 'rise') or falling leaves every
        output as it is."""
        want = EDGE[edge]
        return [s for s in self.reachable_states()
                if self.level(s, pin) != want and self.toggle(s, pin)[1] == s[1]]

    def sense(self, pin: str, output: str) -> str:
        """'positive_unate', 'negative_unate' or 'non_unate' from the input edges that move the output."""
        kinds = set()
        for edge in EDGE:
            for s in self.contexts(pin, output, edge):
                rising_input = self.level(s, pin) == 0
                kinds.add("positive_unate" if rising_input == (edge == "rise") else "negative_unate")
        if not kinds:
            raise LogicError(f"{self.name}: {pin} never moves {output}")
        return kinds.pop() if len(kinds) == 1 else "non_unate"

    def arcs(self) -> list:
        """(pin, output) of every input that can move an output, in pin order."""
        return [(p, o) for o in self.outputs for p in self.inputs
                if self.contexts(p, o, "rise") or self.contexts(p, o, "fall")]

    # ------------------------------------------------------------ walks

    def walk(self, start: tuple, targets: list) -> list:
        """The pins to toggle, one at a time, to go from `start` to the nearest of `targets`
        (breadth first, pins tried in pin order: the same walk every time)."""
        targets = set(targets)
        if start in targets:
            return []
        back, queue = {start: None}, deque([start])
        while queue:
            state = queue.popleft()
            for pin in self.inputs:
                nxt = self.toggle(state, pin)
                if nxt in back:
                    continue
                back[nxt] = (state, pin)
                if nxt in targets:
                    pins = []
                    while back[nxt] is not None:
                        nxt, p = back[nxt]
                        pins.append(p)
                    return pins[::-1]
                queue.append(nxt)
        raise LogicError(f"{self.name}: no walk from {start} reaches {sorted(targets)}")

    def path_states(self, start: tuple, pins: list) -> list:
        """The states after each toggle of `pins`, starting from `start`."""
        out, state = [], start
        for pin in pins:
            state = self.toggle(state, pin)
            out.append(state)
        return out

    # ------------------------------------------------------------ names

    def when(self, state: tuple) -> str:
        """Liberty `when` of a state, inputs then outputs: (1,0),(1,) -> 'A&!B&Y'."""
        ins, outs = state
        pins = list(zip(self.inputs, ins)) + list(zip(self.outputs, outs))
        return "&".join(("" if v else "!") + n for n, v in pins)

    def describe(self, state: tuple, leave_out=()) -> str:
        """'A1=1 A2=1 A3=0 B1=0 B2=1' of the inputs of a state, without the pins in leave_out."""
        return " ".join(f"{p}={v}" for p, v in zip(self.inputs, state[0]) if p not in leave_out)


@lru_cache(maxsize=None)
def _cached(name: str) -> CellLogic:
    from zith import catalogue
    return CellLogic(catalogue.cell(name))


def of(name: str) -> CellLogic:
    """The logic of catalogue cell `name`."""
    return _cached(name)
