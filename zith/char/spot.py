"""An independent spot check of Liberty figures: plain benches with their own deck text.

It shares only the ngspice runner and netlist conversion with the characteriser. Its arc bench is
one `.tran` card with `.meas` cards (no .control loop), fixed event times, a fine fixed maximum
step; its leakage bench is a DC operating point with Y held by a source at the state's level
(which makes the held states unique), not a transient.

    spot = measure(netlist, "tt_1p20V_27C", related="A", slew=0.3294, load=0.0648)
    problems = disagreements(read_liberty(lib), [spot])
"""
from pathlib import Path

from zith import spec
from zith.char import ngspice
from zith.char.characterise import conventions, leakage_when, unit_scale
from zith.char.compare import in_time_unit, within

QUIET = 1e-9                  # before the first edge
SETTLE = 3e-9                 # after each edge, plus SETTLE_PER_PF per pF of load: Y within
SETTLE_PER_PF = 60e-9         # 0.1 % of its rail at the window end up to 0.3 pF at ss
FINE_STEP = 0.5e-12
STEPS_PER_RAMP = 100
COARSEST_STEP = 5e-12
# both leakage benches solve the same DC state (one by a transient's end, one by a DC point with Y
# held): they agree to 1e-4; 2 % still tells each state from the next closest (3 % apart at tt)
LEAKAGE_REL = 0.02
STATES = ((0, 0, 0), (1, 1, 1), (0, 1, 0), (1, 0, 0), (0, 1, 1), (1, 0, 1))


def _edge_times(ramp: float, load: float) -> list:
    """Start of the four edges: other rises, related rises, other falls, related falls."""
    step = _window(ramp, load)
    return [QUIET + k * step for k in range(4)] + [QUIET + 4 * step]


def _window(ramp: float, load_f: float) -> float:
    return ramp + SETTLE + SETTLE_PER_PF * load_f / 1e-12


