"""The ngspice runner, the deck writer, the characteriser's plans and waveform measurement, its
refusal of cells that are not their logic, and the accuracy of its method against a 16 times finer
step (spec/char.json finer_step)."""
import re
from pathlib import Path

import pytest

from faults import kit_equivalents
from zith import catalogue, kit, logic, pool, spec
from zith.char import benches, characterise, compare, deck, hold, kit_built, ngspice, waveform
from zith.netlist import NetlistError, cdl_to_spice, select_subckts, subckt_ports
from zith.libertyfile import read_liberty

CASES = Path(__file__).parent / "cases" / "char"
CELL = "zith_th22_1"
TT = "tt_1p20V_27C"
MID = [(3, 3)]


def _inverter_deck(extra_meas: str = "") -> str:
    corner = deck.corner(TT)
    return (deck.header("inverter", corner)
            + f"vdd vdd 0 {corner['voltage']}\nva a 0 pwl(0 0 1n 0 1.05n {corner['voltage']})\n"
            + "xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1\n"
            + "xn y a 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1\ncl y 0 5f\n"
            + ".control\ntran 1p 3n\n"
            + "meas tran zm_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1\n"
            + extra_meas + ".endc\n")


# ------------------------------------------------------------------ runner

def test_runner_writes_one_thread_spiceinit_with_absolute_osdi_paths():
    folder = ngspice.run_folder("test", "runner_ok")
    values = ngspice.run(_inverter_deck(), folder, expect=["zm_fall"])
    init = (folder / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    paths = re.findall(r"osdi '([^']+)'", init)
    assert len(paths) == 4 and all(Path(p).is_absolute() and Path(p).exists() for p in paths)
    assert str(kit.osdi_dir()) in paths[0]
    assert 1e-12 < values["zm_fall"] < 100e-12


def test_runner_raises_with_log_tail_when_a_measure_fails():
    bad = "meas tran zm_never trig v(a) val=0.6 rise=3 targ v(y) val=0.6 fall=1\n"
    with pytest.raises(ngspice.NgspiceError) as err:
        ngspice.run(_inverter_deck(bad), ngspice.run_folder("test", "runner_failed_meas"))
    assert "zm_never" in str(err.value) and "log tail" in str(err.value)


def test_runner_raises_when_an_expected_measure_is_missing():
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.run(_inverter_deck(), ngspice.run_folder("test", "runner_missing"),
                    expect=["zm_fall", "zm_rise"])


def test_runner_raises_on_unknown_device_model():
    deck = _inverter_deck().replace("sg13_lv_nmos", "sg13_lv_nmosx")
    with pytest.raises(ngspice.NgspiceError, match="rc=1"):
        ngspice.run(deck, ngspice.run_folder("test", "runner_bad_model"))


def test_cdl_to_spice_turns_kit_m_lines_into_x_lines():
    text = cdl_to_spice(CASES / "kit_style.cdl")
    lines = text.splitlines()
    assert "XMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1" in lines
    assert "XMP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1" in lines
    assert "C0 Y VSS 1.5f" in lines
    assert "X0 Y A VDD VSS pair" in lines
    assert not any(l.startswith(("M", "*", "+")) for l in lines)
    assert subckt_ports(text, "pair") == ["Y", "A", "VDD", "VSS"]


def test_cdl_to_spice_refuses_an_m_line_of_a_model_not_in_the_kit(tmp_path):
    path = tmp_path / "other_model.cdl"
    path.write_text(".SUBCKT x Y A VSS\nMN0 Y A VSS VSS nch w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(NetlistError, match="nch"):
        cdl_to_spice(path)


def test_instance_line_follows_the_subckt_port_order_and_refuses_a_missing_port():
    text = ".subckt c VSS Y A B VDD\n.ends\n"
    line = deck.instance_line("d", "c", text, {"Y": "y", "A": "a", "B": "b", "VDD": "v", "VSS": "0"})
    assert line.split() == ["Xd", "0", "y", "a", "b", "v", "c"]
    with pytest.raises(deck.DeckError, match="VDD"):
        deck.instance_line("d", "c", text, {"Y": "y", "A": "a", "B": "b", "VSS": "0"})


# ------------------------------------------------------------------ logic and bench sequences

CELLS = catalogue.names()


@pytest.mark.parametrize("name", CELLS)
def test_state_walk_visits_every_reachable_stable_state(name):
    cell = logic.of(name)
    walk = benches.state_walk(cell)
    assert set(benches.walk_states(cell, walk)) == set(cell.reachable_states())
    assert set(benches.first_visits(cell, walk)) == set(cell.reachable_states())


@pytest.mark.parametrize("name", CELLS)
def test_hidden_edges_are_every_edge_that_moves_no_output_once(name):
    cell = logic.of(name)
    edges = benches.hidden_edges(cell)
    assert len(edges) == len(set(edges))
    assert set(edges) == {(s, p) for s in cell.reachable_states() for p in cell.inputs
                          if not benches.moved_outputs(cell, s, p)}


@pytest.mark.parametrize("name", CELLS)
def test_arc_runs_time_each_edge_in_every_side_input_case_at_every_point(name, tmp_path):
    job = characterise.Job(name, catalogue.cdl(name), TT, tmp_path)
    cell, runs = job.logic, characterise.arc_runs(job)
    expected = set()
    for (pin, out), edges in characterise.cases(job).items():
        for edge, contexts in edges.items():
            for context in contexts:
                assert benches.moved_outputs(cell, context, pin)[out] == edge
                expected |= {(context, pin, i, j) for i, j in job.points}
    assert {(r.state, r.pin, r.i, r.j) for r in runs} == expected and len(runs) == len(expected)


def test_logic_of_a32oi_is_negative_unate_and_b1_has_seven_side_input_cases():
    cell = logic.of("zith_a32oi_1")
    assert {cell.sense(p, "Y") for p in cell.inputs} == {"negative_unate"}
    assert [len(cell.contexts("B1", "Y", e)) for e in ("rise", "fall")] == [7, 7]
    assert [len(cell.contexts("A1", "Y", e)) for e in ("rise", "fall")] == [3, 3]


def test_logic_of_th23_holds_with_one_input_data_and_sets_with_two():
    cell = logic.of("zith_th23_1")
    assert cell.next_outputs((1, 0, 0), (0,)) == (0,) and cell.next_outputs((1, 0, 0), (1,)) == (1,)
    assert cell.next_outputs((1, 1, 0), (0,)) == (1,) and cell.next_outputs((0, 0, 0), (1,)) == (0,)
    assert {cell.sense(p, "Y") for p in cell.inputs} == {"positive_unate"}


def test_logic_of_th22n_reset_is_negative_unate_and_forces_null():
    cell = logic.of("zith_th22n_1")
    assert cell.sense("RST", "Y") == "negative_unate"
    assert {cell.next_outputs((a, b, 1), (y,)) for a in (0, 1) for b in (0, 1) for y in (0, 1)} == {(0,)}


def test_function_parser_reads_the_kit_liberty_forms():
    values = {"A1": 1, "A2": 1, "B1": 0}
    assert logic.parse_function("!((A1*A2)+B1)")(values) == 0
    assert logic.parse_function("(A1 A2)' + B1")(values) == 0
    assert logic.parse_function("!A1|B1")(values) == 0
    with pytest.raises(logic.LogicError, match="column"):
        logic.parse_function("A1 & $")


def test_logic_refuses_a_cell_with_two_start_states():
    data = {"name": "latch", "inputs": ["A"], "outputs": ["Y"],
            "statetable": {"inputs": ["A"], "state": "IQ", "rows": [["H", "-", "H"], ["L", "-", "N"]]}}
    with pytest.raises(logic.LogicError, match="start state"):
        logic.CellLogic(data).initial()


def test_conventions_come_from_the_kit_liberty():
    conv = characterise.conventions(TT)
    assert conv["units"]["time"] == "1ns" and conv["units"]["leakage_power"] == "1pW"
    assert len(conv["slews"]) == 7 and len(conv["loads"]) == 7
    assert conv["thresholds"]["slew_lower_threshold_pct_rise"] == 20
    assert conv["time_scale"] == 1e-9 and conv["energy_scale"] == 1e-12


@pytest.mark.parametrize("name", hold.th_cells())
def test_characteriser_refuses_a_cell_that_loses_its_held_data(name):
    """The committed hold1-cut copy (nothing keeps DATA once one input is back at NULL)."""
    cut = catalogue.CELLS / name / f"{name}.hold1_cut.cdl"
    with pytest.raises(characterise.CharError, match="Y="):
        characterise.characterise(cut, TT, name, worker=f"test/hold1_cut/{name}", points=MID)


def test_characteriser_refuses_a_kit_built_th22_without_feedback(tmp_path):
    """The kit-built TH22 with its fed-back input tied to VSS instead of Y is an AND: Y = A*B."""
    data = catalogue.cell(CELL)
    assert kit_built.feedback_pins(data)
    path = tmp_path / "kit_built_th22.no_feedback.sp"
    path.write_text(kit_built.netlist_text(kit_equivalents.feedback_cut(data)))
    with pytest.raises(characterise.CharError, match="logic gives"):
        characterise.characterise(path, TT, CELL, worker="test/kit_no_feedback", points=MID,
                                  subckt=kit_built.subckt_name(CELL))


# ------------------------------------------------------------------ the method against a finer step

FINER_POINTS = [tuple(p) for p in spec.value("char", "finer_step_points")]
FINER_TOL = spec.value("char", "finer_step_tolerance")
LEAKAGE_CELL = CELL        # the one cell whose leakage walk is also refined (16 times its steps)


@pytest.fixture(scope="module")
def refined_pairs(cell_pex):
    """{cell: (method result, refined result)} on the extracted netlists at tt, at the spec's points:
    the refined run has every time-step bound and truncation-error tolerance 16 times tighter
    (characterise.finer). Cells other than LEAKAGE_CELL reuse the method's leakage."""
    netlists = {c: cell_pex(c) for c in CELLS}
    folder = lambda kind, c: ngspice.run_folder("test", "finer", kind, c)
    method = [characterise.Job(c, netlists[c], TT, folder("method", c), points=FINER_POINTS) for c in CELLS]
    results = characterise.characterise_many(method, pool.cores())
    refined = [characterise.Job(c, netlists[c], TT, folder("refined", c), points=FINER_POINTS, refined=True)
               for c in CELLS]
    for r, m in zip(refined, method):
        if r.cell != LEAKAGE_CELL:
            r.leak = dict(m.leak)
    return {r["cell"]: (r, f) for r, f in zip(results, characterise.characterise_many(refined, pool.cores()))}


@pytest.mark.parametrize("name", CELLS)
def test_every_entry_type_agrees_with_a_16_times_finer_step(name, refined_pairs):
    method, refined = refined_pairs[name]
    assert compare.refinement_disagreements(method, refined, FINER_TOL, leakage=name == LEAKAGE_CELL) == []


def test_refined_method_is_16_times_finer():
    plain, fine = characterise.method(), characterise.finer(characterise.method())
    factor = spec.value("char", "finer_step")
    assert factor == 16
    assert fine["steps_per_window"] == factor * plain["steps_per_window"]
    for key in ("lte", "lte_hidden"):
        assert fine[key]["trtol"] * factor == pytest.approx(plain[key]["trtol"])
    assert fine["leakage"]["max_step_s"] * factor == pytest.approx(plain["leakage"]["max_step_s"])


def _planted(result: dict, entry: str, value: float) -> dict:
    """A deep copy of a result with one figure of entry type `entry` set to `value`."""
    import copy
    out = copy.deepcopy(result)
    if entry in compare.TIMING_KINDS + compare.POWER_KINDS:
        out["arcs"][0][entry][3][3] = value
    elif entry == "hidden":
        pin = next(iter(out["hidden_power"]))
        out["hidden_power"][pin]["rise_power"][0] = value
    elif entry == "cap":
        out["pin_caps"][next(iter(out["pin_caps"]))]["rise"] = value
    else:
        out["leakage"][0]["value"] = value
    return out


def _figure(result: dict, entry: str) -> float:
    if entry in compare.TIMING_KINDS + compare.POWER_KINDS:
        return result["arcs"][0][entry][3][3]
    if entry == "hidden":
        return result["hidden_power"][next(iter(result["hidden_power"]))]["rise_power"][0]
    if entry == "cap":
        return result["pin_caps"][next(iter(result["pin_caps"]))]["rise"]
    return result["leakage"][0]["value"]


REFINED_ENTRIES = compare.TIMING_KINDS + compare.POWER_KINDS + ("hidden", "cap", "leakage")
REFINED_CASES = [(e, k) for e in REFINED_ENTRIES for k in ("rel", "abs") if k == "rel" or compare.FIGURE_UNITS[e]]


@pytest.mark.parametrize("entry, kind", REFINED_CASES, ids=[f"{e}-{k}" for e, k in REFINED_CASES])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_finer_step_gate_fails_just_past_its_limit_and_passes_just_inside(entry, kind, side, refined_pairs):
    """On a refined result compared with itself, one figure moved 1 % of its band past the limit is
    the one finding, 1 % inside none; the band is 0.5 % of the value, or the absolute part where
    that binds (planted on a value a tenth of it)."""
    _, refined = refined_pairs[CELL]
    unit = compare.FIGURE_UNITS[entry]
    edge = spec.value("limits", "tolerance_edge_fraction")
    abs_part = FINER_TOL[f"abs_{unit}"] if unit else 0.0
    reference = _figure(refined, entry) if kind == "rel" else abs_part / 10
    if kind == "rel" and FINER_TOL["rel"] * abs(reference) <= abs_part:
        reference = 10 * abs_part / FINER_TOL["rel"]     # a figure where the relative part binds
    band = FINER_TOL["rel"] * abs(reference) if kind == "rel" else FINER_TOL[f"abs_{unit}"]
    base = _planted(refined, entry, reference)
    assert compare.refinement_disagreements(base, base, FINER_TOL) == []
    past = compare.refinement_disagreements(_planted(base, entry, reference + side * band * (1 + edge)),
                                            base, FINER_TOL)
    assert len(past) == 1, past
    inside = _planted(base, entry, reference + side * band * (1 - edge))
    assert compare.refinement_disagreements(inside, base, FINER_TOL) == []


def test_leakage_of_the_finer_gate_has_no_absolute_part():
    assert compare.FIGURE_UNITS["leakage"] is None and "abs_pw" not in FINER_TOL


# ------------------------------------------------------------------ deck writer and waveforms

def test_flatten_expands_a_kit_built_netlist_onto_bench_nets():
    """The kit-built TH22 (three kit cells in a wrapper) becomes device lines on plain node names;
    every port is on its bench net and no node is left hierarchical."""
    text = kit_built.netlist_text(catalogue.cell(CELL))
    nets = deck.bench_nets(["A", "B"], ["Y"])
    flat = deck.flatten(text, kit_built.subckt_name(CELL), nets)
    devices = [l for l in flat.lines if l.startswith("X")]
    kit_devices = sum(len(select_subckts(text, [c]).splitlines()) - 2 for c in
                      [i["cell"] for i in kit_built.instances(catalogue.cell(CELL))])
    assert len(devices) == kit_devices
    used = {f for l in flat.lines for f in l.split()[1:5]}
    assert {"y", "a", "b", "vdd", "vss"} <= used
    assert all(n.startswith("n") and n[1:].isdigit() for n in flat.nodes)


def test_flatten_refuses_an_unknown_subcircuit_and_a_missing_port():
    text = ".subckt top Y A VDD VSS\nX1 Y A VDD VSS nothere\n.ends\n"
    with pytest.raises(deck.DeckError, match="nothere"):
        deck.flatten(text, "top", deck.bench_nets(["A"], ["Y"]))
    with pytest.raises(deck.DeckError, match="VDD"):
        deck.flatten(".subckt top Y A VDD VSS\n.ends\n", "top", {"Y": "y", "A": "a", "VSS": "0"})


def _dump(tmp_path, rows, names=("v(y)",)) -> Path:
    path = tmp_path / "w.txt"
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in r)
                                                                  for r in rows) + "\n")
    return path


