"""The sweep's two hysteresis benches (zith.char.hysteresis): the state after the return to NULL, every
DATA wave in every order, and the lowest supply at which both held states still hold. The bisection
on fake predicates, the cases from zith.logic for every TH cell, then both benches on zith_th22_1 (hand
CDL, its hold-cut copies and its kit-built equivalent) at one sweep corner, and netlists they must
refuse."""
import json
import math
from itertools import permutations

import pytest

from zith import catalogue, logic, pool, spec
from zith.char import hold, hysteresis, kit_built
from zith.char import ngspice as ng

TH_CELLS = hold.th_cells()
OTHER_CELLS = [n for n in catalogue.names() if n not in TH_CELLS]
CELL = "zith_th22_1"
CORNER = "ss_1p08V_150C"
PROCESS, TEMPERATURE = spec.corner(CORNER)["process"], spec.corner(CORNER)["temperature"]
RUNS = catalogue.BUILD / "char" / "hysteresis"
WORKERS = 2                 # ngspice processes at once: the machine is shared
SUPPLIES = [p["voltage"] for p in spec.load("corners")["sweep"]["processes"].values()]


def test_the_catalogue_has_th_cells():
    assert TH_CELLS, "no cell with a statetable: every test below would pass on nothing"


# ---------------------------------------------------------------- the bisection, on fake predicates

def _above(threshold: float):
    calls = []

    def holds(supply: float) -> bool:
        calls.append(supply)
        return supply > threshold
    return holds, calls


@pytest.mark.parametrize("threshold", [0.1234, 0.4, 0.777, 1.2999])
def test_bisect_brackets_the_threshold_within_the_resolution(threshold):
    holds, calls = _above(threshold)
    lo, hi, steps = hysteresis.bisect(holds, hysteresis.FLOOR, max(SUPPLIES), hysteresis.RESOLUTION)
    assert lo <= threshold < hi and hi - lo <= hysteresis.RESOLUTION * (1 + 1e-9), (lo, hi)
    assert steps == len(calls), "a probe went uncounted"


def test_bisect_of_the_widest_bracket_takes_exactly_the_stated_steps():
    """The stated count is the one the widest bracket needs, so it is neither loose nor short."""
    holds, _ = _above(0.5)
    _, _, steps = hysteresis.bisect(holds, hysteresis.FLOOR, max(SUPPLIES), hysteresis.RESOLUTION)
    assert steps == hysteresis.MAX_STEPS


def test_bisect_counts_past_the_stated_steps_when_the_bracket_is_wider_than_the_widest_supply():
    holds, _ = _above(0.5)
    wider = hysteresis.FLOOR + 2 * (max(SUPPLIES) - hysteresis.FLOOR)
    _, _, steps = hysteresis.bisect(holds, hysteresis.FLOOR, wider, hysteresis.RESOLUTION)
    assert steps > hysteresis.MAX_STEPS


def test_bisect_tells_a_threshold_of_0p40_V_from_one_of_0p41_V():
    """Catches an off-by-one halving or lo and hi swapped: both would blur 10 mV at 5 mV resolution."""
    found = [hysteresis.bisect(_above(t)[0], hysteresis.FLOOR, max(SUPPLIES), hysteresis.RESOLUTION)[1]
             for t in (0.40, 0.41)]
    assert found[0] != found[1] and 0.40 < found[0] <= 0.405 + 1e-9 and 0.41 < found[1] <= 0.415 + 1e-9, found


def test_bisect_that_fails_at_the_supply_reports_no_holding_supply_after_one_probe():
    holds, calls = _above(2.0)
    assert hysteresis.bisect(holds, hysteresis.FLOOR, 1.08, hysteresis.RESOLUTION) == (1.08, None, 1)
    assert calls == [1.08]


def test_bisect_that_holds_at_the_floor_reports_the_floor_after_two_probes():
    holds, calls = _above(0.0)
    assert hysteresis.bisect(holds, hysteresis.FLOOR, 1.08, hysteresis.RESOLUTION) == (None, hysteresis.FLOOR, 2)
    assert calls == [1.08, hysteresis.FLOOR]


