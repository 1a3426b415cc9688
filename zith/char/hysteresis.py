"""Two benches of a TH cell (a `statetable` in cell.json) for the temperature sweep (zith.char.sweep),
built from the deck pieces of the hold benches (zith.char.hold): the same probe copy of the cell with
its state node as a port, the same disturbance current (spec/hold.json) against a held state.

return_to_null(netlist, cell, corner, folder): the state after the return to NULL. A DATA wave is a
set of the cell's non-reset inputs that, raised one at a time in pin order from all inputs 0 (resets
inactive), leaves the output at 1; each wave returns to 0 in every order, one input at a time. NCL
asks that the output stays DATA after every partial return and falls to NULL only when the wave's
last input leaves; zith.logic says the same for every TH cell of the catalogue (ncl_problems lists
where it would not, and the bench refuses such a cell). One deck per call holds an instance of the
cell per (wave, order) case, each with its own sources; each partial-NULL state lasts the hold
interval with the disturbance against DATA, the NULL state after the last return the interval with
the disturbance against NULL. What keeps DATA through a partial return is the hold1 chain (reset');
hold0 (set') keeps NULL while DATA arrives, which no return to NULL visits: its loss shows in the
hold benches and in the lowest holding supply, not here.

lowest_holding_supply(netlist, cell, corner, folder): the lowest supply at which both held states
(zith.char.hold.context) stay distinct and stable for the hold interval against the disturbance (the
output and the state node each on its side of VDD/2 throughout), by
bisection between spec/sweep.json's floor and the corner's own supply. A figure to compare, never a
pass mark. Each probe is one deck with both held states, set by `.ic` on the output and the state
node (a low supply makes the cell too slow for the 1 ns set-up steps of the hold bench).

Both run on our netlists (state node found by zith.char.hold.state_node) and on the kit-built
equivalent (`subckt="kit_<cell>"`, `state_net` from cell.json kit_equivalent). A measurement that
does not come back, or comes back NaN, raises HysteresisError; a netlist the benches cannot read
raises what its reader raises (ERRORS): neither is ever a pass.
"""
import itertools
import math
from pathlib import Path

from zith import logic, spec
from zith.char import deck, hold, ngspice as ng
from zith.netlist import NetlistError, cdl_to_spice

RESOLUTION = spec.value("sweep", "vmin_resolution_V")
FLOOR = spec.value("sweep", "vmin_floor_V")
MAX_STEPS = spec.value("sweep", "vmin_max_steps")
SLACK = 1e-9    # relative: a bracket exactly one resolution wide is not halved again for rounding


class HysteresisError(hold.HoldError):
    """A run gave no measurement where one must be, a NaN, or figures that contradict each other."""


# what the benches raise instead of returning a result: a netlist they cannot read or run, a run
# they cannot judge
ERRORS = (hold.HoldError, NetlistError, ng.NgspiceError)      # NetlistError: deck.DeckError too


# ---------------------------------------------------------------- the cases (zith.logic)

def _start(cell: str) -> tuple:
    """All inputs 0 with every reset at its inactive level, and the output there (must be NULL)."""
    cl = logic.of(cell)
    if not cl.sequential:
        raise hold.HoldError(f"{cell}: no statetable, no hysteresis to return to NULL through")
    state = cl.initial()
    for pin, level in hold.inactive_resets(cell).items():
        if cl.level(state, pin) != level:
            state = cl.toggle(state, pin)
    if state[1] != (0,):
        raise hold.HoldError(f"{cell}: all inputs NULL leave the output at {state[1]}, not NULL")
    return state


def data_pins(cell: str) -> list:
    """The inputs that carry DATA: every input but the resets, in cell.json order."""
    resets = hold.inactive_resets(cell)
    return [p for p in logic.of(cell).inputs if p not in resets]


def _raised(cell: str, wave) -> tuple:
    state = _start(cell)
    for pin in wave:
        state = logic.of(cell).toggle(state, pin)
    return state


def waves(cell: str) -> list:
    """Every DATA wave: each set of data pins (a tuple in pin order) that, raised one at a time in
    pin order from _start, leaves the output at 1; by size, then in pin order."""
    pins = data_pins(cell)
    return [w for size in range(1, len(pins) + 1) for w in itertools.combinations(pins, size)
            if _raised(cell, w)[1] == (1,)]


def cases(cell: str) -> list:
    """[(wave, order)]: every wave, each with every order in which its pins return to 0."""
    return [(w, order) for w in waves(cell) for order in itertools.permutations(w)]


def expected(cell: str, wave, order) -> list:
    """The output level zith.logic gives after each return of `order`, from the wave's DATA."""
    cl, state, levels = logic.of(cell), _raised(cell, wave), []
    for pin in order:
        state = cl.toggle(state, pin)
        levels.append(state[1][0])
    return levels


