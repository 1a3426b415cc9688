"""Deliberate test faults in a copy of a cell's data (what zith.catalogue.cell returns): its kit-built
equivalent ("kit_equivalent" of cell.json) wired wrong. Each returns a changed deep copy; the data
passed in, and cells/<cell>/cell.json, are not changed.
"""
import copy

from zith.char import kit_built


def feedback_cut(data: dict) -> dict:
    """Deliberate test fault: every feedback pin of the kit-built equivalent tied to VSS, the loop that
    holds a threshold gate's state opened."""
    cut = set(kit_built.feedback_pins(data))
    return _with_instances(data, [dict(i, pins={p: "VSS" if (i["name"], p) in cut else n
                                                for p, n in i["pins"].items()})
                                  for i in kit_built.instances(data)])


def inputs_exchanged(data: dict, pins: tuple) -> dict:
    """Deliberate test fault: the kit-built equivalent with the nets of two of the cell's inputs
    exchanged at every kit cell pin (a wrong pin)."""
    swap = {pins[0]: pins[1], pins[1]: pins[0]}
    return _with_instances(data, [dict(i, pins={p: swap.get(n, n) for p, n in i["pins"].items()})
                                  for i in kit_built.instances(data)])


def driver_pins_exchanged(data: dict) -> dict:
    """Deliberate test fault: the nets of the first two input pins (in the kit cell's pin order) of the
    kit cell that drives the cell's first output exchanged: a wrong pin inside the equivalent, which
    changes the function where those two pins differ (nand2b's A_N and B)."""
    out = data["outputs"][0]
    instances = copy.deepcopy(kit_built.instances(data))
    driver = next(i for i in instances if any(kit_built.pin_direction(i["cell"], p) == "output" and n == out
                                             for p, n in i["pins"].items()))
    first, second = [p for p in driver["pins"] if kit_built.pin_direction(driver["cell"], p) == "input"][:2]
    driver["pins"][first], driver["pins"][second] = driver["pins"][second], driver["pins"][first]
    return _with_instances(data, instances)


def pin_left_open(data: dict) -> tuple:
    """Deliberate test fault: the first pin of the first kit cell of the equivalent left unconnected;
    (the changed data, that pin)."""
    instances = copy.deepcopy(kit_built.instances(data))
    dropped = next(iter(instances[0]["pins"]))
    del instances[0]["pins"][dropped]
    return _with_instances(data, instances), dropped


def second_driver(data: dict) -> dict:
    """Deliberate test fault: a second instance of the kit cell that drives the cell's first output
    (through a pin that is no feedback pin), on the same nets, named u_second."""
    out = data["outputs"][0]
    feedback = set(kit_built.feedback_pins(data))
    driver = next(i for i in kit_built.instances(data)
                  if any(n == out and (i["name"], p) not in feedback for p, n in i["pins"].items()))
    return _with_instances(data, kit_built.instances(data) + [dict(driver, name="u_second")])


def _with_instances(data: dict, instances: list) -> dict:
    """A deep copy of the cell's data whose kit-built equivalent holds `instances`."""
    changed = copy.deepcopy(data)
    changed["kit_equivalent"]["instances"] = copy.deepcopy(instances)
    return changed