def test_cubic_crossing_places_a_curved_edge_where_the_straight_line_does_not(tmp_path):
    """On y = t^3 sampled every 0.2, the cubic finds y = 0.5 at 0.5^(1/3) to 1e-9; the straight
    line between the samples is more than 0.1 % off."""
    rows = [(k * 0.2, (k * 0.2) ** 3) for k in range(8)]
    wave = waveform.read(_dump(tmp_path, rows), ["v(y)"])
    exact = 0.5 ** (1 / 3)
    assert waveform.crossing(wave["time"], wave["v(y)"], 0.5, True, 0.0) == pytest.approx(exact, abs=1e-9)
    assert abs(waveform.linear_crossing(wave["time"], wave["v(y)"], 0.5, True, 0.0) - exact) > 1e-3 * exact


def test_cubic_value_reads_a_curved_charge_between_sparse_points():
    """On y = t^3 sampled every 0.2, the cubic read at 0.5 is exact where the straight line is 10 %
    off; outside the run it refuses."""
    import numpy as np
    t = np.array([k * 0.2 for k in range(8)])
    assert waveform.cubic_value_at(t, t ** 3, 0.5) == pytest.approx(0.125, abs=1e-12)
    assert abs(waveform.value_at(t, t ** 3, 0.5) - 0.125) > 0.01
    with pytest.raises(waveform.WaveformError, match="outside"):
        waveform.cubic_value_at(t, t ** 3, 2.0)


