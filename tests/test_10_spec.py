"""Stage spec: the spec files are sound against the kit, and the block's SDC/config and our Liberty follow them.

Each check is first shown to pass on a file of tests/cases/spec/ written to follow the spec, then to fail on
a copy with one value off."""
import json
import re
import shutil
import subprocess
import sys

import pytest

from zith import catalogue, kit, spec
from zith.libertyfile import read_liberty

CASES = catalogue.ROOT / "tests" / "cases" / "spec"
VIEWS = catalogue.ROOT / "views"


@pytest.fixture
def spec_copy(tmp_path):
    """A copy of spec/ to doctor."""
    folder = tmp_path / "spec"
    shutil.copytree(spec.SPEC, folder)
    yield folder
    spec.load.cache_clear()


def _edit_json(folder, name, change):
    path = folder / f"{name}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    spec.load.cache_clear()


# ---- RC pairing ----------------------------------------------------------------------------------
def test_every_corner_pairs_with_an_rc_set_whose_files_exist():
    assert spec.rc_problems() == []
    for name in list(spec.corners()) + list(spec.sweep_corners()):
        assert spec.corner(name)["rc"] == "typ"


def test_rc_check_fails_when_a_sweep_process_has_no_pairing(spec_copy):
    _edit_json(spec_copy, "rc", lambda d: d["pairing"].pop("fs"))
    assert any("fs" in p for p in spec.rc_problems(spec_copy))


def test_rc_check_fails_when_corners_json_names_another_rc_set(spec_copy):
    _edit_json(spec_copy, "corners", lambda d: d["corners"]["ss_1p08V_125C"].update(rc="max"))
    assert any("ss_1p08V_125C" in p for p in spec.rc_problems(spec_copy))


def test_rc_check_raises_nokit_when_an_rc_file_is_missing(spec_copy):
    _edit_json(spec_copy, "rc", lambda d: d["sets"]["typ"].update(itf="libs.tech/parasitics/itf/sg13g2_max.itf"))
    with pytest.raises(kit.NoKit, match="^nokit"):
        spec.rc_problems(spec_copy)


def test_kit_ships_exactly_the_itf_sets_we_pair():
    itf_folder = kit.in_kit("libs.tech/parasitics/itf")
    assert sorted(p.name for p in itf_folder.glob("*.itf")) == sorted(
        f"sg13g2_{name}.itf" for name in spec.load("rc")["sets"])


def test_orfs_platform_rcx_rules_are_the_kits_openrcx_rules():
    files = spec.rc_files("typ")
    assert files["orfs_rcx_rules"].read_bytes() == files["openrcx_rules"].read_bytes()


# ---- limits against the kit ----------------------------------------------------------------------
@pytest.mark.parametrize("corner_name", spec.default_corners())
def test_limits_are_the_kit_liberty_conventions(corner_name):
    kit_lib = read_liberty(kit.stdcell_lib(spec.corners()[corner_name]["kit_liberty"]))
    limits = spec.load("limits")
    assert kit_lib["default_max_transition"] == limits["max_transition_ns"]["value"]
    delay = next(t for t in kit_lib["templates"].values() if t.get("variable_1") == "input_net_transition")
    assert delay["index_1"] == limits["index_slew_ns"]["value"]
    assert delay["index_2"] == limits["index_load_pf"]["value"]
    caps_of_x1 = {p["max_capacitance"] for name, c in kit_lib["cells"].items() if name.endswith("_1")
                  for p in c["pins"].values() if p.get("direction") == "output" and "max_capacitance" in p}
    assert limits["max_capacitance_pf"]["value"] in caps_of_x1


@pytest.mark.parametrize("measured, reference, allowed", [
    (1.05, 1.0, True), (1.0501, 1.0, False), (0.95, 1.0, True), (0.9499, 1.0, False),
    (0.012, 0.010, True), (0.0121, 0.010, False), (0.008, 0.010, True), (0.0079, 0.010, False)])
def test_resimulation_tolerance_is_5_percent_or_2_ps(measured, reference, allowed):
    assert spec.tolerance("resimulation").allows(measured, reference) is allowed


