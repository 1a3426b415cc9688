"""The characteriser's benches for a two-input C-element (pins Y A B VDD VSS, any netlist).

Arc bench (one deck per arc X->Y, O the other input), at each (slew, load) one transient of four
windows, every input edge a linear ramp whose slew_lower..slew_upper time is the table slew:
    W1  O rises      Y holds 0   (hidden edge of O, X=0)
    W2  X rises      Y rises     (cell_rise, rise_transition, rise_power of X->Y)
    W3  O falls      Y holds 1   (hidden edge of O, X=1)
    W4  X falls      Y falls     (cell_fall, fall_transition, fall_power of X->Y)
That is the NCL order: the first input of a wave switches nothing, the second completes it.
The deck loops over the points in one .control block (alterparam + reset + tran, one process).

Leakage bench: a slow transient stepping one input at a time through every stable (A, B, Y) state
(a DC point cannot choose the held state of the bistable ones), reading the VDD current at the
end of each hold.

Raw values (SI units) come back per point; zith.char.characterise turns them into tables.
"""
from zith.char import ngspice

T0 = 1e-9                  # quiet time before the first edge: the DC point A=B=0 sets Y=0
SETTLE_BASE = 2e-9         # settle time after a ramp: base + per farad of load, so that Y is
SETTLE_PER_FARAD = 50e-9 / 1e-12  # within 1 % of its rail at the window end up to 0.3 pF at ss
# Max time step: crossings are interpolated between time points, so the step must be small beside the
# edges (input ramp plus a rough output transition), yet not so small that the settling tails cost.
STEPS_PER_WINDOW = 200
STEPS_PER_EDGE = 40
EDGE_BASE = 30e-12
EDGE_PER_FARAD = 4e3       # a rough drive resistance of a 1x output, ohm
MIN_STEP = 1e-12
RAMP_SEGMENTS = 10
# (A, B) one input at a time, Y following as in a C-element: passes every stable state.
LEAK_SEQUENCE = ((0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0))
EDGE_TIME = 50e-12
LEAK_HOLD = 100e-6         # time in each leakage state: the floating stack nodes settle slowly
LEAK_MAX_STEP = 200e-9
LEAK_GUARD = 1e-9          # read the current this long before the next edge
STOP_MARGIN = 1e-12        # run a little past the last window so that `find ... at=` stays inside


def stable_states() -> list:
    """(A, B, Y) of every stable state of a C-element."""
    y, seen = 0, []
    for a, b in LEAK_SEQUENCE:
        if a == b:
            y = a
        if (a, b, y) not in seen:
            seen.append((a, b, y))
    return seen


