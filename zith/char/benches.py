"""What the characteriser simulates for a cell, from its logic alone (zith.logic): no deck text here
(zith.char.deck writes the decks).

- the state walk: single-input toggles from all inputs 0 that visit every reachable stable state, in
  the order the walk first reaches them; the characteriser reads every node at each state and starts
  each edge run from there, and the leakage walk holds each of them;
- switching edges: an input edge from a stable state that moves an output (an arc's rise or fall in a
  side-input case, zith.logic.contexts);
- hidden edges: an input edge from a reachable stable state that moves no output (input-pin power and
  capacitance).
"""
from zith.logic import CellLogic


def state_walk(logic: CellLogic) -> list:
    """Pins to toggle so that the walk from initial() visits every reachable stable state."""
    pins, state, left = [], logic.initial(), list(logic.reachable_states())
    left.remove(state)
    while left:
        walk = logic.walk(state, left)
        for pin in walk:
            state = logic.toggle(state, pin)
            pins.append(pin)
            if state in left:
                left.remove(state)
    return pins


def walk_states(logic: CellLogic, pins: list) -> list:
    """The stable state at the start of the walk and after each of its toggles."""
    return [logic.initial()] + logic.path_states(logic.initial(), pins)


def first_visits(logic: CellLogic, pins: list) -> dict:
    """{state: index of the walk step that first reaches it (0 = the start)}."""
    found = {}
    for step, state in enumerate(walk_states(logic, pins)):
        found.setdefault(state, step)
    return found


def hidden_edges(logic: CellLogic) -> list:
    """[(state, pin)] of every input edge from a reachable stable state that changes no output,
    states in zith.logic's order, pins in cell.json's order."""
    return [(s, p) for s in logic.reachable_states() for p in logic.inputs
            if logic.toggle(s, p)[1] == s[1]]


def moved_outputs(logic: CellLogic, state: tuple, pin: str) -> dict:
    """{output: 'rise'|'fall'} of the outputs that toggling `pin` from `state` moves."""
    after = logic.toggle(state, pin)
    return {o: ("rise" if a else "fall") for o, b, a in zip(logic.outputs, state[1], after[1]) if a != b}


def input_edge(logic: CellLogic, state: tuple, pin: str) -> str:
    """'rise' or 'fall' of `pin` toggled from `state`."""
    return "fall" if logic.level(state, pin) else "rise"
