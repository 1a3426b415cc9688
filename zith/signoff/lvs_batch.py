"""Many LVS compares in one run: each copy (a layout and its schematic, either possibly damaged) is a
cell and a subcircuit of its own, `<topcell>__<tag>`, under one top; the compare is hierarchical and
each copy is judged from its own circuit in the report. Start-up is nearly all of a lone cell's LVS.

Kit LVS (`run_lvs_batch`): one deep run_lvs.py. Top-level labels `<pin>__<tag>` over each copy's labels
make the copy's labelled nets pins of its circuit; PWell.block between the copies keeps their
substrates apart. A copy's verdict counts what judge_lvs counts, from its circuit pair, that pair's
compare log, its port names (`port_mismatches`) and the top circuit's evidence that concerns it.

Magic + netgen (`run_netgen_lvs_batch`): Magic extracts the placed copies (no top-level labels: Magic
takes a copy's ports from its own labels only), netgen compares the batch hierarchically, each copy's
cell kept whole; a copy's verdict counts what judge_netgen_lvs counts, from Magic's ports of its
subcircuit and its cell's section of comp.out.

A report that is missing, empty or unreadable leaves every copy UNKNOWN; a copy the report does not
show is UNKNOWN.
"""
import re
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from zith import cost, kit
from zith.netlist import NetlistError, cdl_to_spice, logical_lines, subckt_ports
from zith.signoff import batch_gap_um, klayout_version, place_side_by_side, remove_stale, run_kit_script
from zith.signoff import lvs, netgen_lvs
from zith.signoff.verdict import UNKNOWN, Verdict

BATCH_TOP = "lvs_batch"
MATCHED = (lvs.MATCH, db.NetlistCrossReference.MatchWithWarning)   # what the deck's compare accepts
NETGEN_MATCH = "Netlists match uniquely."
NETGEN_NAME_WIDTH = 31   # netgen cuts a cell name to this in its summary tables


class Copy(NamedTuple):
    """One compare of a batch: `topcell` of `gds` against the same-named subcircuit of `cdl`."""
    tag: str
    gds: Path
    topcell: str
    cdl: Path


def cell_name(copy: Copy) -> str:
    """The copy's cell and subcircuit name in the batch."""
    return f"{copy.topcell}__{copy.tag}"


def net_name(pin: str, copy: Copy) -> str:
    """The top-level net of the copy's pin: its name carries the copy's tag."""
    return f"{pin}__{copy.tag}"


def check_tags(copies: list) -> None:
    """Tags must be distinct words without '__' (a name's tag is what follows its last '__')."""
    tags = [c.tag for c in copies]
    bad = [t for t in tags if not re.fullmatch(r"[A-Za-z0-9]+(?:_[A-Za-z0-9]+)*", t)]
    if not copies or len(set(tags)) != len(tags) or bad:
        raise ValueError(f"a batch needs distinct tags of letters, digits and single '_': {tags}")


# ---------------------------------------------------------------- the batch's layout and schematic

def placed_copies(copies: list) -> tuple:
    """(layout, top cell BATCH_TOP, {tag: the copy's instance}): each copy's top cell renamed
    `cell_name` (its children `<child>__<tag>`), spec/ci.json signoff_batch_gap_um apart."""
    layout, top, placed = place_side_by_side([(c.gds, c.topcell, cell_name(c), c.tag) for c in copies], BATCH_TOP,
                                             batch_gap_um())
    return layout, top, {c.tag: inst for c, inst in zip(copies, placed)}


def label_layers(layout: db.Layout) -> list:
    """Indices of the kit's label layers (`*.text`) the layout has."""
    wanted = {kit.layer(name) for name in kit.layer_map() if name.endswith(".text")}
    return [li for li in layout.layer_indexes() if (layout.get_info(li).layer, layout.get_info(li).datatype) in wanted]


def add_top_labels(layout: db.Layout, top: db.Cell, copies: list, placed: dict) -> None:
    """Over each label of each copy, a top-level label `<label>__<tag>` on the same layer.

    In deep mode a copy's net is a pin of its circuit only if something above connects to it; the
    labels connect each labelled net, name it after the copy, and make it a top-level pin."""
    layers = label_layers(layout)
    for copy in copies:
        instance = placed[copy.tag]
        for li in layers:
            for it in instance.cell.begin_shapes_rec(li).each():
                if it.shape().is_text():
                    text = it.shape().text.transformed(instance.cplx_trans * it.trans())
                    text.string = net_name(text.string, copy)
                    top.shapes(li).insert(text)


