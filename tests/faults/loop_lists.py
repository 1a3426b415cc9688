"""Deliberate test faults in a copy of a routed block's loop list (zith.loopfree.Loops, read from
block/<design>/loops.json); the file and the Loops passed in are not changed."""
import dataclasses

from zith.loopfree import Loops


def pin_left_out(loops: Loops, pin: str) -> Loops:
    """Deliberate test fault: the same list with one loop-closing pin left out."""
    return dataclasses.replace(loops, pins=tuple(p for p in loops.pins if p[1] != pin))
