"""Stage pcell, the PCell in KLayout: ZithGate placed by a script in the KLayout application on PATH
(its own Python, finding zith through KLAYOUT_PYTHONPATH as the README says) draws what the generator
draws for the catalogue; a malformed network string ends a batch run (`klayout -b`) non-zero with one
line naming its column, and is drawn as a text on the boundary layer where a main window exists
(`klayout -z`); in pip's module the same two paths, in process."""
import json
import os
import shutil
import subprocess

import klayout.db as db
import pytest

from zith import catalogue, kit
from zith.pcell import library
from zith.signoff import kit_env

TH22 = "zith_th22_1"
MALFORMED = "Z: A*(B | A+B ; Y: Z | Z"
WHERE = "unbalanced '(' at column 3 of pull-down of stage Z"

# Run by the application: places ZithGate for the job's catalogue cell (its stages changed by the job),
# through library.place or, as a GUI user's placement does, straight through Layout.create_cell.
SCRIPT = """
import json
import os

import klayout.db as db
import klayout.lay as lay
import zith.pcell.library as z
from zith import catalogue

job = json.loads(open(os.environ["ZITH_JOB"]).read())
print("application:", lay.Application.instance().version())
print("main window:", z.has_main_window())


class Bare(db.PCellDeclarationHelper):
    pass


print("hidden helper attributes:", sorted({p.name for p in z.ZithGate().get_parameters()} & set(dir(Bare()))))
z.register()
layout = db.Layout()
parameters = dict(z.pcell_parameters(catalogue.cell(job["cell"])), **job["change"])
if job["how"] == "place":
    variant = z.place(layout, parameters)
else:
    variant = layout.create_cell("ZithGate", "zith", parameters)
# a plain cell named as the catalogue's: 0.30.8 writes a layout whose one cell is a PCell variant as a
# file without cells, and a variant read back where the library is registered would run the PCell again
static = layout.convert_cell_to_static(variant.cell_index())
layout.delete_cell(variant.cell_index())
layout.rename_cell(static, job["cell"])
layout.write(job["out"])
print("wrote", job["out"])
"""


def _run_application(tmp_path, mode: str, how: str, change: dict) -> tuple:
    """(completed process, written GDS path) of SCRIPT run by `klayout <mode> -r`."""
    exe = shutil.which("klayout")
    assert exe, "the KLayout application (klayout) is not on PATH"
    home = tmp_path / "home"
    (home / ".klayout").mkdir(parents=True, exist_ok=True)
    script, job, out = tmp_path / "place.py", tmp_path / "job.json", tmp_path / "placed.gds"
    script.write_text(SCRIPT)
    job.write_text(json.dumps({"cell": TH22, "change": change, "how": how, "out": str(out)}))
    env = kit_env()
    for name in ("PYTHONPATH", "PYTHONHOME"):    # the application's Python is its own, not this one's
        env.pop(name, None)
    env.update(HOME=str(home), KLAYOUT_HOME=str(home / ".klayout"), ZITH_JOB=str(job),
               KLAYOUT_PYTHONPATH=os.pathsep.join([str(catalogue.ROOT), str(catalogue.ROOT / ".klayout-python")]),
               QT_QPA_PLATFORM="offscreen",      # `klayout -z` builds its (hidden) main window without a display
               PYTHONDONTWRITEBYTECODE="1")      # no Python 3.13 caches left in the checkout
    run = subprocess.run([exe, mode, "-r", str(script)], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=900)
    return run, out


def _said(run) -> str:
    return f"exit {run.returncode}\n--- stdout\n{run.stdout}\n--- stderr\n{run.stderr}"


