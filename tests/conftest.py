"""Shared fixtures. Registers nothing that skips or deselects tests.

`cell_gds(name) -> Path` gives a catalogue cell's layout at zith.catalogue.gds(name) (build/gds/<cell>.gds),
written by zith.pcell.generate.write_gds from source together with its search report. It is rebuilt
once per session unless the file is newer than every source it comes from (zith/, the cell's folder,
spec/), so the stages of `make test` (one pytest process each) share one build; the generator's
core-seconds go to the cell in the cost ledger (zith.cost).

At the end of the session the stage's total (this process and every child it waited for) goes to
the ledger: what no cell or design was charged with (pytest, Python between tool runs) shows there
as the stage's rest.
"""
import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK", "ihp-sg13g2")  # kit tools read $PDK_ROOT/$PDK; the environment says sky130A

from zith import cost  # noqa: E402  (after ROOT is on the path)

_SESSION = {}


def pytest_sessionstart(session):
    _SESSION["started"] = time.monotonic()
    _SESSION["owns_total"] = cost.owns_stage_total()


def pytest_sessionfinish(session, exitstatus):
    if _SESSION.get("owns_total"):
        cost.stage_total(time.monotonic() - _SESSION["started"])


def _sources_of(name: str) -> list:
    return [p for folder in (ROOT / "zith", ROOT / "cells" / name, ROOT / "spec")
            for p in folder.rglob("*") if p.is_file() and p.suffix in (".py", ".json", ".cdl")]


def _up_to_date(path: Path, name: str) -> bool:
    return path.exists() and path.stat().st_mtime > max(p.stat().st_mtime for p in _sources_of(name))


@pytest.fixture(scope="session")
def cell_gds():
    """Factory: cell_gds('zith_th22_1') -> build/gds/zith_th22_1.gds, current with the sources."""
    from zith import catalogue
    from zith.pcell import generate  # an ImportError here is a real failure: the generator is missing

    built = {}

    def build(name: str) -> Path:
        if name not in built:
            path = catalogue.gds(name)
            if not _up_to_date(path, name) or not generate.report_path(path).exists():
                with cost.charged(name, "generate"):
                    generate.write_gds(name)
            built[name] = path
        return built[name]

    return build
