"""Extraction (kpex) of every cell's layout, and each cell's function in three forms at every step of
the same vector files: ngspice on the extracted netlist, ngspice on the kit-built equivalent
(cell.json kit_equivalent, zith.char.kit_built) and Icarus on views/zith.v.

tests/cases/sim/<cell>/*.vec: '#' comments, a header of the cell's inputs then outputs, one row a
step; each step changes one input (as NCL does) and gives the outputs the cell's logic (zith.logic)
has after it. ngspice samples each output late in each step (spec/sim.json); the extracted netlist
at the default corners, the kit-built equivalent at spec/sim.json's corners and Icarus must all give
the file's outputs at every step.

Must-fail: a model whose UDP lost its hold rows (each state-holding cell); the extracted netlist with
two inputs swapped on its .subckt line, the layout swap (a '<pin>_versus_<pin>.vec' file names the
pair and must tell them apart: zith_a32oi_1 with A1 and B1 swapped); a kit-built
equivalent with its feedback cut, or with two inputs exchanged.
"""
import copy
import functools
import itertools
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from faults import kit_equivalents
from zith import catalogue, kit, logic, pool, spec
from zith.char import kit_built
from zith.char import deck, ngspice as ng
from zith.netlist import cdl_to_spice, device_models, subckt_ports, with_port_order
from zith.signoff import pex
from zith.views import verilog

CELLS = catalogue.names()
SIM_CASES = catalogue.ROOT / "tests" / "cases" / "sim"
CORNERS = spec.default_corners()
KIT_CORNERS = spec.value("sim", "kit_built_corners")
STEP_NS = spec.value("sim", "step_ns")
EDGE_NS = spec.value("sim", "edge_ns")
SAMPLE_BEFORE_NS = spec.value("sim", "sample_before_ns")
TRAN_STEP_NS = spec.value("sim", "tran_step_ns")
TRAN_MAX_STEP_NS = spec.value("sim", "tran_max_step_ns")
LOAD_PF = spec.value("sim", "load_pf")
LEVEL_FRACTION = spec.value("sim", "logic_level_fraction")


def cases_of(cell: str) -> list:
    return sorted((SIM_CASES / cell).glob("*.vec"))


def swap_named(cell: str, case: Path):
    """(p, q) for a file named '<p>_versus_<q>.vec' whose p and q are inputs of the cell, else None."""
    m = re.fullmatch(r"([a-z0-9]+)_versus_([a-z0-9]+)", case.stem)
    pins = {p.lower(): p for p in catalogue.cell(cell)["inputs"]}
    return (pins[m.group(1)], pins[m.group(2)]) if m and m.group(1) in pins and m.group(2) in pins else None


CASES = [(c, p) for c in CELLS for p in cases_of(c)]
SWAP_CASES = [(c, p, swap_named(c, p)) for c, p in CASES if swap_named(c, p)]
STATE_HOLDING = [c for c in CELLS if logic.of(c).sequential]
COMBINATIONAL = [c for c in CELLS if not logic.of(c).sequential]


def _case_id(value):
    return value.stem if isinstance(value, Path) else None


# ---------------------------------------------------------------- vector files

def read_vectors(path: Path) -> tuple:
    """(header, [{pin: 0/1}, ...]) of a .vec file: '#' comments, a header of pin names, one row a step."""
    lines = [l.split("#")[0].split() for l in path.read_text().splitlines()]
    lines = [l for l in lines if l]
    header = lines[0]
    return header, [dict(zip(header, map(int, row))) for row in lines[1:]]


def vector_problems(cell: str, header: list, rows: list) -> list:
    """Where a vector file leaves the rules: header = inputs then outputs, first row the cell's
    initial state, one input changed per step, outputs those of the cell's logic."""
    lg = logic.of(cell)
    if header != list(lg.inputs + lg.outputs):
        return [f"header {header}, the cell's pins are {list(lg.inputs + lg.outputs)}"]
    state = lg.initial()
    problems = []
    for k, row in enumerate(rows):
        if k:
            changed = [p for p in lg.inputs if row[p] != rows[k - 1][p]]
            if len(changed) != 1:
                problems.append(f"step {k} changes {changed or 'no input'}")
                break
            state = lg.toggle(state, changed[0])
        elif tuple(row[p] for p in lg.inputs) != state[0]:
            problems.append(f"the first row is not the cell's initial inputs {state[0]}")
            break
        outs = tuple(row[o] for o in lg.outputs)
        if outs != state[1]:
            problems.append(f"step {k}: the file says {outs}, the cell's logic {state[1]}")
    return problems


