"""The cell catalogue: one folder per cell under cells/, each with cell.json and its hand CDL."""
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BUILD = ROOT / "build"


def names() -> list:
    return sorted(p.parent.name for p in CELLS.glob("*/cell.json"))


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