def test_tolerances_of_the_gates_are_not_loosened():
    """The values the gates were set with; a change to one is a change of the specification, made here too."""
    assert spec.tolerance("recharacterisation") == spec.Tolerance(rel=0.01, abs=0.0005)
    assert spec.tolerance("resimulation") == spec.Tolerance(rel=0.05, abs=0.002)
    assert spec.value("limits", "drc_under_by_nm") == 5


def test_sweep_covers_five_processes_at_four_temperatures():
    names = list(spec.sweep_corners())
    assert len(names) == 20 and len(set(names)) == 20
    assert {"tt_1p20V_27C", "ss_1p08V_125C", "ff_1p32V_m40C", "fs_1p20V_150C"} <= set(names)


# ---- SDC -----------------------------------------------------------------------------------------
def test_sdc_check_passes_a_file_following_the_spec():
    assert spec.sdc_differences((CASES / "constraint.sdc").read_text()) == []


@pytest.mark.parametrize("old, new, key", [
    ("set io_delay 0.2", "set io_delay 0.3", "input_delay_ns"),
    ("set io_delay 0.2", "set io_delay 0.1", "input_delay_ns"),
    ("set_output_delay 0.2", "set_output_delay 0.1", "output_delay_ns"),
    ("-lib_cell sg13g2_buf_1", "-lib_cell sg13g2_buf_4", "driving_cell"),
    ("set_load 0.006", "set_load 0.007", "load_pf"),
    ("-early 0.95", "-early 0.96", "derate_early"),
    ("-late 1.05", "-late 1.04", "derate_late"),
    ("set_load 0.006 [all_outputs]\n", "", "load_pf"),
])
def test_sdc_check_catches_one_value_off(old, new, key):
    text = (CASES / "constraint.sdc").read_text()
    assert old in text
    problems = spec.sdc_differences(text.replace(old, new))
    assert [p.split(":")[0] for p in problems] == [key]


OWN_SDC = sorted(p.parent.name for p in (catalogue.ROOT / "block").glob("*/constraint.sdc"))


@pytest.mark.parametrize("design", OWN_SDC)
def test_block_sdc_follows_spec(design):
    assert spec.sdc_differences((catalogue.ROOT / "block" / design / "constraint.sdc").read_text()) == []


@pytest.mark.parametrize("design", sorted(p.parent.name for p in (catalogue.ROOT / "block").glob("*/loops.json")))
def test_view_constraints_carry_the_block_budgets_of_spec(design):
    """The budgets zith.loopfree puts on the view are spec/sdc.json's for the design, and nothing else."""
    from zith import block, loopfree
    d = block.Design(design)
    want = {k: v["value"] for k, v in spec.load("sdc")["blocks"][design].items() if isinstance(v, dict)}
    assert block.budgets(d) == want and set(want) == {"path_ns", "cycle_ns"}
    netlist = loopfree.read_netlist(d.verilog.read_text())
    view, cuts = loopfree.loop_free_view(netlist, block.read_loops(d))
    text = loopfree.view_constraints(cuts, block.read_loops(d), view, block.budgets(d))
    delays = {float(m) for m in re.findall(r"^set_max_delay (\S+)", text, re.M)}
    assert delays == {want["path_ns"], want["cycle_ns"]}


@pytest.mark.parametrize("design", sorted(p.parent.name for p in (catalogue.ROOT / "block").glob("*/loops.json")))
def test_wire_reports_carry_the_spec_s_wire_constraint_above_every_cycle_budget(design):
    """Each acknowledge wire's report is constrained by spec/sdc.json's wire_max_delay_ns, which lies
    above every block's cycle budget (so a wire never reads as a violation; a block with no loop, such
    as every_cell, has none)."""
    from zith import block, loopfree
    d = block.Design(design)
    wire = spec.load("sdc")["loop_free_view"]["wire_max_delay_ns"]["value"]
    assert wire > max(b["cycle_ns"]["value"] for b in spec.load("sdc")["blocks"].values() if "cycle_ns" in b)
    _, cuts = loopfree.loop_free_view(loopfree.read_netlist(d.verilog.read_text()), block.read_loops(d))
    text = loopfree.wire_reports(cuts)
    assert cuts and {float(m) for m in re.findall(r"^set_max_delay (\S+)", text, re.M)} == {wire}


