"""The Verilog models (views/zith.v): function from cell.json (statetable or function), delays and
polarity from the tt Liberty."""
import copy
import itertools
import math
import re

import pytest

from zith import catalogue, logic, spec
from zith.views import verilog
from zith.libertyfile import characterised, read_liberty

CELLS = characterised(read_liberty(verilog.TT_LIBERTY))
# the UDP comes from cell.json alone: its tests cover every state-holding cell of the catalogue
STATE_HOLDING = [n for n in catalogue.names() if "statetable" in catalogue.cell(n)]
EDGE = spec.value("limits", "tolerance_edge_fraction")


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
    figures = " ".join(r.get("item", "") for r in spec.unmet())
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
    other = "1" if forced == "0" else "0"     # the other inputs that, without the reset, give the other level
    unknown = tuple("x" if i == k else other for i in range(len(st["inputs"])))
    assert verilog.resolved(st["rows"], unknown, other) == "x"
    assert (unknown, other) not in table and (unknown, "?") not in table
    agreeing = tuple("x" if i == k else forced for i in range(len(st["inputs"])))
    assert verilog.resolved(st["rows"], agreeing, forced) == forced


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
        len(verilog.expected_paths(liberty, n)) for n in CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_specify_paths_are_the_cell_arcs_with_their_sense(name, model_text):
    """Every input that can move an output (zith.logic) has paths, each with the polarity of its
    sense: + positive_unate, - negative_unate (a32oi's arcs, th22n's RST)."""
    lg = logic.of(name)
    want = {(pin, out): {"positive_unate": "+", "negative_unate": "-"}.get(lg.sense(pin, out), "")
            for pin, out in lg.arcs()}
    paths = verilog.specify_paths(model_text)
    assert {k[1:3] for k in paths if k[0] == name} == set(want)
    assert {k: v[2] for k, v in paths.items() if k[0] == name} == {
        k: want[k[1:3]] for k in paths if k[0] == name}


# ---------------------------------------------------------------- side-input cases: if / ifnone paths

def _cased_pairs(liberty: dict) -> list:
    """(cell, (pin, output), arc_groups entry) of every pin pair with side-input cases in the Liberty;
    a Liberty without any cannot test the conditional paths, so that fails."""
    found = [(name, pair, paths) for name in CELLS
             for pair, paths in verilog.arc_groups(liberty, name).items() if len(paths) > 1]
    assert found, f"{verilog.TT_LIBERTY} has no timing group with sdf_cond: nothing to test the if paths on"
    return found


def _default_group(liberty: dict, cell: str, pair: tuple) -> dict:
    out = liberty["cells"][cell]["pins"][pair[1]]
    return next(g for g in out["timing"] if g["related_pin"] == pair[0] and g.get("when") is None)


def test_a_pin_with_cases_has_an_if_path_per_case_and_ifnone_but_no_plain_path(model_text, liberty):
    written = verilog.specify_paths(model_text)
    for name, (pin, out), paths in _cased_pairs(liberty):
        conds = {k[3] for k in written if k[:3] == (name, pin, out)}
        want = {verilog.condition_key(c) for c in paths if c is not None} | {verilog.IFNONE}
        assert conds == want, (name, pin, out)


def test_ifnone_path_is_the_default_group_the_slowest_case(model_text, liberty):
    """The ifnone path holds the default group's delays; where the cases hold an edge, the default
    group's is their largest (the Liberty's default group is the slowest case at every point)."""
    written = verilog.specify_paths(model_text)
    for name, (pin, out), paths in _cased_pairs(liberty):
        ifnone = written[(name, pin, out, verilog.IFNONE)]
        for k, edge in enumerate(("rise", "fall")):
            default = paths[None][k]
            if default is None:
                continue
            assert ifnone[k] == pytest.approx(default, abs=verilog.ROUNDING_NS + 1e-9), (name, pin, out, edge)
            cases = [v[k] for c, v in paths.items() if c is not None and v[k] is not None]
            if cases:
                assert default == max(cases), (name, pin, out, edge)