def test_bisect_refuses_an_empty_bracket():
    with pytest.raises(ValueError):
        hysteresis.bisect(_above(0.5)[0], 1.08, 1.08, hysteresis.RESOLUTION)


# ---------------------------------------------------------------- the cases, from zith.logic

ORDERS_PER_WAVE = {"zith_th22_1": [2], "zith_th22n_1": [2], "zith_th23_1": [2, 2, 2, 6], "zith_th33_1": [6], "zith_th22d_1": [2]}


@pytest.mark.parametrize("cell", sorted(ORDERS_PER_WAVE))
def test_each_cell_has_its_known_waves_and_orders(cell):
    found = hysteresis.cases(cell)
    assert [sum(w == wave for w, _ in found) for wave in hysteresis.waves(cell)] == ORDERS_PER_WAVE[cell], found


@pytest.mark.parametrize("cell", TH_CELLS)
def test_every_data_wave_returns_in_every_order_once(cell):
    found = hysteresis.cases(cell)
    assert sorted(found) == sorted((w, o) for w in hysteresis.waves(cell) for o in permutations(w)), found


def test_th23_waves_are_every_pair_and_all_three():
    assert hysteresis.waves("zith_th23_1") == [("A", "B"), ("A", "C"), ("B", "C"), ("A", "B", "C")]


def test_th33_has_one_wave_of_all_three():
    assert hysteresis.waves("zith_th33_1") == [("A", "B", "C")]


def test_a_reset_pin_is_never_part_of_a_wave():
    assert all("RST" not in w for w in hysteresis.waves("zith_th22n_1"))


@pytest.mark.parametrize("cell", TH_CELLS)
def test_the_logic_of_every_th_cell_returns_to_null_as_ncl_asks(cell):
    assert hysteresis.ncl_problems(cell) == []


def _fake_cell(monkeypatch, like: str, name: str, rows: list) -> str:
    """A catalogue cell `name`: cell `like` with statetable `rows`."""
    data = json.loads(json.dumps(catalogue.cell(like)))
    data["name"], data["statetable"]["rows"] = name, rows
    real = catalogue.cell
    monkeypatch.setattr(catalogue, "cell", lambda n: data if n == name else real(n))
    monkeypatch.setattr(logic, "of", lambda n: logic.CellLogic(data) if n == name else logic._cached(n))
    return name


def _fake_and_gate(monkeypatch) -> str:
    """zith_th22_1 with a statetable that drops Y when one input returns: an AND, not a TH22."""
    return _fake_cell(monkeypatch, CELL, "zith_fake_and_1",
                      [["L", "L", "-", "L"], ["H", "H", "-", "H"], ["L", "H", "-", "L"], ["H", "L", "-", "L"]])


def test_a_pair_that_does_not_make_data_is_no_wave(monkeypatch):
    """A TH33 (all three inputs for DATA) built on zith_th23_1's pins: one wave, not four."""
    th33 = _fake_cell(monkeypatch, "zith_th23_1", "zith_fake_th33_1",
                      [["L", "L", "L", "-", "L"], ["H", "H", "H", "-", "H"], ["-", "-", "-", "-", "N"]])
    assert hysteresis.waves(th33) == [("A", "B", "C")] and len(hysteresis.cases(th33)) == 6


def test_ncl_problems_names_a_logic_that_drops_data_on_a_partial_return(monkeypatch):
    fake = _fake_and_gate(monkeypatch)
    assert len(hysteresis.ncl_problems(fake)) == 2


def test_return_to_null_refuses_a_cell_whose_logic_is_not_ncl(monkeypatch):
    fake = _fake_and_gate(monkeypatch)
    with pytest.raises(hold.HoldError):
        hysteresis.return_to_null(catalogue.cdl(CELL), fake, CORNER, RUNS / "refused" / "not_ncl")


@pytest.mark.parametrize("cell", OTHER_CELLS)
def test_a_cell_without_hysteresis_has_no_waves(cell):
    with pytest.raises(hold.HoldError):
        hysteresis.waves(cell)