# ---- block config --------------------------------------------------------------------------------
def test_config_check_passes_a_file_following_the_spec():
    assert spec.config_differences((CASES / "config.mk").read_text()) == []


@pytest.mark.parametrize("old, new, word", [
    ("PLATFORM    = ihp-sg13g2", "PLATFORM    = nokit", "PLATFORM"),
    ("zith_tt_1p20V_27C.lib", "zith_tt_1p20V_125C.lib", "ADDITIONAL_TYP_LIBS"),
    ("zith_ss_1p08V_125C.lib", "zith_ss_1p08V_150C.lib", "ADDITIONAL_SLOW_LIBS"),
    ("export ADDITIONAL_TYP_LIBS", "export ADDITIONAL_LIBS", "ADDITIONAL_LIBS"),
    ("export SDC_FILE", "export SET_RC_TCL = my_rc.tcl\nexport SDC_FILE", "SET_RC_TCL"),
])
def test_config_check_catches_one_value_off(old, new, word):
    text = (CASES / "config.mk").read_text()
    assert old in text
    problems = spec.config_differences(text.replace(old, new))
    assert len(problems) == 1 and problems[0].startswith(word), problems


@pytest.mark.parametrize("design", sorted(p.parent.name for p in (catalogue.ROOT / "block").glob("*/config.mk")))
def test_block_config_follows_spec(design):
    assert spec.config_differences((catalogue.ROOT / "block" / design / "config.mk").read_text()) == []


# ---- Liberty -------------------------------------------------------------------------------------
MINIMAL = CASES / "zith_tt_1p20V_27C.minimal.lib"


def test_liberty_check_passes_a_file_following_the_spec():
    assert spec.liberty_differences(read_liberty(MINIMAL), "tt_1p20V_27C") == []


@pytest.mark.parametrize("old, new, word", [
    ("    temperature : 27;", "    temperature : 28;", "operating_conditions temperature"),
    ("    voltage : 1.2;", "    voltage : 1.21;", "operating_conditions voltage"),
    ("nom_temperature : 27;", "nom_temperature : 26;", "nom_temperature"),
    ("default_max_transition : 2.5074;", "default_max_transition : 2.6;", "default_max_transition"),
    ("max_capacitance : 0.3;", "max_capacitance : 0.31;", "zith_th22_1/Y max_capacitance"),
    ("max_capacitance : 0.3;", "max_capacitance : 0.0009;", "zith_th22_1/Y max_capacitance"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time unit"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise"),
    ('2.5074");\n    index_2', '2.5");\n    index_2', "template delay_7x7 index_1"),
])
def test_liberty_check_catches_one_value_off(tmp_path, old, new, word):
    text = MINIMAL.read_text()
    assert text.count(old) == 1
    doctored = tmp_path / "doctored.lib"
    doctored.write_text(text.replace(old, new))
    problems = spec.liberty_differences(read_liberty(doctored), "tt_1p20V_27C")
    assert len(problems) == 1 and problems[0].startswith(word), problems


@pytest.mark.parametrize("corner_name", spec.default_corners())
def test_committed_liberty_follows_spec(corner_name):
    path = VIEWS / f"zith_{corner_name}.lib"
    assert path.exists(), f"{path} is missing: `make regen` writes it"
    assert spec.liberty_differences(read_liberty(path), corner_name) == []


# ---- the characteriser's method ------------------------------------------------------------------
@pytest.mark.parametrize("name", ["char", "sweep", "ci", "generator", "hold", "sim"])
def test_every_number_of_the_method_carries_its_reason(name):
    """spec/char.json (the characteriser's method), spec/sweep.json (the sweep's benches),
    spec/ci.json (the CI's budgets and batches), spec/generator.json (the search's limits and the
    generator's goal), spec/hold.json and spec/sim.json (their benches)."""
    data = spec.load(name)
    assert data["why"].strip()
    for key, entry in data.items():
        if key != "why":
            assert set(entry) == {"value", "why"} and entry["why"].strip(), key


