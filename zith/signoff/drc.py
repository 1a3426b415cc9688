"""DRC with the kit's run_drc.py: the full default decks (main and maximal), density left out.

Judged from the .lyrdb reports, never from the exit code. A run is complete only when every deck's
log says it finished and the report names our top cell.
"""
from pathlib import Path

import klayout.rdb as rdb

from zith import catalogue, cli, cost, kit
from zith.signoff import klayout_version, remove_stale, run_folder, run_kit_script, verdict_main
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict

TOOL = "DRC"
DECKS = ("main", "sg13g2_maximal")   # what run_drc.py runs by default besides density


def run_drc(gds: Path, topcell: str, run_dir: Path, cores: int = 1, subject: str = None) -> Verdict:
    """The kit's DRC of `topcell`; its core-seconds go to `subject` (default: the top cell when it is
    a catalogue cell or a design, else shared)."""
    script = kit.run_drc_py()
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    remove_stale(run_dir, "*.lyrdb", "*.log")
    args = [f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
            "--no_density", "--mp=1", f"--density_thr={int(cores)}"]
    code = run_kit_script(script, args, run_dir, "run_drc.out", subject or cost.owner(topcell))
    return judge_drc(run_dir, topcell, note=f"run_drc.py exit code {code} (not trusted)")


def judge_drc(run_dir: Path, topcell: str, note: str = "") -> Verdict:
    """The verdict from the reports and deck logs found in run_dir."""
    run_dir = Path(run_dir)
    reports = sorted(run_dir.glob("*.lyrdb"))

    def unknown(why, report=None):
        return Verdict(UNKNOWN, TOOL, klayout_version(), topcell, {}, report, "; ".join(filter(None, [why, note])))

    if not reports:
        return unknown(f"no .lyrdb report in {run_dir}")
    unfinished = [deck for deck in DECKS if not _deck_finished(run_dir, deck)]
    if unfinished:
        return unknown(f"deck(s) {', '.join(unfinished)} did not report completion", reports[0])
    counts = {}
    for report in reports:
        problem = _unusable_report(report, topcell)
        if problem:
            return unknown(problem, report)
        for rule, n in violations_per_rule(report).items():
            counts[rule] = counts.get(rule, 0) + n
    status = FAIL if any(counts.values()) else PASS
    return Verdict(status, TOOL, klayout_version(), topcell, counts, reports[0], note)


def violations_per_rule(report: Path) -> dict:
    """rule name (unquoted) -> number of items, for the rules with items."""
    db = _load(report)
    counts = {}
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name().strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def _load(report: Path) -> rdb.ReportDatabase:
    db = rdb.ReportDatabase("")
    db.load(str(report))
    return db


def _unusable_report(report: Path, topcell: str) -> str:
    if report.stat().st_size == 0:
        return f"empty report {report.name}"
    try:
        db = _load(report)
    except Exception as err:   # KLayout raises RuntimeError with the parser's message
        return f"unreadable report {report.name}: {err}"
    if db.top_cell_name != topcell:
        return f"report {report.name} is for top cell {db.top_cell_name!r}, not {topcell!r}"
    if not any(True for _ in db.each_category()):
        return f"report {report.name} lists no rules"
    return ""


def _deck_finished(run_dir: Path, deck: str) -> bool:
    return any("completed in" in log.read_text(errors="replace")
               for log in run_dir.glob(f"*_{deck}.log"))


def main(argv=None) -> int:
    return verdict_main(lambda name, cores: run_drc(catalogue.gds(name), name, run_folder("drc", name), cores),
               argv, __doc__)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
