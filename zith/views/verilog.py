"""Verilog simulation models of the catalogue cells: views/zith.v.

Each cell is a sequential UDP made from the cell's statetable (cell.json) plus a module with the
kit's conventions (sg13g2_stdcell.v): `timescale, `celldefine, ports outputs then inputs with no
supply pins, an unnamed UDP instance driving the output through a buf, and a `specify` block.

The kit's own models carry zero delays, so there is no kit index point to follow. Ours take each
arc's delay from the tt Liberty at one stated table point, SPECIFY_POINT.

    python -m zith.views.verilog            # writes views/zith.v from views/zith_tt_1p20V_27C.lib

Yosys cannot read UDPs: synthesis and the flow read the Liberty instead (KIT_NOTES §4).
"""
import itertools
import re
import subprocess
import sys
from pathlib import Path

from zith import catalogue
from zith.views.liberty import characterised, read_liberty

VERILOG = catalogue.ROOT / "views" / "zith.v"
TT_LIBERTY = catalogue.ROOT / "views" / "zith_tt_1p20V_27C.lib"
# (index_1 position, index_2 position) of the Liberty delay tables: the second input slew
# (0.0966 ns in the kit's template, the edge of a _1 driver) and the second load (0.0234 pF, a
# few fanouts with their wire); the first load (1 fF) is below any real net.
SPECIFY_POINT = (1, 1)
TIMESCALE = "`timescale 1ns/1ps"
DELAY_DIGITS = 3            # ns to 1 ps, the timescale's precision

_LEVEL = {"L": "0", "H": "1"}


def udp_name(cell: str) -> str:
    return f"{cell}_udp"


def next_state(rows: list, inputs: tuple, state: str) -> str:
    """Next state of binary inputs ('0'/'1') and state ('0'/'1') from statetable rows
    [in..., state, next] with L/H/- entries and next L, H or N (no change)."""
    for row in rows:
        *ins, now, nxt = row
        if all(r == "-" or _LEVEL[r] == v for r, v in zip((*ins, now), (*inputs, state))):
            return state if nxt == "N" else _LEVEL[nxt]
    raise ValueError(f"statetable has no row for inputs {inputs} in state {state}")


def resolved(rows: list, inputs: tuple, state: str) -> str:
    """Next state with x inputs or state: '0'/'1' when every 0/1 reading of the x's agrees, else 'x'."""
    options = [("0", "1") if v == "x" else (v,) for v in (*inputs, state)]
    results = {next_state(rows, tuple(c[:-1]), c[-1]) for c in itertools.product(*options)}
    return results.pop() if len(results) == 1 else "x"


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


def arc_delays(liberty: dict, cell: str, point: tuple = SPECIFY_POINT) -> dict:
    """{(related_pin, output): (rise_ns, fall_ns)} at table point `point` of the cell's arcs."""
    i, j = point
    delays = {}
    for out, pin in liberty["cells"][cell]["pins"].items():
        if pin.get("direction") != "output":
            continue
        for arc in pin["timing"]:
            tables = arc["tables"]
            delays[(arc["related_pin"], out)] = (tables["cell_rise"]["values"][i][j],
                                                 tables["cell_fall"]["values"][i][j])
    return delays


def point_values(liberty: dict, cell: str, point: tuple = SPECIFY_POINT) -> tuple:
    """(input slew, load) at `point` of the cell's first delay table, for the model's comment."""
    for pin in liberty["cells"][cell]["pins"].values():
        for arc in pin.get("timing", []):
            table = arc["tables"]["cell_rise"]
            return table["index_1"][point[0]], table["index_2"][point[1]]
    raise ValueError(f"cell {cell} has no timing arcs in the Liberty")


def ns(value: float) -> str:
    return f"{value:.{DELAY_DIGITS}f}"


def module_text(cell: dict, delays: dict, where: str) -> str:
    outs, ins = cell["outputs"], cell["inputs"]
    if len(outs) != 1:
        raise ValueError(f"{cell['name']}: the model writes one output, the cell has {outs}")
    out = outs[0]
    lines = [TIMESCALE, "`celldefine",
             f"// {cell['name']}: {cell['description']}",
             f"module {cell['name']} ({', '.join(outs + ins)});", "",
             f"\toutput {', '.join(outs)};", f"\tinput {', '.join(ins)};", "",
             "\t// Function", "\twire int_fwire_IQ;", "",
             f"\t{udp_name(cell['name'])} ({', '.join(['int_fwire_IQ'] + ins)});",
             f"\tbuf ({out}, int_fwire_IQ);", "",
             f"\t// Timing: {where}", "\tspecify"]
    for pin in ins:
        rise, fall = delays[(pin, out)]
        lines.append(f"\t\t({pin} => {out}) = ({ns(rise)}, {ns(fall)});")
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
        parts.append(TIMESCALE)
        parts.append(udp_text(cell))
        parts.append(module_text(cell, arc_delays(liberty, name), where))
    return "\n".join(parts)


def specify_delays(verilog: str) -> dict:
    """{(module, input, output): (rise_ns, fall_ns)} read back from the specify lines of a model."""
    found, module = {}, None
    for line in verilog.splitlines():
        m = re.match(r"\s*module\s+(\w+)", line)
        if m:
            module = m.group(1)
        m = re.match(r"\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([-0-9.]+),\s*([-0-9.]+)\)", line)
        if m and module:
            found[(module, m.group(1), m.group(2))] = (float(m.group(3)), float(m.group(4)))
    return found


def write_verilog(path: Path = VERILOG, liberty_path: Path = TT_LIBERTY) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog_text(liberty_path))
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


def run_icarus(model: Path, testbench: str, run_dir: Path) -> list:
    """Compile `testbench` with the model (`iverilog -gspecify`), run it, and return the printed
    'step ...' lines; compiler and simulator output are kept in run_dir."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tb.v").write_text(testbench)
    compile_ = subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", str(Path(model).resolve())],
                              cwd=run_dir, capture_output=True, text=True)
    (run_dir / "iverilog.txt").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise RuntimeError(f"iverilog failed on {model}: {compile_.stderr.strip()[:2000]}")
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "vvp.txt").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise RuntimeError(f"vvp failed: {sim.stderr.strip()[:2000]}")
    return [l for l in sim.stdout.splitlines() if l.startswith("step ")]


def specify_mismatches(verilog: str, liberty: dict, point: tuple = SPECIFY_POINT) -> list:
    """Differences between a model's specify delays and the Liberty's at `point`: one text per arc
    that is missing on either side or differs by more than the model's rounding (half a ps)."""
    tolerance = 0.5 * 10 ** -DELAY_DIGITS + 1e-9
    written = specify_delays(verilog)
    problems = []
    for name in characterised(liberty):
        want = {(name, pin, out): d for (pin, out), d in arc_delays(liberty, name, point).items()}
        for key in sorted(set(want) | {k for k in written if k[0] == name}):
            if key not in want or key not in written:
                problems.append(f"{key}: in {'Verilog' if key in written else 'Liberty'} only")
                continue
            for edge, w, l in zip(("rise", "fall"), written[key], want[key]):
                if abs(w - l) > tolerance:
                    problems.append(f"{key} {edge}: Verilog {w} ns, Liberty {l:.6g} ns")
    return problems


if __name__ == "__main__":
    print(write_verilog(*[Path(a) for a in sys.argv[1:3]]))
