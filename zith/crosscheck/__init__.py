"""The independent Liberty bench: every entry type of every cell of a Liberty against its own
ngspice simulation of a netlist (normally the extracted one), in the Liberty conventions the
characteriser follows (issue 15; bench's docstring says each): leakage counting the inputs held
high, pin capacitance from the input's charge to its midpoint, internal power symmetric on both
edges (VDD, inputs held high and VSS), a `when` group per side-input case and a default group
(pointwise max for timing, mean for power), the kit Liberty's header defaults.

Kept apart from the characteriser on purpose: it imports nothing from zith.char, zith.views or
zith.logic. Its own parts: cell_logic (the cell's logic from cell.json), spice (netlist text for
the kit's models, .spiceinit, runner and parsing), bench (decks of many probes, `.meas` cards, DC
leakage), library (Liberty reading through PyPI's liberty-parser) and compare (entry by entry,
tolerances from spec/limits.json). The damaged Liberty copies its must-fail cases read are made by
the tests (tests/faults/liberty_entries.py), not here.

    benches = bench.measure([(cell, corner, netlist), ...], processes=3)
    reports = check_library("views/zith_tt_1p20V_27C.lib", benches)
    worst_deviations(reports)     # {(cell, corner): {entry type: Deviation}}
"""
from zith.crosscheck import bench, compare, library


def check_library(path, benches: list) -> list:
    """A compare.Report per bench whose cell the Liberty at `path` should hold."""
    lib = library.read(path)
    return [compare.check(lib, b) for b in benches]


def worst_deviations(reports: list) -> dict:
    """{(cell, corner): {entry type: the Deviation of largest relative size}}."""
    return {(r.cell, r.corner): compare.worst(r) for r in reports}
