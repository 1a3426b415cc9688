"""The one ngspice runner of the project.

Each run gets its own folder holding a `.spiceinit` (absolute OSDI paths, one thread), the deck and
ngspice's log. Results are the `.meas`/`meas` values whose names start with `zm_`, parsed from the log.

    deck = header("inverter", corner("tt_1p20V_27C")) + cdl_to_spice(path) + body
    values = run(deck, run_folder("mine", "inv"))          # {'zm_delay': 1.2e-11, ...}

`cdl_to_spice` turns kit-style CDL M-lines (and the M-lines of an extracted netlist) into the
X-instances the kit's ngspice models need; X-lines, R and C parasitics pass through unchanged.
"""
import re
import subprocess
from pathlib import Path

from zith import kit, pool, spec
from zith.catalogue import BUILD
from zith.files import write_aside

MEASURE_PREFIX = "zm_"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
LOG_TAIL_LINES = 40
# the kit's lv MOS models are subcircuits; a CDL/extracted M-line naming one must become an X-line
KIT_SUBCKT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NgspiceError(RuntimeError):
    """ngspice failed, or a measurement asked for did not come back."""


# ---------------------------------------------------------------- corners

def corner(name: str) -> dict:
    """A corner of spec/corners.json (named or sweep, via zith.spec) with its name added."""
    return {"name": name, **spec.corner(name)}


# ---------------------------------------------------------------- deck pieces

def spiceinit_text() -> str:
    osdi = kit.osdi_dir()
    lines = ["* written by zith.char.ngspice: absolute OSDI paths, one thread",
             "set num_threads=1"]
    for name in OSDI_FILES:
        lines.append(f"osdi '{osdi / name}'")
    return "\n".join(lines) + "\n"


def models_line(model_section: str) -> str:
    return f".lib '{kit.mos_models_lib()}' {model_section}\n"


def header(title: str, corner_: dict) -> str:
    """Title line, models of the corner's process section and its temperature."""
    return (f"* {title}\n"
            f"{models_line(corner_['model_section'])}"
            f".temp {corner_['temperature']}\n")


def _logical_lines(text: str) -> list:
    """Join '+' continuation lines onto the line they continue."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line)
    return out


def _m_to_x(line: str) -> str:
    fields = line.split()
    # M<name> d g s b <model> params...
    if len(fields) >= 6 and fields[5].lower() in KIT_SUBCKT_DEVICES:
        return " ".join(["X" + fields[0]] + fields[1:])
    raise ValueError(f"M-line whose model is not one of the kit's {KIT_SUBCKT_DEVICES}: {line!r}")


def cdl_to_spice(path) -> str:
    """The subcircuits of a CDL or SPICE file as ngspice text for the kit's models.

    M-lines of the kit's MOS devices become X-lines; CDL's '/' before a subckt name in X-lines and
    '*.PININFO'-style comments are dropped; '$' end-of-line comments are cut; R, C and X lines and
    the '.subckt'/'.ends' lines are kept."""
    out = []
    for line in _logical_lines(Path(path).read_text()):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.sub(r"\s\$.*$", "", stripped)
        first = stripped[0].upper()
        if first == "M":
            stripped = _m_to_x(stripped)
        elif first == "X":
            stripped = " ".join(f for f in stripped.split() if f != "/")
        out.append(stripped)
    return "\n".join(out) + "\n"


def select_subckts(spice_text: str, names) -> str:
    """Only the .subckt ... .ends blocks of `names` from a SPICE text (e.g. cdl_to_spice of the kit's
    whole CDL)."""
    wanted = {n.lower() for n in names}
    out, keep = [], False
    for line in spice_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            keep = len(fields) > 1 and fields[1].lower() in wanted
        if keep:
            out.append(line)
        if fields and fields[0].lower() == ".ends":
            keep = False
    found = {l.split()[1].lower() for l in out if l.split()[0].lower() == ".subckt"}
    if found != wanted:
        raise NgspiceError(f"subcircuits {sorted(wanted - found)} not found")
    return "\n".join(out) + "\n"


def subckt_ports(spice_text: str, name: str) -> list:
    """The port names of subcircuit `name` in the order its .subckt line gives them."""
    for line in _logical_lines(spice_text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return [f for f in fields[2:] if "=" not in f]
    raise NgspiceError(f"no '.subckt {name}' in the netlist given")


def instance_line(instance: str, cell: str, spice_text: str, nets: dict) -> str:
    """'X<instance> <nets in the subckt's own port order> <cell>'; nets maps port name -> net."""
    ports = subckt_ports(spice_text, cell)
    lowered = {k.lower(): v for k, v in nets.items()}
    missing = [p for p in ports if p.lower() not in lowered]
    if missing:
        raise NgspiceError(f"ports {missing} of {cell} are not connected by the bench")
    return f"X{instance} " + " ".join(lowered[p.lower()] for p in ports) + f" {cell}\n"


# ---------------------------------------------------------------- running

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


def run(deck: str, folder: Path, name: str = "deck", expect=None, lenient: bool = False) -> dict:
    """Run `deck` with `ngspice -b` in `folder`; return its zm_* measurements.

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
    proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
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


def run_many(jobs: list, processes: int = 2) -> list:
    """Run [(deck, folder, name[, expect[, lenient]]), ...] (run()'s arguments) with at most
    `processes` ngspice at once; results in order."""
    return pool.in_parallel(run, jobs, processes)
