"""Every committed view read by the tools that read it, in seconds, before any stage builds on it.

    python -m zith.views.readable [files...]

Default: views/zith_*.lib, views/zith.lef and views/zith.v. A Liberty (.lib) goes through the project's
reader (zith.libertyfile.read_liberty) and OpenSTA's `read_liberty`; a LEF (.lef) through klayout.db,
after the kit's tech LEF, and through a check of its MACRO/END pairs and its END LIBRARY (klayout.db reads a
LEF without END LIBRARY, or one with no macro at all, without a word); a Verilog (.v) through
`iverilog -gspecify`.

Every problem is one line on stdout, `<file>:<line>: <tool>: <message>`, and the exit status is 1 when
there is any. Line 0 stands for the file as a whole: it is missing or empty, a tool is not on PATH,
crashed or ran out of time, or a tool printed a line that names no line of the file. Every line a tool
prints is classified: the lines it prints on a good file are accepted, a located message is a problem, and
any other line is a problem of its own. When all is well, one line says what was read. The tools run in
one folder under build/readable/, removed at the end.
"""
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from zith import catalogue, cli, cost, kit, spec
from zith.catalogue import BUILD, ROOT
from zith import libertyfile

TIMEOUT_S = spec.value("ci", "view_tool_timeout_s")
READER = "zith.libertyfile"
OURS = "zith.views.readable"
STA_MARK = "zith.views.readable: read"

# OpenSTA: "Error: 164 <file> line 12, syntax error", "Warning 1245: <file> line 826, unknown ..."
_STA_LOCATED = re.compile(r"^(?P<kind>Error|Warning):? ?(?P<code>\d+)?:? (?P<file>.+) line (?P<line>\d+), "
                          r"(?P<message>.*)$")
# klayout.db: "Expected token: x (inside MACRO) (line=335, cell=x, file=zith.lef) in Layout.read"
_KLAYOUT_LOCATED = re.compile(r"^(?P<message>.*) \(line=(?P<line>\d+), cell=[^,]*, file=(?P<file>.*)\)"
                              r"(?: in Layout\.read)?$")
# iverilog: "<file>:12: syntax error", "<file>:34: errors in UDP table"
_IVERILOG_LOCATED = re.compile(r"^(?P<file>.+?):(?P<line>\d+): ?(?P<message>.*)$")
# what iverilog adds after located errors; alone they are problems of their own
_IVERILOG_TRAILERS = re.compile(r"^(I give up\.|\d+ error\(s\) during elaboration\.|Elaboration failed)$")

# run in a child so that whatever klayout prints, on either stream, is read line by line with the rest
_KLAYOUT_SCRIPT = '''\
import sys
import klayout.db as db
options = db.LoadLayoutOptions()
config = options.lefdef_config
config.lef_files = [sys.argv[1]]
options.lefdef_config = config
layout = db.Layout()
try:
    layout.read(sys.argv[2], options)
except RuntimeError as err:
    print("error:", " ".join(str(err).split()))
    sys.exit(1)
print("macros:", " ".join(sorted(c.name for c in layout.each_cell())))
'''


def default_views() -> list:
    return catalogue.committed_libraries() + [catalogue.committed_lef(), catalogue.committed_verilog()]


class _Report:
    """The problems of one file, as `<file>:<line>: <tool>: <message>` lines."""

    def __init__(self, shown: str):
        self.shown, self.lines = shown, []

    def add(self, line, tool: str, message: str):
        self.lines.append(f"{self.shown}:{line or 0}: {tool}: {' '.join(str(message).split())}")


def _end_line(text: str) -> int:
    """The line the text ends on, as OpenSTA counts it (a last newline opens one more line)."""
    return text.count("\n") + 1