def test_specify_delays_fill_an_edge_a_case_lacks_from_the_default_group():
    """th23's A: two cases that rise, none of them falls (its one falling case is the default group's)."""
    paths = {"(B == 1'b1 && C == 1'b0)": (0.20, None), "(B == 1'b0 && C == 1'b1)": (0.30, None),
             None: (0.30, 0.25)}
    assert verilog.specify_delays(paths) == {"(B == 1'b1 && C == 1'b0)": (0.20, 0.25),
                                             "(B == 1'b0 && C == 1'b1)": (0.30, 0.25),
                                             verilog.IFNONE: (0.30, 0.25)}
    assert verilog.filled_edges(paths, "(B == 1'b1 && C == 1'b0)") == ["fall"]
    assert verilog.specify_delays({None: (0.30, 0.25)}) == {None: (0.30, 0.25)}
    line = verilog.path_line("A", "Y", (0.20, 0.25), "positive_unate", "(B == 1'b1 && C == 1'b0)", ["fall"])
    assert line == ("\t\tif (B == 1'b1 && C == 1'b0) (A +=> Y) = (0.200, 0.250);  "
                    "// fall: the default group's, the case's group has no fall table")
    assert verilog.path_line("A", "Y", (0.3, 0.25), "positive_unate", verilog.IFNONE) == \
        "\t\tifnone (A +=> Y) = (0.300, 0.250);"


def _first_if_line(model_text: str) -> str:
    line = next((l for l in model_text.splitlines() if l.strip().startswith("if (")), None)
    assert line, "the model has no conditional specify path"
    return line


def _first_path(model_text: str, wanted) -> tuple:
    """(line, (module, input, output, condition)) of the model's first specify path whose line
    `wanted` accepts."""
    module = None
    for line in model_text.splitlines():
        m = re.match(r"\s*module\s+(\w+)", line)
        module = m.group(1) if m else module
        m = verilog._PATH.match(line)
        if m and wanted(line):
            return line, (module, m.group("pin"), m.group("out"), verilog.path_condition(m))
    pytest.fail("the model has no such specify path")


def _written_just_past(liberty_ns: float) -> str:
    """The first delay on the models' precision past the check's band above a Liberty delay:
    ROUNDING_NS x (1 + EDGE) above it, rounded up to the precision, as the writer writes it."""
    step = verilog.PRECISION_NS
    return verilog.ns(math.ceil((liberty_ns + verilog.ROUNDING_NS * (1 + EDGE)) / step) * step)


def _liberty_beside(liberty_ns: float, past: bool) -> float:
    """A Liberty delay ROUNDING_NS x (1 + EDGE) (past) or x (1 - EDGE) (inside) above the delay the
    model writes for `liberty_ns`."""
    return float(verilog.ns(liberty_ns)) + verilog.ROUNDING_NS * (1 + EDGE if past else 1 - EDGE)


def _rise_just_past(model_text: str, liberty: dict, wanted) -> str:
    """The model with the rise delay of its first path that `wanted` accepts written just past the
    Liberty's."""
    line, key = _first_path(model_text, wanted)
    m = re.search(r"= \(([-0-9.]+),", line)
    assert m, line
    changed = line[:m.start(1)] + _written_just_past(verilog.expected_paths(liberty, key[0])[key][0]) + line[m.end(1):]
    return model_text.replace(line, changed, 1)


def _level_flipped(line: str, k: int) -> str:
    """The specify line with the k-th level of its condition inverted."""
    level = list(re.finditer(r"== 1'b([01])", line))[k]
    return line[:level.start(1)] + str(1 - int(level.group(1))) + line[level.end(1):]