def test_crossing_finds_the_first_edge_after_a_time_and_refuses_none(tmp_path):
    rows = [(0, 0), (1, 1), (2, 0), (3, 1), (4, 0)]
    wave = waveform.read(_dump(tmp_path, rows), ["v(y)"])
    t, v = wave["time"], wave["v(y)"]
    assert waveform.linear_crossing(t, v, 0.5, True, 1.5) == pytest.approx(2.5)
    assert waveform.linear_crossing(t, v, 0.5, False, 0.0) == pytest.approx(1.5)
    with pytest.raises(waveform.WaveformError, match="no rising"):
        waveform.crossing(t, v, 2.0, True, 0.0)


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "no_vector", "time_back"])
def test_a_waveform_file_that_cannot_be_read_is_an_error(damage, tmp_path):
    rows = [(k * 1e-12, 0.1 * k) for k in range(6)]
    path = _dump(tmp_path, rows)
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e-12", "x-12", 1))
    elif damage == "no_vector":
        path.write_text(path.read_text().replace("v(y)", "v(z)", 1))
    else:
        lines = path.read_text().splitlines()
        lines[3], lines[4] = lines[4], lines[3]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read(path, ["v(y)"])


# ------------------------------------------------------------------ worst and least values, both orders

@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_pin_capacitance_range_is_least_to_greatest_and_the_mean_between(order):
    samples = {"rise": [0.002, 0.004, 0.003][::order], "fall": [0.005, 0.001][::order]}
    caps = characterise.pin_caps(samples)
    assert caps["rise_range"] == (0.002, 0.004) and caps["fall_range"] == (0.001, 0.005)
    assert caps["rise"] == pytest.approx(0.003) and caps["capacitance"] == pytest.approx(0.003)


