"""The Liberty reader: ours (views/, build/views/) and the kit's files as plain data. It sits below
every stage that reads Liberty (characterisation takes its units, thresholds and indices from the
kit's); the writer of our library is zith.views.liberty. (The independent bench, zith.crosscheck,
reads Liberty with the liberty-parser package instead, and imports nothing of this module.)

`read_liberty(path)` returns:
    {"name", "units": {"time", "capacitance", "leakage_power", "current", "voltage", "resistance"},
     "thresholds": {"input_threshold_pct_rise", ..., "slew_upper_threshold_pct_fall"},
     "nom": {"process", "temperature", "voltage"}, "operating_conditions": {name: {...}},
     "default_max_transition", "templates": {name: {"variable_1", "index_1", ...}},
     "cells": {cell: {"area", "cell_footprint", "cell_leakage_power", "leakage": [{"when", "value"}],
                      "statetable": {"inputs", "state", "table"} | None,
                      "pins": {pin: {"direction", "capacitance", "rise_capacitance", ...,
                                     "timing": [{"related_pin", "timing_sense", "timing_type",
                                                 "tables": {"cell_rise": {"index_1", "index_2",
                                                                          "values"}, ...}}],
                                     "internal_power": [{"related_pin", "when", "tables"}]}}}}}
Numbers are floats, tables are lists of rows; units are as the file states them.
"""
import re
from functools import lru_cache
from pathlib import Path

from zith import catalogue, ZithError

# ------------------------------------------------------------------ parsing

_TOKEN = re.compile(r'''
    (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<cont>\\\s*\n)
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
  | (?P<space>\s+)
''', re.S | re.X)


class LibertyError(ZithError, ValueError):
    """The text is not Liberty this reader understands; `line` is where (None: no one line)."""

    def __init__(self, message: str, line: int = None):
        super().__init__(message if line is None else f"line {line}: {message}")
        self.line = line


class _Text(str):
    """An attribute's text and the line it is on: a number that does not read names its line."""

    def __new__(cls, text: str, line: int):
        value = super().__new__(cls, text)
        value.line = line
        return value

    def __getnewargs__(self):  # pickle and copy build it again with its line
        return str(self), self.line


class Group:
    """One Liberty group: `kind (args) { attributes; groups }`, opened on `line`."""

    def __init__(self, kind: str, args: list, line: int = None):
        self.kind, self.args, self.line = kind, args, line
        self.attrs = {}          # simple attributes: name -> value text
        self.complex = {}        # complex attributes: name -> list of arg lists (they may repeat)
        self.groups = []

    def find(self, kind: str) -> list:
        return [g for g in self.groups if g.kind == kind]

    def first(self, kind: str):
        found = self.find(kind)
        return found[0] if found else None


def _tokens(text: str) -> tuple:
    """The tokens and, beside them, the line each begins on."""
    out, lines, line = [], [], 1
    for m in _TOKEN.finditer(text):
        kind = m.lastgroup
        begins, line = line, line + m.group().count("\n")
        if kind in ("comment", "space", "cont"):
            continue
        value = m.group()
        if kind == "string":
            value = ("str", value[1:-1].replace("\\\n", ""))
        else:
            value = ("sym" if kind == "punct" else "word", value)
        out.append(value)
        lines.append(begins)
    return out, lines


def _unquote_value(tokens: list) -> str:
    return " ".join(v for _, v in tokens)


def parse(text: str) -> Group:
    """The top group (the library) of a Liberty text."""
    toks, lines = _tokens(text)
    root = Group("<root>", [])
    stack = [root]
    i = 0
    while i < len(toks):
        kind, value = toks[i]
        if kind == "sym" and value == "}":
            if len(stack) == 1:
                raise LibertyError("unbalanced '}'", lines[i])
            stack.pop()
            i += 1
            if i < len(toks) and toks[i] == ("sym", ";"):
                i += 1
            continue
        if kind == "sym" and value == ";":
            i += 1
            continue
        name = value
        if i + 1 >= len(toks):
            raise LibertyError(f"text ends after {name!r}", lines[i])
        nxt = toks[i + 1]
        if nxt == ("sym", ":"):
            j = i + 2
            parts = []
            while j < len(toks) and toks[j] not in (("sym", ";"), ("sym", "}")):
                parts.append(toks[j])
                j += 1
            stack[-1].attrs[name] = _Text(_unquote_value(parts), lines[i])
            i = j + 1 if j < len(toks) and toks[j] == ("sym", ";") else j
        elif nxt == ("sym", "("):
            j = i + 2
            args, depth = [], 1
            while j < len(toks):
                if toks[j] == ("sym", "("):
                    depth += 1
                elif toks[j] == ("sym", ")"):
                    depth -= 1
                    if depth == 0:
                        break
                if toks[j] != ("sym", ","):
                    args.append(_Text(toks[j][1], lines[j]))
                j += 1
            j += 1
            if j < len(toks) and toks[j] == ("sym", "{"):
                group = Group(name, args, lines[i])
                stack[-1].groups.append(group)
                stack.append(group)
                i = j + 1
            else:
                stack[-1].complex.setdefault(name, []).append(args)
                i = j + 1 if j < len(toks) and toks[j] == ("sym", ";") else j
        else:
            raise LibertyError(f"unexpected {nxt[1]!r} after {name!r}", lines[i + 1])
    if len(stack) != 1:
        raise LibertyError(f"{len(stack) - 1} group(s) not closed where the text ends, the innermost "
                           f"{stack[-1].kind} ({', '.join(stack[-1].args)}) of line {stack[-1].line}",
                           text.count("\n") + 1)
    libs = root.find("library")
    if len(libs) != 1:
        raise LibertyError(f"expected one library group, found {len(libs)}",
                           libs[1].line if len(libs) > 1 else None)
    return libs[0]