def _new_paths(model_text: str, line: str, changed: str) -> set:
    """The paths the model gives once `line` is replaced by `changed` and did not give before."""
    return set(verilog.specify_paths(model_text.replace(line, changed, 1))) - set(verilog.specify_paths(model_text))


def test_specify_check_fails_when_a_case_condition_changes(model_text, liberty):
    """The first conditional path's first level inverted. On a cell whose cases cover all but one
    combination of the other inputs (zith_a31oi_1's B1: every A1 A2 A3 but 1 1 1) that gives another
    case's condition: the model then gives that path twice and lacks its own case."""
    _cased_pairs(liberty)
    line = _first_if_line(model_text)
    changed = _level_flipped(line, 0)
    problems = verilog.specify_mismatches(model_text.replace(line, changed, 1), liberty)
    assert any("Liberty only" in p for p in problems), problems
    if not _new_paths(model_text, line, changed):
        assert any("given more than once" in p for p in problems), problems
    else:
        assert any("Verilog only" in p for p in problems), problems


def test_specify_check_fails_when_a_case_condition_changes_to_one_the_liberty_lacks(model_text, liberty):
    """A conditional path's condition inverted in the first level that leads out of the arc's cases:
    the model's path is in Verilog only, the case it lost in Liberty only."""
    _cased_pairs(liberty)
    for line in (l for l in model_text.splitlines() if l.strip().startswith("if (")):
        for k in range(line.count("1'b")):
            changed = _level_flipped(line, k)
            if _new_paths(model_text, line, changed):
                problems = verilog.specify_mismatches(model_text.replace(line, changed, 1), liberty)
                assert any("Verilog only" in p for p in problems) and any("Liberty only" in p for p in problems)
                assert not any("given more than once" in p for p in problems), problems
                return
    pytest.fail("no conditional path's level leads out of its arc's cases")


def test_specify_check_fails_when_a_path_is_given_twice(model_text, liberty):
    """A conditional path written a second time with the same delays: the model agrees with the
    Liberty on every path it gives, but a simulator takes one of two."""
    _cased_pairs(liberty)
    line = _first_if_line(model_text)
    problems = verilog.specify_mismatches(model_text.replace(line, f"{line}\n{line}", 1), liberty)
    assert len(problems) == 1 and "given more than once" in problems[0], problems


def test_specify_check_fails_when_a_case_delay_is_written_just_past_the_rounding(model_text, liberty):
    _cased_pairs(liberty)
    damaged = _rise_just_past(model_text, liberty, lambda l: l.strip().startswith("if ("))
    problems = verilog.specify_mismatches(damaged, liberty)
    assert len(problems) == 1 and "rise" in problems[0] and "1'b" in problems[0]


def test_specify_check_fails_when_ifnone_takes_a_faster_case(model_text, liberty):
    """An ifnone path with a case's delays where that case is not the slowest is caught."""
    for name, (pin, out), paths in _cased_pairs(liberty):
        faster = [v for c, v in paths.items() if c is not None and None not in v
                  and max(abs(a - b) for a, b in zip(v, paths[None])) > verilog.PRECISION_NS * (1 + EDGE)]
        if faster:
            break
    else:
        pytest.fail("no case of any pin is faster than its default group on both edges")
    pattern = re.compile(rf"^(\s*ifnone \({pin} [+-]?=> {out}\) = )\([^)]*\);", re.M)
    module = re.search(rf"^module {name} .*?^endmodule", model_text, re.M | re.S)
    body, n = pattern.subn(lambda m: m.group(1) + f"({verilog.ns(faster[0][0])}, {verilog.ns(faster[0][1])});",
                          module.group(0))
    assert n == 1
    problems = verilog.specify_mismatches(model_text.replace(module.group(0), body), liberty)
    assert problems and all(verilog.IFNONE in p for p in problems)


