"""The internal power of the committed Liberty adds up over a DATA-NULL cycle: for zith_th22_1 at tt,
A rises (hidden), B rises (Y rises), A falls (hidden), B falls (Y falls); the Liberty's four
energies plus the load's C·VDD² and the leakage of the states passed through must equal the energy
the supplies give over the cycle (VDD's, and each input's while it is held high), simulated here by a
deck of this test's own (spec/limits.json tolerances "cycle_energy"). A factor of 2 on an edge fails.
(How the energy splits between the edges does not change the sum; the independent bench,
tests/test_08_liberty_independent.py, checks each edge.)"""
from pathlib import Path

import pytest

from zith import catalogue, kit, spec
from zith.crosscheck import spice
from zith.libertyfile import read_liberty
from zith.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CELL, CORNER = "zith_th22_1", spec.default_corners()[0]
SLEWS = (0, 3, 6)               # slew indices of the cycle's ramps; the load is the table's smallest
SEQUENCE = (("A", 1), ("B", 1), ("A", 0), ("B", 0))
SETTLE = 3e-9                   # after each ramp, before the next edge
INTEGRATOR_F = 1e-12


def _tolerance() -> spec.Tolerance:
    raw = spec.load("limits")["tolerances"]["cycle_energy"]
    return spec.Tolerance(rel=raw["rel"], abs=raw["abs"])


def _ramp(lib: dict, i: int) -> float:
    th = lib["thresholds"]
    span = (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100
    return lib["templates"][liberty.DELAY_TEMPLATE]["index_1"][i] * 1e-9 / span


def _deck(subckt: str, corner: dict, ramp: float, load: float) -> tuple:
    """(deck, edge times, stop): the cycle with integrators on VDD and both inputs."""
    vdd, step = corner["voltage"], ramp + SETTLE
    times = [SETTLE + k * step for k in range(len(SEQUENCE))]
    waves = {"A": [(0.0, 0)], "B": [(0.0, 0)]}
    for t, (pin, level) in zip(times, SEQUENCE):
        waves[pin] += [(t, 1 - level), (t + ramp, level)]
    nets = {"VDD": "vdd", "VSS": "0", "A": "a", "B": "b", "Y": "y"}
    lines = ["* DATA-NULL cycle of " + CELL, spice.models_line(corner["model_section"]),
             f".temp {corner['temperature']}", subckt.strip(), f"vvdd vdd 0 {vdd}",
             "x1 " + " ".join(nets[p] for p in spice.ports(subckt)) + f" {CELL}", f"cy y 0 {load:.6e}"]
    for pin, points in waves.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(" + " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points) + ")")
    for node, source in (("qv", "vvdd"), ("qa", "va"), ("qb", "vb")):
        lines += [f"f{node} 0 {node} {source} 1", f"c{node} {node} 0 {INTEGRATOR_F:g}", f".ic v({node})=0"]
    stop = times[-1] + step
    marks = [0.0] + times + [stop]
    lines += [f".meas tran {n}{k} find v({n}) at={t:.6e}" for k, t in enumerate(marks) for n in ("qv", "qa", "qb")]
    lines += [f".tran 1e-12 {stop + 1e-11:.6e}", ".end"]
    names = [f"{n}{k}" for k in range(len(marks)) for n in ("qv", "qa", "qb")]
    return "\n".join(lines) + "\n", marks, names


def supplied_energy(values: dict, marks: list, vdd: float) -> float:
    """J the supplies give: VDD over the cycle, and each input over the intervals it is held high
    (not its own edges, whose charge is its pin capacitance)."""
    q = lambda n, k: values[f"{n}{k}"] * INTEGRATOR_F
    energy = -vdd * (q("qv", len(marks) - 1) - q("qv", 0))
    levels = {"A": 0, "B": 0}
    for k, (pin, level) in enumerate(SEQUENCE, start=1):
        for held, at in levels.items():
            if held != pin and at:
                energy -= vdd * (q(f"q{held.lower()}", k + 1) - q(f"q{held.lower()}", k))
        levels[pin] = level
    return energy


def liberty_energy(cell: dict, i: int, load: float, vdd: float, times: list) -> float:
    """J: the cycle's four Liberty energies (hidden A rise and fall, B->Y rise and fall at (i, 0)),
    the load's C·VDD² and the leakage of each state over its time."""
    pins, e = cell["pins"], 1e-12
    hidden = next(g for g in pins["A"]["internal_power"] if g.get("related_pin") is None)["tables"]
    switching = next(g for g in pins["Y"]["internal_power"]
                     if g.get("related_pin") == "B" and not g.get("when"))["tables"]
    total = (hidden["rise_power"]["values"][0][i] + hidden["fall_power"]["values"][0][i]
             + switching["rise_power"]["values"][i][0] + switching["fall_power"]["values"][i][0]) * e
    total += load * vdd ** 2
    leak = {g["when"]: g["value"] * 1e-12 for g in cell["leakage"]}
    states = ["!A&!B&!Y", "A&!B&!Y", "A&B&Y", "!A&B&Y", "!A&!B&!Y"]
    return total + sum(leak[s] * (b - a) for s, a, b in zip(states, times[:-1], times[1:]))


@pytest.fixture(scope="module")
def cycles(cell_pex):
    """{slew index: (Liberty energy, supplied energy)} of the committed tt Liberty."""
    lib = read_liberty(catalogue.committed_liberty(CORNER))
    corner = spec.corner(CORNER)
    netlist = cell_pex(CELL)
    subckt = spice.subcircuit_text(netlist, CELL)
    load = lib["templates"][liberty.DELAY_TEMPLATE]["index_2"][0] * 1e-12
    found = {}
    for i in SLEWS:
        deck, marks, names = _deck(subckt, corner, _ramp(lib, i), load)
        values = spice.run(deck, catalogue.BUILD / "char" / "test_cycle" / f"slew{i}", names, subject=CELL)
        found[i] = (liberty_energy(lib["cells"][CELL], i, load, corner["voltage"], marks),
                    supplied_energy(values, marks, corner["voltage"]))
    return found


@pytest.mark.parametrize("i", SLEWS)
def test_internal_power_adds_up_to_the_supply_energy_over_a_cycle(i, cycles):
    ours, supplied = cycles[i]
    assert _tolerance().allows(ours * 1e12, supplied * 1e12), f"Liberty {ours:.4e} J, supplies {supplied:.4e} J"


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_an_edge_off_by_a_factor_of_2_breaks_the_cycle(factor, cycles):
    lib = read_liberty(catalogue.committed_liberty(CORNER))
    switching = next(g for g in lib["cells"][CELL]["pins"]["Y"]["internal_power"]
                     if g.get("related_pin") == "B" and not g.get("when"))["tables"]
    for i in SLEWS:
        ours, supplied = cycles[i]
        off = ours + (factor - 1) * switching["fall_power"]["values"][i][0] * 1e-12
        assert not _tolerance().allows(off * 1e12, supplied * 1e12)
