"""The cell catalogue: one folder per cell under cells/, each with cell.json and its hand CDL; and the
names of the routed designs, one folder each under block/."""
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BLOCKS = ROOT / "block"
BUILD = ROOT / "build"


def names() -> list:
    return sorted(p.parent.name for p in CELLS.glob("*/cell.json"))


def designs() -> list:
    """The designs under block/ (each a folder with its ORFS config.mk)."""
    return sorted(p.parent.name for p in BLOCKS.glob("*/config.mk"))


def cell(name: str) -> dict:
    path = CELLS / name / "cell.json"
    if not path.exists():
        raise KeyError(f"no cell {name!r} in {CELLS}")
    return json.loads(path.read_text())


def cdl(name: str) -> Path:
    return CELLS / name / f"{name}.cdl"


def gds(name: str) -> Path:
    """Where `make gds` writes the cell's layout."""
    return BUILD / "gds" / f"{name}.gds"