def expected_outputs(cell: str, rows: list) -> list:
    outs = logic.of(cell).outputs
    return [tuple(str(row[o]) for o in outs) for row in rows]


def test_every_catalogue_cell_has_vector_files():
    assert [c for c in CELLS if not cases_of(c)] == []


@pytest.mark.parametrize("cell,case", CASES, ids=_case_id)
def test_vector_file_changes_one_input_per_step_and_follows_the_cell_logic(cell, case):
    assert vector_problems(cell, *read_vectors(case)) == []


def test_vector_check_fails_on_two_inputs_changed_in_one_step_and_on_a_wrong_output():
    cell, case = CASES[0]
    header, rows = read_vectors(case)
    lg = logic.of(cell)
    two = copy.deepcopy(rows)
    two[1].update({p: 1 - two[0][p] for p in lg.inputs[:2]})
    assert any("changes" in p for p in vector_problems(cell, header, two))
    wrong = copy.deepcopy(rows)
    wrong[-1][lg.outputs[0]] ^= 1
    assert any(p.startswith(f"step {len(rows) - 1}:") for p in vector_problems(cell, header, wrong))


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_combinational_vectors_hold_every_single_input_change_from_every_input_state(cell):
    n = len(logic.of(cell).inputs)
    edges = set()
    for case in cases_of(cell):
        header, rows = read_vectors(case)
        states = [tuple(r[p] for p in header[:n]) for r in rows]
        edges |= set(zip(states, states[1:]))
    assert len(edges) == n * 2 ** n


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_combinational_cell_has_a_file_telling_two_of_its_inputs_apart(cell):
    """'<p>_versus_<q>.vec' for a pair whose exchange changes the function (the layout swap); a cell
    whose function no exchange changes (nand5, nor5: every input alike) has none, and names none."""
    named = [pins for c, _, pins in SWAP_CASES if c == cell]
    pairs = logic.of(cell).distinguishable_pairs()
    assert all(pins in pairs for pins in named), named
    assert bool(named) == bool(pairs), (named, pairs)


# ---------------------------------------------------------------- extraction

@pytest.fixture(scope="module")
def extracted(cell_pex):
    return cell_pex


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_netlist_has_the_cdl_pin_order_and_its_devices(cell, extracted):
    spice = cdl_to_spice(extracted(cell))
    assert subckt_ports(spice, cell) == cdl_ports(cell)
    assert device_models(extracted(cell), cell) == device_models(catalogue.cdl(cell), cell)
    assert "kpex's own LVS matched" in extracted(cell).read_text().splitlines()[0]


@pytest.mark.parametrize("cell", CELLS)
def test_extraction_reports_capacitance_on_every_pin_net(cell, extracted):
    caps = json.loads(extracted(cell).with_name(f"{cell}.caps.json").read_text())["total_per_net"]
    assert {p: caps.get(p, 0) for p in cdl_ports(cell) if caps.get(p, 0) <= 0} == {}


def _remove_one_gate(cell: str, gds: Path, out: Path) -> Path:
    """The layout with the gate poly over one Activ crossing removed: one device fewer."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    poly = layout.layer(*kit.layer("GatPoly.drawing"))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ.drawing"))))
    gates = (db.Region(top.begin_shapes_rec(poly)) & activ).merged()
    first = sorted(gates.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))[0]
    remaining = db.Region(top.begin_shapes_rec(poly)) - db.Region(first)
    layout.clear_layer(poly)
    top.shapes(poly).insert(remaining)
    layout.write(str(out))
    return out


def _pin_renamed(cell: str, folder: Path) -> Path:
    """The hand CDL with the cell's last input renamed in its .SUBCKT line."""
    pin = catalogue.cell(cell)["inputs"][-1]
    schematic = folder / f"{cell}.pin_{pin}_renamed.cdl"
    renamed, n = re.subn(rf"^(\.SUBCKT {cell}\b.*\s){pin}(\s)", rf"\g<1>{pin}X\2",
                         catalogue.cdl(cell).read_text(), count=1, flags=re.M | re.I)
    assert n == 1, f"{cell}: no {pin} in the .SUBCKT line"
    schematic.write_text(renamed)
    return schematic


