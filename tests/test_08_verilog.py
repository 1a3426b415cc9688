"""The Verilog models (views/zith.v): function from the statetable, delays from the tt Liberty."""
import copy
import itertools
import re

import pytest

from zith import catalogue
from zith.views import verilog
from zith import spec
from zith.views.liberty import characterised, read_liberty

CELLS = characterised(read_liberty(verilog.TT_LIBERTY))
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


@pytest.mark.parametrize("name", CELLS)
def test_udp_follows_statetable_for_every_binary_input_and_state(name):
    cell = catalogue.cell(name)
    rows = cell["statetable"]["rows"]
    table = verilog.udp_rows(rows, len(cell["inputs"]))
    for ins in itertools.product("01", repeat=len(cell["inputs"])):
        for q in "01":
            want = verilog.next_state(rows, ins, q)
            hits = [nxt for row_ins, now, nxt in table if row_ins == ins and now in ("?", q)]
            assert len(hits) == 1, (ins, q, hits)
            assert (q if hits[0] == "-" else hits[0]) == want, (ins, q)


def test_th22_udp_holds_on_01_and_10():
    rows = catalogue.cell("zith_th22_1")["statetable"]["rows"]
    table = {(ins, now): nxt for ins, now, nxt in verilog.udp_rows(rows, 2)}
    assert table[(("0", "1"), "?")] == "-" and table[(("1", "0"), "?")] == "-"
    assert table[(("0", "0"), "?")] == "0" and table[(("1", "1"), "?")] == "1"


@pytest.mark.parametrize("name", CELLS)
def test_model_ports_are_outputs_then_inputs_without_supplies(name, model_text):
    cell = catalogue.cell(name)
    m = re.search(rf"^module {name} \(([^)]*)\);", model_text, re.M)
    assert m, f"no module {name} in views/zith.v"
    assert [p.strip() for p in m.group(1).split(",")] == cell["outputs"] + cell["inputs"]


def test_specify_delays_equal_liberty_at_the_stated_point(model_text, liberty):
    assert verilog.specify_mismatches(model_text, liberty) == []
    assert len(verilog.specify_delays(model_text)) == sum(
        len(catalogue.cell(n)["inputs"]) for n in CELLS)


def test_specify_check_fails_when_a_liberty_delay_changes_by_2ps(model_text, liberty):
    damaged = copy.deepcopy(liberty)
    i, j = verilog.SPECIFY_POINT
    arc = damaged["cells"]["zith_th22_1"]["pins"]["Y"]["timing"][0]
    arc["tables"]["cell_fall"]["values"][i][j] += ONE_PS_PAST
    problems = verilog.specify_mismatches(model_text, damaged)
    assert len(problems) == 1 and "fall" in problems[0]


def test_specify_check_fails_when_a_verilog_delay_changes_by_2ps(model_text, liberty):
    key = next(iter(verilog.specify_delays(model_text)))
    rise = verilog.specify_delays(model_text)[key][0]
    pattern = rf"\({key[1]} => {key[2]}\) = \({verilog.ns(rise)},"
    damaged, n = re.subn(pattern, f"({key[1]} => {key[2]}) = ({verilog.ns(rise + ONE_PS_PAST)},",
                         model_text)
    assert n == 1
    problems = verilog.specify_mismatches(damaged, liberty)
    assert len(problems) == 1 and "rise" in problems[0]


def test_specify_check_fails_when_an_arc_is_missing(model_text, liberty):
    damaged = re.sub(r"^\s*\(B => Y\).*\n", "", model_text, count=1, flags=re.M)
    assert any("Liberty only" in p for p in verilog.specify_mismatches(damaged, liberty))