def _flat(path) -> tuple:
    """(dbu, {(layer, datatype): merged region}, {(layer, datatype, text, x, y)}) of the file's cell TH22."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert [c.name for c in tops] == [TH22], f"{path}: top cells {[c.name for c in tops]}"
    regions, texts = {}, set()
    for li in layout.layer_indexes():
        key = (layout.get_info(li).layer, layout.get_info(li).datatype)
        regions[key] = db.Region(tops[0].begin_shapes_rec(li)).merged()
        texts |= {key + (t.string, t.x, t.y) for t in db.Texts(tops[0].begin_shapes_rec(li)).each()}
    return layout.dbu, regions, texts


# ---- the application on PATH ------------------------------------------------------------------
def test_application_places_th22_as_the_catalogue_draws_it(cell_gds, tmp_path):
    """Every layer XORed in place (no alignment: an offset is a difference), the labels compared too;
    the script writes the variant as a plain cell under the catalogue cell's name (a variant is named
    after the PCell)."""
    run, out = _run_application(tmp_path, "-b", "place", {})
    assert run.returncode == 0, _said(run)
    assert "application: KLayout" in run.stdout and "main window: False" in run.stdout, _said(run)
    assert "hidden helper attributes: []" in run.stdout, _said(run)
    dbu, placed, placed_texts = _flat(out)
    ref_dbu, ref, ref_texts = _flat(cell_gds(TH22))
    assert dbu == ref_dbu
    assert any(not r.is_empty() for r in ref.values())
    empty = db.Region()
    differ = {key: (placed.get(key, empty) ^ ref.get(key, empty)).area() for key in set(placed) | set(ref)}
    assert not any(differ.values()), f"XOR area per layer (dbu²): { {k: a for k, a in differ.items() if a} }"
    assert placed_texts == ref_texts


def test_application_batch_run_with_a_malformed_string_exits_non_zero_naming_the_column(tmp_path):
    run, out = _run_application(tmp_path, "-b", "place", {"stages": MALFORMED})
    assert run.returncode != 0, _said(run)
    naming = [line for line in (run.stdout + run.stderr).splitlines() if "column" in line]
    assert len(naming) == 1 and WHERE in naming[0], _said(run)
    assert not out.exists()


def test_application_with_a_main_window_draws_the_error_on_the_boundary_layer(tmp_path):
    run, out = _run_application(tmp_path, "-z", "create_cell", {"stages": MALFORMED})
    assert run.returncode == 0, _said(run)
    assert "main window: True" in run.stdout, _said(run)
    _, _, texts = _flat(out)
    boundary = kit.layer("prBoundary.boundary")
    assert any(t[:2] == boundary and WHERE in t[2] for t in texts), texts


def test_klayout_requirements_are_pinned_as_the_project_pins_them():
    """What .klayout-python holds for the application is the same release the venv runs."""
    def pins(name):
        return {ln.strip() for ln in (catalogue.ROOT / name).read_text().splitlines()
                if ln.strip() and not ln.startswith("#")}
    ours = pins("requirements-klayout.txt")
    assert ours and all("==" in p for p in ours) and ours <= pins("requirements.txt")


# ---- pip's module, in process ---------------------------------------------------------------------
def _malformed(gate_name: str) -> dict:
    """A distinct name per test: the library keeps one variant per parameter set."""
    return dict(library.pcell_parameters(catalogue.cell(TH22)), gate_name=gate_name, stages=MALFORMED)


def _texts(layout, cell, li) -> list:
    return [s.text_string for s in cell.shapes(li).each() if s.is_text()]


@pytest.mark.parametrize("name", catalogue.names())
def test_pcell_parameters_give_back_the_catalogue_cell(name):
    cell = catalogue.cell(name)
    params = library.params_from_text(**library.pcell_parameters(cell))
    assert {k: params[k] for k in ("name", "inputs", "outputs", "w_nmos", "w_pmos", "l")} == \
           {k: cell[k] for k in ("name", "inputs", "outputs", "w_nmos", "w_pmos", "l")}
    assert params["stages"] == [{k: s[k] for k in ("node", "pull_down", "pull_up")} for s in cell["stages"]]


def test_parameter_names_hide_no_helper_attribute():
    class Bare(db.PCellDeclarationHelper):
        pass
    assert {p.name for p in library.ZithGate().get_parameters()} & set(dir(Bare())) == set()


def test_pip_module_has_no_main_window():
    assert not library.has_main_window()


def test_place_raises_naming_the_column():
    library.register()
    with pytest.raises(library.PCellError, match=WHERE.replace("(", r"\(")):
        library.place(db.Layout(), _malformed("zith_bad_place"))


def test_without_a_main_window_produce_raises_into_klayouts_log(capfd):
    """KLayout catches it: the variant holds its text on the error layer only, stderr its ERROR line."""
    library.register()
    layout = db.Layout()
    variant = layout.create_cell(library.PCELL, library.LIBRARY, _malformed("zith_bad_batch"))
    assert any(WHERE in t for t in _texts(layout, variant, layout.error_layer()))
    assert not any(_texts(layout, variant, li) for li in layout.layer_indexes())
    assert f"NetworkError: {WHERE}" in capfd.readouterr().err


def test_with_a_main_window_produce_draws_the_error_on_the_boundary_layer(monkeypatch):
    monkeypatch.setattr(library, "has_main_window", lambda: True)
    library.register()
    layout = db.Layout()
    variant = layout.create_cell(library.PCELL, library.LIBRARY, _malformed("zith_bad_gui"))
    boundary = layout.find_layer(*kit.layer("prBoundary.boundary"))
    assert boundary is not None and any(WHERE in t for t in _texts(layout, variant, boundary))
    assert not _texts(layout, variant, layout.error_layer())
