"""The characteriser's benches for any catalogue cell (any netlist with the cell's ports).

Every bench is a sequence of single-input steps from the all-inputs-0 state (zith.logic), as NCL
changes its inputs. Step k is a window of its own, starting at t0 + k*win: the input ramps linearly
from the window start (its slew_lower..slew_upper time is the table slew) and the cell settles before
the window ends. For every window the deck measures the VDD charge, the charge the toggled input's
source delivers and each output at the window end; for the windows it is told to time, the delay
(input threshold to output threshold) and the output transition. A deck loops over its table points
in one .control block (alterparam + reset + tran, one process).

Three kinds of sequence, all from zith.logic:
- arc bench of (pin, output): a walk to the context in which the pin's edge makes the output rise,
  that edge, a walk to the context in which it makes the output fall, that edge (all table points);
- selection bench of a pin: a walk through every context of every output edge of the pin, each edge
  timed (one table point: the worst side-input case is chosen from it);
- hidden walk: a walk that takes, from every reachable stable state, every input edge that changes no
  output (smallest load, every slew).
The leakage bench is a slow walk through every reachable stable state, reading the VDD current at the
end of each hold.

Raw values (SI units) come back per window; zith.char.characterise turns them into tables.
"""
from dataclasses import dataclass, field

from zith.char import ngspice
from zith.logic import CellLogic

T0 = 1e-9                  # quiet time before the first edge: the DC point of all inputs at 0
SETTLE_BASE = 2e-9         # settle time after a ramp: base + per farad of load, so that every output
SETTLE_PER_FARAD = 50e-9 / 1e-12  # is within 1 % of its rail at the window end up to 0.3 pF at ss
# Max time step: crossings are interpolated between time points, so the step must be small beside
# both edges of a timed window, the input ramp and the output transition (which a slow input does not
# slow much at a small load), yet not so small that the settling tails cost. At slew 2.5 ns and load
# 1 fF a step of ramp/40 alone read the output transition 5 % long (0.1 % with the output bound).
# TRTOL: ngspice's default truncation-error factor (7) let the steps grow over the long output edges
# of large loads and read their energy up to 6 % high; 1 agrees with a 16 times finer step within 0.5 %.
TRTOL = 1
STEPS_PER_WINDOW = 200
STEPS_PER_EDGE = 40        # of the input ramp
STEPS_PER_OUTPUT_EDGE = 10
EDGE_BASE = 30e-12         # a rough output transition: base + drive resistance x load
EDGE_PER_FARAD = 4e3       # a rough drive resistance of a 1x output, ohm
MIN_STEP = 2e-12           # ngspice 45 stopped ("timestep too small") at a window start with 1 ps
RAMP_SEGMENTS = 10
EDGE_TIME = 50e-12         # input edges of the leakage walk
LEAK_HOLD = 100e-6         # time in each leakage state: the floating stack nodes settle slowly
LEAK_MAX_STEP = 200e-9
LEAK_GUARD = 1e-9          # read the current this long before the next edge
STOP_MARGIN = 1e-12        # run a little past the last window so that `find ... at=` stays inside


@dataclass
class Sequence:
    """A walk of single-input toggles from logic.initial(); `timed` maps a window index to the
    output edge it makes ('rise'/'fall') for each output it moves, `hidden` lists the windows whose
    edge changes no output and is the first of its (state, pin) in the walk."""
    logic: CellLogic
    pins: list
    timed: dict = field(default_factory=dict)
    hidden: list = field(default_factory=list)

    def states(self) -> list:
        """The stable state before window 0 and after each window."""
        return [self.logic.initial()] + self.logic.path_states(self.logic.initial(), self.pins)

    def input_edges(self) -> list:
        """'rise' or 'fall' of the input toggled in each window."""
        states = self.states()
        return ["rise" if self.logic.level(states[k + 1], pin) else "fall"
                for k, pin in enumerate(self.pins)]