def _planted_b1_job(tmp_path, delay_of):
    """zith_a32oi_1 with every run's figures planted: B1's cases' delay from delay_of(case index,
    point), every other run 0.1 ns; energy 0.01, transition the delay, capacitance 0.003."""
    job = characterise.Job("zith_a32oi_1", catalogue.cdl("zith_a32oi_1"), TT, tmp_path)
    b1 = {edge: list(cs) for edge, cs in characterise.cases(job)[("B1", "Y")].items()}
    for run in characterise.arc_runs(job) + characterise.hidden_runs(job):
        k = b1["fall"].index(run.state) if run.pin == "B1" and run.state in b1["fall"] else None
        delay = delay_of(k, (run.i, run.j)) if k is not None else 0.1
        job.figures[run] = {"delay": {"Y": delay}, "transition": {"Y": delay}, "energy": 0.01 * (1 + (k or 0)),
                            "cap": 0.003}
    return job, b1


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_the_default_group_holds_the_slowest_case_at_every_point_and_each_case_its_own(order, tmp_path):
    """Planted delays for a32oi's B1 fall cases, the slowest case another at each of two points and
    the order of the cases reversed: the default table takes the largest at each point (the least
    would fail), each condition keeps its own case's table, the default power their mean."""
    n = len(characterise.cases(characterise.Job("zith_a32oi_1", catalogue.cdl("zith_a32oi_1"), TT,
                                                tmp_path))[("B1", "Y")]["fall"])
    ranks = list(range(n))[::order]
    job, b1 = _planted_b1_job(tmp_path, lambda k, point: 0.1 + 0.01 * (ranks[k] if point == (0, 0) else n - ranks[k]))
    caps = {p: {"rise": [], "fall": []} for p in job.logic.inputs}
    arc = characterise.arc_tables(job, "B1", "Y", characterise.cases(job)[("B1", "Y")], caps)
    assert arc["cell_fall"][0][0] == pytest.approx(0.1 + 0.01 * (n - 1))
    assert arc["cell_fall"][0][1] == pytest.approx(0.1 + 0.01 * n)
    assert arc["fall_transition"][0][0] == pytest.approx(0.1 + 0.01 * (n - 1))
    assert arc["fall_power"][0][0] == pytest.approx(0.01 * (1 + (n - 1) / 2))
    assert len(arc["conditions"]) == n
    for k, context in enumerate(b1["fall"]):
        case = next(c for c in arc["conditions"]
                    if c["side_inputs"] == characterise.side_inputs(job, context, "B1"))
        assert case["tables"]["cell_fall"][0][0] == pytest.approx(0.1 + 0.01 * ranks[k])
        assert "B1" not in case["side_inputs"] and len(case["side_inputs"]) == 4