def test_finer_step_check_is_not_loosened():
    """16 times finer steps, 0.5 % (issue 14); the cost goal 30 core-seconds per cell and corner."""
    assert spec.value("char", "finer_step") == 16
    assert spec.value("char", "finer_step_tolerance")["rel"] == 0.005
    assert spec.value("char", "cost_goal_core_s") == 30


# ---- the sweep ---------------------------------------------------------------------------------
def test_sweep_step_count_is_what_the_widest_bracket_needs():
    """One run at the corner's supply, one at the floor, then halvings down to the resolution for
    the highest supply of the sweep's processes."""
    import math
    top = max(p["voltage"] for p in spec.load("corners")["sweep"]["processes"].values())
    halvings = math.ceil(math.log2((top - spec.value("sweep", "vmin_floor_V")) / spec.value("sweep", "vmin_resolution_V")))
    assert spec.value("sweep", "vmin_max_steps") == 2 + halvings


def test_sweep_plot_points_and_corners_are_of_the_table_and_the_spec():
    assert spec.value("sweep", "load_plot_corner") in spec.default_corners()
    assert spec.value("sweep", "ci_corner") in spec.sweep_corners()
    i, j = spec.value("sweep", "delay_point")
    assert 0 <= i < len(spec.value("limits", "index_slew_ns")) and 0 <= j < len(spec.value("limits", "index_load_pf"))
    assert spec.value("sweep", "load_plot_slew_index") == i


# ---- table points, rounding and the CI's times: the spec's values where they are used -----------
TABLE_POINTS = [("limits", "resimulation_points"), ("limits", "verilog_specify_point"),
                ("sweep", "kit_compare_points"), ("char", "finer_step_points"), ("sweep", "delay_point")]


@pytest.mark.parametrize("name, key", TABLE_POINTS)
def test_every_table_point_of_the_spec_lies_on_the_table(name, key):
    found = spec.value(name, key)
    points = [found] if isinstance(found[0], int) else found
    slews, loads = spec.value("limits", "index_slew_ns"), spec.value("limits", "index_load_pf")
    assert points and all(0 <= i < len(slews) and 0 <= j < len(loads) for i, j in points), points
    assert len(set(map(tuple, points))) == len(points)


def test_table_points_are_read_where_they_are_used():
    from zith.char import kit_built
    from zith.crosscheck import bench
    from zith.views import verilog
    assert bench.POINTS == tuple(map(tuple, spec.value("limits", "resimulation_points")))
    slews = spec.value("limits", "resimulation_hidden_slews")
    assert bench.HIDDEN_SLEWS == tuple(slews) and all(0 <= i < len(spec.value("limits", "index_slew_ns")) for i in slews)
    assert kit_built.COMPARE_POINTS == tuple(map(tuple, spec.value("sweep", "kit_compare_points")))
    assert verilog.SPECIFY_POINT == tuple(spec.value("limits", "verilog_specify_point"))
    # the datasheet's kit comparison holds the Verilog point and the sweep's delay point
    assert {verilog.SPECIFY_POINT, tuple(spec.value("sweep", "delay_point"))} <= set(kit_built.COMPARE_POINTS)


def test_committed_verilog_is_written_at_the_spec_s_point_and_precision():
    from zith.views import verilog
    text = (VIEWS / "zith.v").read_text()
    assert verilog.TIMESCALE == "`timescale 1ns/{:g}ps".format(spec.value("limits", "verilog_precision_ns") * 1000)
    scales = re.findall(r"^`timescale.*$", text, re.M)
    assert scales and set(scales) == {verilog.TIMESCALE}
    delays = re.findall(r"[=(,]\s*(-?\d+\.\d+)\s*[,);]", "\n".join(
        l for l in text.splitlines() if verilog._PATH.match(l)))
    assert delays and all(len(d.split(".")[1]) == verilog.DELAY_DIGITS for d in delays)
    assert verilog.ROUNDING_NS == spec.value("limits", "verilog_precision_ns") / 2
    assert f"at index point {verilog.SPECIFY_POINT}" in text


