"""Verilog simulation models of the catalogue cells: views/zith.v.

Each cell a Liberty holds gets a module with the kit's conventions (sg13g2_stdcell.v): `timescale,
`celldefine, ports outputs then inputs with no supply pins, the function, and a `specify` block.
The function comes from cell.json: a state-holding cell (`statetable`) is a sequential UDP with
the statetable's rows (hysteresis and reset alike), instanced unnamed and driving the output
through a buf, as the kit's latches are; a combinational cell (`function`) is one continuous
assignment per output, the Liberty expression written with Verilog's operators.

The kit's own models carry zero delays, so there is no kit index point to follow. Ours take each
arc's delay from the tt Liberty at one stated table point, SPECIFY_POINT (spec/limits.json
verilog_specify_point), written to the models' precision (verilog_precision_ns), for every timing group the
Liberty holds, with the arc's timing_sense as the path's polarity (`+=>`, `-=>`). A pin with
side-input cases (timing groups with `sdf_cond`, as the kit writes sg13g2_a21oi_1's B1) gets one
`if (<sdf_cond>)` path per case and an `ifnone` path from the default group (the one without `when`,
the slowest case at every point); any other pin one unconditional path from its one group.

    python -m zith.views.verilog            # writes views/zith.v from views/zith_tt_1p20V_27C.lib

Yosys cannot read UDPs (its read_verilog stops on a `primitive`): synthesis and the flow read the Liberty instead.
"""
import itertools
import math
import re
import subprocess
from collections import Counter
from pathlib import Path

from zith import catalogue, cli, cost, logic, spec
from zith.libertyfile import characterised, read_liberty

VERILOG = catalogue.committed_verilog()
TT_LIBERTY = catalogue.committed_liberty("tt_1p20V_27C")
# (index_1 position, index_2 position) of the Liberty delay tables
SPECIFY_POINT = tuple(spec.value("limits", "verilog_specify_point"))
PRECISION_NS = spec.value("limits", "verilog_precision_ns")
TIMESCALE = f"`timescale 1ns/{PRECISION_NS * 1000:g}ps"
DELAY_DIGITS = round(-math.log10(PRECISION_NS))     # decimals of a delay in ns
ROUNDING_NS = PRECISION_NS / 2                      # the most the writer's rounding moves a delay

def udp_name(cell: str) -> str:
    return f"{cell}_udp"


def resolved(rows: list, inputs: tuple, state: str) -> str:
    """Next state ('0', '1' or 'x') with 0/1/x inputs and state: '0'/'1' when every 0/1 reading of
    the x's agrees (zith.logic.statetable_next), else 'x'."""
    options = [(0, 1) if v == "x" else (int(v),) for v in (*inputs, state)]
    results = {logic.statetable_next(rows, c[:-1], c[-1]) for c in itertools.product(*options)}
    return str(results.pop()) if len(results) == 1 else "x"


def udp_rows(rows: list, n_inputs: int) -> list:
    """UDP table rows (inputs, current, next) covering 0/1/x inputs; rows giving x are left out
    (a UDP gives x where no row matches). A next equal to the current state is written '-'."""
    out = []
    for ins in itertools.product("01x", repeat=n_inputs):
        per_state = {q: resolved(rows, ins, q) for q in "01x"}
        if len(set(per_state.values())) == 1 and per_state["0"] != "x":
            out.append((ins, "?", per_state["0"]))
        elif all(per_state[q] == q for q in "01x"):
            out.append((ins, "?", "-"))
        else:
            for q, nxt in per_state.items():
                if nxt != "x":
                    out.append((ins, q, "-" if nxt == q else nxt))
    return out


def udp_text(cell: dict) -> str:
    st = cell["statetable"]
    ins = [p.lower() for p in st["inputs"]]
    lines = [f"primitive {udp_name(cell['name'])} (q, {', '.join(ins)});",
             "\toutput q;", "\treg q;", f"\tinput {', '.join(ins)};", "",
             "\ttable", f"\t//  {' '.join(ins)} : q : q+"]
    for row_ins, now, nxt in udp_rows(st["rows"], len(ins)):
        lines.append(f"\t\t{' '.join(row_ins)} : {now} : {nxt};")
    lines += ["\tendtable", "endprimitive", ""]
    return "\n".join(lines)


_FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<op>[!&|*+()^']))")
_VERILOG_OP = {"!": "~", "&": "&", "*": "&", "|": "|", "+": "|", "^": "^", "(": "(", ")": ")"}


def verilog_expression(function: str) -> str:
    """A Liberty function ('!((A1&A2&A3)|(B1&B2))', also * + and juxtaposition for AND) as a
    Verilog expression ('~((A1&A2&A3)|(B1&B2))'): the same operators with the same precedence
    (unary not, and, xor, or), so the text maps token by token."""
    out, pos, text = [], 0, function.strip()
    while pos < len(text):
        m = _FUNCTION_TOKEN.match(text, pos)
        if not m or m.group("op") == "'":
            raise ValueError(f"cannot write {text[pos:]!r} (column {pos + 1} of {function!r}) "
                             "as Verilog: postfix ' is not supported, write !")
        token = m.group("name") or _VERILOG_OP[m.group("op")]
        operand_start = m.group("name") or token in ("(", "~")
        if operand_start and out and (out[-1] == ")" or re.fullmatch(r"\w+", out[-1])):
            out.append("&")  # Liberty's juxtaposition 'A B' is A and B
        out.append(token)
        pos = m.end()
    return "".join(out)


def function_lines(cell: dict) -> list:
    """The model's function: a UDP instance driving the output through a buf (statetable), as the
    kit's latches do, or one continuous assignment per output (function)."""
    cell_logic = logic.CellLogic(cell)  # raises on what cell.json cannot say (a statetable of two outputs)
    if cell_logic.sequential:
        st = cell["statetable"]
        wire = f"int_fwire_{st['state']}"
        return [f"\twire {wire};", "",
                f"\t{udp_name(cell['name'])} ({', '.join([wire] + st['inputs'])});",
                f"\tbuf ({cell['outputs'][0]}, {wire});"]
    return [f"\tassign {out} = {verilog_expression(text)};  // {text}"
            for out, text in cell_logic.function_text.items()]


def _arcs(liberty: dict, cell: str):
    """(related_pin, output, timing group) of every timing group of the cell's outputs; a
    related_pin naming several pins ("A B") gives one per pin."""
    for out, pin in liberty["cells"][cell]["pins"].items():
        if pin.get("direction") != "output":
            continue
        for arc in pin["timing"]:
            for related in arc["related_pin"].split():
                yield related, out, arc


def condition_key(text: str) -> str:
    """A condition compared without its spacing: "(A1 == 1'b1 && A2 == 1'b0)" and
    "(A1==1'b1&&A2==1'b0)" are one condition."""
    return re.sub(r"\s+", "", text)


def group_delays(group: dict, point: tuple) -> tuple:
    """(rise_ns, fall_ns) of one timing group at table point `point`; an edge whose table the
    group lacks is None."""
    i, j = point
    return tuple(group["tables"][k]["values"][i][j] if k in group["tables"] else None
                 for k in ("cell_rise", "cell_fall"))


def _group_key(cond):
    return None if cond is None else condition_key(cond)


def arc_groups(liberty: dict, cell: str, point: tuple = SPECIFY_POINT) -> dict:
    """{(related_pin, output): {condition: (rise_ns, fall_ns)}} at `point`, in the Liberty's order:
    condition the group's sdf_cond as written, None for the default group (no `when`). One default
    group per pin pair and each condition once: a Liberty that holds two cannot be one model."""
    found = {}
    for related, out, group in _arcs(liberty, cell):
        cond = group.get("sdf_cond")
        if (cond is None) != (group.get("when") is None):
            raise ValueError(f"{cell} {related}->{out}: a timing group with only one of when and sdf_cond")
        paths = found.setdefault((related, out), {})
        if _group_key(cond) in map(_group_key, paths):
            raise ValueError(f"{cell} {related}->{out}: two timing groups "
                             + ("without when" if cond is None else f"with sdf_cond {cond}"))
        paths[cond] = group_delays(group, point)
    missing = [pair for pair, paths in found.items() if None not in paths]
    if missing:
        raise ValueError(f"{cell}: no default timing group (one without when) for {missing}")
    return found


def arc_delays(liberty: dict, cell: str, point: tuple = SPECIFY_POINT) -> dict:
    """{(related_pin, output): (rise_ns, fall_ns)} of each pin pair's default timing group (the
    slowest side-input case where there are several) at table point `point`; an edge whose table
    the group lacks is None."""
    return {pair: paths[None] for pair, paths in arc_groups(liberty, cell, point).items()}


IFNONE = "ifnone"


def specify_delays(paths: dict) -> dict:
    """{condition: (rise_ns, fall_ns)} of the specify paths of one pin pair from its arc_groups
    entry: without cases the default group's as the unconditional path (condition None); with cases
    each case's under its sdf_cond, an edge the case lacks filled from the default group (a Verilog
    path cannot give one edge of two), and the default group's under IFNONE."""
    default = paths[None]
    cases = {c: tuple(d if v is None else v for v, d in zip(values, default))
             for c, values in paths.items() if c is not None}
    return {**cases, IFNONE: default} if cases else {None: default}


def filled_edges(paths: dict, condition) -> list:
    """The edges ('rise', 'fall') of a case's path that specify_delays took from the default group."""
    if condition in (None, IFNONE):
        return []
    return [e for e, v, d in zip(("rise", "fall"), paths[condition], paths[None]) if v is None and d is not None]


_POLARITY = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}