@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_specify_check_follows_the_default_group_to_the_edge_of_the_rounding(model_text, liberty, past):
    """The ifnone path follows the default group: a default group delay just past the model's
    rounding of it is caught there, one just inside is not."""
    name, pair, paths = next(c for c in _cased_pairs(liberty) if c[2][None][0] is not None)
    damaged = copy.deepcopy(liberty)
    i, j = verilog.SPECIFY_POINT
    values = _default_group(damaged, name, pair)["tables"]["cell_rise"]["values"]
    values[i][j] = _liberty_beside(values[i][j], past)
    problems = verilog.specify_mismatches(model_text, damaged)
    if past:
        assert len(problems) == 1 and verilog.IFNONE in problems[0] and "rise" in problems[0]
    else:
        assert problems == []


def _case_levels(condition: str) -> dict:
    return {p: int(v) for p, v in re.findall(r"(\w+)\s*==\s*1'b([01])", condition)}


def _case_timing_testbench(cell: dict, pin: str, out: str, levels: dict) -> str:
    """Side inputs at `levels`, the pin 0 -> 1 -> 0 10 ns apart; prints 'edge <pin edge> <ns from the
    pin's edge to the output's change>' for every change of the output."""
    ins = cell["inputs"]
    return "\n".join([
        verilog.TIMESCALE, "module tb;", f"\treg {', '.join(ins)};", f"\twire {out};", "\treal t0;",
        f"\t{cell['name']} dut (" + ", ".join(f".{p}({p})" for p in cell["outputs"] + ins) + ");",
        f"\talways @({out}) if ($realtime > 5) $display(\"edge %0d %0.4f\", {pin}, $realtime - t0);",
        "\tinitial begin",
        "\t\t" + " ".join(f"{p} = 1'b{levels.get(p, 0)};" for p in ins),
        f"\t\t#10 t0 = $realtime; {pin} = 1'b1;", f"\t\t#10 t0 = $realtime; {pin} = 1'b0;",
        "\t\t#10 $finish;", "\tend", "endmodule", ""])


def test_icarus_takes_each_case_delay_from_its_if_path(model_text, liberty, tmp_path):
    """iverilog -gspecify compiles the model and times a combinational pin's edges in each case
    with that case's path (the cases' delays differ, so a path taken from another case shows)."""
    cased = [c for c in _cased_pairs(liberty) if "statetable" not in catalogue.cell(c[0])]
    assert cased, "no combinational cell has side-input cases: nothing to time in Icarus"
    name, (pin, out), _ = cased[0]
    written = {k[3]: v for k, v in verilog.specify_paths(model_text).items()
               if k[:3] == (name, pin, out) and k[3] != verilog.IFNONE}
    assert len({v[:2] for v in written.values()}) > 1, "the cases' paths are alike: Icarus's choice would not show"
    for k, (cond, (rise, fall, _)) in enumerate(written.items()):
        folder = tmp_path / f"case{k}"
        folder.mkdir()
        (folder / "tb.v").write_text(_case_timing_testbench(catalogue.cell(name), pin, out, _case_levels(cond)))
        sim = verilog.compile_and_run([folder / "tb.v", verilog.VERILOG], folder)
        assert (folder / "iverilog.txt").read_text() == "", "iverilog has a word on the conditional paths"
        edges = re.findall(r"^edge (\d) ([-0-9.]+)$", sim.stdout, re.M)
        assert len(edges) == 2, (cond, sim.stdout)
        sense = verilog.arc_senses(liberty, name)[(pin, out)]
        for pin_level, delay in edges:
            out_rises = (pin_level == "1") == (sense == "positive_unate")
            assert float(delay) == pytest.approx(rise if out_rises else fall, abs=1e-4), (cond, pin_level)