# ---------------------------------------------------------------- the kit-built equivalent's state net

def _kit_state_net(cell: str) -> str:
    return catalogue.cell(cell)["kit_equivalent"]["state_net"]


@pytest.mark.parametrize("cell", TH_CELLS)
def test_kit_state_net_is_an_internal_net_driven_by_one_kit_output_with_a_reason(cell):
    entry = catalogue.cell(cell)["kit_equivalent"]
    net = entry["state_net"]
    drivers = [(i["name"], p) for i in kit_built.instances(catalogue.cell(cell)) for p, n in i["pins"].items()
               if n == net and kit_built.pin_direction(i["cell"], p) == "output"]
    assert len(drivers) == 1 and net not in catalogue.cell(cell)["inputs"] + catalogue.cell(cell)["outputs"]
    assert entry["state_net_why"].strip(), "state_net without its reason"


def _kit_netlist(cell: str):
    return kit_built.write_netlist(catalogue.cell(cell), RUNS / "netlists" / cell)


def test_probe_refuses_a_state_net_the_kit_built_equivalent_does_not_have():
    from zith.netlist import cdl_to_spice
    spice = cdl_to_spice(_kit_netlist(CELL))
    for wrong in ("n_nowhere", "Y"):
        with pytest.raises(hold.HoldError):
            hold.probe_subckt(spice, CELL, kit_built.subckt_name(CELL), wrong)


@pytest.mark.parametrize("state", hold.STATES)
def test_kit_state_net_current_acts_against_the_held_state_as_on_our_cell(state):
    """A net of the wrong polarity, or one the held state does not rest on, never flips the output
    however large the current (the run finds no crossing)."""
    amps = hold.max_disturbance(_kit_netlist(CELL), CELL, PROCESS, TEMPERATURE, state,
                                RUNS / "kit_state_net" / f"imax_{state}",
                                subckt=kit_built.subckt_name(CELL), state_net=_kit_state_net(CELL))
    assert hold.DISTURBANCE < amps < hold.DC_LIMIT


def test_a_kit_net_the_held_data_does_not_rest_on_is_caught():
    # n_set = !(A&B) is 1 in held DATA (A=0 B=1): current pushed into it moves nothing
    with pytest.raises(ng.NgspiceError):
        hold.max_disturbance(_kit_netlist(CELL), CELL, PROCESS, TEMPERATURE, "data",
                             RUNS / "kit_state_net" / "imax_n_set",
                             subckt=kit_built.subckt_name(CELL), state_net="n_set")


# ---------------------------------------------------------------- the benches on zith_th22_1

NETLISTS = {"intact": lambda: (catalogue.cdl(CELL), {}),
            "hold0": lambda: (hold.cut_copy(catalogue.cdl(CELL), CELL, "hold0", RUNS / "netlists"), {}),
            "hold1": lambda: (hold.cut_copy(catalogue.cdl(CELL), CELL, "hold1", RUNS / "netlists"), {}),
            "kit": lambda: (_kit_netlist(CELL), {"subckt": kit_built.subckt_name(CELL),
                                                 "state_net": _kit_state_net(CELL)})}


def _bench(function, tag: str):
    netlist, where = NETLISTS[tag]()
    return function(netlist, CELL, CORNER, RUNS / function.__name__ / f"{CELL}_{tag}_{CORNER}", **where)


@pytest.fixture(scope="module")
def null():
    """{tag: return_to_null result} of each netlist but the hold0-cut copy, WORKERS runs at once
    (hold0 keeps NULL while DATA arrives, which no return to NULL visits)."""
    tags = [t for t in NETLISTS if t != "hold0"]
    return dict(zip(tags, pool.in_parallel(_bench, [(hysteresis.return_to_null, t) for t in tags], WORKERS)))


@pytest.fixture(scope="module")
def vmin():
    """{tag: lowest_holding_supply result} of each netlist, WORKERS bisections at once."""
    tags = list(NETLISTS)
    return dict(zip(tags, pool.in_parallel(_bench, [(hysteresis.lowest_holding_supply, t) for t in tags], WORKERS)))


