"""Sign-off of the detailed router's own pin access on our cells, at every placement the flow can give
them: OpenROAD's `pin_access` on each cell at each Metal2 track offset, upright and flipped
(zith.pcell.router), given as a verdict. PASS when it completes with no pin left without an access
point; FAIL naming each pin it refused; UNKNOWN when it did not complete.

    python -m zith.signoff.pin_access views/zith.lef [cell ...]
"""
from functools import lru_cache
from pathlib import Path

from zith import cli, cost
from zith.pcell import router
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict


def run_pin_access(lef: Path, run_dir: Path, cells: list = None, threads: int = 1,
                   subject: str = None) -> Verdict:
    """OpenROAD's pin access of `cells` (default: every macro) of `lef`; its core-seconds go to
    `subject` (default: the cell when one catalogue cell is checked, else shared)."""
    chosen = list(cells or router.macros(Path(lef).read_text()))
    subject = subject or (cost.owner(chosen[0]) if len(chosen) == 1 else cost.SHARED)
    access = router.pin_access(lef, run_dir, chosen, threads, subject)
    return judge(access.report, ", ".join(chosen))


@lru_cache(maxsize=1)
def openroad_version() -> str:
    done = cost.run(["openroad", "-version"], cost.SHARED, capture_output=True, text=True, check=False)
    return "OpenROAD " + (done.stdout.strip().splitlines() or ["(version unknown)"])[-1]


def judge(report: Path, topcell: str) -> Verdict:
    access = router.read_report(report)
    missing = sorted(access.refused)
    counts = {"pins_without_access": len(missing)}
    detail = "; ".join(f"{cell}/{pin}" for cell, pin in missing)
    if missing:
        return Verdict(FAIL, "OpenROAD pin_access", openroad_version(), topcell, counts, Path(report), detail)
    if not access.complete:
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
