"""The datasheet's images (zith.views.plots) from synthetic sweep results of the sweep's schema and the
real layouts: every image owed is written, small, byte for byte repeatable, and carries the digest of
what it was drawn from, so that a changed result or layout, a missing, damaged or oversized image is
reported."""
import hashlib
import json
import math
import shutil
import subprocess
import sys

import klayout.db as kdb
import matplotlib.image
import matplotlib.text
import numpy as np
import pytest

from zith import catalogue, kit, spec
from zith.views import plots

TH_CELL, AOI_CELL = "zith_th22_1", "zith_a32oi_1"
LIMIT = spec.value("sweep", "image_max_bytes")
GAP_CORNER = ("ss", 150)        # ours does not hold even at the corner's supply here
KIT_GAP_CORNER = ("ff", -40)    # nor does the kit-built equivalent here
PLOT_NAMES = ["delay_vs_temperature.png", "disturbance_vs_temperature.png", "vmin_vs_temperature.png",
              "delay_vs_load.png"]


def _vmin(vdd):
    return {"vdd_min_V": vdd, "bracket_V": [0.1, 1.2] if vdd is None else [round(vdd - 0.005, 3), vdd],
            "steps": 9, "resolution_V": 0.005, "holds_at_supply": vdd is not None, "holds_at_floor": False}


def sweep_results(cell: str, holds: bool) -> dict:
    """Results of zith.char.sweep's schema for the real sweep corners, values smooth in process and
    temperature."""
    slews, loads = spec.value("limits", "index_slew_ns"), spec.value("limits", "index_load_pf")
    si, li = spec.value("sweep", "delay_point")
    speed = {"tt": 1.0, "ss": 1.35, "ff": 0.78, "sf": 1.05, "fs": 0.97}
    corners = {}
    for name, c in spec.sweep_corners().items():
        p, t = c["process"], c["temperature"]
        heat = 1 + 0.0012 * (t - 27)
        entry = {"process": p, "temperature": t, "voltage": c["voltage"],
                 "worst_delay_ns": round(0.41 * speed[p] * heat, 4), "worst_edge": "A->Y rise"}
        if holds:
            entry["hold"] = {"kept": {"null": True, "data": True},
                             "max_disturbance_A": {"null": round(5.3e-5 / speed[p] / heat, 9),
                                                   "data": round(7.5e-5 / speed[p] / heat, 9)}}
            entry["return_to_null"] = {"cases": 2, "failures": []}
            ours = None if (p, t) == GAP_CORNER else round(0.2 * speed[p] * heat, 3)
            theirs = None if (p, t) == KIT_GAP_CORNER else round(0.26 * speed[p] * heat, 3)
            entry["vmin"] = {"ours": _vmin(ours), "kit": _vmin(theirs)}
        corners[name] = entry
    sweep = spec.load("corners")["sweep"]
    return {"cell": cell, "run": {"command": "make sweep", "commit": "ed2e1e0", "workers": 8},
            "processes": list(sweep["processes"]), "temperatures": list(sweep["temperatures"]),
            "delay_point": {"index": [si, li], "slew_ns": slews[si], "load_pf": loads[li]},
            "corners": corners,
            "loads": {"corner": spec.value("sweep", "load_plot_corner"), "slew_index": si, "slew_ns": slews[si],
                      "loads_pf": loads, "ours_ns": [round(0.12 + 3.6 * c, 4) for c in loads],
                      "kit_ns": [round(0.2 + 5.1 * c, 4) for c in loads],
                      "kit": "2 x sg13g2_nand2_1 + sg13g2_o21ai_1", "netlists": "schematic"}}


def _corner_of(results: dict, process: str, temp: int) -> dict:
    return next(c for c in results["corners"].values() if (c["process"], c["temperature"]) == (process, temp))


@pytest.fixture(scope="module")
def drawn(cell_gds, tmp_path_factory):
    """cell -> (results, gds, folder with its images written once)."""
    found = {}
    for cell, holds in ((TH_CELL, True), (AOI_CELL, False)):
        results, folder = sweep_results(cell, holds), tmp_path_factory.mktemp(cell)
        plots.write_images(results, cell_gds(cell), folder)
        found[cell] = (results, cell_gds(cell), folder)
    return found


@pytest.fixture
def th_copy(drawn, tmp_path):
    """A copy of the TH cell's images, free to damage."""
    results, gds, folder = drawn[TH_CELL]
    shutil.copytree(folder, tmp_path / "images")
    return results, gds, tmp_path / "images"


# ---------------------------------------------------------------- what is owed and written

def test_state_holding_cell_owes_five_images_and_combinational_three(drawn):
    assert plots.images_for(drawn[TH_CELL][0]) == PLOT_NAMES[:3] + ["delay_vs_load.png", "layout.png"]
    assert plots.images_for(drawn[AOI_CELL][0]) == ["delay_vs_temperature.png", "delay_vs_load.png", "layout.png"]