# ------------------------------------------------------------------ reading

def _num(text):
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{str(text)!r} is not a number", getattr(text, "line", None)) from None


def _numbers(text: str) -> list:
    try:
        return [float(v) for v in re.split(r"[\s,]+", text.strip()) if v]
    except ValueError as err:
        raise LibertyError(f"{str(text)!r}: {err}", getattr(text, "line", None)) from None


def _table(group: Group) -> dict:
    table = {}
    for key in ("index_1", "index_2"):
        if key in group.complex:
            table[key] = _numbers(group.complex[key][0][0])
    rows = [_numbers(r) for r in group.complex.get("values", [[]])[0]]
    table["values"] = rows
    table["template"] = group.args[0] if group.args else None
    return table


_TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "rise_power", "fall_power", "rise_constraint", "fall_constraint")


def _tables(group: Group) -> dict:
    return {g.kind: _table(g) for g in group.groups if g.kind in _TABLE_KINDS}


def _pin(group: Group) -> dict:
    pin = {k: v for k, v in group.attrs.items()}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
                "min_capacitance", "max_transition"):
        if key in pin:
            pin[key] = _num(pin[key])
    for key in ("rise_capacitance_range", "fall_capacitance_range"):
        if key in group.complex:
            pin[key] = tuple(_num(v) for v in group.complex[key][0])
    pin["timing"] = [dict(g.attrs, tables=_tables(g)) for g in group.find("timing")]
    pin["internal_power"] = [dict(g.attrs, tables=_tables(g)) for g in group.find("internal_power")]
    return pin


def _cell(group: Group) -> dict:
    cell = {k: v for k, v in group.attrs.items()}
    for key in ("area", "cell_leakage_power"):
        if key in cell:
            cell[key] = _num(cell[key])
    cell["leakage"] = [{"when": g.attrs.get("when"), "value": _num(g.attrs["value"])}
                       for g in group.find("leakage_power")]
    st = group.first("statetable")
    cell["statetable"] = None if st is None else {
        "inputs": st.args[0].split(), "state": st.args[1].split(), "table": st.attrs.get("table", "")}
    cell["pins"] = {g.args[0]: _pin(g) for g in group.find("pin")}
    cell["pg_pins"] = {g.args[0]: dict(g.attrs) for g in group.find("pg_pin")}
    return cell


def _capacitance_unit(lib: Group) -> str:
    args = lib.complex.get("capacitive_load_unit", [[None, None]])[0]
    return f"{args[0]}{args[1]}" if args[0] is not None else None


THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}"
                   for kind in ("input", "output", "slew_lower", "slew_upper")
                   for edge in ("rise", "fall"))


def library_data(lib: Group) -> dict:
    a = lib.attrs
    return {
        "name": lib.args[0] if lib.args else None,
        "units": {"time": a.get("time_unit"), "capacitance": _capacitance_unit(lib),
                  "leakage_power": a.get("leakage_power_unit"), "current": a.get("current_unit"),
                  "voltage": a.get("voltage_unit"), "resistance": a.get("pulling_resistance_unit")},
        "thresholds": {k: _num(a.get(k)) for k in THRESHOLDS},
        "slew_derate_from_library": _num(a.get("slew_derate_from_library")),
        "nom": {k: _num(a.get(f"nom_{k}")) for k in ("process", "temperature", "voltage")},
        "operating_conditions": {g.args[0]: {k: _num(v) for k, v in g.attrs.items()}
                                 for g in lib.find("operating_conditions")},
        "default_max_transition": _num(a.get("default_max_transition")),
        "defaults": {k: _num(v) for k, v in a.items()
                     if k.startswith("default_") and re.fullmatch(r"[-+0-9.eE]+", v)},
        "default_operating_conditions": a.get("default_operating_conditions"),
        "templates": {g.args[0]: dict(g.attrs, **{k: _numbers(v[0][0]) for k, v in g.complex.items()
                                                   if k.startswith("index_")})
                      for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")},
        "voltage_map": {args[0]: _num(args[1]) for args in lib.complex.get("voltage_map", [])},
        "cells": {g.args[0]: _cell(g) for g in lib.find("cell")},
    }


@lru_cache(maxsize=8)
def _read_cached(path: str, mtime: float) -> dict:
    return library_data(parse(Path(path).read_text()))


def read_liberty(path) -> dict:
    """The library at `path` as plain data (see the module text)."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return _read_cached(str(path.resolve()), path.stat().st_mtime)


def characterised(liberty: dict) -> list:
    """The catalogue cells a Liberty holds, in catalogue order (the views that come from Liberty,
    Verilog and datasheet, cover these; the rest stand in UNMET.md)."""
    return [name for name in catalogue.names() if name in liberty["cells"]]