def _extraction_error(name: str, run_dir: Path, gds: Path, schematic: Path = None):
    """The PexError pex.extract raises on these inputs, or None when it extracts (any other error
    propagates)."""
    try:
        pex.extract(name, run_dir=run_dir, gds=gds, schematic=schematic)
    except pex.PexError as err:
        return err
    return None


@pytest.fixture(scope="module")
def broken_extractions(cell_gds, tmp_path_factory) -> dict:
    """(cell, what) -> the PexError (or None) of each damaged extraction: every cell's layout with one
    gate removed, every cell's CDL with a pin renamed, and the first cell asked for under a name the
    layout lacks; one kpex per core at once, each in a run folder of its own."""
    folder = tmp_path_factory.mktemp("broken_pex")
    jobs = {}
    for cell in CELLS:
        damaged = _remove_one_gate(cell, cell_gds(cell), folder / f"{cell}.one_gate_removed.gds")
        jobs[(cell, "one_gate_removed")] = (cell, _run_folder(cell, "pex.one_gate_removed"), damaged)
        jobs[(cell, "pin_renamed")] = (cell, _run_folder(cell, "pex.pin_renamed"), cell_gds(cell),
                                       _pin_renamed(cell, folder))
    first = CELLS[0]
    jobs[(first, "absent")] = (f"{first}_absent", _run_folder(first, "pex.absent"), cell_gds(first),
                               catalogue.cdl(first))
    return dict(zip(jobs, pool.in_parallel(_extraction_error, list(jobs.values()))))


@pytest.mark.parametrize("cell", CELLS)
def test_extraction_fails_when_one_device_is_missing(cell, broken_extractions):
    error = broken_extractions[(cell, "one_gate_removed")]
    assert isinstance(error, pex.PexError) and re.search("devices", str(error)), error


def test_extraction_fails_when_the_cell_is_not_in_the_layout(broken_extractions):
    assert isinstance(broken_extractions[(CELLS[0], "absent")], pex.PexError)


@pytest.mark.parametrize("cell", CELLS)
def test_extraction_fails_when_the_schematic_names_another_pin(cell, broken_extractions):
    assert isinstance(broken_extractions[(cell, "pin_renamed")], pex.PexError)


# ---------------------------------------------------------------- ngspice and Icarus

def cdl_ports(cell: str) -> list:
    return subckt_ports(cdl_to_spice(catalogue.cdl(cell)), cell)


def _pwl(rows: list, pin: str, vdd: float) -> str:
    points, level = [f"0 {rows[0][pin] * vdd:g}"], rows[0][pin]
    for k, row in enumerate(rows[1:], 1):
        if row[pin] != level:
            t = k * STEP_NS
            points += [f"{t:g}n {level * vdd:g}", f"{t + EDGE_NS:g}n {row[pin] * vdd:g}"]
            level = row[pin]
    return " ".join(points)


def level(volts: float, vdd: float) -> str:
    """'0' or '1' within LEVEL_FRACTION of the supply from a rail, else 'X'."""
    if volts < LEVEL_FRACTION * vdd:
        return "0"
    if volts > (1 - LEVEL_FRACTION) * vdd:
        return "1"
    return "X"