def _append_walk(seq: Sequence, targets: list) -> tuple:
    start = seq.states()[-1]
    seq.pins += seq.logic.walk(start, targets)
    return seq.states()[-1]


def _moved_outputs(logic: CellLogic, before: tuple, after: tuple) -> dict:
    return {o: ("rise" if a else "fall") for o, b, a in zip(logic.outputs, before[1], after[1]) if a != b}


def _time_toggle(seq: Sequence, pin: str):
    before = seq.states()[-1]
    seq.pins.append(pin)
    seq.timed[len(seq.pins) - 1] = _moved_outputs(seq.logic, before, seq.states()[-1])


def arc_sequence(logic: CellLogic, pin: str, contexts: dict) -> Sequence:
    """Walk to contexts['rise'], toggle `pin`, walk to contexts['fall'], toggle `pin` (an edge
    without a context is left out)."""
    seq = Sequence(logic, [])
    for edge in ("rise", "fall"):
        if contexts.get(edge) is not None:
            _append_walk(seq, [contexts[edge]])
            _time_toggle(seq, pin)
    return seq


def selection_sequence(logic: CellLogic, pin: str, candidates: list) -> Sequence:
    """Every context of `candidates` in turn, the pin toggled and timed from each."""
    seq = Sequence(logic, [])
    for context in candidates:
        _append_walk(seq, [context])
        _time_toggle(seq, pin)
    return seq


def hidden_sequence(logic: CellLogic) -> Sequence:
    """A walk taking every input edge that changes no output from every reachable stable state:
    from the current state the first such edge not yet taken, else a walk to the nearest state that
    still has one. `hidden` lists the first window of each (state, pin)."""
    todo = [(s, p) for s in logic.reachable_states() for p in logic.inputs
            if logic.toggle(s, p)[1] == s[1]]
    seq, state = Sequence(logic, []), logic.initial()
    while todo:
        here = [p for s, p in todo if s == state]
        if here:
            pin = here[0]
        else:
            walk = logic.walk(state, [s for s, _ in todo])
            pin = walk[0]
        if (state, pin) in todo:
            todo.remove((state, pin))
            seq.hidden.append(len(seq.pins))
        seq.pins.append(pin)
        state = logic.toggle(state, pin)
    return seq


def leakage_walk(logic: CellLogic) -> list:
    """Pins to toggle so that the walk from initial() visits every reachable stable state."""
    pins, state, left = [], logic.initial(), list(logic.reachable_states())
    left.remove(state)
    while left:
        walk = logic.walk(state, left)
        for pin in walk:
            state = logic.toggle(state, pin)
            pins.append(pin)
            if state in left:
                left.remove(state)
    return pins


# ---------------------------------------------------------------- deck text

