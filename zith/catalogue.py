"""The cell catalogue: one folder per cell under cells/, each with cell.json and its hand CDL; and the
names of the routed designs, one folder each under block/."""
import json
from pathlib import Path

from zith import NotFound, ZithError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BLOCKS = ROOT / "block"
BUILD = ROOT / "build"
VIEWS = ROOT / "views"


class UnknownCell(NotFound):
    """A cell name with no folder under cells/."""


class CellDataError(ZithError, ValueError):
    """A cell.json that cannot be read."""


def names() -> list:
    return sorted(p.parent.name for p in CELLS.glob("*/cell.json"))


def designs() -> list:
    """The designs under block/ (each a folder with its ORFS config.mk)."""
    return sorted(p.parent.name for p in BLOCKS.glob("*/config.mk"))


def cell_json(name: str) -> Path:
    """cells/<name>/cell.json, or UnknownCell naming the known cells."""
    path = CELLS / name / "cell.json"
    if not path.exists():
        raise UnknownCell(f"no cell {name!r} in {CELLS.relative_to(ROOT)}/ (known: {', '.join(names()) or 'none'})")
    return path


def cell(name: str) -> dict:
    path = cell_json(name)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise CellDataError(f"{path.relative_to(ROOT)}: not JSON: {err}") from None


def cdl(name: str) -> Path:
    return CELLS / name / f"{name}.cdl"


def committed_liberty(corner: str) -> Path:
    """views/zith_<corner>.lib, as `make regen` commits it."""
    return VIEWS / f"zith_{corner}.lib"


def committed_libraries() -> list:
    """Every committed Liberty, views/zith_<corner>.lib."""
    return sorted(VIEWS.glob("zith_*.lib"))


def committed_lef() -> Path:
    return VIEWS / "zith.lef"


def committed_verilog() -> Path:
    return VIEWS / "zith.v"


def gds(name: str) -> Path:
    """Where `make gds` writes the cell's layout."""
    return BUILD / "gds" / f"{name}.gds"
