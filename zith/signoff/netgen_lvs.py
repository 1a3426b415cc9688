"""The second LVS: Magic extracts the layout with the kit's magicrc, netgen compares it with the hand CDL.

Magic and netgen both exit 0 on a mismatch, so the verdict is read off what they wrote:
- the ports Magic put on the extracted subcircuit must be the CDL's pins (Magic makes a port only from
  a label on a pin shape it reads as rectangles: a TH22 whose Metal1 pin was one non-rectangular
  polygon came out of its extraction without that port);
- netgen's report must end in 'Circuits match uniquely.', say 'Cell pin lists are equivalent.' for the
  top cell, and mark no pin as a mismatch.
A missing, empty or foreign report is UNKNOWN.
"""
import re
import subprocess
from pathlib import Path

from zith import catalogue, cli, cost, kit
from zith.netlist import NetlistError, cdl_to_spice, subckt_ports
from zith.signoff import kit_env, remove_stale, run_folder, verdict_main
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict

TOOL = "Magic+netgen LVS"
MATCH = "Circuits match uniquely."
PINS_EQUIVALENT = "Cell pin lists are equivalent."


def magicrc() -> Path:
    return kit.in_kit("libs.tech/magic/ihp-sg13g2.magicrc")


def netgen_setup() -> Path:
    return kit.in_kit("libs.tech/netgen/ihp-sg13g2_setup.tcl")


def extract_script(gds: Path, topcell: str) -> str:
    return "\n".join([f"gds read {gds}", f"load {topcell}", "select top cell", "extract do local",
                      "extract all", "ext2spice lvs", f"ext2spice -o {topcell}.spice", "quit -noprompt", ""])


def run_netgen_lvs(gds: Path, topcell: str, netlist: Path, run_dir: Path, subject: str = None) -> Verdict:
    """Extract `topcell` of `gds` with Magic and compare it with `netlist` (a CDL) in netgen; the
    core-seconds go to `subject` (default: the top cell when it is a catalogue cell or a design, else
    shared)."""
    rc, setup = magicrc(), netgen_setup()
    subject = subject or cost.owner(topcell)
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    remove_stale(run_dir, "*.spice", "*.ext", "comp.out", "*.log")
    (run_dir / "extract.tcl").write_text(extract_script(gds, topcell))
    schematic = run_dir / f"{topcell}.schematic.spice"
    schematic.write_text(cdl_to_spice(netlist))
    run_logged(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], run_dir, "magic.log", subject)
    extracted = run_dir / f"{topcell}.spice"
    if extracted.exists():
        run_logged(["netgen", "-batch", "lvs", f"{extracted.name} {topcell}", f"{schematic.name} {topcell}",
                    str(setup), "comp.out"], run_dir, "netgen.log", subject)
    try:
        pins = subckt_ports(schematic.read_text(), topcell)
    except NetlistError:
        pins = None
    return judge_netgen_lvs(run_dir, topcell, pins)


def run_logged(args: list, run_dir: Path, log_name: str, subject) -> None:
    """Run a tool in run_dir with its output in run_dir/log_name, its core-seconds charged to subject."""
    with open(run_dir / log_name, "w") as log:
        cost.run(args, subject, cwd=run_dir, env=kit_env(), stdout=log, stderr=subprocess.STDOUT, check=False)


def tool_versions(run_dir: Path) -> str:
    found = []
    for log, pattern in (("magic.log", r"Magic (\d+\.\d+) revision (\d+)"),
                         ("netgen.log", r"Netgen (\d+\.\d+\.\d+)")):
        path = Path(run_dir) / log
        m = re.search(pattern, path.read_text(errors="replace")) if path.exists() else None
        found.append(f"{log.split('.')[0]} {'.'.join(m.groups()) if m else '(version unknown)'}")
    return ", ".join(found)


def judge_netgen_lvs(run_dir: Path, topcell: str, cdl_pins) -> Verdict:
    """The verdict from run_dir; cdl_pins are the schematic's pins (None: it has no such subcircuit)."""
    run_dir = Path(run_dir)
    version = tool_versions(run_dir)

    def unknown(why, report=None):
        return Verdict(UNKNOWN, TOOL, version, topcell, {}, report, why)

    extracted = run_dir / f"{topcell}.spice"
    if not extracted.exists() or extracted.stat().st_size == 0:
        return unknown(f"Magic wrote no netlist {extracted.name} (see magic.log)")
    try:
        ports = subckt_ports(extracted.read_text(), topcell)
    except NetlistError as err:
        return unknown(f"no subcircuit {topcell} in Magic's netlist: {err}", extracted)
    if cdl_pins is None:
        return unknown(f"the schematic has no subcircuit {topcell}")
    report = run_dir / "comp.out"
    if not report.exists() or report.stat().st_size == 0:
        return unknown("netgen wrote no report comp.out (see netgen.log)", report)
    text = report.read_text(errors="replace")
    if not re.search(rf"Circuit 1: {re.escape(topcell)}\b", text):
        return unknown(f"netgen's report compares no circuit {topcell}", report)
    final = re.findall(r"Final result: (.*)", text)
    result = final[-1].strip() if final else "no final result"
    return verdict_from(topcell, ports, cdl_pins, pin_mismatches(text, topcell),
                        f"Final result: {MATCH}" not in text, f"netgen: {result}", report, version)


def verdict_from(topcell: str, ports: list, cdl_pins: list, mismatched_pins: int, not_unique: bool,
                 result: str, report: Path, version: str) -> Verdict:
    """PASS or FAIL from Magic's ports against the CDL's pins, netgen's pin mismatches and whether
    netgen found the circuits matching uniquely (`result` says what it said)."""
    counts = {"missing_ports": len(set(cdl_pins) - set(ports)),
              "extra_ports": len(set(ports) - set(cdl_pins)),
              "pin_mismatches": mismatched_pins,
              "no_unique_match": int(not_unique)}
    evidence = []
    if counts["missing_ports"] or counts["extra_ports"]:
        evidence.append(f"Magic's ports {sorted(ports)}, the CDL's pins {sorted(cdl_pins)}")
    evidence.append(result)
    failed = any(counts.values())
    return Verdict(FAIL if failed else PASS, TOOL, version, topcell, counts, report, "; ".join(evidence))


def pin_mismatches(text: str, topcell: str) -> int:
    """Pin lines netgen marked as mismatched in `text` (a report, or one cell's section of it), plus one
    if topcell's pin lists were not found equivalent (netgen says so after that cell's 'Subcircuit
    pins' table; `topcell` as the table prints it)."""
    marked = len(re.findall(r"\*\*Mismatch\*\*|\(no matching pin\)", text))
    blocks = text.split("Subcircuit pins:")
    top = [b for b in blocks[1:] if re.search(rf"Circuit 1: {re.escape(topcell)}\b", b)]
    equivalent = bool(top) and PINS_EQUIVALENT in top[-1].split("Device classes")[0]
    return marked + (0 if equivalent else 1)


def main(argv=None) -> int:
    return verdict_main(lambda name, _: run_netgen_lvs(catalogue.gds(name), name, catalogue.cdl(name),
                                              run_folder("netgen_lvs", name)), argv, __doc__)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
