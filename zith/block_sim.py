"""A block's gate-level Verilog in a self-checking Icarus testbench, judged from the summary line it prints.

The testbench's contract (block/ncl_add4/ncl_add4_tb.v keeps it): exactly one line
    <top>: tokens=<n> expected=<n> errors=<n> err_<check>=<n> ... [<name>=<n> ...] first=<check|none> PASS|FAIL
where errors is the sum of the err_* counts, and if it prints both max_in_flight and bound, the first
must not exceed the second. PASS is given only when the line says PASS and all of that holds; a missing
or doubled line is UNKNOWN, whatever vvp's exit code.

The design and the cell models come in as paths; `cell_models()` gives the kit's standard-cell models
and ours (views/zith.v).

    python -m zith.block_sim TESTBENCH RUN_DIR DESIGN.v [MODEL.v ...] [--top TOP]
"""
import re
from functools import lru_cache
from pathlib import Path

from zith import cli, cost, kit
from zith.signoff.verdict import FAIL, PASS, UNKNOWN, Verdict
from zith.views import verilog

TOOL = "icarus"
_FIELD = re.compile(r"(\w+)=(\S+)")


def cell_models() -> list:
    """The Verilog models a block of kit cells and ours needs: the kit's, then views/zith.v."""
    return [kit.stdcell("verilog", "sg13g2_stdcell.v"), verilog.VERILOG]


@lru_cache(maxsize=None)
def icarus_version() -> str:
    out = cost.run(["iverilog", "-V"], cost.SHARED, capture_output=True, text=True).stdout
    return out.splitlines()[0].strip() if out else "unknown"


def summary_lines(output: str, top: str) -> list:
    return [l.strip() for l in output.splitlines()
            if l.startswith(f"{top}: tokens=") and re.search(r"\b(PASS|FAIL)\s*$", l)]


def error_lines(output: str, top: str) -> list:
    return [l.strip() for l in output.splitlines() if l.startswith(f"{top}: error ")]


def summary_fields(line: str) -> dict:
    """'top: tokens=512 ... first=none PASS' -> {'tokens': 512, ..., 'first': 'none', 'status': 'PASS'}
    (numbers as int, the rest as text)."""
    fields = {k: int(v) if re.fullmatch(r"-?\d+", v) else v for k, v in _FIELD.findall(line)}
    fields["status"] = line.split()[-1]
    return fields


def contract_breaches(fields: dict) -> list:
    """What in a summary contradicts a PASS: missing counts, errors, a sum that does not add up."""
    problems = [f"no {k}" for k in ("tokens", "expected", "errors") if not isinstance(fields.get(k), int)]
    if problems:
        return problems
    checks = {k: v for k, v in fields.items() if k.startswith("err_")}
    if not checks:
        problems.append("no err_* counts")
    if fields["errors"] != sum(checks.values()):
        problems.append(f"errors={fields['errors']} but the err_* counts add up to {sum(checks.values())}")
    problems += [f"{k}={v}" for k, v in sorted(checks.items()) if v]
    if fields["errors"]:
        problems.append(f"errors={fields['errors']}")
    if fields["tokens"] != fields["expected"]:
        problems.append(f"tokens={fields['tokens']} of expected={fields['expected']}")
    if isinstance(fields.get("max_in_flight"), int) and isinstance(fields.get("bound"), int) \
            and fields["max_in_flight"] > fields["bound"]:
        problems.append(f"max_in_flight={fields['max_in_flight']} over bound={fields['bound']}")
    return problems


def judge(output: str, returncode: int, top: str, report: Path = None) -> Verdict:
    """The verdict on a testbench run from what it printed; the exit code only makes a PASS UNKNOWN."""
    lines = summary_lines(output, top)
    errors = error_lines(output, top)

    def verdict(status, counts=None, detail=""):
        return Verdict(status, TOOL, icarus_version(), top, counts or {}, report, detail)

    if len(lines) != 1:
        return verdict(UNKNOWN, detail=f"{len(lines)} summary lines from {top} (vvp exit {returncode})")
    fields = summary_fields(lines[0])
    counts = {k: v for k, v in fields.items() if isinstance(v, int)}
    problems = contract_breaches(fields)
    first_error = f"; first error: {errors[0]}" if errors else ""
    if fields["status"] == FAIL or problems:
        why = "; ".join(problems) if problems else "the testbench says FAIL"
        if fields["status"] == PASS:
            why = f"the testbench says PASS but {why}"
        return verdict(FAIL, counts, f"first={fields.get('first', '?')}: {why}{first_error}")
    if returncode != 0:
        return verdict(UNKNOWN, counts, f"the summary says PASS but vvp exited {returncode}")
    return verdict(PASS, counts, lines[0])


def simulate(testbench: Path, design: list, run_dir: Path, top: str = None,
             subject: str = cost.SHARED) -> Verdict:
    """Compile and run `testbench` with the design and model files `design` (paths; the design's cells
    must be among them) in run_dir, and judge it. `top` defaults to the testbench file's stem; the
    core-seconds go to `subject` (the design)."""
    top = top or Path(testbench).stem
    sim = verilog.compile_and_run([testbench, *design], run_dir, top, subject)
    return judge(sim.stdout, sim.returncode, top, Path(run_dir) / "vvp.txt")


def main(argv=None) -> int:
    parser = cli.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("testbench", type=Path)
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("design", type=Path, nargs="+", help="the block's Verilog, then any models")
    parser.add_argument("--top")
    parser.add_argument("--no-cell-models", action="store_true", help="do not add cell_models()")
    args = parser.parse_args(argv)
    files = args.design + ([] if args.no_cell_models else cell_models())
    # a testbench of block/<design>/ is that design's
    result = simulate(args.testbench, files, args.run_dir, args.top,
                      cost.owner(args.testbench.resolve().parent.name))
    print(result)
    return 0 if result.ok else 1


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