def substrate_cuts(top: db.Cell) -> db.Region:
    """The top cell's extent outside every copy's box, to be drawn as PWell.block.

    In deep mode the deck's substrate (pwell) in each cell is the cell's extent less PWell.block; the
    top cell's extent spans every copy and would join their substrates, so every VSS, into one net."""
    return db.Region(top.bbox()) - db.Region([inst.bbox() for inst in top.each_inst()])


def write_batch_gds(copies: list, out: Path, labelled: bool = True) -> Path:
    """The copies placed under BATCH_TOP; `labelled`: with top-level labels and substrate cuts (for the
    kit LVS), else the copies alone (for Magic)."""
    layout, top, placed = placed_copies(copies)
    if labelled:
        add_top_labels(layout, top, copies, placed)
        top.shapes(layout.layer(*kit.layer("PWell.block"))).insert(substrate_cuts(top))
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def renamed_cdl(cdl_text: str, copy: Copy) -> str:
    """The CDL with every subcircuit it defines renamed `<name>__<tag>`, in its own lines and in the
    X-lines that call it."""
    lines = logical_lines(cdl_text)
    defined = {line.split()[1] for line in lines if line.split()[:1] and line.split()[0].upper() == ".SUBCKT"}
    if copy.topcell not in defined:
        raise KeyError(f"no .SUBCKT {copy.topcell} in {copy.cdl}")
    word = re.compile(r"(?<![\w$.])(" + "|".join(map(re.escape, sorted(defined))) + r")(?![\w$.])")
    out = []
    for line in lines:
        head = line.split()[:1]
        if head and (head[0].upper() in (".SUBCKT", ".ENDS") or head[0][0].upper() == "X"):
            indent, _, rest = line.partition(head[0])
            line = indent + head[0] + word.sub(lambda m: f"{m.group(1)}__{copy.tag}", rest)
        out.append(line)
    return "\n".join(out) + "\n"


def write_batch_cdl(copies: list, out: Path) -> Path:
    """One CDL: each copy's subcircuits renamed as in the batch GDS, and a top subcircuit BATCH_TOP
    calling each copy once, its pins on the top-level nets `<pin>__<tag>`."""
    parts, calls, nets = [], [], []
    for copy in copies:
        text = Path(copy.cdl).read_text()
        parts.append(renamed_cdl(text, copy))
        wired = [net_name(pin, copy) for pin in subckt_ports(text, copy.topcell)]
        calls.append(f"X{copy.tag} {' '.join(wired)} {cell_name(copy)}")
        nets += wired
    top = [f".SUBCKT {BATCH_TOP} {' '.join(nets)}", *calls, ".ENDS"]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(parts) + "\n".join(top) + "\n")
    return out


def _owner(copies: list, subject: str):
    """Who the batch's core-seconds go to: `subject`, else each copy's cell (cost.shares splits them)."""
    return subject or [cost.owner(c.topcell) for c in copies]


def _where(copy: Copy, run_dir: Path, note: str = "") -> str:
    return "; ".join(filter(None, [f"copy {copy.tag} of the batch in {Path(run_dir).name}", note]))


# ---------------------------------------------------------------- kit LVS

def run_lvs_batch(copies: list, run_dir: Path, subject: str = None) -> dict:
    """{tag: Verdict} of every copy from one deep kit LVS of run_dir/batch.gds against
    run_dir/batch.cdl; the core-seconds go to `subject` (default: split among the copies' cells)."""
    check_tags(copies)
    script = kit.run_lvs_py()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    remove_stale(run_dir, "*.lvsdb", "*.log", "*.cir")
    gds = write_batch_gds(copies, run_dir / "batch.gds")
    cdl = write_batch_cdl(copies, run_dir / "batch.cdl")
    args = [f"--layout={gds}", f"--topcell={BATCH_TOP}", f"--netlist={cdl}", f"--run_dir={run_dir}",
            "--run_mode=deep"]
    code = run_kit_script(script, args, run_dir, "run_lvs.out", _owner(copies, subject))
    return judge_lvs_batch(run_dir, copies, note=f"run_lvs.py exit code {code} (not trusted)")


