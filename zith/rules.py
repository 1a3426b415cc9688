"""Design-rule values keyed by the kit's own names (M1_b, Cnt_a, …), read from the kit's DRC JSON.

Values are µm in the JSON; `nm()` converts once to integer nanometres (the database unit we draw in).
"""
import json
from functools import lru_cache

from zith import kit

DBU_UM = 0.001


@lru_cache(maxsize=1)
def _table() -> dict:
    return json.loads(kit.drc_rules_json().read_text())["drc_rules"]


def um(name: str) -> float:
    try:
        return float(_table()[name])
    except KeyError:
        raise KeyError(f"rule {name!r} is not in the kit's sg13g2_tech_default.json") from None


def nm(name: str) -> int:
    return to_nm(um(name))


def to_nm(value_um: float) -> int:
    return int(round(value_um / DBU_UM))