def test_an_edge_with_one_case_has_no_condition_and_th23_writes_its_rise_cases_alone(tmp_path):
    job = characterise.Job("zith_th23_1", catalogue.cdl("zith_th23_1"), TT, tmp_path)
    for run in characterise.arc_runs(job):
        job.figures[run] = {"delay": {"Y": 0.1}, "transition": {"Y": 0.1}, "energy": 0.01, "cap": 0.003}
    caps = {p: {"rise": [], "fall": []} for p in job.logic.inputs}
    arc = characterise.arc_tables(job, "A", "Y", characterise.cases(job)[("A", "Y")], caps)
    assert [c["edges"] for c in arc["conditions"]] == [["rise"], ["rise"]]
    assert all("cell_fall" not in c["tables"] for c in arc["conditions"])
    job22 = characterise.Job("zith_th22_1", catalogue.cdl("zith_th22_1"), TT, tmp_path / "th22")
    for run in characterise.arc_runs(job22):
        job22.figures[run] = {"delay": {"Y": 0.1}, "transition": {"Y": 0.1}, "energy": 0.01, "cap": 0.003}
    caps = {p: {"rise": [], "fall": []} for p in job22.logic.inputs}
    assert characterise.arc_tables(job22, "A", "Y", characterise.cases(job22)[("A", "Y")], caps)["conditions"] == []


