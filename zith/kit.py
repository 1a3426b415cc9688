"""The only module that knows where the kit lives: paths, layer map, kit version.

Every path is checked on use; a missing kit raises NoKit, whose message starts with `nokit`.
"""
import os
import re
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

from zith import ZithError

KIT_NAME = "ihp-sg13g2"


class NoKit(ZithError, RuntimeError):
    """The kit (or a file of it) is not where PDK_ROOT says."""


def _require(path: Path) -> Path:
    if not path.exists():
        raise NoKit(f"nokit: {path} is missing (PDK_ROOT={os.environ.get('PDK_ROOT', '')!r}, "
                    f"expected the {KIT_NAME} kit there)")
    return path


def root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NoKit("nokit: PDK_ROOT is not set")
    return _require(Path(pdk_root) / KIT_NAME)


def stdcell(*parts: str) -> Path:
    return _require(root() / "libs.ref" / "sg13g2_stdcell" / Path(*parts))


def stdcell_gds() -> Path:
    return stdcell("gds", "sg13g2_stdcell.gds")


def stdcell_lef() -> Path:
    return stdcell("lef", "sg13g2_stdcell.lef")


def tech_lef() -> Path:
    return stdcell("lef", "sg13g2_tech.lef")


def stdcell_cdl() -> Path:
    return stdcell("cdl", "sg13g2_stdcell.cdl")


def stdcell_lib(corner: str) -> Path:
    """corner as the kit names it, e.g. 'typ_1p20V_25C'."""
    return stdcell("lib", f"sg13g2_stdcell_{corner}.lib")


def klayout_tech(*parts: str) -> Path:
    return _require(root() / "libs.tech" / "klayout" / "tech" / Path(*parts))


def layer_properties() -> Path:
    """The kit's KLayout layer properties (colours, stipples, names of every layer)."""
    return klayout_tech("sg13g2.lyp")


def drc_rules_json() -> Path:
    return klayout_tech("drc", "rule_decks", "sg13g2_tech_default.json")


def run_drc_py() -> Path:
    return klayout_tech("drc", "run_drc.py")


def run_lvs_py() -> Path:
    return klayout_tech("lvs", "run_lvs.py")


def ngspice_dir() -> Path:
    return _require(root() / "libs.tech" / "ngspice")


def mos_models_lib() -> Path:
    return _require(ngspice_dir() / "models" / "cornerMOSlv.lib")


def osdi_dir() -> Path:
    return _require(ngspice_dir() / "osdi")


@lru_cache(maxsize=1)
def layer_map() -> dict:
    """'Metal1.drawing' -> (8, 0), read from the kit's KLayout layer properties."""
    tree = ET.parse(layer_properties())
    layers = {}
    for props in tree.getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source:
            continue
        m = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if m:
            layers[name.strip()] = (int(m.group(1)), int(m.group(2)))
    return layers


def layer(name: str) -> tuple:
    """Kit layer by its name and purpose, e.g. layer('GatPoly.drawing') -> (5, 0)."""
    try:
        return layer_map()[name]
    except KeyError:
        raise KeyError(f"layer {name!r} is not in the kit's sg13g2.lyp") from None


@lru_cache(maxsize=1)
def version() -> str:
    """The stdcell revision the kit states in its release notes, e.g. 'rev0.1.4'."""
    text = stdcell("doc", "ReleaseNotes.txt").read_text(errors="replace")
    m = re.search(r"Revision\s*:\s*(\S+)", text)
    if not m:
        raise NoKit("nokit: no 'Revision :' line in the kit's stdcell ReleaseNotes.txt")
    return m.group(1)


def in_kit(relative: str) -> Path:
    """A kit file named by its path under the kit root, as spec files record them."""
    return _require(root() / relative)


def orfs_platform(*parts: str) -> Path:
    """A file of ORFS's ihp-sg13g2 platform (the flow's copy of kit views), under $FLOW_HOME."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise NoKit("nokit: FLOW_HOME is not set (ORFS's flow folder holding platforms/ihp-sg13g2)")
    return _require(Path(flow_home) / "platforms" / KIT_NAME / Path(*parts))


def main(argv=None) -> int:
    """`python -m zith.kit [file ...]`: the kit's root and stdcell revision, after checking that each
    named kit file exists (the Makefile names the kit files its rules read)."""
    import sys
    paths = sys.argv[1:] if argv is None else argv
    found = root()
    for path in paths:
        _require(Path(path))
    print(f"kit {found} {version()}")
    return 0


if __name__ == "__main__":
    from zith import cli      # zith.cli imports nothing of the kit; here only to end the command
    raise SystemExit(cli.run(main))