@functools.lru_cache(maxsize=None)
def spice_outputs(netlist: Path, subckt: str, cell: str, corner_name: str, case: Path,
                  folder: Path) -> list:
    """The outputs ('0', '1' or 'X', a tuple per step) at the end of each step of `case`, simulated
    on subcircuit `subckt` of `netlist`, connected in the cell's declared pin order."""
    lg = logic.of(cell)
    _, rows = read_vectors(case)
    corner = deck.corner(corner_name)
    vdd = corner["voltage"]
    spice = cdl_to_spice(netlist)
    text = deck.header(f"{case.stem} on {subckt}", corner) + spice + f"VDD vdd 0 {vdd}\n"
    for pin in lg.inputs:
        text += f"V{pin} in_{pin} 0 PWL({_pwl(rows, pin, vdd)})\n"
    nets = {**{p: f"in_{p}" for p in lg.inputs}, **{o: f"out_{o}" for o in lg.outputs},
            "VDD": "vdd", "VSS": "0"}
    # by position in the cell's declared pin order (its hand CDL), as a user's netlist wires it
    text += f"Xcell {' '.join(nets[p] for p in cdl_ports(cell))} {subckt}\n"
    for out in lg.outputs:
        text += f"CL{out} out_{out} 0 {LOAD_PF:g}p\n"
    text += f".tran {TRAN_STEP_NS:g}n {len(rows) * STEP_NS:g}n 0 {TRAN_MAX_STEP_NS:g}n\n"
    names = []
    for k in range(len(rows)):
        for out in lg.outputs:
            names.append(f"zm_{out}_{k}".lower())
            text += f".meas tran {names[-1]} find v(out_{out}) at={(k + 1) * STEP_NS - SAMPLE_BEFORE_NS:g}n\n"
    values = ng.run(text, folder, name="vectors", expect=names, subject=cell)
    return [tuple(level(values[f"zm_{o}_{k}".lower()], vdd) for o in lg.outputs)
            for k in range(len(rows))]


@functools.lru_cache(maxsize=None)
def icarus_outputs(model: Path, cell: str, case: Path, folder: Path) -> list:
    _, rows = read_vectors(case)
    outs = logic.of(cell).outputs
    lines = verilog.run_icarus(model, verilog.testbench_text(catalogue.cell(cell), rows, STEP_NS), folder,
                               subject=cell)
    if len(lines) != len(rows):
        raise AssertionError(f"Icarus printed {len(lines)} steps for {len(rows)} rows; see {folder}")
    return [tuple(re.search(rf"\b{o}=(\S)", l).group(1).upper() for o in outs) for l in lines]


def _run_folder(cell: str, *parts) -> Path:
    return catalogue.BUILD.joinpath("sim", cell, *parts)


def model_outputs(cell: str, case: Path) -> list:
    return icarus_outputs(verilog.VERILOG, cell, case, _run_folder(cell, "icarus", case.stem))


def _prefetch(jobs: list):
    """spice_outputs of every job (its arguments), one ngspice per core at once; each job has a run
    folder of its own, and the tests then read the cache."""
    pool.in_parallel(spice_outputs, jobs)


@pytest.fixture(scope="module")
def extracted_runs(extracted):
    _prefetch([(extracted(c), c, c, corner, case, _run_folder(c, corner, case.stem))
               for corner in CORNERS for c, case in CASES])


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("cell,case", CASES, ids=_case_id)
def test_extracted_netlist_and_verilog_agree_at_every_step(cell, case, corner_name, extracted,
                                                           extracted_runs):
    expected = expected_outputs(cell, read_vectors(case)[1])
    spice = spice_outputs(extracted(cell), cell, cell, corner_name, case,
                          _run_folder(cell, corner_name, case.stem))
    model = model_outputs(cell, case)
    assert spice == model == expected, f"ngspice {spice}, Icarus {model}, file {expected}"


def test_level_reading_is_x_just_inside_the_band_and_a_level_just_outside():
    """A sample 1 - f of the level band from a rail is that level, 1 + f of it is X (f: the spec's
    tolerance_edge_fraction), at the first default corner's supply."""
    vdd = spec.corner(CORNERS[0])["voltage"]
    edge, f = LEVEL_FRACTION * vdd, spec.value("limits", "tolerance_edge_fraction")
    assert [level(v, vdd) for v in (edge * (1 - f), edge * (1 + f), vdd - edge * (1 + f), vdd - edge * (1 - f))] \
        == ["0", "X", "X", "1"]


# ---------------------------------------------------------------- a model without hold

