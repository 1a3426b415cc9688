"""The one ngspice runner of the project: it runs the decks it is given (zith.char.deck writes the
characteriser's) and composes none.

Each run gets its own folder holding a `.spiceinit` (absolute OSDI paths, one thread), the deck and
ngspice's log. Results are the `.meas`/`meas` values whose names start with `zm_`, parsed from the log;
files the deck writes (`wrdata`) stay in the folder for the caller. Every run's core-seconds go to the
cost ledger (zith.cost) under the subject the caller names.

    values = run(deck_text, run_folder("mine", "inv"))     # {'zm_delay': 1.2e-11, ...}
"""
import re
from pathlib import Path

from zith import cost, kit, pool, ZithError
from zith.catalogue import BUILD
from zith.files import write_aside

MEASURE_PREFIX = "zm_"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
LOG_TAIL_LINES = 40


class NgspiceError(ZithError, RuntimeError):
    """ngspice failed, or a measurement asked for did not come back."""


def spiceinit_text() -> str:
    osdi = kit.osdi_dir()
    lines = ["* written by zith.char.ngspice: absolute OSDI paths, one thread",
             "set num_threads=1"]
    for name in OSDI_FILES:
        lines.append(f"osdi '{osdi / name}'")
    return "\n".join(lines) + "\n"


def run_folder(*parts: str) -> Path:
    """build/char/<parts...>, created."""
    path = BUILD.joinpath("char", *parts)
    path.mkdir(parents=True, exist_ok=True)
    return path


def _tail(text: str) -> str:
    return "\n".join(text.splitlines()[-LOG_TAIL_LINES:])


def parse_measures(log: str) -> dict:
    """{name: value} for every 'zm_* = value' line, and the names ngspice reported as failed."""
    values = {}
    for m in re.finditer(rf"^\s*({MEASURE_PREFIX}\w+)\s*=\s*([-+0-9.eE]+|nan|inf)", log, re.M | re.I):
        values[m.group(1).lower()] = float(m.group(2))
    return values


def failed_measures(log: str) -> list:
    return [m.group(1).lower() for m in
            re.finditer(rf"meas\w*\s+\w+\s+({MEASURE_PREFIX}\w+)\b.*failed", log, re.I)]


def run(deck: str, folder: Path, name: str = "deck", expect=None, lenient: bool = False,
        subject: str = cost.SHARED) -> dict:
    """Run `deck` with `ngspice -b` in `folder`; return its zm_* measurements. The run's
    core-seconds are charged to `subject` (a cell) in the cost ledger.

    Raises NgspiceError (with the log tail) when ngspice exits non-zero, reports an error, a zm_
    measurement fails, or a name in `expect` is missing. `lenient` lets failed measurements (and
    the errors they print) pass as missing values, for callers that judge the waveforms first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_aside(folder / ".spiceinit", lambda part: part.write_text(spiceinit_text()))
    deck_path = folder / f"{name}.cir"
    if not deck.rstrip().lower().endswith(".end"):
        deck = deck.rstrip() + "\n.end\n"
    deck_path.write_text(deck)
    proc = cost.run(["ngspice", "-b", deck_path.name], subject, cwd=folder,
                    capture_output=True, text=True)
    log = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [l for l in proc.stderr.splitlines() if l.strip().lower().startswith("error")
              and not (lenient and l.strip().lower().startswith("error: measure"))]
    failed = [] if lenient else failed_measures(log)
    values = parse_measures(proc.stdout)
    missing = [] if lenient else [k for k in (expect or ()) if k.lower() not in values]
    if proc.returncode != 0 or errors or failed or missing:
        raise NgspiceError(
            f"ngspice run {deck_path} failed (rc={proc.returncode}; errors={errors[:3]}; "
            f"failed measures={failed[:5]}; missing={missing[:5]}); log tail:\n{_tail(log)}")
    return values


def run_many(jobs: list, processes: int = None) -> list:
    """Run [(deck, folder, name[, expect[, lenient[, subject]]]), ...] (run()'s arguments) with at
    most `processes` (default: the cores this process may use) ngspice at once; results in order."""
    return pool.in_parallel(run, jobs, processes)
