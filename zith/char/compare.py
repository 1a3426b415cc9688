"""Comparisons of Liberty data: a committed library against a fresh run, a table against a bench,
and the monotony of timing tables. Each returns a list of findings (empty when all agree)."""
from zith import spec
from zith.char.characterise import unit_scale

TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")
PIN_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
               "min_capacitance", "max_transition")


def within(value: float, reference: float, rel: float, abs_=0.0) -> bool:
    """value agrees with reference to `rel` relative or `abs_` absolute, whichever is looser
    (spec.Tolerance's rule)."""
    return spec.Tolerance(rel=rel, abs=abs_).allows(value, reference)


def in_time_unit(lib: dict, value: float, unit: str) -> float:
    """A time `value` given in `unit` ('ns', 'ps', 's') in the library's time unit."""
    return value * unit_scale(f"1{unit}") / unit_scale(lib["units"]["time"])


def _compare_table(where: str, a: dict, b: dict, rel: float, abs_: float) -> list:
    out = []
    for key in ("index_1", "index_2"):
        if a.get(key) != b.get(key):
            out.append(f"{where}: {key} differs ({a.get(key)} vs {b.get(key)})")
    rows_a, rows_b = a["values"], b["values"]
    if [len(r) for r in rows_a] != [len(r) for r in rows_b]:
        return out + [f"{where}: table shape differs"]
    for i, (ra, rb) in enumerate(zip(rows_a, rows_b)):
        for j, (va, vb) in enumerate(zip(ra, rb)):
            if not within(va, vb, rel, abs_):
                out.append(f"{where}[{i}][{j}]: {va:g} vs fresh {vb:g}")
    return out


def _groups_by_related(groups: list) -> dict:
    return {(g.get("related_pin"), g.get("when")): g for g in groups}


def _compare_groups(where: str, groups_a: list, groups_b: list, rel: float, abs_time: float) -> list:
    out = []
    ga, gb = _groups_by_related(groups_a), _groups_by_related(groups_b)
    if set(ga) != set(gb):
        out.append(f"{where}: groups {sorted(map(str, ga))} vs fresh {sorted(map(str, gb))}")
    for key in sorted(set(ga) & set(gb), key=str):
        a, b = ga[key], gb[key]
        for attr in ("timing_sense", "timing_type"):
            if a.get(attr) != b.get(attr):
                out.append(f"{where} {key}: {attr} {a.get(attr)} vs fresh {b.get(attr)}")
        if set(a["tables"]) != set(b["tables"]):
            out.append(f"{where} {key}: tables {sorted(a['tables'])} vs fresh {sorted(b['tables'])}")
        for kind in sorted(set(a["tables"]) & set(b["tables"])):
            abs_ = abs_time if kind in TIMING_KINDS else 0.0
            out += _compare_table(f"{where} {key} {kind}", a["tables"][kind], b["tables"][kind],
                                  rel, abs_)
    return out


def compare_libraries(committed: dict, fresh: dict, tolerance: str = "recharacterisation") -> list:
    """Every figure of `committed` (read_liberty data) within the spec tolerance's `rel` of `fresh`,
    times also passing within its `abs`; structure (cells, pins, arcs, indices, units) identical."""
    out = []
    if committed["units"] != fresh["units"]:
        out.append(f"units {committed['units']} vs fresh {fresh['units']}")
    entry = spec.load("limits")["tolerances"][tolerance]
    rel = float(entry["rel"])
    abs_time = in_time_unit(fresh, float(entry["abs"]), entry["unit"])
    if set(committed["cells"]) != set(fresh["cells"]):
        out.append(f"cells {sorted(committed['cells'])} vs fresh {sorted(fresh['cells'])}")
    for name in sorted(set(committed["cells"]) & set(fresh["cells"])):
        a, b = committed["cells"][name], fresh["cells"][name]
        if a.get("area") != b.get("area"):
            out.append(f"{name}: area {a.get('area')} vs fresh {b.get('area')}")
        if not within(a["cell_leakage_power"], b["cell_leakage_power"], rel):
            out.append(f"{name}: cell_leakage_power {a['cell_leakage_power']:g} vs fresh "
                       f"{b['cell_leakage_power']:g}")
        la = {s["when"]: s["value"] for s in a["leakage"]}
        lb = {s["when"]: s["value"] for s in b["leakage"]}
        if set(la) != set(lb):
            out.append(f"{name}: leakage states {sorted(la)} vs fresh {sorted(lb)}")
        for when in sorted(set(la) & set(lb)):
            if not within(la[when], lb[when], rel):
                out.append(f"{name}: leakage when {when} {la[when]:g} vs fresh {lb[when]:g}")
        if set(a["pins"]) != set(b["pins"]):
            out.append(f"{name}: pins {sorted(a['pins'])} vs fresh {sorted(b['pins'])}")
        for pin in sorted(set(a["pins"]) & set(b["pins"])):
            pa, pb = a["pins"][pin], b["pins"][pin]
            for fig in PIN_FIGURES:
                if (fig in pa) != (fig in pb):
                    out.append(f"{name}/{pin}: {fig} present in only one")
                elif fig in pa and not within(pa[fig], pb[fig], rel):
                    out.append(f"{name}/{pin}: {fig} {pa[fig]:g} vs fresh {pb[fig]:g}")
            for fig in ("rise_capacitance_range", "fall_capacitance_range"):
                for k, (va, vb) in enumerate(zip(pa.get(fig, ()), pb.get(fig, ()))):
                    if not within(va, vb, rel):
                        out.append(f"{name}/{pin}: {fig}[{k}] {va:g} vs fresh {vb:g}")
            out += _compare_groups(f"{name}/{pin} timing", pa["timing"], pb["timing"], rel, abs_time)
            out += _compare_groups(f"{name}/{pin} internal_power", pa["internal_power"],
                                   pb["internal_power"], rel, abs_time)
    return out


def monotony_violations(lib: dict) -> list:
    """Delays must grow with load and with input slew, transitions with load; a value that falls
    along a row or column is reported."""
    out = []
    for name, cell in lib["cells"].items():
        for pin, data in cell["pins"].items():
            for arc in data["timing"]:
                for kind, table in arc["tables"].items():
                    rows = table["values"]
                    where = f"{name}/{pin} from {arc.get('related_pin')} {kind}"
                    for i, row in enumerate(rows):
                        for j in range(1, len(row)):
                            if row[j] <= row[j - 1]:
                                out.append(f"{where}[{i}][{j}] {row[j]:g} not above {row[j - 1]:g}"
                                           " (load)")
                    if kind in ("cell_rise", "cell_fall"):
                        for j in range(len(rows[0])):
                            for i in range(1, len(rows)):
                                if rows[i][j] <= rows[i - 1][j]:
                                    out.append(f"{where}[{i}][{j}] {rows[i][j]:g} not above "
                                               f"{rows[i - 1][j]:g} (slew)")
    return out