def _run(args: list, folder: Path, tool: str, report: _Report):
    """(exit code, output lines) of the tool, or None after a problem line when it did not run to an end."""
    try:
        done = cost.run([str(a) for a in args], cost.SHARED, cwd=folder, capture_output=True, text=True,
                        timeout=TIMEOUT_S)
    except FileNotFoundError:
        report.add(0, tool, f"{args[0]} is not on PATH")
        return None
    except subprocess.TimeoutExpired:
        report.add(0, tool, f"no answer in {TIMEOUT_S} s")
        return None
    if done.returncode < 0:
        report.add(0, tool, f"killed by signal {-done.returncode}")
    return done.returncode, (done.stdout + done.stderr).splitlines()


# ------------------------------------------------------------------ Liberty

def _liberty_reader(path: Path, report: _Report):
    """The cell count our reader finds, or None after its problem line."""
    try:
        return len(libertyfile.read_liberty(path)["cells"])
    except libertyfile.LibertyError as err:
        report.add(err.line, READER, str(err).removeprefix(f"line {err.line}: "))
    except Exception as err:  # the reader's own failure on this text is a finding, not a crash of the check
        report.add(0, READER, f"{type(err).__name__}: {err}")
    return None


def _sta(path: Path, folder: Path, report: _Report, cells) -> int:
    """OpenSTA's read_liberty; the cell count it read, or None."""
    script = folder / f"{path.name}.sta.tcl"
    script.write_text(f"read_liberty {{{path}}}\n"
                      f"puts \"{STA_MARK} [llength [get_lib_cells */*]] cells\"\nexit\n")
    ran = _run(["sta", "-no_init", "-no_splash", "-exit", script], folder, "sta", report)
    if ran is None:
        return None
    rc, lines = ran
    before, read = len(report.lines), None
    for text in lines:
        located = _STA_LOCATED.match(text)
        mark = re.fullmatch(rf"{re.escape(STA_MARK)} (\d+) cells", text)
        if not text.strip():
            continue
        if mark:
            read = int(mark.group(1))
        elif located and Path(located["file"]) == path:
            code = f" {located['code']}" if located["code"] else ""
            report.add(int(located["line"]), "sta", f"{located['kind']}{code}: {located['message']}")
        else:
            report.add(0, "sta", f"unparsed output: {text}" if not re.match(r"(Error|Warning)\b", text)
                       else text)
    if len(report.lines) == before:
        if rc != 0:
            report.add(0, "sta", f"exit code {rc} without a message")
        elif read is None:
            report.add(0, "sta", "the script did not reach its end")
        elif read == 0 or (cells is not None and read != cells):
            report.add(0, "sta", f"read {read} cells, the project's reader {cells}")
    return read


def _liberty(path: Path, folder: Path, report: _Report) -> str:
    cells = _liberty_reader(path, report)
    read = _sta(path, folder, report, cells)
    return f"{cells if cells is not None else '?'} cells ({READER}), {read if read is not None else '?'} (sta)"


# ------------------------------------------------------------------ LEF

def lef_structure(text: str, report: _Report) -> dict:
    """MACRO name -> its line, after a problem line for each MACRO without its END and for a missing
    END LIBRARY."""
    macros, open_macro, ended = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            if open_macro:
                report.add(number, OURS, f"MACRO {words[1]} begins inside MACRO {open_macro[0]} "
                                         f"(line {open_macro[1]}): END {open_macro[0]} is missing")
            open_macro = (words[1], number)
            macros[words[1]] = number
        elif words[0] == "END" and len(words) > 1:
            if open_macro and words[1] == open_macro[0]:
                open_macro = None
            elif words[1] == "LIBRARY":
                if open_macro:
                    report.add(number, OURS, f"END LIBRARY inside MACRO {open_macro[0]} "
                                             f"(line {open_macro[1]}): END {open_macro[0]} is missing")
                    open_macro = None
                ended = True
    if open_macro:
        report.add(_end_line(text), OURS, f"the text ends inside MACRO {open_macro[0]} (line {open_macro[1]})")
    if not macros:
        report.add(0, OURS, "no MACRO")
    if not ended:
        report.add(_end_line(text), OURS, "the text ends without END LIBRARY")
    return macros


