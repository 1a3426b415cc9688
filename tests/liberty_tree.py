"""Where an entry lies in a Liberty parsed by liberty-parser, for tests that write changed copies
(tests/faults/liberty_entries.py changes them; nothing here changes a tree but `only_cell`, which
makes the smaller copy a test writes).

    tree = only_cell(load(path), cell)
    arc(tree, cell, "Y", "A")                    # the default timing group of A -> Y
    arc(tree, cell, "Y", "A", when="(B * !C)")   # a `when` group
    save(tree, build / "copy.lib")
"""
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from zith.crosscheck.library import text


def load(path):
    return parse_liberty(Path(path).read_text())


def save(tree, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(str(tree) + "\n")
    return path


def only_cell(tree, name: str):
    """The library with every other cell removed (a smaller copy to write and read)."""
    keep = cell(tree, name)
    tree.groups = [g for g in tree.groups if g.group_name != "cell" or g is keep]
    return tree


def _named(groups, name: str):
    found = [g for g in groups if g.args and text(g.args[0]) == name]
    if len(found) != 1:
        raise KeyError(f"{len(found)} groups named {name}")
    return found[0]


def cell(tree, name: str):
    return _named(tree.get_groups("cell"), name)


def pin(tree, cell_name: str, pin_name: str):
    return _named(cell(tree, cell_name).get_groups("pin"), pin_name)


def _when(group):
    return text(group["when"]) if group["when"] is not None else None


def arcs(tree, cell_name: str, output: str, related: str, kind: str = "timing") -> list:
    """[(when, group)] of every timing (or internal_power) group of `output` related to
    `related`, in file order; when None for the default group."""
    return [(_when(g), g) for g in pin(tree, cell_name, output).get_groups(kind)
            if g["related_pin"] is not None and text(g["related_pin"]) == related]


def arc(tree, cell_name: str, output: str, related: str, kind: str = "timing", when: str = None):
    """The timing (or internal_power) group of `output` related to `related`: the default group,
    or the one whose `when` is `when`."""
    groups = [g for w, g in arcs(tree, cell_name, output, related, kind) if w == when]
    if len(groups) != 1:
        raise KeyError(f"{len(groups)} {kind} groups {related}->{output} when {when}")
    return groups[0]


def hidden(tree, cell_name: str, pin_name: str):
    """The internal_power group of an input pin (no related_pin)."""
    groups = [g for g in pin(tree, cell_name, pin_name).get_groups("internal_power")
              if g["related_pin"] is None]
    if len(groups) != 1:
        raise KeyError(f"{len(groups)} hidden internal_power groups on {pin_name}")
    return groups[0]


def leakage_groups(tree, cell_name: str) -> list:
    """[(when, group)] of a cell's leakage_power groups."""
    return [(text(g["when"]), g) for g in cell(tree, cell_name).get_groups("leakage_power")]


def values(group, table: str) -> np.ndarray:
    return np.array(group.get_group(table).get_array("values"), dtype=float)