def ramp_time(slew: float, thresholds: dict) -> float:
    """Full 0-100 % ramp of a linear edge whose lower..upper threshold time is `slew`."""
    span = (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"])
    return slew / (span / 100.0)


def window(ramp: float, load: float) -> float:
    return ramp + SETTLE_BASE + SETTLE_PER_FARAD * load


def max_step(ramp: float, load: float) -> float:
    edge = ramp + EDGE_BASE + EDGE_PER_FARAD * load
    return min(max(edge / STEPS_PER_EDGE, MIN_STEP), window(ramp, load) / STEPS_PER_WINDOW)


def dut_line(cell: str, subckt: str, nets: dict) -> str:
    return ngspice.instance_line("dut", cell, subckt, nets)


def _ramp_points(start: str, vdd: float, rising: bool) -> str:
    """PWL vertices of one linear edge starting at time expression `start`. The edge is cut into
    RAMP_SEGMENTS pieces: each vertex is a breakpoint, so ngspice resolves the edge without a small
    maximum step over the whole run."""
    out = []
    for k in range(RAMP_SEGMENTS + 1):
        frac = k / RAMP_SEGMENTS
        level = frac if rising else 1 - frac
        out.append(f"{{{start}+ramp*{frac:g}}} {vdd * level:.6g}")
    return " ".join(out)


def _arc_source_lines(vdd: float) -> str:
    # X switches in windows 2 and 4, O in windows 1 and 3 (window k starts at t0 + (k-1)*win)
    return (f"vdd vdd 0 {vdd}\n"
            f"vo o 0 pwl(0 0 {_ramp_points('t0', vdd, True)} "
            f"{_ramp_points('t0+2*win', vdd, False)})\n"
            f"vx x 0 pwl(0 0 {_ramp_points('t0+win', vdd, True)} "
            f"{_ramp_points('t0+3*win', vdd, False)})\n"
            "cload y 0 {cload}\n")


def _arc_point_commands(tag: str, ramp: float, load: float, vdd: float, th: dict) -> list:
    win = window(ramp, load)
    t = [T0 + k * win for k in range(5)]          # window starts t[0..3], end t[4]
    mid_in = vdd * th["input_threshold_pct_rise"] / 100
    mid_in_f = vdd * th["input_threshold_pct_fall"] / 100
    mid_out = vdd * th["output_threshold_pct_rise"] / 100
    mid_out_f = vdd * th["output_threshold_pct_fall"] / 100
    lo_r, hi_r = (vdd * th[f"slew_{b}_threshold_pct_rise"] / 100 for b in ("lower", "upper"))
    lo_f, hi_f = (vdd * th[f"slew_{b}_threshold_pct_fall"] / 100 for b in ("lower", "upper"))
    p = f"zm_{tag}_"
    cmds = [f"alterparam ramp={ramp:.6e}", f"alterparam win={win:.6e}",
            f"alterparam cload={load:.6e}", "reset",
            f"tran {max_step(ramp, load):.4e} {t[4] + STOP_MARGIN:.6e} 0 {max_step(ramp, load):.4e}",
            f"meas tran {p}dr trig v(x) val={mid_in} rise=1 td={t[1]:.6e} "
            f"targ v(y) val={mid_out} rise=1 td={t[1]:.6e}",
            f"meas tran {p}tr trig v(y) val={lo_r} rise=1 td={t[1]:.6e} "
            f"targ v(y) val={hi_r} rise=1 td={t[1]:.6e}",
            f"meas tran {p}df trig v(x) val={mid_in_f} fall=1 td={t[3]:.6e} "
            f"targ v(y) val={mid_out_f} fall=1 td={t[3]:.6e}",
            f"meas tran {p}tf trig v(y) val={hi_f} fall=1 td={t[3]:.6e} "
            f"targ v(y) val={lo_f} fall=1 td={t[3]:.6e}"]
    for k in range(4):
        cmds.append(f"meas tran {p}e{k + 1} integ i(vdd) from={t[k]:.6e} to={t[k + 1]:.6e}")
        src = "vo" if k in (0, 2) else "vx"
        cmds.append(f"meas tran {p}q{k + 1} integ i({src}) from={t[k]:.6e} to={t[k + 1]:.6e}")
        cmds.append(f"meas tran {p}y{k + 1} find v(y) at={t[k + 1]:.6e}")
    cmds.append(f"meas tran {p}y0 find v(y) at={t[0]:.6e}")
    return cmds


def point_tag(i: int, j: int) -> str:
    return f"s{i}l{j}"


def arc_deck(cell: str, subckt: str, related: str, other: str, corner: dict, thresholds: dict,
             slews_s: list, loads_f: list, points=None) -> str:
    """Deck of the arc bench for `related`->Y; slews (20-80 time) in s, loads in F.
    points: [(i, j), ...] indices into slews/loads (default all)."""
    vdd = corner["voltage"]
    points = points if points is not None else [(i, j) for i in range(len(slews_s))
                                                for j in range(len(loads_f))]
    first_ramp = ramp_time(slews_s[points[0][0]], thresholds)
    deck = [ngspice.header(f"arc bench {cell} {related}->Y, {other} held, {corner['name']}", corner),
            subckt,
            f".param t0={T0} ramp={first_ramp:.6e} "
            f"win={window(first_ramp, loads_f[points[0][1]]):.6e} cload={loads_f[points[0][1]]:.6e}\n",
            _arc_source_lines(vdd),
            dut_line(cell, subckt, {"Y": "y", related: "x", other: "o", "VDD": "vdd", "VSS": "0"}),
            ".control\n"]
    for i, j in points:
        ramp = ramp_time(slews_s[i], thresholds)
        deck.append("\n".join(_arc_point_commands(point_tag(i, j), ramp, loads_f[j], vdd,
                                                  thresholds)) + "\n")
    deck.append(".endc\n.end\n")
    return "".join(deck)


def arc_measure_names(points: list) -> list:
    """Measurement names of the points, given as (i, j) or as point tags."""
    names = []
    for point in points:
        p = f"zm_{point if isinstance(point, str) else point_tag(*point)}_"
        names += [p + k for k in ("dr", "tr", "df", "tf", "y0")]
        names += [f"{p}{k}{n}" for n in range(1, 5) for k in ("e", "q", "y")]
    return names


def leakage_deck(cell: str, subckt: str, corner: dict) -> str:
    """A transient through LEAK_SEQUENCE holding each state LEAK_HOLD; the VDD current is taken at the
    end of each hold, when the floating stack nodes have settled (they take about a microsecond)."""
    vdd = corner["voltage"]
    wave = {"a": [], "b": []}
    previous = LEAK_SEQUENCE[0]
    for step, levels in enumerate(LEAK_SEQUENCE):
        start = step * LEAK_HOLD
        for k, pin in enumerate(("a", "b")):
            wave[pin] += [f"{start:.6e} {previous[k] * vdd}",
                          f"{start + EDGE_TIME:.6e} {levels[k] * vdd}"]
        previous = levels
    lines = [ngspice.header(f"leakage bench {cell}, {corner['name']}", corner), subckt,
             f"vdd vdd 0 {vdd}\n"]
    for pin in ("a", "b"):
        lines.append(f"v{pin} {pin} 0 pwl(" + " ".join(wave[pin]) + ")\n")
    lines.append(dut_line(cell, subckt, {"Y": "y", "A": "a", "B": "b", "VDD": "vdd", "VSS": "0"}))
    stop = len(LEAK_SEQUENCE) * LEAK_HOLD
    # Gear: trapezoidal integration rings at the long steps of the holds
    lines.append(f".option method=gear\n.control\ntran {EDGE_TIME:.4e} {stop + STOP_MARGIN:.6e} 0 {LEAK_MAX_STEP:.4e}\n")
    for step in range(len(LEAK_SEQUENCE)):
        end = (step + 1) * LEAK_HOLD - LEAK_GUARD
        lines.append(f"meas tran zm_leak{step} find i(vdd) at={end:.6e}\n")
        lines.append(f"meas tran zm_ystate{step} find v(y) at={end:.6e}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def leakage_measure_names() -> list:
    return [f"zm_{k}{s}" for s in range(len(LEAK_SEQUENCE)) for k in ("leak", "ystate")]