def arc_deck(subckt: str, cell: str, corner: dict, related: str, ramp: float, load: float,
             th: dict) -> str:
    vdd = corner["voltage"]
    other = "B" if related == "A" else "A"
    t = _edge_times(ramp, load)
    pwl_other = f"0 0 {t[0]:.6e} 0 {t[0] + ramp:.6e} {vdd} {t[2]:.6e} {vdd} {t[2] + ramp:.6e} 0"
    pwl_rel = f"0 0 {t[1]:.6e} 0 {t[1] + ramp:.6e} {vdd} {t[3]:.6e} {vdd} {t[3] + ramp:.6e} 0"
    step = min(max(ramp / STEPS_PER_RAMP, FINE_STEP), COARSEST_STEP)
    v = lambda pct: vdd * pct / 100
    nets = {"Y": "out", related: "inp", other: "side", "VDD": "supply", "VSS": "0"}
    lines = [f"* spot check {cell} {related}->Y, {corner['name']}",
             ngspice.models_line(corner["model_section"]).strip(),
             f".temp {corner['temperature']}", subckt.strip(),
             f"vsupply supply 0 {vdd}", f"vside side 0 pwl({pwl_other})",
             f"vinp inp 0 pwl({pwl_rel})",
             ngspice.instance_line("spot", cell, subckt, nets).strip(),
             f"cout out 0 {load:.6e}",
             f".tran {step:.3e} {t[4] + 10 * step:.6e} 0 {step:.3e}",
             f".meas tran zm_cell_rise trig v(inp) val={v(th['input_threshold_pct_rise'])} rise=1 "
             f"targ v(out) val={v(th['output_threshold_pct_rise'])} rise=1",
             f".meas tran zm_cell_fall trig v(inp) val={v(th['input_threshold_pct_fall'])} fall=1 "
             f"targ v(out) val={v(th['output_threshold_pct_fall'])} fall=1",
             f".meas tran zm_rise_transition trig v(out) val={v(th['slew_lower_threshold_pct_rise'])} "
             f"rise=1 targ v(out) val={v(th['slew_upper_threshold_pct_rise'])} rise=1",
             f".meas tran zm_fall_transition trig v(out) val={v(th['slew_upper_threshold_pct_fall'])} "
             f"fall=1 targ v(out) val={v(th['slew_lower_threshold_pct_fall'])} fall=1"]
    names = ("side_rise", "rel_rise", "side_fall", "rel_fall")
    for k, name in enumerate(names):
        lines.append(f".meas tran zm_q_supply_{name} integ i(vsupply) from={t[k]:.6e} to={t[k + 1]:.6e}")
        src = "vside" if name.startswith("side") else "vinp"
        lines.append(f".meas tran zm_q_in_{name} integ i({src}) from={t[k]:.6e} to={t[k + 1]:.6e}")
        lines.append(f".meas tran zm_out_before_{name} find v(out) at={t[k]:.6e}")
        lines.append(f".meas tran zm_out_after_{name} find v(out) at={t[k + 1]:.6e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def leakage_deck(subckt: str, cell: str, corner: dict) -> str:
    vdd = corner["voltage"]
    lines = [f"* spot leakage {cell}, {corner['name']}",
             ngspice.models_line(corner["model_section"]).strip(),
             f".temp {corner['temperature']}", subckt.strip()]
    for k, (a, b, y) in enumerate(STATES):
        lines += [f"vs{k} s{k} 0 {vdd}", f"va{k} a{k} 0 {a * vdd}", f"vb{k} b{k} 0 {b * vdd}",
                  f"vy{k} y{k} 0 {y * vdd}",
                  ngspice.instance_line(f"leak{k}", cell, subckt, {
                      "Y": f"y{k}", "A": f"a{k}", "B": f"b{k}", "VDD": f"s{k}", "VSS": "0"}).strip()]
    lines.append(".control\nop")
    for k in range(len(STATES)):
        lines.append(f"let zm_supply{k} = i(vs{k})\nprint zm_supply{k}")
        lines.append(f"let zm_hold{k} = i(vy{k})\nprint zm_hold{k}")
    lines.append(".endc\n.end")
    return "\n".join(lines) + "\n"


def measure(netlist, corner_name: str, related: str = "A", slew: float = None, load: float = None,
            cell: str = "zith_th22_1", worker: str = "spot") -> dict:
    """Figures of one arc at (slew, load) in Liberty units, and every state's leakage.

    Returns {"slew", "load", "related", "other", "cell_rise", ..., "rise_power", "fall_power",
    "hidden_rise_power", "hidden_fall_power" (of the other pin), "caps": {(pin, "switching" or
    "hidden"): {"rise", "fall"}}, "y_follows_input" (Y held, rose and fell as a C-element's),
    "leakage": {when: value}}."""
    return measure_many(netlist, corner_name, [(related, slew, load)], cell, worker)[0]


def measure_many(netlist, corner_name: str, requests: list, cell: str = "zith_th22_1",
                 worker: str = "spot", processes: int = 2) -> list:
    """measure() for each (related, slew, load) of `requests`, at most `processes` ngspice at once
    and one leakage run for all."""
    corner = ngspice.corner(corner_name)
    conv = conventions(corner_name)
    th = conv["thresholds"]
    cs = conv["cap_scale"]
    subckt = ngspice.cdl_to_spice(Path(netlist))
    span = (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100
    folder = ngspice.run_folder(worker, cell, corner_name)
    jobs = [(leakage_deck(subckt, cell, corner), folder / "leakage", "spot_leakage")]
    for related, slew, load in requests:
        tag = f"{related}_{slew:g}_{load:g}".replace(".", "p")
        ramp = slew * conv["time_scale"] / span
        jobs.append((arc_deck(subckt, cell, corner, related, ramp, load * cs, th),
                     folder / f"arc_{tag}", "spot"))
    leak, *arcs = ngspice.run_many(jobs, processes)
    return [_figures(arc, leak, corner, conv, related, slew * conv["time_scale"] / span, slew, load)
            for arc, (related, slew, load) in zip(arcs, requests)]


def _figures(arc: dict, leak: dict, corner: dict, conv: dict, related: str, ramp: float,
             slew: float, load: float) -> dict:
    ts, cs = conv["time_scale"], conv["cap_scale"]
    ps = unit_scale(conv["units"]["leakage_power"])
    es = cs * unit_scale(conv["units"]["voltage"]) ** 2
    vdd = corner["voltage"]
    other = "B" if related == "A" else "A"
    # the Y source carries the current the output stage would carry between VDD and Y: count the
    # power it delivers as the cell's
    supply = {st: -vdd * leak[f"zm_supply{k}"] - st[2] * vdd * leak[f"zm_hold{k}"]
              for k, st in enumerate(STATES)}
    out = {"slew": slew, "load": load, "related": related, "other": other,
           "leakage": {leakage_when(*s): p / ps for s, p in supply.items()}}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        out[kind] = arc[f"zm_{kind}"] / ts
    # states (related, other, Y) around the four edges; their leakage is taken off each window
    if related == "A":
        key = lambda rel, oth, y: (rel, oth, y)
    else:
        key = lambda rel, oth, y: (oth, rel, y)
    around = {"side_rise": ((0, 0, 0), (0, 1, 0)), "rel_rise": ((0, 1, 0), (1, 1, 1)),
              "side_fall": ((1, 1, 1), (1, 0, 1)), "rel_fall": ((1, 0, 1), (0, 0, 0))}
    window = _window(ramp, load * cs)
    energy = {}
    for name, (before, after) in around.items():
        static = (supply[key(*before)] + supply[key(*after)]) / 2 * window
        e = -vdd * arc[f"zm_q_supply_{name}"] - static
        if name == "rel_rise":
            e -= vdd * load * cs * (arc[f"zm_out_after_{name}"] - arc[f"zm_out_before_{name}"])
        energy[name] = e / es
    out["rise_power"], out["fall_power"] = energy["rel_rise"], energy["rel_fall"]
    out["hidden_rise_power"], out["hidden_fall_power"] = energy["side_rise"], energy["side_fall"]
    out["caps"] = {(related, "switching"): {"rise": -arc["zm_q_in_rel_rise"] / vdd / cs,
                                            "fall": arc["zm_q_in_rel_fall"] / vdd / cs},
                   (other, "hidden"): {"rise": -arc["zm_q_in_side_rise"] / vdd / cs,
                                       "fall": arc["zm_q_in_side_fall"] / vdd / cs}}
    out["y_follows_input"] = (arc["zm_out_after_rel_rise"] > 0.99 * vdd
                              and arc["zm_out_after_side_rise"] < 0.01 * vdd
                              and arc["zm_out_after_side_fall"] > 0.99 * vdd
                              and arc["zm_out_after_rel_fall"] < 0.01 * vdd)
    return out


# ------------------------------------------------------------------ comparing with a Liberty cell

def _table_value(table: dict, slew: float, load: float) -> float:
    i = table["index_1"].index(slew)
    if "index_2" not in table:
        return table["values"][0][i]
    return table["values"][i][table["index_2"].index(load)]


def _arc_disagreements(cell: dict, spot: dict, rel: float, abs_time: float, rel_power: float) -> list:
    out = []
    rel_pin, other, s, c = spot["related"], spot["other"], spot["slew"], spot["load"]
    y = cell["pins"]["Y"]
    arcs = [a for a in y["timing"] if a.get("related_pin") == rel_pin]
    if len(arcs) != 1:
        return [f"{len(arcs)} timing groups from {rel_pin} to Y, expected 1"]
    arc = arcs[0]
    sense = "positive_unate" if spot["y_follows_input"] else "not a C-element"
    if arc.get("timing_sense") != sense:
        out.append(f"{rel_pin}->Y timing_sense {arc.get('timing_sense')}, the bench shows {sense}")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if kind not in arc["tables"]:
            out.append(f"{rel_pin}->Y has no {kind}")
            continue
        value = _table_value(arc["tables"][kind], s, c)
        if not within(value, spot[kind], rel, abs_time):
            out.append(f"{rel_pin}->Y {kind}({s}, {c}) = {value:g}, bench {spot[kind]:g}")
    powers = [g for g in y["internal_power"] if g.get("related_pin") == rel_pin]
    for kind in ("rise_power", "fall_power"):
        value = _table_value(powers[0]["tables"][kind], s, c) if powers else None
        if value is None or not within(value, spot[kind], rel_power):
            out.append(f"{rel_pin}->Y {kind}({s}, {c}) = {value}, bench {spot[kind]:g}")
    # hidden power tables are taken at the smallest table load: compare only there
    if c == arc["tables"]["cell_rise"]["index_2"][0]:
        hidden = cell["pins"][other]["internal_power"]
        for kind, key in (("rise_power", "hidden_rise_power"), ("fall_power", "hidden_fall_power")):
            value = _table_value(hidden[0]["tables"][kind], s, c) if hidden else None
            if value is None or not within(value, spot[key], rel_power):
                out.append(f"{other} hidden {kind}({s}) = {value}, bench {spot[key]:g}")
    return out


def _cap_disagreements(cell: dict, spots: list, rel: float, abs_: float) -> list:
    """Each bench sample inside the pin's range (± rel); the pin's mean within rel of the mean of
    its switching and hidden samples when the benches gave both."""
    out = []
    samples = {}
    for spot in spots:
        for (pin, kind), edges in spot["caps"].items():
            for edge, value in edges.items():
                samples.setdefault((pin, edge), {}).setdefault(kind, []).append(value)
    for (pin, edge), kinds in sorted(samples.items()):
        data = cell["pins"][pin]
        lo, hi = data[f"{edge}_capacitance_range"]
        mean = data[f"{edge}_capacitance"]
        if not lo <= mean <= hi:
            out.append(f"{pin} {edge}_capacitance {mean:g} outside its own range ({lo:g}, {hi:g})")
        for kind, values in kinds.items():
            for v in values:
                if not lo * (1 - rel) <= v <= hi * (1 + rel):
                    out.append(f"{pin} {edge} capacitance, {kind} edge: bench {v:g} outside the range"
                               f" ({lo:g}, {hi:g}) ± {rel:.0%}")
        if len(kinds) == 2:
            bench = sum(sum(v) / len(v) for v in kinds.values()) / 2
            if not within(mean, bench, rel, abs_):
                out.append(f"{pin} {edge}_capacitance {mean:g}, bench mean of switching and hidden "
                           f"edges {bench:g}")
    return out


def _leakage_disagreements(cell: dict, leakage: dict, rel_leak: float) -> list:
    out = []
    states = {s_["when"]: s_["value"] for s_ in cell["leakage"]}
    if set(states) != set(leakage):
        out.append(f"leakage states {sorted(states)}, bench {sorted(leakage)}")
    for when, value in leakage.items():
        if when in states and not within(states[when], value, rel_leak):
            out.append(f"leakage when {when} = {states[when]:g}, bench {value:g}")
    mean = sum(leakage.values()) / len(leakage)
    if not within(cell["cell_leakage_power"], mean, rel_leak):
        out.append(f"cell_leakage_power {cell['cell_leakage_power']:g}, bench mean {mean:g}")
    return out


def disagreements(lib: dict, spots: list, cell: str = "zith_th22_1") -> list:
    """What in cell `cell` of Liberty `lib` (read_liberty data) disagrees with the spot benches:
    times and energies within spec tolerance 'resimulation', pin capacitance within
    'pin_capacitance', leakage within LEAKAGE_REL."""
    data = lib["cells"][cell]
    res = spec.load("limits")["tolerances"]["resimulation"]
    pin = spec.load("limits")["tolerances"]["pin_capacitance"]
    abs_time = in_time_unit(lib, float(res["abs"]), res["unit"])
    out = []
    for spot in spots:
        out += _arc_disagreements(data, spot, float(res["rel"]), abs_time, float(res["rel"]))
    out += _cap_disagreements(data, spots, float(pin["rel"]), float(pin["abs"]))
    out += _leakage_disagreements(data, spots[0]["leakage"], LEAKAGE_REL)
    return out
