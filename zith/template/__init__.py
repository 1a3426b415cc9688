"""The cell template (row, site, rails, wells, implants, ties) as recorded from the kit in spec/template.json."""
import json
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

SPEC = Path(__file__).resolve().parents[2] / "spec" / "template.json"


@dataclass(frozen=True)
class Template:
    """All lengths in nm; y measured from the VSS rail centre (cell origin)."""
    kit_version: str
    row_height: int
    site_width: int
    rail_width: int
    rail_y: tuple
    nwell_y: tuple        # (bottom, top)
    nwell_overhang: int   # past the left and right cell edges
    psd_pmos_y: tuple
    psd_tie_y: tuple
    psd_overhang: int
    tie_activ_vss_y: tuple
    tie_activ_vdd_y: tuple
    tie_cont_size: int
    tie_cont_pitch: int
    tie_cont_x0: int
    track_pitch_y: int   # Metal1 (horizontal) tracks of the technology LEF
    track_pitch_x: int   # Metal2 (vertical) tracks
    pin_layer: tuple
    label_layer: tuple
    boundary_layer: tuple


@lru_cache(maxsize=1)
def load(path: Path = SPEC) -> Template:
    data = json.loads(Path(path).read_text())
    return Template(**{k: tuple(v) if isinstance(v, list) else v for k, v in data.items()
                       if k in Template.__dataclass_fields__})