def judge_lvs_batch(run_dir: Path, copies: list, note: str = "") -> dict:
    """{tag: Verdict} from the one .lvsdb in run_dir. Every copy is UNKNOWN when the report cannot be
    read, its top is not BATCH_TOP, a top-level net joins two copies or the top's evidence concerns no
    copy; a copy without its circuit pair is UNKNOWN."""
    found, problem = _batch_report(run_dir, copies)
    verdicts = {}
    for copy in copies:
        where = _where(copy, run_dir, note)
        if problem:
            verdicts[copy.tag] = _lvs_unknown(copy, problem, found.get("report"), where)
            continue
        xref, report = found["xref"], found["report"]
        own = [p for p in found["pairs"] if p.first() and _belongs(p.first().name, copy)]
        pair = next((p for p in own if p.first().name == cell_name(copy)), None)
        if pair is None or pair.second() is None:
            verdicts[copy.tag] = _lvs_unknown(copy, f"no circuit pair for {cell_name(copy)} in the report", report,
                                              where)
            continue
        log = [e for p in own for e in found["logs"].get(p.first().name, [])]
        log += port_mismatches(xref, pair) + found["top_log"][copy.tag]
        verdicts[copy.tag] = lvs.verdict_from(copy.topcell, lvs.mismatches(xref, own) + found["top_found"][copy.tag],
                                              log, report, where)
    return verdicts


def _batch_report(run_dir: Path, copies: list) -> tuple:
    """({report, lvs, xref, pairs, logs, top_found, top_log}, problem) of the batch's .lvsdb; problem is
    "" when every copy can be judged from it."""
    report_lvs, report, problem = lvs.read_report(run_dir)
    found = {"report": report, "lvs": report_lvs}   # the cross reference lives only as long as its report
    if problem:
        return found, problem
    tops = [c.name for c in report_lvs.netlist().top_circuits()] if report_lvs.netlist() else []
    if tops != [BATCH_TOP]:
        return found, f"layout top circuit(s) {tops}, not [{BATCH_TOP!r}]"
    xref = report_lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref else []
    top = next((p for p in pairs if p.first() and p.first().name == BATCH_TOP), None)
    if top is None or top.second() is None:
        return found, f"no schematic circuit compared with {BATCH_TOP!r}"
    problem = joined_copies(top.first(), copies)
    if problem:
        return found, problem
    logs = lvs.circuit_logs(report.read_text(errors="replace"))
    top_found, top_log, problem = top_evidence(xref, top, logs.get(BATCH_TOP, []), copies)
    found.update(xref=xref, pairs=pairs, logs=logs, top_found=top_found, top_log=top_log)
    return found, problem


def joined_copies(layout_top: db.Circuit, copies: list) -> str:
    """The first extracted top-level net that touches two copies, "" if none: each copy must stand
    alone, whatever the compare of the top says (it is skipped when a copy's pins cannot be paired)."""
    for net in layout_top.each_net():
        tags = _copies_of("nets", net, layout_top, copies)
        if len(tags) > 1:
            return f"the layout's top-level net {net.expanded_name()} joins copies {', '.join(sorted(tags))}"
    return ""


def top_evidence(xref: db.NetlistCrossReference, top, top_log: list, copies: list) -> tuple:
    """({tag: [(kind, name)]}, {tag: [(severity, message)]}, problem) of the top circuit: each
    mismatched pair and log entry goes to the copies it names or connects to; problem lists what
    concerns no copy, or says the top mismatched with nothing to show for it.

    The top's Port mismatch entries are left out: the deck writes them only when every copy matched,
    and `port_mismatches` finds the same pairs in each copy."""
    found, log = {c.tag: [] for c in copies}, {c.tag: [] for c in copies}
    stray = []
    for kind, pair in lvs.mismatched_pairs(xref, [top]):
        if kind == "circuits":
            continue
        sides = ((pair.first(), top.first()), (pair.second(), top.second()))
        tags = set().union(*(_copies_of(kind, item, circuit, copies) for item, circuit in sides if item is not None))
        for tag in tags:
            found[tag].append((kind, f"{BATCH_TOP}: {lvs.pair_name(kind, pair)}"))
        if not tags:
            stray.append(f"{kind} {lvs.pair_name(kind, pair)}")
    for severity, message in top_log:
        if severity == "info" or message.startswith("Port mismatch"):
            continue
        tags = _copies_named(message, top.first(), copies)
        for tag in tags:
            log[tag].append((severity, f"{BATCH_TOP}: {message}"))
        if not tags:
            stray.append(message)
    if stray:
        return found, log, f"top-level evidence that concerns no copy: {'; '.join(stray[:6])}"
    skipped = top.status() == db.NetlistCrossReference.Skipped   # a copy did not pair; it says so itself
    if top.status() not in MATCHED and not skipped and not any(found.values()) and not any(log.values()):
        return found, log, f"the top circuit {BATCH_TOP} did not match and nothing in it concerns a copy"
    return found, log, ""