def arc_senses(liberty: dict, cell: str) -> dict:
    """{(related_pin, output): timing_sense} of the cell's arcs; pairs whose groups disagree are
    non_unate."""
    senses = {}
    for related, out, arc in _arcs(liberty, cell):
        sense = arc.get("timing_sense", "non_unate")
        senses[(related, out)] = sense if senses.get((related, out), sense) == sense else "non_unate"
    return senses


def point_values(liberty: dict, cell: str, point: tuple = SPECIFY_POINT) -> tuple:
    """(input slew, load) at `point` of the cell's first delay table, for the model's comment."""
    for _, _, arc in _arcs(liberty, cell):
        table = arc["tables"].get("cell_rise") or arc["tables"]["cell_fall"]
        return table["index_1"][point[0]], table["index_2"][point[1]]
    raise ValueError(f"cell {cell} has no timing arcs in the Liberty")


def ns(value: float) -> str:
    return f"{value:.{DELAY_DIGITS}f}"


def path_head(pin: str, out: str, sense: str, condition=None) -> str:
    """'(A1 -=> Y)' with the Liberty's timing_sense as the polarity (+ positive, - negative, none
    for non_unate), behind 'if <condition> ' (a case's sdf_cond) or 'ifnone ' (IFNONE)."""
    path = f"({pin} {_POLARITY[sense]}=> {out})"
    if condition is None:
        return path
    if condition == IFNONE:
        return f"{IFNONE} {path}"
    return f"if {parenthesised(condition)} {path}"


def parenthesised(text: str) -> str:
    """`text` as the one parenthesised expression Verilog's `if` takes: as it stands when its first
    parenthesis closes at its end (the kit's sdf_cond), else in parentheses."""
    depth = 0
    for k, c in enumerate(text):
        depth += {"(": 1, ")": -1}.get(c, 0)
        if depth == 0:
            return text if text.startswith("(") and k == len(text) - 1 else f"({text})"
    return f"({text})"


def path_line(pin: str, out: str, delays: tuple, sense: str, condition=None, filled=()) -> str:
    """A specify path: '(A1 -=> Y) = (rise, fall);' (path_head for the condition); an arc with one
    edge's table only gives that delay to both edges ('= d;'), as Verilog reads a single delay. A
    case's edge taken from the default group (filled) is said in a comment."""
    line = f"\t\t{path_head(pin, out, sense, condition)} = "
    present = [d for d in delays if d is not None]
    if len(present) == 2:
        line += f"({ns(delays[0])}, {ns(delays[1])});"
    elif len(present) == 1:
        line += f"{ns(present[0])};"
    else:
        raise ValueError(f"arc {pin} -> {out} has neither cell_rise nor cell_fall")
    if filled:
        line += (f"  // {' and '.join(filled)}: the default group's, the case's group has no "
                 f"{' or '.join(filled)} table")
    return line


CASES_NOTE = ("\t// An input with side-input cases: one `if (<sdf_cond>)` path per case timing group, "
              "`ifnone` from the default group (the slowest case at every point).")


def pair_lines(pin: str, out: str, paths: dict, sense: str) -> list:
    """The specify paths of one pin pair from its arc_groups entry."""
    return [path_line(pin, out, delays, sense, cond, filled_edges(paths, cond))
            for cond, delays in specify_delays(paths).items()]


