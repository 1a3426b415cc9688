"""Hold of every TH cell (a `statetable` in cell.json), against the stated disturbance at the stated
temperature in every process corner (spec/hold.json, spec/corners.json): the intact cell keeps both
held states; the hold0-cut copy (set', keeps NULL) loses held NULL and only that, the hold1-cut copy
(reset', keeps DATA) loses held DATA and only that, each inside the stated interval. Both for the hand
CDL with its committed cut copies and for the extracted netlist cut by the same surgery. The interval
and the largest disturbance are gates too, each with cases just past it on both sides."""
from pathlib import Path

import pytest

from zith import catalogue, logic, pool, spec
from zith.char import hold
from zith.netlist import cdl_to_spice, device_models

TH_CELLS = hold.th_cells()
OTHER_CELLS = [n for n in catalogue.names() if n not in TH_CELLS]
CUTS = tuple(hold.HOLD_CUTS)
RUNS = catalogue.BUILD / "sim" / "hold"
WORKERS = pool.cores()      # ngspice processes at once: one per core
DISTURBANCE_MARGIN = spec.value("hold", "disturbance_margin")
INTERVAL_MARGIN = spec.value("hold", "interval_margin")


def committed_cut(cell: str, cut: str) -> Path:
    return catalogue.CELLS / cell / f"{cell}.{cut}_cut.cdl"


@pytest.fixture(scope="module")
def extracted(cell_pex):
    """Factory: extracted(cell) -> the cell's kpex netlist (`make pex`'s, shared by the stages)."""
    return cell_pex


def _netlists(cell: str, kind: str, extracted) -> dict:
    if kind == "cdl":
        return {"intact": catalogue.cdl(cell), **{c: committed_cut(cell, c) for c in CUTS}}
    netlist = extracted(cell)
    return {"intact": netlist,
            **{c: hold.cut_copy(netlist, cell, c, RUNS / cell / "netlists") for c in CUTS}}


_MATRICES = {}


def _matrices(cell: str, kind: str, extracted) -> dict:
    """{intact|hold0|hold1: {process: {state: hold_run result}}} at the hold temperature, run once
    per cell and kind in this module."""
    if (cell, kind) not in _MATRICES:
        found = hold.hold_matrices(_netlists(cell, kind, extracted), cell, RUNS / cell / kind,
                                   [hold.HOLD_TEMPERATURE], WORKERS)
        _MATRICES[(cell, kind)] = {tag: by_t[hold.HOLD_TEMPERATURE] for tag, by_t in found.items()}
    return _MATRICES[(cell, kind)]


def test_the_catalogue_has_th_cells():
    assert TH_CELLS, "no cell with a statetable: every hold test below would pass on nothing"


# ---------------------------------------------------------------- the held states

@pytest.mark.parametrize("cell", TH_CELLS)
@pytest.mark.parametrize("state", hold.STATES)
def test_held_context_is_reached_by_single_input_steps_and_holds_either_level(cell, state):
    cl = logic.of(cell)
    context = hold.context(cell, state)
    ends = cl.path_states(cl.initial(), context["walk"])[-1]
    level = hold.HELD_Y[state]
    assert ends == (tuple(context["inputs"].values()), (level,)), (context, ends)
    assert (ends[0], (1 - level,)) in cl.stable_states(), f"{context['text']} decides Y by itself"
    for pin, inactive in hold.inactive_resets(cell).items():
        assert context["inputs"][pin] == inactive and pin not in context["walk"], context


@pytest.mark.parametrize("cell", OTHER_CELLS)
def test_a_cell_without_hysteresis_has_no_held_state(cell):
    with pytest.raises(hold.HoldError):
        hold.context(cell, "null")


@pytest.mark.parametrize("cell", TH_CELLS)
def test_state_node_of_the_hand_cdl_is_the_stage_node_cell_json_names(cell):
    """The one stage node that is not an output (th22n: Z, not RST, beside Z in the output NOR)."""
    data = catalogue.cell(cell)
    nodes = [s["node"] for s in data["stages"] if s["node"] not in data["outputs"]]
    assert hold.state_node(cdl_to_spice(catalogue.cdl(cell)), cell) == nodes[0] and len(nodes) == 1


# ---------------------------------------------------------------- the cut copies

