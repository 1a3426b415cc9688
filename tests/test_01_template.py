"""Stage template: the recorded template agrees with the kit's GDS, and rule values come from the kit's JSON."""
import json
import subprocess
import sys

import klayout.db as db
import pytest

from zith import catalogue, kit, rules, spec
from zith.catalogue import ROOT
from zith.template import SPEC, load, record


def _run_check():
    return subprocess.run([sys.executable, "-m", "zith.template.record", "--check"],
                          cwd=ROOT, capture_output=True, text=True)


def test_recorded_template_matches_kit_gds():
    run = _run_check()
    assert run.returncode == 0, run.stdout + run.stderr
    assert "matches the kit" in run.stdout


@pytest.mark.parametrize("key, delta", [("row_height", 5), ("rail_width", -5), ("tie_cont_pitch", 5)])
def test_template_check_fails_when_one_recorded_value_is_off(tmp_path, monkeypatch, capsys, key, delta):
    doctored = json.loads(SPEC.read_text())
    doctored[key] += delta
    path = tmp_path / "template.json"
    path.write_text(json.dumps(doctored))
    monkeypatch.setattr(record, "SPEC", path)
    assert record.main(["--check"]) == 1
    assert key in capsys.readouterr().out


def test_template_check_fails_when_kit_version_differs(tmp_path, monkeypatch):
    doctored = json.loads(SPEC.read_text())
    doctored["kit_version"] = doctored["kit_version"] + ".x"
    path = tmp_path / "template.json"
    path.write_text(json.dumps(doctored))
    monkeypatch.setattr(record, "SPEC", path)
    assert record.main(["--check"]) == 1


def test_template_loads_recorded_values():
    t = load()
    recorded = json.loads(SPEC.read_text())
    assert (t.row_height, t.site_width, t.rail_width) == (
        recorded["row_height"], recorded["site_width"], recorded["rail_width"])
    assert t.kit_version == kit.version()


@pytest.mark.parametrize("name", ["M1_a", "M1_b", "Cnt_a", "Gat_a", "Act_b"])
def test_rule_value_equals_kit_json(name):
    table = json.loads(kit.drc_rules_json().read_text())["drc_rules"]
    assert rules.nm(name) == round(table[name] * 1000)
    assert rules.um(name) == table[name]


def test_rule_value_follows_a_doctored_kit_json(tmp_path, monkeypatch):
    """No rule value is typed in our code: change the JSON and the value we draw with changes."""
    data = json.loads(kit.drc_rules_json().read_text())
    data["drc_rules"]["M1_b"] = data["drc_rules"]["M1_b"] + 0.005
    path = tmp_path / "sg13g2_tech_default.json"
    path.write_text(json.dumps(data))
    monkeypatch.setattr(kit, "drc_rules_json", lambda: path)
    rules._table.cache_clear()
    try:
        assert rules.nm("M1_b") == round(data["drc_rules"]["M1_b"] * 1000)
    finally:
        rules._table.cache_clear()


def test_unknown_rule_name_is_an_error():
    with pytest.raises(KeyError, match="not in the kit"):
        rules.um("M1_zz")


# ---- before anything is drawn: the kit lacks every cell the library owes ----------------------------
def _kit_lef_macros():
    return [line.split()[1] for line in kit.stdcell_lef().read_text().splitlines() if line.startswith("MACRO ")]


def _kit_cell_kinds() -> set:
    """The kinds of the kit's cells, from its GDS and its LEF (sg13g2_<kind>_<drive> -> kind)."""
    layout = db.Layout()
    layout.read(str(kit.stdcell_gds()))
    gds_cells = {c.name for c in layout.each_cell()}
    lef_cells = set(_kit_lef_macros())
    assert len(gds_cells & lef_cells) >= 80
    return {c.split("_")[1] for c in gds_cells | lef_cells if c.count("_") >= 2}


def test_kit_has_none_of_the_cells_the_library_owes():
    """Checked on the kit's own cell list (GDS and LEF) before any cell is drawn: no kind of the plan
    (spec/plan.json: the threshold gates, a31oi, a32oi, a33oi, o31ai, o32ai, nand5, nor5), no catalogue
    cell's kind, and no C-element, majority or threshold gate under another name."""
    kinds = _kit_cell_kinds()
    owed = set(spec.load("plan")["types"]["value"])
    assert {"a31oi", "a33oi", "o31ai", "o32ai", "nand5", "nor5"} <= owed
    assert kinds & owed == set()
    assert kinds & {name.split("_")[1] for name in catalogue.names()} == set()
    assert not {k for k in kinds if k.startswith(("th", "celem", "muller", "maj"))}


def test_the_kit_check_sees_the_kit_cells_it_has():
    """The same reading finds the wide gates the kit has (a21oi, a221oi, o21ai, nand4, nor4): a reading
    that found nothing would pass the test above."""
    assert {"a21oi", "a221oi", "o21ai", "nand4", "nor4"} <= _kit_cell_kinds()