def _model_without_hold(cell: str, folder: Path) -> Path:
    """views/zith.v with the hold rows of `cell`'s UDP (every binary input row that keeps the state)
    made to give 0: the cell without hysteresis."""
    text = verilog.VERILOG.read_text()
    name = verilog.udp_name(cell)
    m = re.search(rf"^primitive {name} .*?^endprimitive", text, re.M | re.S)
    assert m, f"no UDP {name} in {verilog.VERILOG}"
    block, n = re.subn(r"^(\s*(?:[01] )+): \? : -;", r"\1: ? : 0;", m.group(0), flags=re.M)
    rows = catalogue.cell(cell)["statetable"]["rows"]
    width = len(catalogue.cell(cell)["statetable"]["inputs"])
    holds = [ins for ins in itertools.product("01", repeat=width)
             if all(logic.statetable_next(rows, tuple(map(int, ins)), q) == q for q in (0, 1))]
    assert n == len(holds) > 0, (n, holds)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "zith.no_hold.v"
    path.write_text(text[:m.start()] + block + text[m.end():])
    return path


def _outputs_without_hold(cell: str, rows: list) -> list:
    """What the statetable with its hold rows (N) made L gives at each step of `rows`."""
    st = catalogue.cell(cell)["statetable"]
    damaged = [r[:-1] + ["L" if r[-1] == "N" else r[-1]] for r in st["rows"]]
    out, state = [], 0
    for row in rows:
        state = logic.statetable_next(damaged, tuple(row[p] for p in st["inputs"]), state)
        out.append((str(state),))
    return out


@pytest.mark.parametrize("cell", STATE_HOLDING)
def test_comparison_catches_a_model_without_hold(cell, extracted):
    damaged = _model_without_hold(cell, _run_folder(cell, "icarus_no_hold"))
    caught, predicted = [], []
    for case in cases_of(cell):
        rows = read_vectors(case)[1]
        spice = spice_outputs(extracted(cell), cell, cell, CORNERS[0], case,
                              _run_folder(cell, CORNERS[0], case.stem))
        model = icarus_outputs(damaged, cell, case, _run_folder(cell, "icarus_no_hold", case.stem))
        if spice != model:
            caught.append(case.stem)
        if _outputs_without_hold(cell, rows) != expected_outputs(cell, rows):
            predicted.append(case.stem)
    assert caught and caught == predicted, (caught, predicted)


# ---------------------------------------------------------------- the layout swap

def _swapped_netlist(cell: str, netlist: Path, pins: tuple, folder: Path) -> Path:
    """The extracted netlist with the ports `pins` exchanged on its .subckt line: wired by the
    cell's pin order, as the bench does, it is the layout with the two pins' labels swapped."""
    text = netlist.read_text()
    ports = subckt_ports(cdl_to_spice(netlist), cell)
    i, j = ports.index(pins[0]), ports.index(pins[1])
    ports[i], ports[j] = ports[j], ports[i]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.{pins[0]}_{pins[1]}_swapped.pex.spice"
    path.write_text(with_port_order(text, cell, ports))
    return path


def _outputs_with_inputs_exchanged(cell: str, rows: list, pins: tuple) -> list:
    """The cell's logic at each step with the values of the two inputs `pins` exchanged."""
    lg = logic.of(cell)
    i, j = lg.inputs.index(pins[0]), lg.inputs.index(pins[1])
    outs, result = lg.initial()[1], []
    for row in rows:
        ins = [row[p] for p in lg.inputs]
        ins[i], ins[j] = ins[j], ins[i]
        outs = lg.settle(tuple(ins), outs)
        result.append(tuple(str(v) for v in outs))
    return result


@pytest.mark.parametrize("cell,case,pins", SWAP_CASES, ids=_case_id)
def test_comparison_catches_the_extracted_netlist_with_two_inputs_swapped(cell, case, pins, extracted):
    folder = _run_folder(cell, f"swapped_{pins[0]}_{pins[1]}")
    swapped = _swapped_netlist(cell, extracted(cell), pins, folder)
    spice = spice_outputs(swapped, cell, cell, CORNERS[0], case, folder / case.stem)
    model = model_outputs(cell, case)
    assert spice != model
    assert spice == _outputs_with_inputs_exchanged(cell, read_vectors(case)[1], pins)


# ---------------------------------------------------------------- kit-built equivalents

@pytest.mark.parametrize("cell", CELLS)
def test_kit_built_equivalent_wires_up_to_the_cell_ports_and_logic(cell):
    data = catalogue.cell(cell)
    assert kit_built.wiring_problems(data) == []
    ports = subckt_ports(kit_built.netlist_text(data), kit_built.subckt_name(cell))
    assert ports == cdl_ports(cell)
    assert kit_built.logic_mismatches(data) == []


