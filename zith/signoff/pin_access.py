"""The detailed router's own pin access on our cells, at every placement the flow can give them.

ORFS's ihp-sg13g2 platform lays Metal2 tracks every 0.42 um over a 0.48 um site grid, so a placed cell
meets the tracks at one of several offsets (zith.pcell.access.offsets_nm). A pin that the router can
reach at some offsets and not at others passes a small block and stops a bigger one in global_route
with DRT-0073. Here each cell is placed once per offset, upright and flipped, and OpenROAD's
`pin_access` runs with the platform's tracks and routing layers: PASS when it completes with no pin
left without an access point.

    python -m zith.signoff.pin_access views/zith.lef [cell ...]
"""
import re
import subprocess
from functools import lru_cache
from pathlib import Path

from zith import cli, cost, kit
from zith.pcell.access import offsets_nm, track_pitch_nm
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict
from zith.template import load

ORIENTATIONS = ("N", "FS")      # a mirror in x maps the offsets onto themselves: no new case
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)")
DONE = "[INFO DRT-0166] Complete pin access."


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


def run_pin_access(lef: Path, run_dir: Path, cells: list = None, threads: int = 1,
                   subject: str = None) -> Verdict:
    """OpenROAD's pin access of `cells` (default: every macro) of `lef`; its core-seconds go to
    `subject` (default: the cell when one catalogue cell is checked, else shared)."""
    lef_text = Path(lef).read_text()
    found = macros(lef_text)
    chosen = {c: found[c] for c in (cells or found)}
    subject = subject or (cost.owner(next(iter(chosen))) if len(chosen) == 1 else cost.SHARED)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "pin_access.def").write_text(def_text(chosen, placements(chosen)))
    (run_dir / "pin_access.tcl").write_text(script(lef, (run_dir / "pin_access.def").resolve(), threads))
    report = run_dir / "pin_access.txt"
    with open(report, "w") as out:
        cost.run(["openroad", "-no_init", "-no_splash", "-exit", "pin_access.tcl"], subject, cwd=run_dir,
                 stdout=out, stderr=subprocess.STDOUT, check=False)
    return judge(report, ", ".join(chosen))


@lru_cache(maxsize=1)
def openroad_version() -> str:
    done = cost.run(["openroad", "-version"], cost.SHARED, capture_output=True, text=True, check=False)
    return "OpenROAD " + (done.stdout.strip().splitlines() or ["(version unknown)"])[-1]


def judge(report: Path, topcell: str) -> Verdict:
    text = Path(report).read_text(errors="replace") if Path(report).exists() else ""
    missing = sorted({(cell, pin) for _, pin, cell in NO_ACCESS.findall(text)})
    counts = {"pins_without_access": len(missing)}
    detail = "; ".join(f"{cell}/{pin}" for cell, pin in missing)
    if missing:
        return Verdict(FAIL, "OpenROAD pin_access", openroad_version(), topcell, counts, Path(report), detail)
    if DONE not in text:
        return Verdict(UNKNOWN, "OpenROAD pin_access", openroad_version(), topcell, counts, Path(report),
                       "pin access did not complete")
    return Verdict(PASS, "OpenROAD pin_access", openroad_version(), topcell, counts, Path(report))


def main(argv=None) -> int:
    parser = cli.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("lef", type=Path)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--run-dir", type=Path, default=Path("build/pin_access"))
    parser.add_argument("--threads", type=int, default=1)
    args = parser.parse_args(argv)
    verdict = run_pin_access(args.lef, args.run_dir, args.cells or None, args.threads)
    print(verdict)
    return 0 if verdict.ok else 1


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