def ramp_time(slew: float, thresholds: dict) -> float:
    """Full 0-100 % ramp of a linear edge whose lower..upper threshold time is `slew`."""
    span = (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"])
    return slew / (span / 100.0)


def window(ramp: float, load: float) -> float:
    return ramp + SETTLE_BASE + SETTLE_PER_FARAD * load


def max_step(ramp: float, load: float, timed: bool = True) -> float:
    """Fine enough to resolve the edges where delays are timed; windows only integrated need the
    window resolution alone."""
    if not timed:
        return window(ramp, load) / STEPS_PER_WINDOW
    output_edge = EDGE_BASE + EDGE_PER_FARAD * load
    step = min(ramp / STEPS_PER_EDGE, output_edge / STEPS_PER_OUTPUT_EDGE)
    return min(max(step, MIN_STEP), window(ramp, load) / STEPS_PER_WINDOW)


def net(pin: str) -> str:
    """The bench's net of a cell pin."""
    return pin.lower()


def source(pin: str) -> str:
    return f"v{net(pin)}"


def _ramp_points(start: str, vdd: float, rising: bool) -> str:
    """PWL vertices of one linear edge starting at time expression `start`, cut into RAMP_SEGMENTS
    pieces: each vertex is a breakpoint, so ngspice resolves the edge without a small maximum step
    over the whole run."""
    out = []
    for k in range(RAMP_SEGMENTS + 1):
        frac = k / RAMP_SEGMENTS
        level = frac if rising else 1 - frac
        out.append(f"{{{start}+ramp*{frac:g}}} {vdd * level:.6g}")
    return " ".join(out)


def _source_lines(seq: Sequence, vdd: float) -> str:
    lines = [f"vdd vdd 0 {vdd}"]
    start = seq.logic.initial()
    for pin in seq.logic.inputs:
        level = seq.logic.level(start, pin)
        points = [f"0 {level * vdd:g}"]
        for k, toggled in enumerate(seq.pins):
            if toggled == pin:
                level = 1 - level
                points.append(_ramp_points(f"t0+{k}*win", vdd, bool(level)))
        lines.append(f"{source(pin)} {net(pin)} 0 pwl({' '.join(points)})")
    lines += [f"c{net(o)} {net(o)} 0 {{cload}}" for o in seq.logic.outputs]
    return "\n".join(lines) + "\n"


def point_tag(i: int, j: int) -> str:
    return f"s{i}l{j}"


def _threshold(vdd: float, th: dict, kind: str, edge: str) -> float:
    return vdd * th[f"{kind}_{edge}"] / 100


def _window_commands(seq: Sequence, tag: str, k: int, in_edge: str, t: float, win: float,
                     vdd: float, th: dict) -> list:
    p, pin = f"zm_{tag}_", seq.pins[k]
    cmds = [f"meas tran {p}e{k} integ i(vdd) from={t:.9e} to={t + win:.9e}",
            f"meas tran {p}q{k} integ i({source(pin)}) from={t:.9e} to={t + win:.9e}"]
    cmds += [f"meas tran {p}{net(o)}{k} find v({net(o)}) at={t + win:.9e}" for o in seq.logic.outputs]
    for out, out_edge in seq.timed.get(k, {}).items():
        o = net(out)
        lo, hi = (_threshold(vdd, th, f"slew_{b}_threshold_pct", out_edge) for b in ("lower", "upper"))
        first, second = (lo, hi) if out_edge == "rise" else (hi, lo)
        cmds += [f"meas tran {p}d{o}{k} trig v({net(pin)}) "
                 f"val={_threshold(vdd, th, 'input_threshold_pct', in_edge)} {in_edge}=1 td={t:.9e} "
                 f"targ v({o}) val={_threshold(vdd, th, 'output_threshold_pct', out_edge)} "
                 f"{out_edge}=1 td={t:.9e}",
                 f"meas tran {p}t{o}{k} trig v({o}) val={first} {out_edge}=1 td={t:.9e} "
                 f"targ v({o}) val={second} {out_edge}=1 td={t:.9e}"]
    return cmds


def _point_commands(seq: Sequence, tag: str, ramp: float, load: float, vdd: float, th: dict) -> list:
    win = window(ramp, load)
    stop = T0 + len(seq.pins) * win
    step = max_step(ramp, load, timed=bool(seq.timed))
    cmds = [f"alterparam ramp={ramp:.9e}", f"alterparam win={win:.9e}",
            f"alterparam cload={load:.9e}", "reset",
            f"tran {step:.4e} {stop + STOP_MARGIN:.9e} 0 {step:.4e}"]
    cmds += [f"meas tran zm_{tag}_{net(o)}start find v({net(o)}) at={T0:.9e}" for o in seq.logic.outputs]
    for k, in_edge in enumerate(seq.input_edges()):
        cmds += _window_commands(seq, tag, k, in_edge, T0 + k * win, win, vdd, th)
    return cmds


def sequence_deck(title: str, seq: Sequence, subckt: str, dut: str, corner: dict, thresholds: dict,
                  slews_s: list, loads_f: list, points: list) -> str:
    """Deck of `seq` on subcircuit `dut` of the SPICE text `subckt` at each (i, j) of `points`
    (indices into slews_s, loads_f: slews as lower..upper threshold times in s, loads in F)."""
    vdd = corner["voltage"]
    i0, j0 = points[0]
    first_ramp = ramp_time(slews_s[i0], thresholds)
    nets = {p: net(p) for p in seq.logic.inputs + seq.logic.outputs}
    deck = [ngspice.header(f"{title}, {corner['name']}", corner), subckt,
            f".param t0={T0} ramp={first_ramp:.6e} win={window(first_ramp, loads_f[j0]):.6e} "
            f"cload={loads_f[j0]:.6e}\n",
            _source_lines(seq, vdd),
            ngspice.instance_line("dut", dut, subckt, {**nets, "VDD": "vdd", "VSS": "0"}),
            f".option trtol={TRTOL}\n.control\n"]
    for i, j in points:
        ramp = ramp_time(slews_s[i], thresholds)
        deck.append("\n".join(_point_commands(seq, point_tag(i, j), ramp, loads_f[j], vdd,
                                              thresholds)) + "\n")
    deck.append(".endc\n.end\n")
    return "".join(deck)


def measure_names(seq: Sequence, points: list) -> list:
    """Every measurement a sequence deck makes at `points`."""
    names = []
    for i, j in points:
        p = f"zm_{point_tag(i, j)}_"
        names += [f"{p}{net(o)}start" for o in seq.logic.outputs]
        for k in range(len(seq.pins)):
            names += [f"{p}e{k}", f"{p}q{k}"] + [f"{p}{net(o)}{k}" for o in seq.logic.outputs]
            for out in seq.timed.get(k, {}):
                names += [f"{p}d{net(out)}{k}", f"{p}t{net(out)}{k}"]
    return names


def leakage_deck(title: str, logic: CellLogic, pins: list, subckt: str, dut: str, corner: dict) -> str:
    """A transient through the states of the walk `pins`, holding each LEAK_HOLD; the VDD current
    and the outputs are read at the end of each hold, when the floating stack nodes have settled."""
    vdd = corner["voltage"]
    start = logic.initial()
    lines = [ngspice.header(f"{title}, {corner['name']}", corner), subckt, f"vdd vdd 0 {vdd}\n"]
    for pin in logic.inputs:
        level = logic.level(start, pin)
        wave = [f"0 {level * vdd:g}"]
        for k, toggled in enumerate(pins):
            if toggled == pin:
                t = (k + 1) * LEAK_HOLD
                wave += [f"{t:.12e} {level * vdd:g}", f"{t + EDGE_TIME:.12e} {(1 - level) * vdd:g}"]
                level = 1 - level
        lines.append(f"{source(pin)} {net(pin)} 0 pwl({' '.join(wave)})\n")
    nets = {p: net(p) for p in logic.inputs + logic.outputs}
    lines.append(ngspice.instance_line("dut", dut, subckt, {**nets, "VDD": "vdd", "VSS": "0"}))
    stop = (len(pins) + 1) * LEAK_HOLD
    # Gear: trapezoidal integration rings at the long steps of the holds
    lines.append(f".option method=gear\n.control\n"
                 f"tran {EDGE_TIME:.4e} {stop + STOP_MARGIN:.6e} 0 {LEAK_MAX_STEP:.4e}\n")
    for step in range(len(pins) + 1):
        end = (step + 1) * LEAK_HOLD - LEAK_GUARD
        lines.append(f"meas tran zm_leak{step} find i(vdd) at={end:.12e}\n")
        lines += [f"meas tran zm_{net(o)}state{step} find v({net(o)}) at={end:.12e}\n"
                  for o in logic.outputs]
    lines.append(".endc\n.end\n")
    return "".join(lines)


def leakage_measure_names(logic: CellLogic, pins: list) -> list:
    return [f"zm_{k}{s}" for s in range(len(pins) + 1)
            for k in ["leak"] + [f"{net(o)}state" for o in logic.outputs]]