def test_a_case_group_holds_every_edge_that_moves_in_its_case(tmp_path):
    """th22n RST: Y falls on RST rising in three cases (A B = 11, 10, 01), Y rises on RST falling in
    one (A B = 11). The group `when (A * B)` must hold the rise too: OpenSTA turns the default group
    off where a `when` group holds, so without it RST falling with A = B = 1 would not be timed."""
    job = characterise.Job("zith_th22n_1", catalogue.cdl("zith_th22n_1"), TT, tmp_path)
    for run in characterise.arc_runs(job):
        job.figures[run] = {"delay": {"Y": 0.1}, "transition": {"Y": 0.1}, "energy": 0.01, "cap": 0.003}
    caps = {p: {"rise": [], "fall": []} for p in job.logic.inputs}
    arc = characterise.arc_tables(job, "RST", "Y", characterise.cases(job)[("RST", "Y")], caps)
    edges = {tuple(c["side_inputs"].values()): c["edges"] for c in arc["conditions"]}
    assert edges == {(1, 1): ["rise", "fall"], (1, 0): ["fall"], (0, 1): ["fall"]}
    assert list(edges) == [(1, 1), (1, 0), (0, 1)]


@pytest.mark.parametrize("order", [1, -1], ids=["small_first", "large_first"])
def test_pointwise_max_and_mean_take_each_point_alone(order):
    tables = [[[1.0, 5.0]], [[3.0, 2.0]]][::order]
    assert characterise.pointwise(max, tables) == [[3.0, 5.0]]
    assert characterise.pointwise(characterise.mean, tables) == [[2.0, 3.5]]
    assert characterise.pointwise(max, [[[None, 1.0]], [[2.0, 3.0]]][::order]) == [[None, 3.0]]


