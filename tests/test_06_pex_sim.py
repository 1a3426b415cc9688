"""Extraction (kpex) of the cell's layout, and the extracted netlist against the Verilog model.

Each vector file in tests/cases/sim/ is run through ngspice on the extracted netlist (tt 27 C 1.20 V
and ss 125 C 1.08 V) and through Icarus on views/zith.v; the output sampled at the end of every
step must be the same in both, and the file's expected column. A model whose UDP lost its hold rows
must be caught by the same comparison.
"""
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from zith import catalogue, kit
from zith.char import ngspice as ng
from zith.signoff import pex
from zith.views import verilog

CELL = "zith_th22_1"
CASES = sorted((catalogue.ROOT / "tests" / "cases" / "sim").glob("*.vec"))
CORNERS = ["tt_1p20V_27C", "ss_1p08V_125C"]
STEP_NS = 5.0          # each vector is held this long; the cell settles in well under 1 ns
EDGE_NS = 0.05
SAMPLE_BEFORE_NS = 0.1  # sample this long before the next vector
LOAD = "5f"
DIGITAL = 0.1          # a sample within 10 % of a rail is a logic level; anything else is 'X'


def read_vectors(path: Path) -> list:
    """[{pin: 0/1}, ...] from a .vec file: '#' comments, a header of pin names, one row a step."""
    lines = [l.split("#")[0].split() for l in path.read_text().splitlines()]
    lines = [l for l in lines if l]
    header = lines[0]
    return [dict(zip(header, map(int, row))) for row in lines[1:]]


@pytest.fixture(scope="module")
def extracted(cell_gds):
    return pex.extract(CELL, run_dir=catalogue.BUILD / "pex" / CELL, gds=cell_gds(CELL))


# ---------------------------------------------------------------- extraction

def test_extracted_netlist_has_the_cdl_pin_order_and_its_12_devices(extracted):
    spice = ng.cdl_to_spice(extracted)
    assert ng.subckt_ports(spice, CELL) == ng.subckt_ports(ng.cdl_to_spice(catalogue.cdl(CELL)), CELL)
    assert pex.device_models(extracted, CELL) == {"sg13_lv_nmos": 6, "sg13_lv_pmos": 6}
    assert "kpex's own LVS matched" in extracted.read_text().splitlines()[0]


def test_extraction_reports_capacitance_on_every_pin_net(extracted):
    caps = json.loads(extracted.with_name(f"{CELL}.caps.json").read_text())["total_per_net"]
    for net in ("Y", "A", "B", "VDD", "VSS"):
        assert caps.get(net, 0) > 0.05, (net, caps)


