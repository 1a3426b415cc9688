"""The Verilog models (views/zith.v): function from cell.json (statetable or function), delays and
polarity from the tt Liberty."""
import copy
import itertools
import re

import pytest

from zith import catalogue, logic, spec
from zith.views import verilog
from zith.views.liberty import characterised, read_liberty

CELLS = characterised(read_liberty(verilog.TT_LIBERTY))
# the UDP comes from cell.json alone: its tests cover every state-holding cell of the catalogue
STATE_HOLDING = [n for n in catalogue.names() if "statetable" in catalogue.cell(n)]
ONE_PS_PAST = 2e-3   # ns: past the model's rounding to 1 ps


@pytest.fixture(scope="module")
def liberty():
    return read_liberty(verilog.TT_LIBERTY)


@pytest.fixture(scope="module")
def model_text():
    return verilog.VERILOG.read_text()


def test_catalogue_cells_without_liberty_stand_in_unmet():
    """The views that come from characterisation cover the characterised cells; every other catalogue
    cell has its row in UNMET.md, the one list of what is not yet met."""
    waiting = [n for n in catalogue.names() if n not in CELLS]
    figures = " ".join(r.get("figure", "") for r in spec.unmet())
    assert [n for n in waiting if n not in figures] == []


def test_views_zith_v_is_written_from_the_current_liberty(model_text):
    assert model_text == verilog.verilog_text(verilog.TT_LIBERTY)


@pytest.mark.parametrize("name", STATE_HOLDING)
def test_udp_follows_statetable_for_every_binary_input_and_state(name):
    cell = catalogue.cell(name)
    rows = cell["statetable"]["rows"]
    table = verilog.udp_rows(rows, len(cell["statetable"]["inputs"]))
    for ins in itertools.product("01", repeat=len(cell["statetable"]["inputs"])):
        for q in "01":
            want = str(logic.statetable_next(rows, tuple(map(int, ins)), int(q)))
            hits = [nxt for row_ins, now, nxt in table if row_ins == ins and now in ("?", q)]
            assert len(hits) == 1, (ins, q, hits)
            assert (q if hits[0] == "-" else hits[0]) == want, (ins, q)


@pytest.mark.parametrize("name", STATE_HOLDING)
def test_udp_holds_in_every_state_the_statetable_keeps(name):
    """The hysteresis: every binary input row whose statetable entry is N is a '? : -' row."""
    st = catalogue.cell(name)["statetable"]
    table = {(ins, now): nxt for ins, now, nxt in verilog.udp_rows(st["rows"], len(st["inputs"]))}
    keeps = [ins for ins in itertools.product("01", repeat=len(st["inputs"]))
             if all(logic.statetable_next(st["rows"], tuple(map(int, ins)), q) == q for q in (0, 1))]
    assert keeps and all(table.get((ins, "?")) == "-" for ins in keeps)


@pytest.mark.parametrize("name", [n for n in STATE_HOLDING if "reset" in catalogue.cell(n)])
def test_udp_reset_forces_its_level_whatever_the_other_inputs_and_state(name):
    """RST at its active level with every other input x, in any state (x too), gives the forced
    level; with RST itself x the UDP gives the forced level only where both readings agree."""
    cell = catalogue.cell(name)
    st, reset = cell["statetable"], cell["reset"]
    k = st["inputs"].index(reset["pin"])
    active = "1" if reset["active"] == "high" else "0"
    forced = {"L": "0", "H": "1"}[reset["forces"][cell["outputs"][0]]]
    table = {(ins, now): nxt for ins, now, nxt in verilog.udp_rows(st["rows"], len(st["inputs"]))}
    for ins in itertools.product("01x", repeat=len(st["inputs"])):
        if ins[k] == active:
            assert table.get((ins, "?")) == forced, ins
    unknown = tuple("x" if i == k else "1" for i in range(len(st["inputs"])))
    assert verilog.resolved(st["rows"], unknown, "1") == "x"
    assert (unknown, "1") not in table and (unknown, "?") not in table


