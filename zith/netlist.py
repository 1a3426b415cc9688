"""SPICE and CDL text: the one reader and writer of netlist text that sign-off (zith.signoff) and
characterisation (zith.char) share, below both, so that neither imports the other for it. (The
independent bench, zith.crosscheck, keeps a reader of its own on purpose.)

- logical lines: a line and its '+' continuations (`line_groups` keeps the text's own lines,
  `logical_lines` joins them);
- `cdl_to_spice`: kit-style CDL (and an extracted netlist) as ngspice text for the kit's models;
- subcircuits: their ports in the order of the .subckt line (`subckt_ports`), their blocks
  (`select_subckts`, `subckt_body`), every block parsed (`subckts`), a .subckt line rewritten
  (`with_subckt_line`, `with_port_order`);
- devices and nets: the MOS devices of ngspice text, the net of an extracted node, the extracted
  capacitance per net;
- numbers with SI prefixes (`spice_number`, SI_PREFIX);
- where `make pex` writes a cell's extraction (`extracted`, NETLIST_SUFFIX).
"""
import re
from collections import Counter
from pathlib import Path

from zith import ZithError
from zith.catalogue import BUILD

# the kit's lv MOS models are subcircuits; a CDL/extracted M-line naming one must become an X-line
KIT_SUBCKT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NETLIST_SUFFIX = ".pex.spice"      # an extraction (zith.signoff.pex), as a Liberty's comment names it
SI_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ZithError, ValueError):
    """Netlist text this reader cannot take: a missing subcircuit, a device model that is not the
    kit's, ports that do not agree, a number that does not read."""


def extracted(cell: str, folder: Path = None) -> Path:
    """<folder>/<cell>/<cell>.pex.spice; by default folder is build/pex, where `make pex`
    (zith.signoff.pex) writes the extraction of the cell's layout that every stage after it simulates."""
    return Path(folder or BUILD / "pex") / cell / f"{cell}{NETLIST_SUFFIX}"


# ---------------------------------------------------------------- lines and numbers

def line_groups(text: str) -> list:
    """The text's lines (with their ends) grouped as logical lines: a line and its '+' continuations."""
    groups = []
    for line in text.splitlines(keepends=True):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def joined(group: list) -> str:
    """One logical line of a group of line_groups: the continuations after the first line, each
    without its '+'."""
    first, rest = group[0].rstrip(), [line.strip()[1:].strip() for line in group[1:]]
    return " ".join([first] + rest)


def logical_lines(text: str) -> list:
    """The text's logical lines, each '+' continuation joined onto the line it continues."""
    return [joined(group) for group in line_groups(text)]