def _remove_one_gate(gds: Path, out: Path) -> Path:
    """The layout with the gate poly over one Activ crossing removed: one device fewer."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    poly = layout.layer(*kit.layer("GatPoly.drawing"))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ.drawing"))))
    gates = (db.Region(top.begin_shapes_rec(poly)) & activ).merged()
    first = sorted(gates.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))[0]
    remaining = db.Region(top.begin_shapes_rec(poly)) - db.Region(first)
    layout.clear_layer(poly)
    top.shapes(poly).insert(remaining)
    layout.write(str(out))
    return out


def test_extraction_fails_when_one_device_is_missing(cell_gds, tmp_path):
    damaged = _remove_one_gate(cell_gds(CELL), tmp_path / f"{CELL}.one_gate_removed.gds")
    with pytest.raises(pex.PexError, match="devices"):
        pex.extract(CELL, run_dir=catalogue.BUILD / "pex" / f"{CELL}.one_gate_removed", gds=damaged)


def test_extraction_fails_when_the_cell_is_not_in_the_layout(cell_gds):
    with pytest.raises(pex.PexError):
        pex.extract("zith_th22_2", run_dir=catalogue.BUILD / "pex" / "missing_cell",
                    gds=cell_gds(CELL), schematic=catalogue.cdl(CELL))


# ---------------------------------------------------------------- vectors

def _pwl(vectors: list, pin: str, vdd: float) -> str:
    points, level = [f"0 {vectors[0][pin] * vdd:g}"], vectors[0][pin]
    for k, row in enumerate(vectors[1:], 1):
        if row[pin] != level:
            t = k * STEP_NS
            points += [f"{t:g}n {level * vdd:g}", f"{t + EDGE_NS:g}n {row[pin] * vdd:g}"]
            level = row[pin]
    return " ".join(points)


def _level(volts: float, vdd: float) -> str:
    if volts < DIGITAL * vdd:
        return "0"
    if volts > (1 - DIGITAL) * vdd:
        return "1"
    return "X"


def spice_outputs(netlist: Path, corner_name: str, vectors: list, folder: Path) -> list:
    """Y ('0', '1' or 'X') at the end of each step, simulated on `netlist`."""
    corner = ng.corner(corner_name)
    vdd = corner["voltage"]
    spice = ng.cdl_to_spice(netlist)
    deck = ng.header(f"vectors on {CELL}", corner) + spice + f"VDD vdd 0 {vdd}\n"
    for pin in ("A", "B"):
        deck += f"V{pin} {pin.lower()} 0 PWL({_pwl(vectors, pin, vdd)})\n"
    deck += ng.instance_line("cell", CELL, spice,
                             {"Y": "y", "A": "a", "B": "b", "VDD": "vdd", "VSS": "0"})
    deck += f"CL y 0 {LOAD}\n.tran 10p {len(vectors) * STEP_NS:g}n\n"
    for k in range(len(vectors)):
        deck += f".meas tran zm_y{k} find v(y) at={(k + 1) * STEP_NS - SAMPLE_BEFORE_NS:g}n\n"
    values = ng.run(deck, folder, name="vectors", expect=[f"zm_y{k}" for k in range(len(vectors))])
    return [_level(values[f"zm_y{k}"], vdd) for k in range(len(vectors))]


def icarus_outputs(model: Path, vectors: list, folder: Path) -> list:
    bench = verilog.testbench_text(catalogue.cell(CELL), vectors, STEP_NS)
    lines = verilog.run_icarus(model, bench, folder)
    return [re.search(r"Y=(\S)", l).group(1).upper() for l in lines]


def _run_folder(*parts) -> Path:
    return catalogue.BUILD.joinpath("sim", *parts)


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("case", CASES, ids=lambda p: p.stem)
def test_extracted_netlist_and_verilog_agree_at_every_step(case, corner_name, extracted):
    vectors = read_vectors(case)
    expected = [str(v["Y"]) for v in vectors]
    spice = spice_outputs(extracted, corner_name, vectors, _run_folder(corner_name, case.stem))
    model = icarus_outputs(verilog.VERILOG, vectors, _run_folder("icarus", case.stem))
    assert spice == model == expected, f"ngspice {spice}, Icarus {model}, file {expected}"


def _model_without_hold(tmp_path: Path) -> Path:
    """views/zith.v with the TH22 UDP's hold rows turned into 0: an AND gate, no hysteresis."""
    text, n = re.subn(r"^(\s*)(0 1|1 0) : \? : -;", r"\1\2 : ? : 0;", verilog.VERILOG.read_text(),
                      flags=re.M)
    assert n == 2
    path = tmp_path / "zith.no_hold.v"
    path.write_text(text)
    return path


def test_comparison_catches_a_model_without_hold(extracted, tmp_path):
    damaged = _model_without_hold(tmp_path)
    caught = []
    for case in CASES:
        vectors = read_vectors(case)
        spice = spice_outputs(extracted, CORNERS[0], vectors, _run_folder(CORNERS[0], case.stem))
        model = icarus_outputs(damaged, vectors, _run_folder("icarus_no_hold", case.stem))
        if spice != model:
            caught.append(case.stem)
    assert caught and "partial_data_back_to_null" not in caught, caught


def test_extraction_fails_when_the_schematic_names_another_pin(cell_gds, tmp_path):
    schematic = tmp_path / f"{CELL}.pin_B_named_C.cdl"
    text = catalogue.cdl(CELL).read_text()
    renamed, n = re.subn(rf"^(\.SUBCKT {CELL} Y A) B ", r"\1 C ", text, flags=re.M | re.I)
    assert n == 1
    schematic.write_text(renamed)
    with pytest.raises(pex.PexError):
        pex.extract(CELL, run_dir=catalogue.BUILD / "pex" / f"{CELL}.pin_renamed",
                    gds=cell_gds(CELL), schematic=schematic)