def ncl_rule(order) -> list:
    """NCL's return to NULL: DATA after every partial return, NULL after the last."""
    return [1] * (len(order) - 1) + [0]


def ncl_problems(cell: str) -> list:
    """Where zith.logic's expectation is not NCL's return to NULL (empty for a TH cell)."""
    found = cases(cell)
    if not found:
        return [f"{cell}: no DATA wave (no set of inputs raised from NULL gives Y=1)"]
    return [f"wave {'+'.join(w)} returned {'>'.join(o)}: zith.logic gives Y {expected(cell, w, o)}, "
            f"NCL {ncl_rule(o)}" for w, o in found if expected(cell, w, o) != ncl_rule(o)]


# ---------------------------------------------------------------- the state after the return to NULL

def case_timeline(wave, order) -> dict:
    """An instance's times (s): the wave's pins rise one every set-up step from the first step on;
    the first return one set-up step after the last rise, then one return every hold interval; the
    case ends one interval after its last return. "edges": [(pin, time, level after)]."""
    rises = [(pin, (k + 1) * hold.SETUP_STEP, 1) for k, pin in enumerate(wave)]
    first = (len(wave) + 1) * hold.SETUP_STEP
    returns = [(pin, first + k * hold.HOLD_INTERVAL, 0) for k, pin in enumerate(order)]
    return {"edges": rises + returns, "returns": [t for _, t, _ in returns],
            "end": returns[-1][1] + hold.HOLD_INTERVAL}


def _disturbance(returns: list) -> str:
    """The signed PWL current against DATA from the first return on, reversed (against NULL) at
    the last; written for hold._current_source's held DATA orientation."""
    amps, e = hold.DISTURBANCE, hold.EDGE
    points = [(0, 0), (returns[0], 0)]
    if len(returns) > 1:
        points += [(returns[0] + e, amps), (returns[-1], amps)]
    points.append((returns[-1] + e, -amps))
    return "PWL(" + " ".join(f"{t:.12g} {a:g}" for t, a in points) + ")"


def _tag(k: int) -> str:
    return f"_c{k}"


def return_to_null_deck(spice: str, cell: str, corner: dict, found: list, subckt: str = None,
                        state_net: str = None) -> str:
    """One deck: an instance of the probe copy per case of `found` ([(wave, order)]) on a common
    VDD, each with its own inputs and disturbance; measurements zm_c<k>_* per case."""
    cl, vdd = logic.of(cell), corner["voltage"]
    half, start = vdd / 2, _start(cell)
    tags = [_tag(k) for k in range(len(found))]
    lines = [deck.header(f"return to NULL of {subckt or cell}", corner),
             hold._dut(spice, cell, subckt, state_net, tags), f"VDD vdd 0 {vdd}\n"]
    meas, stop = [], 0.0
    for tag, (wave, order) in zip(tags, found):
        times = case_timeline(wave, order)
        nets, y = hold.bench_nets(cell, tag), hold._output(cell, tag)
        for pin, level in zip(cl.inputs, start[0]):
            wave_form = f"PWL({hold._pwl(times['edges'], pin, level, vdd)})" if pin in wave else f"{level * vdd:g}"
            lines.append(f"V{pin}{tag} {nets[pin.upper()]} 0 {wave_form}\n")
        lines.append(f"Idist{tag} {hold._current_source('data', _disturbance(times['returns']), tag)}\n")
        r, end, m = times["returns"], times["end"], f"zm{tag}"
        meas.append(f".meas tran {m}_pre find v({y}) at={r[0]:.12g}\n")
        meas += [f".meas tran {m}_min{j + 1} min v({y}) from={r[j]:.12g} to={r[j + 1]:.12g}\n"
                 for j in range(len(r) - 1)]
        meas += [f".meas tran {m}_ylast find v({y}) at={r[-1]:.12g}\n",
                 f".meas tran {m}_tnull trig at={r[-1]:.12g} targ v({y}) val={half:g} fall=1 td={r[-1]:.12g}\n",
                 f".meas tran {m}_max max v({y}) from={r[-1] + hold.SETUP_STEP:.12g} to={end:.12g}\n"]
        stop = max(stop, end)
    step = hold.HOLD_INTERVAL / hold.TRAN_POINTS
    # one step past the last case's end: ngspice may find a measurement AT its last time point
    # out of interval (as hold.hold_deck)
    lines.append(f".tran {step:g} {stop + step:.12g}\n")
    return "".join(lines + meas)