@pytest.mark.parametrize("cell", CELLS)
def test_kit_built_wiring_check_fails_on_an_open_pin_and_on_a_second_driver(cell):
    open_pin, dropped = kit_equivalents.pin_left_open(catalogue.cell(cell))
    assert any(f"pin {dropped} " in p for p in kit_built.wiring_problems(open_pin))
    out = catalogue.cell(cell)["outputs"][0]
    two = kit_equivalents.second_driver(catalogue.cell(cell))
    assert any(f"output {out} " in p for p in kit_built.wiring_problems(two))
    with pytest.raises(kit_built.KitBuiltError):
        kit_built.netlist_text(two)


def kit_damages(cell: str) -> dict:
    """name -> a damaged copy of the cell's data: the feedback cut (when there is feedback) and the
    first pair of inputs whose exchange the cell's logic tells apart; where neither exists (a cell
    whose inputs are all alike, nand5 and nor5), two pins of the kit cell that drives the output
    exchanged."""
    data, found = catalogue.cell(cell), {}
    if kit_built.feedback_pins(data):
        found["feedback_cut"] = kit_equivalents.feedback_cut(data)
    pairs = logic.of(cell).distinguishable_pairs()
    if pairs:
        found[f"{pairs[0][0]}_{pairs[0][1]}_exchanged"] = kit_equivalents.inputs_exchanged(data, pairs[0])
    if not found:
        found["driver_pins_exchanged"] = kit_equivalents.driver_pins_exchanged(data)
    return found


KIT_DAMAGES = [(c, name) for c in CELLS for name in kit_damages(c)]


def test_every_cell_has_a_kit_built_damage():
    assert sorted({c for c, _ in KIT_DAMAGES}) == CELLS


@pytest.mark.parametrize("cell,damage", KIT_DAMAGES)
def test_kit_built_logic_check_fails_on_a_damaged_equivalent(cell, damage):
    assert kit_built.logic_mismatches(kit_damages(cell)[damage]) != []


@pytest.fixture(scope="module")
def kit_netlist():
    done = {}

    def get(cell: str, damage: str = None) -> Path:
        if (cell, damage) not in done:
            data = kit_damages(cell)[damage] if damage else catalogue.cell(cell)
            done[(cell, damage)] = kit_built.write_netlist(data, _run_folder(cell, "kit_built", damage or "intact"))
        return done[(cell, damage)]

    return get


@pytest.fixture(scope="module")
def kit_runs(kit_netlist):
    intact = [(kit_netlist(c), kit_built.subckt_name(c), c, corner, case,
               _run_folder(c, "kit_built", "intact", corner, case.stem))
              for corner in KIT_CORNERS for c, case in CASES]
    damaged = [(kit_netlist(c, d), kit_built.subckt_name(c), c, KIT_CORNERS[0], case,
                _run_folder(c, "kit_built", d, KIT_CORNERS[0], case.stem))
               for c, d in KIT_DAMAGES for case in cases_of(c)]
    _prefetch(intact + damaged)


@pytest.mark.parametrize("corner_name", KIT_CORNERS)
@pytest.mark.parametrize("cell,case", CASES, ids=_case_id)
def test_kit_built_equivalent_and_verilog_agree_at_every_step(cell, case, corner_name, kit_netlist,
                                                              kit_runs):
    expected = expected_outputs(cell, read_vectors(case)[1])
    spice = spice_outputs(kit_netlist(cell), kit_built.subckt_name(cell), cell, corner_name, case,
                          _run_folder(cell, "kit_built", "intact", corner_name, case.stem))
    model = model_outputs(cell, case)
    assert spice == model == expected, f"ngspice {spice}, Icarus {model}, file {expected}"


@pytest.mark.parametrize("cell,damage", KIT_DAMAGES)
def test_comparison_catches_a_damaged_kit_built_equivalent(cell, damage, kit_netlist, kit_runs):
    caught = []
    for case in cases_of(cell):
        spice = spice_outputs(kit_netlist(cell, damage), kit_built.subckt_name(cell), cell,
                              KIT_CORNERS[0], case,
                              _run_folder(cell, "kit_built", damage, KIT_CORNERS[0], case.stem))
        if spice != model_outputs(cell, case):
            caught.append(case.stem)
    assert caught