def test_icarus_takes_the_ifnone_path_where_no_case_holds(tmp_path):
    """A module with the model's path lines for an a21oi's B1 (two cases and ifnone, as
    sg13g2_a21oi_1's Liberty has three): with A1 = A2 = 0, no `if` holds and B1's edges take
    ifnone's delays; with A1 = 1, A2 = 0 the case's."""
    paths = {"(A1 == 1'b1 && A2 == 1'b0)": (0.100, 0.200), "(A1 == 1'b1 && A2 == 1'b1)": (0.150, None),
             None: (0.300, 0.400)}
    lines = verilog.pair_lines("B1", "Y", paths, "negative_unate")
    cell = {"name": "a21", "inputs": ["A1", "A2", "B1"], "outputs": ["Y"]}
    module = "\n".join([verilog.TIMESCALE, "module a21 (Y, A1, A2, B1);", "\toutput Y;", "\tinput A1, A2, B1;",
                        "\tassign Y = ~((A1&A2)|B1);", "\tspecify", *lines, "\tendspecify", "endmodule", ""])
    (tmp_path / "a21.v").write_text(module)
    for levels, (rise, fall) in (({"A1": 0, "A2": 0}, (0.300, 0.400)), ({"A1": 1, "A2": 0}, (0.100, 0.200))):
        folder = tmp_path / f"a1_{levels['A1']}"
        folder.mkdir()
        (folder / "tb.v").write_text(_case_timing_testbench(cell, "B1", "Y", levels))
        sim = verilog.compile_and_run([folder / "tb.v", tmp_path / "a21.v"], folder)
        assert (folder / "iverilog.txt").read_text() == ""
        edges = dict(re.findall(r"^edge (\d) ([-0-9.]+)$", sim.stdout, re.M))
        assert {k: float(v) for k, v in edges.items()} == {"1": pytest.approx(fall), "0": pytest.approx(rise)}, levels


# ---------------------------------------------------------------- damage on any path

def _first_arc(liberty: dict):
    cell = CELLS[0]
    out = next(p for p, d in liberty["cells"][cell]["pins"].items() if d.get("direction") == "output")
    return cell, liberty["cells"][cell]["pins"][out]["timing"][0]


@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_specify_check_of_a_liberty_delay_at_the_edge_of_the_rounding(model_text, liberty, past):
    """A Liberty delay ROUNDING_NS x (1 + EDGE) from the model's is caught, x (1 - EDGE) is not."""
    damaged = copy.deepcopy(liberty)
    i, j = verilog.SPECIFY_POINT
    _, arc = _first_arc(damaged)
    values = arc["tables"]["cell_fall"]["values"]
    values[i][j] = _liberty_beside(values[i][j], past)
    problems = verilog.specify_mismatches(model_text, damaged)
    if past:
        assert len(problems) == 1 and "fall" in problems[0]
    else:
        assert problems == []


def test_specify_check_fails_when_a_verilog_delay_is_written_just_past_the_rounding(model_text, liberty):
    damaged = _rise_just_past(model_text, liberty, lambda l: "= (" in l)
    problems = verilog.specify_mismatches(damaged, liberty)
    assert len(problems) == 1 and "rise" in problems[0]


def test_specify_check_fails_when_an_arc_is_missing(model_text, liberty):
    damaged, n = re.subn(r"^\s*(?:if \(.*\) |ifnone )?\(\w+ [+-]?=> \w+\).*\n", "", model_text, count=1, flags=re.M)
    assert n == 1
    assert any("Liberty only" in p for p in verilog.specify_mismatches(damaged, liberty))


def test_specify_check_fails_when_a_polarity_is_flipped(model_text, liberty):
    flip = {"+": "-", "-": "+"}
    damaged, n = re.subn(r"^(\s*(?:if \(.*\) |ifnone )?\(\w+ )([+-])(=> \w+\))",
                         lambda m: m.group(1) + flip[m.group(2)] + m.group(3), model_text, count=1, flags=re.M)
    assert n == 1
    problems = verilog.specify_mismatches(damaged, liberty)
    assert len(problems) == 1 and "polarity" in problems[0]
