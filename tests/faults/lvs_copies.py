"""Deliberate test faults: the fixed list of damaged copies an LVS is judged by on one cell."""
from pathlib import Path

from faults import layouts, netlists


def fault_list(name: str, gds: Path, cdl: Path, swap: tuple, folder: Path, polygons: bool = False) -> dict:
    """Deliberate test faults: what -> (layout, schematic), each damage in a copy of its own written to
    `folder`: 'clean' (the inputs themselves); the layout with its only contact of a node removed or
    an inner node's Metal1 cut; the schematic's first MOSFET one grid step narrower ('narrower'); the
    schematic's devices with the inputs `swap` exchanged ('swap_inputs'); with `polygons`, each pin
    drawn as several rectangles drawn again as one polygon ('<pin>_polygon', a loss Magic may make)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(cdl).read_text()

    def layout(what, change, *args):
        out = folder / f"{name}.{what}.gds"
        layouts.write_damaged(gds, name, out, change, *args)
        return out, cdl

    def schematic(what, changed):
        out = folder / f"{name}.{what}.cdl"
        out.write_text(changed)
        return gds, out

    faults = {"clean": (gds, cdl),
              "remove_only_contact_of_node": layout("remove_only_contact_of_node",
                                                    layouts.remove_only_contact_of_node),
              "cut_inner_node": layout("cut_inner_node", layouts.cut_inner_node),
              "narrower": schematic("narrower", netlists.first_device_narrower(text)),
              "swap_inputs": schematic("swap_inputs", netlists.swap_inputs(text, *swap))}
    if polygons:
        for pin, out in layouts.pins_as_polygons(gds, name, folder).items():
            faults[f"{pin}_polygon"] = (out, cdl)
    return faults