def _all_figures_finite(result: dict) -> bool:
    numbers = [v for c in result["cases"] for v in
               [c["y_before_return_V"], c["y_max_null_V"], *c["y_min_partial_V"]]]
    return all(math.isfinite(v) for v in numbers)


@pytest.mark.parametrize("tag", ["intact", "kit"])
def test_return_to_null_keeps_data_through_every_partial_return_and_falls_at_the_last(null, tag):
    result = null[tag]
    assert result["ok"] and all(c["ok"] for c in result["cases"]), result
    assert [(c["wave"], c["order"]) for c in result["cases"]] == [(list(w), list(o)) for w, o in hysteresis.cases(CELL)]
    assert _all_figures_finite(result)
    assert all(0 < c["t_null_s"] <= hold.SETUP_STEP for c in result["cases"]), result


def test_return_to_null_catches_the_hold1_cut_copy_losing_data_in_partial_null(null):
    result = null["hold1"]
    assert not result["ok"]
    assert all(not c["ok"] and "DATA lost" in c["problem"] for c in result["cases"]), result


def test_return_to_null_figures_are_json_for_the_sweep(null):
    assert json.loads(json.dumps(null["hold1"], allow_nan=False)) == null["hold1"]


def test_lowest_holding_supply_of_the_intact_cell_lies_between_the_floor_and_its_supply(vmin):
    found, supply = vmin["intact"], spec.corner(CORNER)["voltage"]
    assert found["holds_at_supply"] and not found["holds_at_floor"], found
    assert hysteresis.FLOOR < found["vdd_min_V"] < supply and found["steps"] <= hysteresis.MAX_STEPS, found
    lo, hi = found["bracket_V"]
    assert hi == found["vdd_min_V"] and hi - lo <= found["resolution_V"] * (1 + 1e-9), found
    held = {p["V"]: p["holds"] for p in found["probes"]}
    assert held[lo] is False and held[hi] is True and len(found["probes"]) == found["steps"], found


@pytest.mark.parametrize("cut", tuple(hold.HOLD_CUTS))
def test_lowest_holding_supply_of_a_hold_cut_copy_is_none_or_above_the_intact_cells(vmin, cut):
    intact, found = vmin["intact"]["vdd_min_V"], vmin[cut]["vdd_min_V"]
    assert found is None or found > intact, (vmin["intact"], vmin[cut])


def test_lowest_holding_supply_of_the_kit_built_equivalent_is_found(vmin):
    found = vmin["kit"]
    assert found["holds_at_supply"] and found["vdd_min_V"] is not None, found
    assert found["steps"] <= hysteresis.MAX_STEPS, found


# ---------------------------------------------------------------- netlists the benches must refuse