def module_text(cell: dict, groups: dict, senses: dict, where: str) -> str:
    """The module of one cell; groups as arc_groups gives them."""
    outs, ins = cell["outputs"], cell["inputs"]
    cases = any(len(paths) > 1 for paths in groups.values())
    lines = [TIMESCALE, "`celldefine",
             f"// {cell['name']}: {cell['description']}",
             f"module {cell['name']} ({', '.join(outs + ins)});", "",
             f"\toutput {', '.join(outs)};", f"\tinput {', '.join(ins)};", "",
             "\t// Function", *function_lines(cell), "",
             f"\t// Timing: {where}", *([CASES_NOTE] if cases else []), "\tspecify"]
    order = {p: k for k, p in enumerate(outs + ins)}
    for pin, out in sorted(groups, key=lambda key: (order.get(key[1], 0), order.get(key[0], 0))):
        lines += pair_lines(pin, out, groups[(pin, out)], senses[(pin, out)])
    lines += ["\tendspecify", "", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def verilog_text(liberty_path: Path = TT_LIBERTY) -> str:
    liberty = read_liberty(liberty_path)
    parts = [f"// Zith cells: Verilog models. Written by zith.views.verilog from "
             f"{Path(liberty_path).name}; do not edit.", ""]
    for name in characterised(liberty):
        cell = catalogue.cell(name)
        slew, load = point_values(liberty, name)
        where = (f"cell_rise/cell_fall of {Path(liberty_path).name} at index point "
                 f"{SPECIFY_POINT} (input slew {slew:g} ns, load {load:g} pF)")
        if "statetable" in cell:
            parts.append(TIMESCALE)
            parts.append(udp_text(cell))
        parts.append(module_text(cell, arc_groups(liberty, name), arc_senses(liberty, name), where))
    return "\n".join(parts)


_PATH = re.compile(r"\s*(?:if\s*(?P<cond>\(.*\))\s*|(?P<ifnone>ifnone)\s+)?"
                   r"\(\s*(?P<pin>\w+)\s*(?P<polarity>[+-]?)=>\s*(?P<out>\w+)\s*\)\s*=\s*"
                   r"(?:\(\s*(?P<rise>[-0-9.]+)\s*,\s*(?P<fall>[-0-9.]+)\s*\)|(?P<both>[-0-9.]+))\s*;")


def path_condition(m: re.Match):
    """The condition of a matched specify path: condition_key of an `if`'s expression, IFNONE, or
    None for an unconditional path."""
    if m.group("cond"):
        return condition_key(m.group("cond"))
    return IFNONE if m.group("ifnone") else None


def _path_lines(verilog: str):
    """(key, (rise_ns, fall_ns, polarity)) of every specify path line of a model, in order."""
    module = None
    for line in verilog.splitlines():
        m = re.match(r"\s*module\s+(\w+)", line)
        if m:
            module = m.group(1)
        m = _PATH.match(line)
        if m and module:
            rise, fall = (m.group("rise"), m.group("fall")) if m.group("rise") else (m.group("both"),) * 2
            yield (module, m.group("pin"), m.group("out"), path_condition(m)), (float(rise), float(fall),
                                                                                m.group("polarity"))


def specify_paths(verilog: str) -> dict:
    """{(module, input, output, condition): (rise_ns, fall_ns, polarity '+', '-' or '')} read back
    from the specify lines of a model (condition as path_condition gives it; '= d;' gives d for
    both edges; of a path given twice, the last)."""
    return dict(_path_lines(verilog))


def repeated_paths(verilog: str) -> list:
    """The keys of specify_paths that the model gives more than once (a simulator takes one of them)."""
    counts = Counter(key for key, _ in _path_lines(verilog))
    return sorted((key for key, n in counts.items() if n > 1), key=_sort_key)


def write_verilog(path: Path = VERILOG, liberty_path: Path = TT_LIBERTY) -> Path:
    path = Path(path)
    text = verilog_text(liberty_path)      # before any folder is made: a failed run leaves none
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def testbench_text(cell: dict, vectors: list, step_ns: float) -> str:
    """A testbench that applies each row of `vectors` ({pin: 0/1}) for step_ns and prints the
    outputs at the end of the step as 'step <k> <out>=<value> ...'."""
    ins, outs = cell["inputs"], cell["outputs"]
    lines = [TIMESCALE, "module tb;", f"\treg {', '.join(ins)};", f"\twire {', '.join(outs)};",
             f"\t{cell['name']} dut (" + ", ".join(f".{p}({p})" for p in outs + ins) + ");",
             "\tinitial begin"]
    shown = " ".join(f"{o}=%b" for o in outs)
    for k, row in enumerate(vectors):
        lines.append("\t\t" + " ".join(f"{p} = 1'b{row[p]};" for p in ins))
        lines.append(f"\t\t#{step_ns:g} $display(\"step {k} {shown}\", {', '.join(outs)});")
    lines += ["\t\t$finish;", "\tend", "endmodule", ""]
    return "\n".join(lines)


def compile_and_run(sources: list, run_dir: Path, top: str = None,
                    subject: str = cost.SHARED) -> subprocess.CompletedProcess:
    """Compile `sources` (`iverilog -gspecify`, top module `top` if given) into run_dir/tb.vvp and run
    it with vvp; compiler and simulator output are kept in run_dir (iverilog.txt, vvp.txt), their
    core-seconds go to `subject` (a cell or design). Raises when the compiler fails; the simulation is
    returned whatever its exit code: judge its printed output."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-gspecify", "-o", "tb.vvp"] + (["-s", top] if top else [])
    compile_ = cost.run(command + [str(Path(s).resolve()) for s in sources], subject,
                        cwd=run_dir, capture_output=True, text=True)
    (run_dir / "iverilog.txt").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise RuntimeError(f"iverilog failed on {[str(s) for s in sources]}: {compile_.stderr.strip()[:2000]}")
    sim = cost.run(["vvp", "-n", "tb.vvp"], subject, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "vvp.txt").write_text(sim.stdout + sim.stderr)
    return sim


def run_icarus(model: Path, testbench: str, run_dir: Path, subject: str = cost.SHARED) -> list:
    """Compile `testbench` with the model (`iverilog -gspecify`), run it, and return the printed
    'step ...' lines; compiler and simulator output are kept in run_dir, the core-seconds charged to
    `subject` (the cell the testbench drives)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tb.v").write_text(testbench)
    sim = compile_and_run([run_dir / "tb.v", model], run_dir, subject=subject)
    if sim.returncode != 0:
        raise RuntimeError(f"vvp failed: {sim.stderr.strip()[:2000]}")
    return [l for l in sim.stdout.splitlines() if l.startswith("step ")]


def expected_paths(liberty: dict, name: str, point: tuple = SPECIFY_POINT) -> dict:
    """{(module, input, output, condition): (rise_ns, fall_ns)} the model of cell `name` must hold:
    specify_delays of each pin pair, conditions as specify_paths reads them back."""
    key = lambda c: c if c in (None, IFNONE) else condition_key(parenthesised(c))
    return {(name, pin, out, key(cond)): delays
            for (pin, out), paths in arc_groups(liberty, name, point).items()
            for cond, delays in specify_delays(paths).items()}


def _sort_key(key: tuple) -> tuple:
    return tuple("" if part is None else part for part in key)


def specify_mismatches(verilog: str, liberty: dict, point: tuple = SPECIFY_POINT) -> list:
    """Differences between a model's specify paths and the Liberty's timing groups at `point`
    (expected_paths): one text per path that the model gives more than once, that is missing on
    either side (a condition changed to one the Liberty lacks is both), whose polarity is not the Liberty's timing_sense, or whose delay differs by more than
    the model's rounding (ROUNDING_NS) on an edge it has."""
    tolerance = ROUNDING_NS + 1e-9
    written = specify_paths(verilog)
    problems = [f"{key}: given more than once in Verilog" for key in repeated_paths(verilog)]
    for name in characterised(liberty):
        want = expected_paths(liberty, name, point)
        senses = arc_senses(liberty, name)
        for key in sorted(set(want) | {k for k in written if k[0] == name}, key=_sort_key):
            if key not in want or key not in written:
                problems.append(f"{key}: in {'Verilog' if key in written else 'Liberty'} only")
                continue
            sense = senses[key[1:3]]
            if written[key][2] != _POLARITY[sense]:
                problems.append(f"{key}: Verilog polarity {written[key][2] or 'none'!r}, Liberty {sense}")
            for edge, w, l in zip(("rise", "fall"), written[key][:2], want[key]):
                if l is not None and abs(w - l) > tolerance:
                    problems.append(f"{key} {edge}: Verilog {w} ns, Liberty {l:.6g} ns")
    return problems


def main(argv=None) -> int:
    parser = cli.ArgumentParser(prog="python -m zith.views.verilog",
                                     description="Write the Verilog models of the catalogue cells.")
    parser.add_argument("out", type=Path, help="the Verilog file to write")
    parser.add_argument("liberty", type=Path, help="the Liberty whose delays go into the specify blocks")
    args = parser.parse_args(argv)
    print(f"wrote {write_verilog(args.out, args.liberty)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