@pytest.mark.parametrize("order", [1, -1], ids=["first_arc_slow", "second_arc_slow"])
def test_max_capacitance_follows_the_slowest_output_transition(order):
    """Two arcs whose transitions differ, in both orders: the limit comes from the one that passes
    default_max_transition (were the faster one taken, max_capacitance would stay 0.3 pF)."""
    loads = spec.value("limits", "index_load_pf")
    limit = 2.25
    slow = [[0.5 * (j + 1) for j in range(len(loads))]]          # passes 2.25 between loads 3 and 4
    fast = [[0.1 * (j + 1) for j in range(len(loads))]]
    arcs = [{"rise_transition": slow, "fall_transition": fast},
            {"rise_transition": fast, "fall_transition": fast}][::order]
    result = {"cell": "x", "loads": loads, "arcs": arcs,
              "conventions": {"default_max_transition": limit}}
    got = characterise.max_capacitance(result)
    assert loads[3] < got < loads[4]
    assert got == pytest.approx(loads[3] + (loads[4] - loads[3]) * (limit - 2.0) / 0.5, abs=1e-4)


@pytest.mark.parametrize("corner", spec.default_corners())
def test_library_defaults_are_the_kit_liberty_values(corner):
    """default_input_pin_cap, default_max_capacitance, default_max_fanout ... as the kit's (read from
    the kit Liberty of the corner), whatever our pins' capacitances are."""
    kit_lib = read_liberty(kit.stdcell_lib(spec.corners()[corner]["kit_liberty"]))
    conv = characterise.conventions(corner)
    assert conv["defaults"] == {k: kit_lib["defaults"][k] for k in characterise.KIT_DEFAULTS}
    assert conv["defaults"]["default_max_capacitance"] == 0.3 and conv["defaults"]["default_max_fanout"] == 8
    assert conv["defaults"]["default_input_pin_cap"] == 0.006


def test_a_kit_liberty_without_a_default_is_refused():
    with pytest.raises(kit.NoKit, match="default_max_fanout"):
        characterise.kit_defaults({"name": "k", "defaults": {k: 1.0 for k in characterise.KIT_DEFAULTS
                                                             if k != "default_max_fanout"}})