def _garbled(kind: str):
    text = catalogue.cdl(CELL).read_text()
    folder = RUNS / "netlists" / "garbled"
    folder.mkdir(parents=True, exist_ok=True)
    if kind == "truncated":
        text = text[:len(text) // 2]
    elif kind == "no_output_stage":
        text = "\n".join(l for l in text.splitlines() if not l.startswith(("MN5", "MP5")))
    else:   # an instance of a subcircuit nobody defines: the netlist reads, the simulation fails
        text = text.replace(".ENDS", "X9 Z Y nowhere_defined\n.ENDS")
    path = folder / f"{CELL}.{kind}.cdl"
    path.write_text(text)
    return path


@pytest.mark.parametrize("kind", ["truncated", "no_output_stage", "unknown_subckt"])
@pytest.mark.parametrize("bench", ["return_to_null", "lowest_holding_supply"])
def test_a_garbled_netlist_makes_the_bench_raise_never_pass(kind, bench):
    with pytest.raises(hysteresis.ERRORS):
        getattr(hysteresis, bench)(_garbled(kind), CELL, CORNER, RUNS / "refused" / f"{bench}_{kind}")


EDGE = spec.value("limits", "tolerance_edge_fraction")


def beside_half(supply: float, side: int) -> float:
    """Just above (side 1) or just below (-1) half the supply, where the judges read DATA or NULL:
    the spec's tolerance_edge_fraction of it away."""
    return supply / 2 * (1 + side * EDGE)



def _case_values(**changes) -> dict:
    values = {"zm_c0_pre": 1.08, "zm_c0_min1": 1.07, "zm_c0_ylast": 1.08, "zm_c0_tnull": 2e-10,
              "zm_c0_max": 1e-3}
    values.update(changes)
    return {k: v for k, v in values.items() if v is not None}


def test_judged_figures_pass_a_case_that_returns_as_ncl_asks():
    assert hysteresis._judge(_case_values(), 0, ("A", "B"), ("A", "B"), 1.08, RUNS)["ok"]


@pytest.mark.parametrize("name", ["zm_c0_pre", "zm_c0_min1", "zm_c0_ylast", "zm_c0_max"])
def test_a_missing_measurement_is_an_error_never_a_pass(name):
    with pytest.raises(hysteresis.HysteresisError):
        hysteresis._judge(_case_values(**{name: None}), 0, ("A", "B"), ("A", "B"), 1.08, RUNS)


@pytest.mark.parametrize("name", ["zm_c0_pre", "zm_c0_min1", "zm_c0_tnull", "zm_c0_max"])
def test_a_nan_measurement_is_an_error_never_a_pass(name):
    with pytest.raises(hysteresis.HysteresisError):
        hysteresis._judge(_case_values(**{name: float("nan")}), 0, ("A", "B"), ("A", "B"), 1.08, RUNS)


def test_a_fall_the_levels_show_but_no_crossing_was_measured_is_an_error():
    with pytest.raises(hysteresis.HysteresisError):
        hysteresis._judge(_case_values(zm_c0_tnull=None), 0, ("A", "B"), ("A", "B"), 1.08, RUNS)


@pytest.mark.parametrize("broken", [{"zm_c0_pre": beside_half(1.08, -1)}, {"zm_c0_min1": beside_half(1.08, -1)},
                                    {"zm_c0_max": beside_half(1.08, 1)},
                                    {"zm_c0_tnull": hold.SETUP_STEP * (1 + EDGE)},
                                    {"zm_c0_tnull": None, "zm_c0_ylast": 0.3, "zm_c0_min1": 0.3}])
def test_a_case_fails_on_each_figure_past_its_limit(broken):
    assert not hysteresis._judge(_case_values(**broken), 0, ("A", "B"), ("A", "B"), 1.08, RUNS)["ok"]


def test_a_case_passes_with_every_figure_just_inside_its_limit():
    inside = _case_values(zm_c0_pre=beside_half(1.08, 1), zm_c0_min1=beside_half(1.08, 1), zm_c0_max=beside_half(1.08, -1),
                          zm_c0_tnull=hold.SETUP_STEP * (1 - EDGE))
    assert hysteresis._judge(inside, 0, ("A", "B"), ("A", "B"), 1.08, RUNS)["ok"]


# ---------------------------------------------------------------- the verdict of one supply probe

HELD = {"null_y_max_V": 0.01, "data_y_min_V": 0.39, "null_z_min_V": 0.39, "data_z_max_V": 0.01}


def test_a_probe_whose_outputs_and_state_nodes_keep_their_sides_holds():
    assert hysteresis.both_held(HELD, 0.4)


@pytest.mark.parametrize("term,side", [("null_y_max_V", 1), ("data_y_min_V", -1), ("null_z_min_V", -1),
                                       ("data_z_max_V", 1)])
def test_a_probe_fails_when_one_output_or_state_node_crosses_half_the_supply(term, side):
    assert not hysteresis.both_held(dict(HELD, **{term: beside_half(0.4, side)}), 0.4)


@pytest.mark.parametrize("term,side", [("null_y_max_V", -1), ("data_y_min_V", 1), ("null_z_min_V", 1),
                                       ("data_z_max_V", -1)])
def test_a_probe_holds_when_each_stays_just_on_its_side(term, side):
    assert hysteresis.both_held(dict(HELD, **{term: beside_half(0.4, side)}), 0.4)