@pytest.mark.parametrize("corner_name", spec.default_corners())
def test_committed_max_capacitance_is_on_the_spec_s_step(corner_name):
    """Every output's max_capacitance is the spec's ceiling or below it on max_capacitance_step_pf."""
    step, ceiling = spec.value("limits", "max_capacitance_step_pf"), spec.value("limits", "max_capacitance_pf")
    lib = read_liberty(VIEWS / f"zith_{corner_name}.lib")
    caps = [d["max_capacitance"] for c in lib["cells"].values() for d in c["pins"].values()
            if d.get("direction") == "output"]
    assert caps and all(c <= ceiling for c in caps)
    assert all(c == ceiling or abs(c / step - round(c / step)) < 1e-6 for c in caps), caps


def test_ci_run_prints_the_spec_s_wall_limit():
    """.ci/run reads spec/ci.json's ci_wall_s through `python -m zith.spec value` and types no limit."""
    done = subprocess.run([sys.executable, "-m", "zith.spec", "value", "ci", "ci_wall_s"], cwd=catalogue.ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == str(spec.value("ci", "ci_wall_s")), done
    run = (catalogue.ROOT / ".ci" / "run").read_text()
    assert "python3 -m zith.spec value ci ci_wall_s" in run and "limit ${wall_limit_s} s" in run
    assert str(spec.value("ci", "ci_wall_s")) not in run
    missing = subprocess.run([sys.executable, "-m", "zith.spec", "value", "ci", "no_such_entry"], cwd=catalogue.ROOT,
                             capture_output=True, text=True)
    assert missing.returncode != 0 and missing.stdout == "" and "no_such_entry" in missing.stderr


def test_view_reader_stops_a_tool_at_the_spec_s_timeout():
    from zith.views import readable
    assert readable.TIMEOUT_S == spec.value("ci", "view_tool_timeout_s") > spec.value("ci", "views_read_s")


def test_temperatures_past_the_kit_range_are_told_on_both_sides():
    low, high = spec.load("corners")["kit_range_c"]["value"]
    assert spec.past_kit_range([low, high]) == []
    assert spec.past_kit_range([low - 1, 27, high + 1]) == [low - 1, high + 1]
    assert spec.past_kit_range(spec.load("corners")["sweep"]["temperatures"]) == [150]


# ---- width goals scaled from a kit cell ------------------------------------------------------------
def _goal_from_reference(name: str) -> int:
    from zith.netlist import device_models
    from zith.pcell.bench import kit_sites
    ref = spec.width_reference(name)
    ref_devices = sum(device_models(kit.stdcell_cdl(), ref).values())
    devices = sum(device_models(catalogue.cdl(name), name).values())
    return spec.scaled_goal(kit_sites(ref), ref_devices, devices)


REFERENCED = [n for n in catalogue.names() if spec.width_reference(n)]


@pytest.mark.parametrize("name", REFERENCED)
def test_a_width_goal_is_its_kit_reference_scaled_by_the_devices(name):
    """spec/widths.json's goal of a cell with a kit_reference is that kit cell's width in sites (kit LEF)
    per device (kit CDL) times the cell's devices (hand CDL), rounded down."""
    assert spec.width_goal(name) == _goal_from_reference(name)


def test_every_and_or_invert_and_wide_gate_has_a_kit_reference():
    combinational = [n for n in catalogue.names() if "function" in catalogue.cell(n)]
    assert sorted(REFERENCED) == sorted(combinational) and len(combinational) >= 7


@pytest.mark.parametrize("sites, devices, ref_devices, goal", [(6, 8, 8, 6), (8, 12, 10, 9), (8, 10, 10, 8),
                                                               (8, 8, 10, 6), (6, 9, 8, 6)])
def test_scaled_goal_rounds_down_and_keeps_an_equal_count_at_the_reference(sites, devices, ref_devices, goal):
    assert spec.scaled_goal(sites, ref_devices, devices) == goal