def _value(values: dict, name: str, folder: Path, optional: bool = False):
    if name not in values:
        if optional:
            return None
        raise HysteresisError(f"run in {folder} gave no {name}")
    if not math.isfinite(values[name]):
        raise HysteresisError(f"run in {folder} gave {name} = {values[name]}")
    return values[name]


def _judge(values: dict, k: int, wave, order, vdd: float, folder: Path) -> dict:
    m, half = f"zm{_tag(k)}", vdd / 2
    pre = _value(values, f"{m}_pre", folder)
    mins = [_value(values, f"{m}_min{j}", folder) for j in range(1, len(order))]
    ylast = _value(values, f"{m}_ylast", folder)
    ymax = _value(values, f"{m}_max", folder)
    tnull = _value(values, f"{m}_tnull", folder, optional=True)
    if tnull is None and ylast > half and ymax < half:
        raise HysteresisError(f"run in {folder}: case {k} is DATA ({ylast:.3f} V) at its last return "
                              f"and NULL ({ymax:.3f} V) after it, yet no fall was measured")
    problems = []
    if pre <= half:
        problems.append(f"Y {pre:.3f} V before the first return: never DATA")
    problems += [f"DATA lost with {'+'.join(order[:j + 1])} returned: Y down to {v:.3f} V"
                 for j, v in enumerate(mins) if v <= half]
    if tnull is None:
        problems.append(f"no fall to NULL after the last input {order[-1]} left (Y {ylast:.3f} V then)")
    elif tnull > hold.SETUP_STEP:
        problems.append(f"NULL {tnull:.3g} s after the last input {order[-1]} left, "
                        f"later than {hold.SETUP_STEP:g} s")
    if ymax >= half:
        problems.append(f"Y up to {ymax:.3f} V in NULL (disturbance against NULL)")
    return {"wave": list(wave), "order": list(order), "ok": not problems,
            "problem": "; ".join(problems) or None,
            "y_before_return_V": pre, "y_min_partial_V": mins, "t_null_s": tnull, "y_max_null_V": ymax}


def return_to_null(netlist: Path, cell: str, corner_name: str, folder: Path, subckt: str = None,
                   state_net: str = None) -> dict:
    """Every case of `cases(cell)` in one deck at the corner (deck in folder/return_to_null.cir).
    Returns {"cases": [{"wave", "order", "ok", "problem", "y_before_return_V", "y_min_partial_V"
    (one per partial return), "t_null_s" (after the last return, None if no fall),
    "y_max_null_V"}], "ok": every case ok}. `subckt`/`state_net`: see zith.char.hold.probe_subckt."""
    wrong = ncl_problems(cell)
    if wrong:
        raise hold.HoldError(f"{cell}: the bench measures NCL's return to NULL, zith.logic differs: "
                             + "; ".join(wrong))
    corner, found = deck.corner(corner_name), cases(cell)
    text = return_to_null_deck(cdl_to_spice(netlist), cell, corner, found, subckt, state_net)
    # lenient: the fall is not found where the output never falls; _judge requires the others
    values = ng.run(text, folder, name="return_to_null", lenient=True, subject=cell)
    judged = [_judge(values, k, w, o, corner["voltage"], folder) for k, (w, o) in enumerate(found)]
    return {"cases": judged, "ok": all(c["ok"] for c in judged)}


# ---------------------------------------------------------------- the lowest supply that holds

