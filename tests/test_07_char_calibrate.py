"""The calibration stage (zith.views.calibrate): the characteriser, unchanged, on sg13g2_inv_1,
sg13g2_nand2_1 and sg13g2_a21oi_1 at the kit's typ and slow corners, compared with the kit's Liberty
within spec/limits.json "calibration"; each limit's term fails just past it on both sides (the kit's
values of that entry type scaled) and holds just inside."""
import pytest

from zith import pool, spec
from zith.views import calibrate
from zith.views.calibrate import Point

CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1"]
CORNERS = sorted(spec.calibration_corners())
STEPS = 60          # bisection halvings of the scale between a passing and a failing copy


@pytest.fixture(scope="module")
def calibrated():
    """{corner: (points, missing)} of our Liberty of CELLS against the kit's."""
    outs = {corner: calibrate.FOLDER / "test" / f"calibration_{corner}.lib" for corner in CORNERS}
    calibrate.characterise_kit_cells(CELLS, outs, worker="test_calibrate", processes=pool.cores())
    return {corner: calibrate.compare(out, corner, CELLS) for corner, out in outs.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_the_characteriser_reproduces_the_kit_liberty_on_kit_cells(corner, calibrated):
    points, missing = calibrated[corner]
    assert calibrate.verdict(points, missing) == []
    assert {p.entry for p in points} == set(calibrate.ENTRY_TYPES)
    assert {p.cell for p in points} == set(CELLS)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_when_group_and_leakage_state_of_the_kit_is_compared(corner, calibrated):
    points, missing = calibrated[corner]
    assert missing == []
    a21oi_b1 = {p.where.split(" cell_")[0] for p in points
                if p.cell == "sg13g2_a21oi_1" and p.entry == "delay" and " B1->Y" in p.where}
    assert a21oi_b1 == {f"Y B1->Y when {w}" for w in ("(A1 * !A2)", "(!A1 * A2)", "(!A1 * !A2)")}
    assert len([p for p in points if p.cell == "sg13g2_a21oi_1" and p.where.startswith("leakage ")]) == 8


def _scaled(points: list, entry: str, factor: float) -> list:
    """A copy of the points with the kit's values of one entry type times `factor`."""
    return [Point(p.entry, p.cell, p.where, p.ours, p.kit * factor) if p.entry == entry else p
            for p in points]


def _breaks(points: list, entry: str, term: str, factor: float) -> bool:
    return any(f.startswith(f"{entry}: {term}") for f in calibrate.verdict(_scaled(points, entry, factor), []))


def _edge(points: list, entry: str, term: str, side: str) -> tuple:
    """(inside, past): adjacent scales of the kit's values on one side of 1 (side 'up' makes the
    kit larger than ours, 'down' smaller), the first keeping the term of the limit, the second
    breaking it."""
    step = 1.05 if side == "up" else 1 / 1.05
    inside, past = 1.0, step
    while not _breaks(points, entry, term, past):
        inside, past = past, past * step
        assert 0.01 < past < 100, f"{entry} {term} never breaks scaling the kit {side}"
    for _ in range(STEPS):
        middle = (inside + past) / 2
        inside, past = (inside, middle) if _breaks(points, entry, term, middle) else (middle, past)
    return inside, past


@pytest.mark.parametrize("side", ["up", "down"])
@pytest.mark.parametrize("term", ["median", "worst"])
@pytest.mark.parametrize("entry", calibrate.ENTRY_TYPES)
def test_each_limit_breaks_just_past_it_and_holds_just_inside(entry, term, side, calibrated):
    points, _ = calibrated["typ"]
    inside, past = _edge(points, entry, term, side)
    assert abs(past - inside) < 1e-9 * max(inside, past)
    assert not _breaks(points, entry, term, inside) and _breaks(points, entry, term, past)


def test_a_kit_table_twice_as_large_breaks_every_entry(calibrated):
    points, _ = calibrated["typ"]
    for entry in calibrate.ENTRY_TYPES:
        assert _breaks(points, entry, "median", 2.0) and _breaks(points, entry, "median", 0.5), entry


def test_a_group_the_kit_has_and_ours_lacks_breaks_the_calibration(calibrated):
    points, _ = calibrated["typ"]
    assert calibrate.verdict(points, ["sg13g2_a21oi_1: no timing group Y B1->Y when (A1 * !A2)"]) != []


def test_an_entry_type_not_compared_at_all_breaks_the_calibration(calibrated):
    points, _ = calibrated["typ"]
    assert "no leakage compared" in calibrate.verdict([p for p in points if p.entry != "leakage"], [])


def test_a_missing_liberty_is_an_error_not_a_pass(tmp_path):
    from zith.libertyfile import LibertyError
    with pytest.raises(LibertyError):
        calibrate.compare(tmp_path / "none.lib", "typ", CELLS)


def test_a_sequential_or_unknown_kit_cell_is_refused():
    kit_lib = calibrate.kit_liberty("typ")
    with pytest.raises(calibrate.CalibrationError, match="combinational"):
        calibrate.kit_cell_data("sg13g2_dfrbp_1", kit_lib)
    with pytest.raises(calibrate.CalibrationError, match="nokit_cell"):
        calibrate.kit_cell_data("nokit_cell", kit_lib)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_is_the_largest_deviation_in_either_order(order):
    points = [Point("delay", "c", "a", 1.01, 1.0), Point("delay", "c", "b", 0.7, 1.0),
              Point("delay", "c", "m", 1.0, 1.0)][::order]
    summary = calibrate.summarise(points, {"delay": 0.0})[0]
    assert summary.worst.where == "b" and summary.worst_rel == pytest.approx(-0.3 / 0.7)
    assert summary.median_abs == pytest.approx(0.01)


def test_a_point_within_its_floor_counts_as_no_deviation():
    assert Point("delay", "c", "a", 0.0014, 0.001).rel(0.0005) == 0.0
    assert Point("delay", "c", "a", 0.0016, 0.001).rel(0.0005) == pytest.approx(0.6)


def test_when_conditions_are_compared_as_sets():
    assert calibrate.condition("(A1 * !A2)") == calibrate.condition("!A2&A1")
    assert calibrate.condition("A1&!A2&!B1&Y") >= calibrate.condition("(A1 * !A2)")