def port_mismatches(xref: db.NetlistCrossReference, pair) -> list:
    """('error', "Port mismatch 'layout' vs. 'schematic'") for each net of a matched circuit pair that
    is a schematic pin and whose layout name differs: the deck's flag_missing_ports (which it runs on
    the top circuit only, after a compare that matched throughout) run on one copy's circuit."""
    if pair.status() not in MATCHED:
        return []
    found = []
    for net in xref.each_net_pair(pair):
        layout, schematic = net.first(), net.second()
        if layout and schematic and schematic.pin_count() and \
                layout.expanded_name().upper() != schematic.expanded_name().upper():
            found.append(("error", f"Port mismatch '{layout.expanded_name()}' vs. '{schematic.expanded_name()}'"))
    return found


def _copies_of(kind: str, item, circuit: db.Circuit, copies: list) -> set:
    """Tags of the copies a top-level pin, net or subcircuit belongs to: by the subcircuits it
    connects to, and by the tag its name carries."""
    if kind == "pins":
        item, kind = circuit.net_for_pin(item), "nets"
    if kind == "subcircuits":
        return {c.tag for c in copies if _belongs(item.circuit_ref().name, c)}
    if kind != "nets" or item is None:
        return set()
    called = {ref.subcircuit().circuit_ref().name for ref in item.each_subcircuit_pin()}
    return {c.tag for c in copies if any(_belongs(name, c) for name in called)} | _tags_in(item.expanded_name(), copies)


def _copies_named(message: str, layout_top: db.Circuit, copies: list) -> set:
    """Tags of the copies a top-level log message names: by a `__<tag>` name, or by a layout net
    (e.g. '$5') that connects to a copy."""
    tags = _tags_in(message, copies)
    for word in re.findall(r"[^\s',]+", message):
        net = layout_top.net_by_name(word)
        if net is not None:
            tags |= _copies_of("nets", net, layout_top, copies)
    return tags


def _tags_in(text: str, copies: list) -> set:
    return {c.tag for c in copies if re.search(rf"__{re.escape(c.tag)}(?![A-Za-z0-9_])", text, re.IGNORECASE)}


def _belongs(circuit: str, copy: Copy) -> bool:
    """Whether a circuit (either side's name) is the copy's cell or one of its renamed children."""
    return circuit.lower().endswith(f"__{copy.tag.lower()}")


def _lvs_unknown(copy: Copy, why: str, report, where: str) -> Verdict:
    return Verdict(UNKNOWN, lvs.TOOL, klayout_version(), copy.topcell, {}, report, "; ".join([why, where]))


# ---------------------------------------------------------------- Magic + netgen

def run_netgen_lvs_batch(copies: list, run_dir: Path, subject: str = None) -> dict:
    """{tag: Verdict} of every copy from one Magic extraction of run_dir/batch.gds and one hierarchical
    netgen compare with run_dir/batch.cdl; the core-seconds go to `subject` (as run_lvs_batch)."""
    check_tags(copies)
    rc, setup = netgen_lvs.magicrc(), netgen_lvs.netgen_setup()
    subject = _owner(copies, subject)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    remove_stale(run_dir, "*.spice", "*.ext", "comp.out", "*.log")
    gds = write_batch_gds(copies, run_dir / "batch.gds", labelled=False)
    schematic = run_dir / f"{BATCH_TOP}.schematic.spice"
    schematic.write_text(cdl_to_spice(write_batch_cdl(copies, run_dir / "batch.cdl")))
    (run_dir / "extract.tcl").write_text(netgen_lvs.extract_script(gds, BATCH_TOP))
    netgen_lvs.run_logged(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], run_dir, "magic.log",
                          subject)
    extracted = run_dir / f"{BATCH_TOP}.spice"
    # a copy that does not match stays a cell of its own (netgen would flatten it into the top): its
    # pins are then matched and shown as a lone cell's are
    keep = run_dir / "noflatten.txt"
    keep.write_text("\n".join(cell_name(c) for c in copies) + "\n")
    if extracted.exists():
        netgen_lvs.run_logged(["netgen", "-batch", "lvs", f"{extracted.name} {BATCH_TOP}",
                               f"{schematic.name} {BATCH_TOP}", str(setup), "comp.out", f"-noflatten={keep.name}"],
                              run_dir, "netgen.log", subject)
    return judge_netgen_lvs_batch(run_dir, copies)


