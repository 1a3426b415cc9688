"""The ngspice runner, the characteriser's benches and the kit-built TH22 beside ours.

Runs ngspice on 2 processes at most (about 40 s in all)."""
import re
from pathlib import Path

import pytest

from zith import catalogue, kit, logic
from zith.char import benches, characterise, hold, kit_built, ngspice

CASES = Path(__file__).parent / "cases" / "char"
CELL = "zith_th22_1"
TT = "tt_1p20V_27C"
MID = [(3, 3)]


def _inverter_deck(extra_meas: str = "") -> str:
    corner = ngspice.corner(TT)
    return (ngspice.header("inverter", corner)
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
    text = ngspice.cdl_to_spice(CASES / "kit_style.cdl")
    lines = text.splitlines()
    assert "XMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1" in lines
    assert "XMP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1" in lines
    assert "C0 Y VSS 1.5f" in lines
    assert "X0 Y A VDD VSS pair" in lines
    assert not any(l.startswith(("M", "*", "+")) for l in lines)
    assert ngspice.subckt_ports(text, "pair") == ["Y", "A", "VDD", "VSS"]


def test_cdl_to_spice_refuses_an_m_line_of_a_model_not_in_the_kit(tmp_path):
    path = tmp_path / "other_model.cdl"
    path.write_text(".SUBCKT x Y A VSS\nMN0 Y A VSS VSS nch w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(ValueError, match="nch"):
        ngspice.cdl_to_spice(path)


def test_instance_line_follows_the_subckt_port_order_and_refuses_a_missing_port():
    text = ".subckt c VSS Y A B VDD\n.ends\n"
    line = ngspice.instance_line("d", "c", text, {"Y": "y", "A": "a", "B": "b", "VDD": "v", "VSS": "0"})
    assert line.split() == ["Xd", "0", "y", "a", "b", "v", "c"]
    with pytest.raises(ngspice.NgspiceError, match="VDD"):
        ngspice.instance_line("d", "c", text, {"Y": "y", "A": "a", "B": "b", "VSS": "0"})


# ------------------------------------------------------------------ logic and bench sequences

CELLS = catalogue.names()


@pytest.mark.parametrize("name", CELLS)
def test_leakage_walk_visits_every_reachable_stable_state(name):
    cell = logic.of(name)
    walk = benches.leakage_walk(cell)
    visited = {cell.initial(), *cell.path_states(cell.initial(), walk)}
    assert visited == set(cell.reachable_states())


@pytest.mark.parametrize("name", CELLS)
def test_hidden_walk_takes_every_edge_that_moves_no_output_once(name):
    cell = logic.of(name)
    seq = benches.hidden_sequence(cell)
    states = seq.states()
    taken = [(states[k], seq.pins[k]) for k in seq.hidden]
    assert all(states[k][1] == states[k + 1][1] for k in seq.hidden)
    want = {(s, p) for s in cell.reachable_states() for p in cell.inputs if cell.toggle(s, p)[1] == s[1]}
    assert sorted(taken) == sorted(want) and len(taken) == len(set(taken))


@pytest.mark.parametrize("name", CELLS)
def test_arc_sequences_time_each_edge_in_its_context(name):
    cell = logic.of(name)
    for pin, out in cell.arcs():
        contexts = {e: cs[0] for e, cs in characterise.candidates(cell, pin, out).items() if cs}
        seq = benches.arc_sequence(cell, pin, contexts)
        states = seq.states()
        timed = {states[k]: outs[out] for k, outs in seq.timed.items() if seq.pins[k] == pin}
        assert timed == {c: e for e, c in contexts.items()}, (pin, out)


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
    assert kit_built.feedback_pins(CELL)
    path = tmp_path / "kit_built_th22.no_feedback.sp"
    path.write_text(kit_built.netlist_text(CELL, kit_built.feedback_cut(CELL)))
    with pytest.raises(characterise.CharError, match="logic gives"):
        characterise.characterise(path, TT, CELL, worker="test/kit_no_feedback", points=MID,
                                  subckt=kit_built.subckt_name(CELL))