def test_verilog_expression_keeps_liberty_operators_and_precedence():
    assert verilog.verilog_expression("!((A1&A2&A3)|(B1&B2))") == "~((A1&A2&A3)|(B1&B2))"
    assert verilog.verilog_expression("A B + !C*D ^ E") == "A&B|~C&D^E"
    with pytest.raises(ValueError, match="postfix"):
        verilog.verilog_expression("(A&B)'")


@pytest.mark.parametrize("name", CELLS)
def test_model_ports_are_outputs_then_inputs_without_supplies(name, model_text):
    cell = catalogue.cell(name)
    m = re.search(rf"^module {name} \(([^)]*)\);", model_text, re.M)
    assert m, f"no module {name} in views/zith.v"
    assert [p.strip() for p in m.group(1).split(",")] == cell["outputs"] + cell["inputs"]


def test_specify_delays_equal_liberty_at_the_stated_point(model_text, liberty):
    assert verilog.specify_mismatches(model_text, liberty) == []
    assert len(verilog.specify_paths(model_text)) == sum(
        len(verilog.arc_delays(liberty, n)) for n in CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_specify_paths_are_the_cell_arcs_with_their_sense(name, model_text):
    """Every input that can move an output (zith.logic) has a path, with the polarity of its sense:
    + positive_unate, - negative_unate (a32oi's arcs, th22n's RST)."""
    lg = logic.of(name)
    want = {(name, pin, out): {"positive_unate": "+", "negative_unate": "-"}.get(lg.sense(pin, out), "")
            for pin, out in lg.arcs()}
    paths = {k: v[2] for k, v in verilog.specify_paths(model_text).items() if k[0] == name}
    assert paths == want


def _first_arc(liberty: dict):
    cell = CELLS[0]
    out = next(p for p, d in liberty["cells"][cell]["pins"].items() if d.get("direction") == "output")
    return cell, liberty["cells"][cell]["pins"][out]["timing"][0]


def test_specify_check_fails_when_a_liberty_delay_changes_by_2ps(model_text, liberty):
    damaged = copy.deepcopy(liberty)
    i, j = verilog.SPECIFY_POINT
    _, arc = _first_arc(damaged)
    arc["tables"]["cell_fall"]["values"][i][j] += ONE_PS_PAST
    problems = verilog.specify_mismatches(model_text, damaged)
    assert len(problems) == 1 and "fall" in problems[0]


def test_specify_check_fails_when_a_verilog_delay_changes_by_2ps(model_text, liberty):
    key, (rise, _, polarity) = next(iter(verilog.specify_paths(model_text).items()))
    pattern = rf"\({key[1]} {re.escape(polarity)}=> {key[2]}\) = \({verilog.ns(rise)},"
    damaged, n = re.subn(pattern, f"({key[1]} {polarity}=> {key[2]}) = ({verilog.ns(rise + ONE_PS_PAST)},",
                         model_text)
    assert n == 1
    problems = verilog.specify_mismatches(damaged, liberty)
    assert len(problems) == 1 and "rise" in problems[0]


def test_specify_check_fails_when_an_arc_is_missing(model_text, liberty):
    damaged, n = re.subn(r"^\s*\(\w+ [+-]?=> \w+\).*\n", "", model_text, count=1, flags=re.M)
    assert n == 1
    assert any("Liberty only" in p for p in verilog.specify_mismatches(damaged, liberty))


def test_specify_check_fails_when_a_polarity_is_flipped(model_text, liberty):
    flip = {"+": "-", "-": "+"}
    damaged, n = re.subn(r"^(\s*\(\w+ )([+-])(=> \w+\))", lambda m: m.group(1) + flip[m.group(2)] + m.group(3),
                         model_text, count=1, flags=re.M)
    assert n == 1
    problems = verilog.specify_mismatches(damaged, liberty)
    assert len(problems) == 1 and "polarity" in problems[0]