@pytest.mark.parametrize("cell", TH_CELLS)
@pytest.mark.parametrize("cut", CUTS)
def test_committed_cut_copies_are_the_hand_cdl_with_that_hold_device_removed(cell, cut):
    hand = catalogue.cdl(cell)
    assert committed_cut(cell, cut).read_text() == hold.cut_hold(hand.read_text(), cell, cut)
    lost = device_models(hand, cell) - device_models(committed_cut(cell, cut), cell)
    assert dict(lost) == {hold.HOLD_CUTS[cut]: 1}


@pytest.mark.parametrize("cell", TH_CELLS)
@pytest.mark.parametrize("cut", CUTS)
def test_cut_refuses_a_netlist_whose_hold_device_is_already_cut(cell, cut):
    with pytest.raises(hold.HoldError):
        hold.cut_hold(committed_cut(cell, cut).read_text(), cell, cut)


# ---------------------------------------------------------------- hold in every corner

def _check(cell: str, kind: str, extracted):
    matrices = _matrices(cell, kind, extracted)
    for process, states in matrices["intact"].items():
        for state, r in states.items():
            assert not r["lost"], f"intact {kind} {cell} loses held {state} at {process}: {r}"
    for cut in CUTS:
        for process, entry in hold.losses(matrices[cut]).items():
            assert entry["lost"] == [hold.LOSES[cut]], \
                f"{cut}-cut {kind} {cell} at {process} {hold.HOLD_TEMPERATURE} C lost {entry['lost']}"
            assert entry["t_lost_s"][hold.LOSES[cut]] < hold.HOLD_INTERVAL, entry


@pytest.mark.parametrize("cell", TH_CELLS)
def test_hand_cdl_holds_and_its_hold0_and_hold1_cuts_are_caught_in_every_corner(cell):
    _check(cell, "cdl", extracted=None)


@pytest.mark.parametrize("cell", TH_CELLS)
def test_extracted_netlist_holds_and_its_hold0_and_hold1_cuts_are_caught_in_every_corner(cell, extracted):
    _check(cell, "extracted", extracted)


# ---------------------------------------------------------------- the gates' edges

@pytest.mark.parametrize("cell", TH_CELLS)
@pytest.mark.parametrize("state", hold.STATES)
def test_largest_disturbance_is_withstood_below_and_lost_above(cell, state, extracted):
    netlist, folder = extracted(cell), RUNS / cell / "limit" / state
    amps = hold.max_disturbance(netlist, cell, "tt", hold.HOLD_TEMPERATURE, state, folder / "dc")
    assert hold.DISTURBANCE < amps < hold.DC_LIMIT
    below = hold.hold_run(netlist, cell, "tt", hold.HOLD_TEMPERATURE, state, folder / "below",
                          current=amps * (1 - DISTURBANCE_MARGIN))
    above = hold.hold_run(netlist, cell, "tt", hold.HOLD_TEMPERATURE, state, folder / "above",
                          current=amps * (1 + DISTURBANCE_MARGIN))
    assert not below["lost"] and above["lost"], (amps, below, above)


@pytest.mark.parametrize("cell", TH_CELLS)
@pytest.mark.parametrize("cut", CUTS)
def test_hold_interval_judges_a_loss_just_inside_and_just_past_it(cell, cut, extracted):
    """A state lost at t is caught by an interval longer than t by the margin and not by one
    shorter by it, so the bench neither stops early nor reads past its interval."""
    state = hold.LOSES[cut]
    t_lost = _matrices(cell, "extracted", extracted)[cut]["tt"][state]["t_lost"]
    assert t_lost is not None and t_lost < hold.HOLD_INTERVAL
    netlist, folder = _netlists(cell, "extracted", extracted)[cut], RUNS / cell / "interval" / cut
    longer = hold.hold_run(netlist, cell, "tt", hold.HOLD_TEMPERATURE, state, folder / "longer",
                           interval=t_lost * (1 + INTERVAL_MARGIN))
    shorter = hold.hold_run(netlist, cell, "tt", hold.HOLD_TEMPERATURE, state, folder / "shorter",
                            interval=t_lost * (1 - INTERVAL_MARGIN))
    assert longer["lost"] and not shorter["lost"], (t_lost, longer, shorter)
