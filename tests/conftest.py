"""Shared fixtures. Registers nothing that skips or deselects tests.

`cell_gds(name) -> Path` gives a catalogue cell's layout at zith.catalogue.gds(name) (build/gds/<cell>.gds)
with its search report. The first call makes every catalogue cell's layout with `make gds` (one
generator per core, the Makefile's own rules): rebuilt only when a file it is made from changed, so the
stages of `make test` (one pytest process each) share one build; the generator's core-seconds go to
each cell in the cost ledger (zith.cost), under the stage.

At the end of the session the stage's total (this process and every child it waited for) goes to
the ledger: what no cell or design was charged with (pytest, Python between tool runs) shows there
as the stage's rest.
"""
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests"
for _path in (ROOT, TESTS):     # zith, and the tests' own modules (conftest, faults, liberty_tree)
    if str(_path) not in sys.path:
        sys.path.insert(0, str(_path))
os.environ.setdefault("PDK", "ihp-sg13g2")  # kit tools read $PDK_ROOT/$PDK; the environment says sky130A

from zith import cost  # noqa: E402  (after ROOT is on the path)

_SESSION = {}


def pytest_sessionstart(session):
    _SESSION["started"] = time.monotonic()
    _SESSION["owns_total"] = cost.owns_stage_total()


def pytest_sessionfinish(session, exitstatus):
    if _SESSION.get("owns_total"):
        cost.stage_total(time.monotonic() - _SESSION["started"])


def make_env() -> dict:
    """The environment for a `make` of our own inside a test: without the calling make's flags, whose
    jobserver belongs to that make."""
    return {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


@pytest.fixture(scope="session")
def cell_gds():
    """Factory: cell_gds('zith_th22_1') -> build/gds/zith_th22_1.gds, current with the files it is made from."""
    from zith import catalogue

    made = []

    def build(name: str) -> Path:
        if name not in catalogue.names():
            raise KeyError(f"{name!r} is no catalogue cell (cells/<cell>/cell.json)")
        if not made:
            done = subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, env=make_env(),
                                  capture_output=True, text=True)
            if done.returncode != 0:
                pytest.fail(f"make gds failed (exit {done.returncode}):\n{(done.stdout + done.stderr)[-3000:]}",
                            pytrace=False)
            made.append(True)
        return catalogue.gds(name)

    return build


@pytest.fixture(scope="session")
def cell_pex(cell_gds):
    """Factory: cell_pex('zith_th22_1') -> build/pex/zith_th22_1/zith_th22_1.pex.spice, the extraction of
    the cell's current layout that `make pex` writes (one kpex per core, every catalogue cell at the
    first call): every stage that simulates the intact layout reads this one extraction."""
    from zith import catalogue

    made = []

    def extract(name: str) -> Path:
        cell_gds(name)
        if not made:
            done = subprocess.run(["make", "--no-print-directory", "pex"],
                                  cwd=ROOT, env=make_env(), capture_output=True, text=True)
            if done.returncode != 0:
                pytest.fail(f"make pex failed (exit {done.returncode}):\n{(done.stdout + done.stderr)[-3000:]}",
                            pytrace=False)
            made.append(True)
        return catalogue.BUILD / "pex" / name / f"{name}.pex.spice"

    return extract