def _klayout(path: Path, folder: Path, report: _Report, macros: dict):
    """The macros klayout.db read, or None."""
    try:
        tech = kit.tech_lef()
    except kit.NoKit as err:
        report.add(0, "klayout.db", str(err))
        return None
    script = folder / "klayout_lef.py"
    script.write_text(_KLAYOUT_SCRIPT)
    ran = _run([sys.executable, script, tech, path], folder, "klayout.db", report)
    if ran is None:
        return None
    rc, lines = ran
    before, read = len(report.lines), None
    for text in lines:
        if not text.strip():
            continue
        if text.startswith("macros:"):
            read = text.split()[1:]
            continue
        located = _KLAYOUT_LOCATED.match(text.removeprefix("error: "))
        if text.startswith("error: ") and located and located["file"] == path.name:
            report.add(int(located["line"]), "klayout.db", located["message"])
        else:
            report.add(0, "klayout.db", text if text.startswith("error: ") else f"unparsed output: {text}")
    if len(report.lines) == before:
        if rc != 0 or read is None:
            report.add(0, "klayout.db", f"exit code {rc} without a message")
        else:
            for name, line in macros.items():
                if name not in read:
                    report.add(line, "klayout.db", f"MACRO {name} was not read")
    return read


def _lef(path: Path, folder: Path, report: _Report) -> str:
    macros = lef_structure(path.read_text(errors="replace"), report)
    read = _klayout(path, folder, report, macros)
    return f"{len(read) if read is not None else '?'} macros (klayout.db)"


# ------------------------------------------------------------------ Verilog

def _iverilog(path: Path, folder: Path, report: _Report) -> str:
    ran = _run(["iverilog", "-gspecify", "-o", folder / f"{path.name}.vvp", path], folder, "iverilog", report)
    if ran is None:
        return "? (iverilog)"
    rc, lines = ran
    before, trailers = len(report.lines), []
    for text in lines:
        if not text.strip():
            continue
        located = _IVERILOG_LOCATED.match(text)
        if located and Path(located["file"]) == path:
            report.add(int(located["line"]), "iverilog", located["message"])
        elif _IVERILOG_TRAILERS.match(text):
            trailers.append(text)
        else:
            report.add(0, "iverilog", f"unparsed output: {text}")
    if len(report.lines) == before and (rc != 0 or trailers):
        report.add(0, "iverilog", f"exit code {rc}: {' '.join(trailers) or 'without a message'}")
    return "compiled (iverilog)"


# ------------------------------------------------------------------ all

_KINDS = {".lib": _liberty, ".lef": _lef, ".v": _iverilog}


def check(paths, shown=None) -> tuple:
    """(problem lines, what was read per file) for the views at `paths`, shown under the names `shown`
    (default: the paths as given)."""
    shown = [str(p) for p in paths] if shown is None else list(shown)
    problems, read = [], []
    (BUILD / "readable").mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=BUILD / "readable"))
    try:
        for path, name in zip(paths, shown):
            report, path = _Report(name), Path(path).resolve()
            kind = _KINDS.get(path.suffix)
            if kind is None:
                report.add(0, OURS, f"not a view this check reads (.lib, .lef, .v): {path.suffix or 'no suffix'}")
            elif not path.is_file():
                report.add(0, OURS, "missing")
            elif path.stat().st_size == 0:
                report.add(0, OURS, "empty (0 bytes)")
            else:
                read.append(f"{name}: {kind(path, folder, report)}")
            problems += report.lines
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return problems, read


def main(argv=None) -> int:
    ap = cli.ArgumentParser(description="Read every committed view with the tools that read it.")
    ap.add_argument("files", nargs="*", type=Path,
                    help="views to read (default: views/zith_*.lib, views/zith.lef, views/zith.v)")
    args = ap.parse_args(argv)
    if args.files:
        paths, shown = args.files, None
    else:
        paths = default_views()
        shown = [str(p.relative_to(ROOT)) for p in paths]
    problems, read = check(paths, shown)
    for line in problems:
        print(line)
    if problems:
        return 1
    print(f"read {len(read)} views: " + "; ".join(read))
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