def judge_netgen_lvs_batch(run_dir: Path, copies: list) -> dict:
    """{tag: Verdict} from Magic's netlist and netgen's comp.out in run_dir, each copy from its own
    subcircuit's ports and its own cell's section; UNKNOWN where either is missing."""
    run_dir = Path(run_dir)
    version = netgen_lvs.tool_versions(run_dir)
    extracted, report = run_dir / f"{BATCH_TOP}.spice", run_dir / "comp.out"
    problem, at = "", None
    if not extracted.exists() or extracted.stat().st_size == 0:
        problem = f"Magic wrote no netlist {extracted.name} (see magic.log)"
    elif not report.exists() or report.stat().st_size == 0:
        problem, at = "netgen wrote no report comp.out (see netgen.log)", report
    if problem:
        return {c.tag: Verdict(UNKNOWN, netgen_lvs.TOOL, version, c.topcell, {}, at,
                               f"{problem}; {_where(c, run_dir)}") for c in copies}
    netlist = extracted.read_text(errors="replace")
    sections = cell_sections(report.read_text(errors="replace"))
    verdicts = {}
    for copy in copies:
        try:
            verdicts[copy.tag] = _netgen_copy_verdict(copy, (extracted, netlist), (report, sections), version)
        except _Unjudged as err:
            why, file = err.args
            verdicts[copy.tag] = Verdict(UNKNOWN, netgen_lvs.TOOL, version, copy.topcell, {}, file,
                                         f"{why}; {_where(copy, run_dir)}")
    return verdicts


class _Unjudged(Exception):
    """(why, file): what a copy's verdict could not be made from."""


def _netgen_copy_verdict(copy: Copy, magic: tuple, netgen: tuple, version: str) -> Verdict:
    """One copy's verdict from Magic's ports of its subcircuit and its section of netgen's report;
    magic is (netlist file, its text), netgen (report, `cell_sections` of it)."""
    (extracted, netlist), (report, sections) = magic, netgen
    name = cell_name(copy)
    try:
        cdl_pins = subckt_ports(cdl_to_spice(copy.cdl), copy.topcell)
    except NetlistError:
        raise _Unjudged(f"the schematic {copy.cdl} has no subcircuit {copy.topcell}", None) from None
    try:
        ports = subckt_ports(netlist, name)
    except NetlistError as err:
        raise _Unjudged(f"no subcircuit {name} in Magic's netlist: {err}", extracted) from None
    section = sections.get(name)
    if section is None:
        raise _Unjudged(f"netgen's report has no section it names {name}", report)
    result = next((line.strip() for line in section.splitlines() if line.startswith("Netlists ")), None)
    if result is None:
        raise _Unjudged(f"netgen's section for {name} gives no result", report)
    not_unique = result != NETGEN_MATCH or netgen_lvs.PINS_EQUIVALENT not in section
    return netgen_lvs.verdict_from(copy.topcell, ports, cdl_pins,
                                   netgen_lvs.pin_mismatches(section, name[:NETGEN_NAME_WIDTH]),
                                   not_unique, f"netgen on {name}: {result}", report, version)


# netgen's lines that print a compared cell's name whole (its summary table cuts it short)
_WHOLE_NAME = re.compile(r"^(?:Device classes (\S+) and \S+ are equivalent\."
                         r"|Cell pin lists for (\S+) and \S+ altered"
                         r"|\s*Continuing with black-boxed subcircuits (\S+) "
                         r"|\s*Flattening non-matched subcircuits (\S+) )", re.MULTILINE)


def cell_sections(comp_out: str) -> dict:
    """{cell name: the text from its 'Subcircuit summary:' to the next cell's} of netgen's report. The
    name is the one the section's own lines print whole and the summary table begins with; a section
    whose name is cut short and printed whole nowhere in it is left out."""
    sections = {}
    for part in re.split(r"^(?=Subcircuit summary:|Circuit 1 cell )", comp_out, flags=re.MULTILINE):
        head = re.match(r"Subcircuit summary:\s*\nCircuit 1: (\S+)", part)
        if not head:
            continue
        shown = head.group(1)
        whole = {name for m in _WHOLE_NAME.finditer(part) for name in m.groups() if name and name.startswith(shown)}
        if len(whole) == 1:
            sections[whole.pop()] = part
        elif not whole and len(shown) < NETGEN_NAME_WIDTH:
            sections[shown] = part
    return sections