def bisect(holds, lo: float, hi: float, resolution: float) -> tuple:
    """(lo, hi, steps) for a predicate `holds` (supply -> bool) that holds above some supply: a probe
    at `hi` (if it fails: (hi, None, 1), nothing holds), one at `lo` (if it holds: (None, lo, 2),
    nothing found to fail), then halvings until hi - lo <= resolution. lo is the highest supply
    probed that fails (None: none), hi the lowest that holds (None: none); steps counts every probe."""
    if not lo < hi or resolution <= 0:
        raise ValueError(f"bisect needs lo < hi and a resolution > 0, got {lo}, {hi}, {resolution}")
    steps = 1
    if not holds(hi):
        return hi, None, steps
    steps += 1
    if holds(lo):
        return None, lo, steps
    while hi - lo > resolution * (1 + SLACK):
        mid = (lo + hi) / 2
        steps += 1
        if holds(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi, steps


def _state_tag(state: str) -> str:
    return f"_{state}"


def supply_probe_deck(spice: str, cell: str, corner: dict, supply: float, subckt: str = None,
                      state_net: str = None) -> str:
    """One instance per held state (tag _null, _data) at VDD = `supply`, inputs at that level, the
    disturbance against its held state from t = 0; output and state node set by `.ic`, released at
    t = 0, for the hold interval."""
    tags = [_state_tag(s) for s in hold.STATES]
    step = hold.HOLD_INTERVAL / hold.TRAN_POINTS
    lines = [deck.header(f"hysteresis of {subckt or cell} at VDD {supply:.6g} V", corner),
             hold._dut(spice, cell, subckt, state_net, tags), f"VDD vdd 0 {supply:.9g}\n"]
    ics = []
    for state, tag in zip(hold.STATES, tags):
        lines += [hold._inputs_held(cell, state, supply, tag),
                  f"Idist{tag} {hold._current_source(state, f'DC {hold.DISTURBANCE:g}', tag)}\n"]
        y = hold.HELD_Y[state] * supply
        ics += [f"v({hold._output(cell, tag)})={y:.9g}", f"v({hold.state_bench_net(tag)})={supply - y:.9g}"]
    lines += [".ic " + " ".join(ics) + "\n",
              f".tran {step:g} {hold.HOLD_INTERVAL + step:g}\n",
              f".meas tran zm_null_ymax max v({hold._output(cell, '_null')}) from=0 to={hold.HOLD_INTERVAL:g}\n",
              f".meas tran zm_data_ymin min v({hold._output(cell, '_data')}) from=0 to={hold.HOLD_INTERVAL:g}\n",
              f".meas tran zm_null_zmin min v({hold.state_bench_net('_null')}) from=0 to={hold.HOLD_INTERVAL:g}\n",
              f".meas tran zm_data_zmax max v({hold.state_bench_net('_data')}) from=0 to={hold.HOLD_INTERVAL:g}\n"]
    return "".join(lines)


def probe_supply(spice: str, cell: str, corner: dict, supply: float, folder: Path, name: str,
                 subckt: str = None, state_net: str = None) -> dict:
    """{"V", "holds", "null_y_max_V", "data_y_min_V", "null_z_min_V", "data_z_max_V"} of one probe:
    holds when, over the whole interval, the held NULL's output stays below supply/2 and its state
    node above it, and the held DATA's the other way. The state node counts too: where the output
    is several slow stages from it (a kit-built loop at a low supply and a cold corner), the output
    may not have moved within the interval although the state is lost."""
    text = supply_probe_deck(spice, cell, corner, supply, subckt, state_net)
    values = ng.run(text, folder, name=name, subject=cell)
    found = {"null_y_max_V": _value(values, "zm_null_ymax", folder),
             "data_y_min_V": _value(values, "zm_data_ymin", folder),
             "null_z_min_V": _value(values, "zm_null_zmin", folder),
             "data_z_max_V": _value(values, "zm_data_zmax", folder)}
    return {"V": supply, "holds": both_held(found, supply), **found}


def both_held(found: dict, supply: float) -> bool:
    """Held NULL's output below supply/2 and its state node above it, held DATA's the other way."""
    half = supply / 2
    return (found["null_y_max_V"] < half < found["data_y_min_V"]
            and found["data_z_max_V"] < half < found["null_z_min_V"])


def lowest_holding_supply(netlist: Path, cell: str, corner_name: str, folder: Path,
                          subckt: str = None, state_net: str = None) -> dict:
    """The lowest supply (to spec/sweep.json's resolution) at which both held states hold at the
    corner's process and temperature, by bisect() between the floor and the corner's supply; one
    deck per probe in `folder`. Returns {"vdd_min_V": the lowest supply that held (None: not even
    the corner's own), "bracket_V": [highest that failed (None: none did), vdd_min_V], "steps",
    "resolution_V", "holds_at_supply", "holds_at_floor" (then vdd_min_V is the floor: the supply
    that holds is at or below it), "supply_V", "floor_V", "note", "probes": [probe_supply per step]}."""
    corner = deck.corner(corner_name)
    spice, probes = cdl_to_spice(netlist), []

    def holds(supply: float) -> bool:
        name = f"probe{len(probes) + 1:02d}_{supply:.6f}V".replace(".", "p")
        probes.append(probe_supply(spice, cell, corner, supply, folder, name, subckt, state_net))
        return probes[-1]["holds"]

    supply = corner["voltage"]
    lo, hi, steps = bisect(holds, FLOOR, supply, RESOLUTION)
    at_floor = lo is None
    note = None
    if hi is None:
        note = f"no hysteresis at the corner's own supply {supply} V"
    elif at_floor:
        note = f"holds at the floor {FLOOR} V: the lowest holding supply is at or below it"
    return {"vdd_min_V": hi, "bracket_V": [lo, hi], "steps": steps, "resolution_V": RESOLUTION,
            "holds_at_supply": hi is not None, "holds_at_floor": at_floor, "supply_V": supply,
            "floor_V": FLOOR, "note": note, "probes": probes}
