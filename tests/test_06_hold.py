"""Hold: the intact cell keeps both held states against the stated disturbance in every process
corner at 125 C; copies with one hold chain cut (hand CDL copies and the extracted netlist with the
same cut) lose exactly the held state that chain keeps, in every corner."""
from pathlib import Path

import pytest

from zith import catalogue
from zith.char import hold
from zith.signoff import pex

CELL = "zith_th22_1"
CUTS = ("hold0", "hold1")
RUNS = catalogue.BUILD / "sim" / "hold"
MARGIN = 0.05      # the largest disturbance is checked at 5 % below and 5 % above


def committed_cut(cut: str) -> Path:
    return catalogue.CELLS / CELL / f"{CELL}.{cut}_cut.cdl"


@pytest.fixture(scope="module")
def extracted(cell_gds):
    return pex.extract(CELL, run_dir=catalogue.BUILD / "pex" / CELL, gds=cell_gds(CELL))


def _extracted_cut(extracted: Path, cut: str) -> Path:
    path = RUNS / "extracted" / f"{CELL}.{cut}_cut.pex.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(hold.cut_hold(extracted.read_text(), CELL, cut))
    return path


def _netlists(kind: str, extracted: Path = None) -> dict:
    if kind == "cdl":
        return {"intact": catalogue.cdl(CELL), **{c: committed_cut(c) for c in CUTS}}
    return {"intact": extracted, **{c: _extracted_cut(extracted, c) for c in CUTS}}


@pytest.mark.parametrize("cut", CUTS)
def test_committed_cut_copies_are_the_hand_cdl_with_that_hold_device_removed(cut):
    assert committed_cut(cut).read_text() == hold.cut_hold(catalogue.cdl(CELL).read_text(), CELL, cut)


def test_cut_refuses_a_netlist_whose_hold_device_is_already_cut():
    once = hold.cut_hold(catalogue.cdl(CELL).read_text(), CELL, "hold1")
    with pytest.raises(hold.HoldError):
        hold.cut_hold(once, CELL, "hold1")


def _matrix(netlist: Path, tag: str) -> dict:
    return hold.hold_matrix(netlist, CELL, RUNS / tag, workers=2)


def _check(kind: str, netlists: dict):
    intact = _matrix(netlists["intact"], f"{kind}/intact")
    for process, states in intact.items():
        for state, r in states.items():
            assert not r["lost"], f"intact {kind} loses held {state} at {process}: {r}"
    for cut in CUTS:
        m = _matrix(netlists[cut], f"{kind}/{cut}")
        for process, states in m.items():
            lost = sorted(s for s, r in states.items() if r["lost"])
            assert lost == [hold.LOSES[cut]], f"{cut}-cut {kind} at {process} 125 C lost {lost}"


def test_hand_cdl_holds_and_its_hold0_and_hold1_cuts_are_caught_in_every_corner():
    _check("cdl", _netlists("cdl"))


def test_extracted_netlist_holds_and_its_hold0_and_hold1_cuts_are_caught_in_every_corner(extracted):
    _check("extracted", _netlists("extracted", extracted))


@pytest.mark.parametrize("state", list(hold.STATES))
def test_largest_disturbance_is_withstood_below_and_lost_above(state, extracted):
    folder = RUNS / "limit" / state
    amps = hold.max_disturbance(extracted, CELL, "tt", hold.HOLD_TEMPERATURE, state, folder)
    assert 1e-6 < amps < hold.DC_LIMIT
    below = hold.hold_run(extracted, CELL, "tt", hold.HOLD_TEMPERATURE, state, folder / "below",
                          current=amps * (1 - MARGIN))
    above = hold.hold_run(extracted, CELL, "tt", hold.HOLD_TEMPERATURE, state, folder / "above",
                          current=amps * (1 + MARGIN))
    assert not below["lost"] and above["lost"], (amps, below, above)


@pytest.mark.parametrize("cut", CUTS)
def test_hold_interval_judges_a_loss_just_inside_and_just_past_it(cut, extracted):
    """The interval is a gate too: a state lost at t is caught by an interval 10 % longer than t and
    not by one 10 % shorter, so the bench neither stops early nor reads past its interval."""
    netlist = _extracted_cut(extracted, cut)
    state = hold.LOSES[cut]
    folder = RUNS / "interval" / cut
    t_lost = hold.hold_run(netlist, CELL, "tt", hold.HOLD_TEMPERATURE, state, folder / "full")["t_lost"]
    assert t_lost is not None and t_lost < hold.HOLD_INTERVAL
    longer = hold.hold_run(netlist, CELL, "tt", hold.HOLD_TEMPERATURE, state, folder / "longer",
                           interval=t_lost * (1 + 2 * MARGIN))
    shorter = hold.hold_run(netlist, CELL, "tt", hold.HOLD_TEMPERATURE, state, folder / "shorter",
                            interval=t_lost * (1 - 2 * MARGIN))
    assert longer["lost"] and not shorter["lost"], (t_lost, longer, shorter)
