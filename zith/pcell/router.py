"""OpenROAD's own pin access on cells, at every placement the flow can give them: the detailed router's
answer to the question zith.pcell.access models.

ORFS's ihp-sg13g2 platform lays Metal2 tracks every 0.42 um over a 0.48 um site grid, so a placed cell
meets the tracks at one of several offsets (zith.pcell.access.offsets_nm). A pin that the router can
reach at some offsets and not at others passes a small block and stops a bigger one in global_route
with DRT-0073. Here each cell is placed once per offset, upright and flipped, and OpenROAD's
`pin_access` runs with the platform's tracks and routing layers. The generator's acceptance asks it of
every layout it draws (zith.pcell.generate); sign-off gives its answer as a verdict
(zith.signoff.pin_access).

    refused = pin_access(lef, run_dir)      # Access: complete, {(cell, pin) without an access point}
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from zith import cost, kit, ZithError
from zith.pcell.access import offsets_nm, track_pitch_nm
from zith.template import load

ORIENTATIONS = ("N", "FS")      # a mirror in x maps the offsets onto themselves: no new case
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)")
DONE = "[INFO DRT-0166] Complete pin access."
REPORT = "pin_access.txt"


class RouterError(ZithError, RuntimeError):
    """OpenROAD's pin access did not complete: its answer is unknown."""


@dataclass
class Access:
    """What OpenROAD's pin access said: whether it completed, and the (cell, pin) it found no access to."""
    complete: bool
    refused: set
    report: Path


def macros(lef_text: str) -> dict:
    """macro -> (width in sites, signal pins) of every MACRO in a LEF."""
    found = {}
    site = load().site_width
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\b", lef_text, re.S | re.M):
        width = float(re.search(r"SIZE ([\d.]+) BY", body).group(1))
        pins = [p for p in re.findall(r"^  PIN (\S+)", body, re.M) if p not in ("VDD", "VSS")]
        found[name] = (round(width * 1000 / site), pins)
    return found


def placements(cells: dict) -> list:
    """(instance, cell, site x, row, orientation): each cell at every track offset, upright and flipped.
    Instances sit `step` sites apart so that their origins step through the offsets in turn."""
    site, pitch = load().site_width, track_pitch_nm()
    count = len(offsets_nm())
    rows, found = 0, []
    for cell, (width, _) in cells.items():
        step = width + 2
        while len({(k * step * site) % (pitch // 2) for k in range(count)}) < count:
            step += 1
        for orient in ORIENTATIONS:
            for k in range(count):
                found.append((f"u{rows}_{k}", cell, k * step, rows, orient))
            rows += 1
    return found


def site_name() -> str:
    """The core site of the kit's cell LEF (the tech LEF does not define it)."""
    return re.search(r"^SITE\s+(\S+)", kit.stdcell_lef().read_text(), re.M).group(1)


def def_text(cells: dict, placed: list) -> str:
    site, height = load().site_width, load().row_height
    width = max(x + cells[c][0] for _, c, x, _, _ in placed) + 2
    rows = sorted({(r, o) for _, _, _, r, o in placed})
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {width * site} {len(rows) * height} ) ;"]
    lines += [f"ROW row{r} {site_name()} 0 {r * height} {o} DO {width} BY 1 STEP {site} 0 ;" for r, o in rows]
    lines.append(f"COMPONENTS {len(placed)} ;")
    lines += [f"- {i} {c} + PLACED ( {x * site} {r * height} ) {o} ;" for i, c, x, r, o in placed]
    lines.append("END COMPONENTS")
    nets = [(i, p) for i, c, _, _, _ in placed for p in cells[c][1]]
    lines.append(f"NETS {len(nets)} ;")
    lines += [f"- n_{i}_{p} ( {i} {p} ) ;" for i, p in nets]
    lines += ["END NETS", "END DESIGN", ""]
    return "\n".join(lines)


def routing_layers() -> str:
    """MIN_ROUTING_LAYER-MAX_ROUTING_LAYER of the platform's config.mk."""
    text = kit.orfs_platform("config.mk").read_text()
    low, high = (re.search(rf"^export {v}\s*\??=\s*(\S+)", text, re.M).group(1)
                 for v in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"))
    return f"{low}-{high}"


def script(lef: Path, design: Path, threads: int) -> str:
    return "\n".join([f"read_lef {kit.tech_lef()}", f"read_lef {kit.stdcell_lef()}", f"read_lef {Path(lef).resolve()}",
                      f"read_def {design}", f"source {kit.orfs_platform('make_tracks.tcl')}",
                      f"set_routing_layers -signal {routing_layers()}", f"set_thread_count {int(threads)}",
                      "pin_access", ""])


def read_report(report: Path) -> Access:
    """The answer in an OpenROAD log: complete only with OpenROAD's own closing line (a missing or cut log
    is not complete), refused the (cell, pin) of every DRT-0073."""
    text = Path(report).read_text(errors="replace") if Path(report).exists() else ""
    return Access(DONE in text, {(cell, pin) for _, pin, cell in NO_ACCESS.findall(text)}, Path(report))


def pin_access(lef: Path, run_dir: Path, cells: list = None, threads: int = 1, subject: str = cost.SHARED) -> Access:
    """OpenROAD's pin access of `cells` (default: every macro) of `lef`, run in `run_dir`; its
    core-seconds go to `subject`."""
    found = macros(Path(lef).read_text())
    chosen = {c: found[c] for c in (cells or found)}
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "pin_access.def").write_text(def_text(chosen, placements(chosen)))
    (run_dir / "pin_access.tcl").write_text(script(lef, (run_dir / "pin_access.def").resolve(), threads))
    report = run_dir / REPORT
    with open(report, "w") as out:
        try:
            cost.run(["openroad", "-no_init", "-no_splash", "-exit", "pin_access.tcl"], subject, cwd=run_dir,
                     stdout=out, stderr=subprocess.STDOUT, check=False)
        except FileNotFoundError:
            raise RouterError("openroad is not on PATH: OpenROAD's pin access cannot run") from None
    return read_report(report)


def refused_pins(lef: Path, run_dir: Path, cell: str) -> set:
    """The pins of one cell OpenROAD finds no access to at some placement; RouterError when its pin
    access does not complete with no pin refused (a refusal stops it early, and that is an answer)."""
    access = pin_access(lef, run_dir, [cell], subject=cost.owner(cell))
    if not access.complete and not access.refused:
        raise RouterError(f"{cell}: OpenROAD's pin access did not complete (its log: {access.report})")
    return {pin for c, pin in access.refused if c == cell}