def spice_number(text: str) -> float:
    """'1.5f' -> 1.5e-15, '2meg' -> 2e6: a SPICE number with its SI prefix (letters after it ignored)."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not m:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SI_PREFIX.get(m.group(2) or "", 1.0)


# ---------------------------------------------------------------- CDL to ngspice text

def _m_to_x(line: str) -> str:
    fields = line.split()
    # M<name> d g s b <model> params...
    if len(fields) >= 6 and fields[5].lower() in KIT_SUBCKT_DEVICES:
        return " ".join(["X" + fields[0]] + fields[1:])
    raise NetlistError(f"M-line whose model is not one of the kit's {KIT_SUBCKT_DEVICES}: {line!r}")


def cdl_to_spice(path) -> str:
    """The subcircuits of a CDL or SPICE file as ngspice text for the kit's models.

    M-lines of the kit's MOS devices become X-lines; CDL's '/' before a subckt name in X-lines and
    '*.PININFO'-style comments are dropped; '$' end-of-line comments are cut; R, C and X lines and
    the '.subckt'/'.ends' lines are kept."""
    out = []
    for line in logical_lines(Path(path).read_text()):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.sub(r"\s\$.*$", "", stripped)
        first = stripped[0].upper()
        if first == "M":
            stripped = _m_to_x(stripped)
        elif first == "X":
            stripped = " ".join(f for f in stripped.split() if f != "/")
        out.append(stripped)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- subcircuits

def _is_head(fields: list, keyword: str) -> bool:
    return bool(fields) and fields[0].lower() == keyword


def subckts(spice_text: str) -> dict:
    """{name (lower case): (ports, [body lines as fields])} of every .subckt block."""
    found, name = {}, None
    for line in logical_lines(spice_text):
        fields = line.split()
        if not fields:
            continue
        if _is_head(fields, ".subckt"):
            name = fields[1].lower()
            found[name] = ([f for f in fields[2:] if "=" not in f], [])
        elif _is_head(fields, ".ends"):
            name = None
        elif name is not None and not fields[0].startswith("*"):
            found[name][1].append(fields)
    return found


def subckt_ports(spice_text: str, name: str) -> list:
    """The port names of subcircuit `name` in the order its .subckt line gives them."""
    for line in logical_lines(spice_text):
        fields = line.split()
        if len(fields) >= 2 and _is_head(fields, ".subckt") and fields[1].lower() == name.lower():
            return [f for f in fields[2:] if "=" not in f]
    raise NetlistError(f"no '.subckt {name}' in the netlist given")


def select_subckts(text: str, names) -> str:
    """Only the .subckt ... .ends blocks of `names` (any case) from a SPICE or CDL text, each line as
    the text has it (e.g. one kit cell of the kit's CDL, or of cdl_to_spice of it)."""
    wanted = {n.lower() for n in names}
    out, found, keep = [], set(), False
    for line in text.splitlines():
        fields = line.split()
        if _is_head(fields, ".subckt"):
            keep = len(fields) > 1 and fields[1].lower() in wanted
            if keep:
                found.add(fields[1].lower())
        if keep:
            out.append(line)
        if _is_head(fields, ".ends"):
            keep = False
    if found != wanted:
        raise NetlistError(f"subcircuits {sorted(wanted - found)} not found")
    return "\n".join(out) + "\n"


def subckt_body(spice_text: str, name: str) -> str:
    """The lines of subcircuit `name`, from its .subckt line to its .ends."""
    return select_subckts(spice_text, [name])


def with_subckt_line(text: str, name: str, line: str) -> str:
    """The text with the .subckt line of `name` (with its '+' continuations) replaced by `line`."""
    groups = line_groups(text)
    for k, group in enumerate(groups):
        fields = joined(group).split()
        if len(fields) >= 2 and _is_head(fields, ".subckt") and fields[1].lower() == name.lower():
            end = group[-1][len(group[-1].rstrip("\r\n")):] or "\n"
            groups[k] = [line + end]
            return "".join(l for g in groups for l in g)
    raise NetlistError(f"no '.subckt {name}' in the netlist given")


def with_port_order(spice_text: str, name: str, ports: list) -> str:
    """The text with the .SUBCKT line of `name` rewritten to list `ports` (the same names in any
    case) in that order."""
    found = subckt_ports(spice_text, name)
    if sorted(p.upper() for p in found) != sorted(p.upper() for p in ports):
        raise NetlistError(f"extracted ports {found} of {name} are not the schematic's {ports}")
    return with_subckt_line(spice_text, name, f".SUBCKT {name} " + " ".join(ports))


# ---------------------------------------------------------------- devices and nets

def devices(spice_text: str) -> list:
    """[(instance, [d, g, s, b], model)] of the MOS devices in ngspice text from cdl_to_spice."""
    found = []
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5].startswith("sg13_"):
            found.append((fields[0], fields[1:5], fields[5]))
    return found


def device_models(path: Path, name: str) -> Counter:
    """Count of MOS devices per model in subcircuit `name` of a CDL or SPICE file."""
    return Counter(model for _, _, model in devices(subckt_body(cdl_to_spice(path), name)))


def net_of(node: str) -> str:
    """The net a kpex node belongs to: 'Y.P0.GatPoly' and 'Y.$1.Metal1' are on net 'Y'."""
    return node.lstrip("\\").split(".")[0]


def net_capacitance(path: Path) -> dict:
    """Total extracted capacitance per net in fF: every capacitor with one end on the net and the
    other on another net (capacitance between two nodes of one net charges nothing)."""
    totals = Counter()
    for line in cdl_to_spice(path).splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        a, b = net_of(fields[1]), net_of(fields[2])
        if a == b:
            continue
        farads = spice_number(fields[3])
        totals[a] += farads * 1e15
        totals[b] += farads * 1e15
    return {net: round(c, 4) for net, c in sorted(totals.items())}