@pytest.mark.parametrize("cell", [TH_CELL, AOI_CELL])
def test_every_owed_image_is_written_under_the_size_limit(drawn, cell):
    results, gds, folder = drawn[cell]
    for name in plots.images_for(results):
        size = (folder / name).stat().st_size
        assert 0 < size <= LIMIT, f"{name}: {size} bytes"
    assert sorted(p.name for p in folder.iterdir()) == sorted(plots.images_for(results))
    assert plots.image_problems(results, gds, folder) == []


def test_images_carry_sha256_of_canonical_results_json_and_of_gds_bytes(drawn):
    results, gds, folder = drawn[TH_CELL]
    want = hashlib.sha256(json.dumps(results, sort_keys=True).encode()).hexdigest()
    for name in PLOT_NAMES:
        assert plots.source_digest(folder / name) == want
    assert plots.source_digest(folder / "layout.png") == hashlib.sha256(gds.read_bytes()).hexdigest()


def test_results_read_back_from_json_in_another_key_order_are_still_current(drawn):
    results, gds, folder = drawn[TH_CELL]
    reread = json.loads(json.dumps(dict(reversed(list(results.items()))), indent=1))
    assert plots.image_problems(reread, gds, folder) == []


# ---------------------------------------------------------------- the gate's must-fail cases

def test_changed_result_value_makes_every_plot_stale_but_not_the_layout(th_copy):
    results, gds, folder = th_copy
    changed = json.loads(json.dumps(results))
    _corner_of(changed, "tt", 27)["worst_delay_ns"] += 0.001
    found = plots.image_problems(changed, gds, folder)
    assert len(found) == len(PLOT_NAMES)
    assert all("drawn from other data than the current sweep results" in p for p in found)
    assert not any("layout.png" in p for p in found)


def test_removed_image_is_reported(th_copy):
    results, gds, folder = th_copy
    (folder / "vmin_vs_temperature.png").unlink()
    found = plots.image_problems(results, gds, folder)
    assert len(found) == 1 and "vmin_vs_temperature.png is missing" in found[0]


def test_image_over_the_size_limit_is_reported(th_copy):
    results, gds, folder = th_copy
    path = folder / "delay_vs_load.png"
    path.write_bytes(path.read_bytes() + bytes(LIMIT))  # after IEND: still readable, digest current
    found = plots.image_problems(results, gds, folder)
    assert len(found) == 1 and "delay_vs_load.png" in found[0] and f"over image_max_bytes {LIMIT}" in found[0]


