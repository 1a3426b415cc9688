"""Deliberate test faults in a copy of a Liberty, for the must-fail cases of the independent bench
(zith.crosscheck).

Each changes one group of a parsed library (liberty-parser's tree, located with tests/liberty_tree.py)
in place; the test then writes the tree as a copy, never over the file it was read from.

    tree = liberty_tree.load(path)
    swap_tables(liberty_tree.arc(tree, cell, "Y", "A"), "cell_rise", "cell_fall")   # the default group
    scale(liberty_tree.arc(tree, cell, "Y", "A", when="(B * !C)"), "cell_rise", 2.0)  # a `when` group
    liberty_tree.save(tree, build / "th23_rise_fall_swapped.lib")
"""
import numpy as np
from liberty.types import EscapedString

from liberty_tree import arc, arcs, cell, hidden, leakage_groups, pin, values
from zith.crosscheck.library import text


def reverse_conditional(tree, cell_name: str, output: str, related: str, kind: str = "timing") -> None:
    """Deliberate test fault: the `when` groups of one arc in the reverse order (each keeps its place
    among the pin's other groups)."""
    group = pin(tree, cell_name, output)
    chosen = [g for w, g in arcs(tree, cell_name, output, related, kind) if w is not None]
    slots = [n for n, g in enumerate(group.groups) if any(g is c for c in chosen)]
    for n, g in zip(slots, reversed(chosen)):
        group.groups[n] = g


def set_point(group, table: str, index: tuple, value: float) -> None:
    """Deliberate test fault: one table value set, at (slew index, load index), or (slew index,) of a
    slew-only table."""
    array = values(group, table)
    if array.shape[0] == 1 and len(index) == 1:
        array[0][index[0]] = value
    else:
        array[index] = value
    _set_values(group, table, array)


def scale(group, table: str, factor: float) -> None:
    """Deliberate test fault: every value of one table multiplied by `factor`."""
    _set_values(group, table, values(group, table) * factor)


def transpose(group, table: str) -> None:
    """Deliberate test fault: the values of a square table with slew and load exchanged (the indices
    left as they are)."""
    _set_values(group, table, values(group, table).T)


def swap_tables(group, first: str, second: str) -> None:
    """Deliberate test fault: two tables of a group exchanged (each keeps its values under the other's
    name)."""
    a, b = group.get_group(first), group.get_group(second)
    a.args, b.args = b.args, a.args
    a.group_name, b.group_name = second, first


def negate(group, table: str) -> None:
    """Deliberate test fault: every value of one table with its sign changed."""
    scale(group, table, -1.0)


def pointwise_min(target, table: str, sources: list) -> None:
    """Deliberate test fault: `table` of group `target` set to the pointwise minimum of the same table
    of `sources`."""
    _set_values(target, table, np.minimum.reduce([values(g, table) for g in sources]))


def swap_conditions(first, second) -> None:
    """Deliberate test fault: the `when` and `sdf_cond` of two groups exchanged (their tables stay)."""
    for name in ("when", "sdf_cond"):
        a, b = first[name], second[name]
        if a is not None and b is not None:
            first[name], second[name] = b, a


def flip_sense(group) -> None:
    """Deliberate test fault: a timing group's timing_sense turned from positive to negative unate or
    back."""
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    group["timing_sense"] = flip[text(group["timing_sense"])]


def set_entry(tree, cell_name: str, key: tuple, value: float) -> None:
    """Deliberate test fault: the value that a zith.crosscheck.compare.Deviation's key locates set to
    `value`."""
    kind = key[0]
    if kind in ("timing", "internal_power"):
        _, output, related, when, table, index = key
        set_point(arc(tree, cell_name, output, related, kind, when), table, index, value)
    elif kind == "hidden":
        _, pin_name, table, index = key
        set_point(hidden(tree, cell_name, pin_name), table, index, value)
    elif kind == "pin":
        pin(tree, cell_name, key[1])[key[2]] = value
    elif kind == "range":
        _, pin_name, edge, end = key
        group = pin(tree, cell_name, pin_name)
        ends = list(group.get_attributes(f"{edge}_capacitance_range")[0])
        ends[end] = value
        group[f"{edge}_capacitance_range"] = ends
    elif kind == "leakage":
        groups = [g for when, g in leakage_groups(tree, cell_name) if when == key[1]]
        if len(groups) != 1:
            raise KeyError(f"{len(groups)} leakage groups when {key[1]}")
        groups[0]["value"] = value
    elif kind == "cell_leakage_power":
        cell(tree, cell_name)["cell_leakage_power"] = value
    else:
        raise KeyError(f"no entry of kind {kind!r}")


def _set_values(group, table: str, array: np.ndarray) -> None:
    """Write a table's values back at full precision (liberty-parser's own writer keeps six
    decimals)."""
    rows = np.atleast_2d(array)
    group.get_group(table)["values"] = [EscapedString(", ".join(f"{v:.10g}" for v in row))
                                        for row in rows]