@pytest.mark.parametrize("damage", ["not a png", "cut short", "flipped pixel byte"])
def test_unreadable_image_is_reported(th_copy, damage):
    results, gds, folder = th_copy
    path = folder / "delay_vs_temperature.png"
    data = path.read_bytes()
    idat = data.index(b"IDAT")
    damaged = {"not a png": b"GIF89a" + data[6:], "cut short": data[:len(data) // 2],
               "flipped pixel byte": data[:idat + 10] + bytes([data[idat + 10] ^ 0xFF]) + data[idat + 11:]}[damage]
    path.write_bytes(damaged)
    with pytest.raises(plots.ImageError):
        plots.source_digest(path)
    found = plots.image_problems(results, gds, folder)
    assert len(found) == 1 and "delay_vs_temperature.png" in found[0]


def test_changed_gds_makes_the_layout_image_stale(th_copy, tmp_path):
    results, gds, folder = th_copy
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.shapes(layout.layer(*kit.layer("Metal1.drawing"))).insert(kdb.Box(0, 0, 160, 160))
    changed = tmp_path / gds.name
    layout.write(str(changed))
    found = plots.image_problems(results, changed, folder)
    assert len(found) == 1 and "layout.png was drawn from other data than the current layout" in found[0]


def test_missing_gds_is_reported(th_copy, tmp_path):
    results, _, folder = th_copy
    found = plots.image_problems(results, tmp_path / "nothing.gds", folder)
    assert len(found) == 1 and "nothing.gds is missing" in found[0]


def test_image_without_source_chunk_raises_and_is_reported(th_copy):
    results, gds, folder = th_copy
    path = folder / "delay_vs_temperature.png"
    data = path.read_bytes()
    start = data.index(b"tEXtzith-source") - 4
    length = int.from_bytes(data[start:start + 4], "big")
    path.write_bytes(data[:start] + data[start + 12 + length:])
    with pytest.raises(plots.ImageError, match="carries no 'zith-source'"):
        plots.source_digest(path)
    found = plots.image_problems(results, gds, folder)
    assert len(found) == 1 and "carries no 'zith-source'" in found[0]


# ---------------------------------------------------------------- determinism

def test_rendering_twice_gives_identical_bytes(drawn, tmp_path):
    for cell, (results, gds, folder) in drawn.items():
        again = plots.write_images(results, gds, tmp_path / cell)
        for path in again:
            assert path.read_bytes() == (folder / path.name).read_bytes(), f"{cell} {path.name}"


def test_user_matplotlibrc_changes_no_byte(drawn, tmp_path):
    """A fresh interpreter whose MPLCONFIGDIR holds a matplotlibrc that changes fonts, lines and
    colours draws the same bytes."""
    results, gds, folder = drawn[TH_CELL]
    config = tmp_path / "mplconfig"
    config.mkdir()
    (config / "matplotlibrc").write_text("lines.linewidth: 4\nfont.size: 15\naxes.facecolor: yellow\n"
                                         "axes.grid: False\nfigure.dpi: 300\n")
    (tmp_path / "results.json").write_text(json.dumps(results))
    script = ("import json, sys, matplotlib; from pathlib import Path; from zith.views import plots\n"
              "print(matplotlib.rcParams['lines.linewidth'])\n"
              f"plots.write_images(json.loads(Path({str(tmp_path / 'results.json')!r}).read_text()), "
              f"Path({str(gds)!r}), Path({str(tmp_path / 'out')!r}))\n")
    env = {**__import__("os").environ, "MPLCONFIGDIR": str(config)}
    run = subprocess.run([sys.executable, "-c", script], cwd=catalogue.ROOT, env=env, capture_output=True,
                         text=True, check=True)
    assert run.stdout.split() == ["4.0"]  # the hostile matplotlibrc was read
    for name in plots.images_for(results):
        assert (tmp_path / "out" / name).read_bytes() == (folder / name).read_bytes(), name


# ---------------------------------------------------------------- what is drawn

def _lines(results: dict, name: str) -> dict:
    fig = plots.figure(results, name)
    return {line.get_label(): (list(line.get_xdata()), [float(y) for y in line.get_ydata()])
            for ax in fig.axes for line in ax.get_lines()}


def test_null_vdd_min_is_a_gap_never_zero(drawn):
    results = drawn[TH_CELL][0]
    temps = results["temperatures"]
    lines = _lines(results, "vmin_vs_temperature.png")
    process, temp = GAP_CORNER
    assert math.isnan(lines[process][1][temps.index(temp)])
    kit_line = next(ys for label, (_, ys) in lines.items() if label.startswith("kit-built"))
    assert math.isnan(kit_line[temps.index(KIT_GAP_CORNER[1])])
    assert all(y != 0 for _, ys in lines.values() for y in ys)
    # the same corner with a value is drawn at it: the gap comes from the null alone
    held = json.loads(json.dumps(results))
    _corner_of(held, process, temp)["vmin"]["ours"]["vdd_min_V"] = 0.3
    assert _lines(held, "vmin_vs_temperature.png")[process][1][temps.index(temp)] == 0.3


def test_vmin_plot_says_what_a_gap_means(drawn):
    fig = plots.figure(drawn[TH_CELL][0], "vmin_vs_temperature.png")
    texts = [" ".join(t.get_text().split()) for t in fig.findobj(matplotlib.text.Text)]
    assert any("gap: does not hold even at the corner's supply" in t for t in texts)


def test_kit_vmin_line_is_the_highest_over_the_processes(drawn):
    results = drawn[TH_CELL][0]
    lines = _lines(results, "vmin_vs_temperature.png")
    kit_line = next(ys for label, (_, ys) in lines.items() if label.startswith("kit-built"))
    temp = 27
    want = max(_corner_of(results, p, temp)["vmin"]["kit"]["vdd_min_V"] for p in results["processes"])
    assert kit_line[results["temperatures"].index(temp)] == want


def test_delay_plots_draw_the_results_values(drawn):
    results = drawn[TH_CELL][0]
    lines = _lines(results, "delay_vs_temperature.png")
    assert lines["ss"][1] == [_corner_of(results, "ss", t)["worst_delay_ns"] for t in results["temperatures"]]
    loads = _lines(results, "delay_vs_load.png")
    assert loads[TH_CELL] == (results["loads"]["loads_pf"], results["loads"]["ours_ns"])
    assert loads[f"kit-built: {results['loads']['kit']}"][1] == results["loads"]["kit_ns"]


@pytest.mark.parametrize("missing", [("corners", "tt_1p20V_m40C", "vmin"), ("loads",), ("delay_point",)])
def test_results_lacking_a_key_raise_one_error_naming_cell_and_key(drawn, tmp_path, missing):
    results, gds, _ = drawn[TH_CELL]
    damaged = json.loads(json.dumps(results))
    parent = damaged
    for key in missing[:-1]:
        parent = parent[key]
    del parent[missing[-1]]
    with pytest.raises(plots.ResultsError, match=f"{TH_CELL}: sweep results lack {'/'.join(missing)}"):
        plots.write_images(damaged, gds, tmp_path / "out")
    assert not (tmp_path / "out").exists()  # nothing half written


def test_layout_image_of_real_cell_shows_the_layout(drawn):
    pixels = matplotlib.image.imread(drawn[TH_CELL][2] / "layout.png")
    colours = np.unique(pixels.reshape(-1, pixels.shape[-1]), axis=0)
    background = np.all(pixels[..., :3] == 1.0, axis=-1).mean()
    assert len(colours) >= 8 and background < 0.8, (len(colours), background)


def test_layer_properties_without_the_kit_raise_nokit(monkeypatch, tmp_path):
    assert kit.layer_properties().name == "sg13g2.lyp"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="^nokit"):
        kit.layer_properties()
