"""The bench's own ngspice plumbing: netlist text for the kit's models, its .spiceinit, a runner
that parses the printed values itself. Nothing here is shared with zith.char.

    text = subcircuit_text(path, cell)        # .SUBCKT ... .ENDS, M-lines made X-lines
    values = run(deck, folder, expect=["d1", "e1"])    # {"d1": 1.2e-10, "e1": -3e-15}
"""
import re
from pathlib import Path

from zith import cost, kit, ZithError

# the kit's lv MOS models are subcircuits: an M-line naming one must become an X-line
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
LOG_TAIL = 30


class BenchError(ZithError, RuntimeError):
    """ngspice failed, or a value the bench asked for did not come back."""


def _joined_lines(text: str) -> list:
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _instance(line: str) -> str:
    fields = line.split()
    if fields[0][0] in "Mm":
        if len(fields) < 6 or fields[5].lower() not in KIT_MOS:
            raise BenchError(f"a MOS line whose model is not one of {KIT_MOS}: {line!r}")
        return " ".join(["X" + fields[0]] + fields[1:])
    if fields[0][0] in "Xx":
        return " ".join(f for f in fields if f != "/")      # CDL's '/' before the subckt name
    return line


def subcircuit_text(path, cell: str) -> str:
    """Subcircuit `cell` of a CDL or extracted SPICE file as ngspice text for the kit's models."""
    lines, inside = [], False
    for line in _joined_lines(Path(path).read_text()):
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s\$\s.*$|\s\$$", "", line)           # '$ comment' at a line end
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = line.split()[1].lower() == cell.lower()
        if inside:
            lines.append(".ends" if head == ".ends" else _instance(line))
            if head == ".ends":
                break
    if not lines or lines[-1] != ".ends":
        raise BenchError(f"no complete .subckt {cell} in {path}")
    return "\n".join(lines) + "\n"


def ports(subckt: str) -> list:
    return [p for p in subckt.splitlines()[0].split()[2:] if "=" not in p]


def models_line(model_section: str) -> str:
    return f".lib '{kit.mos_models_lib()}' {model_section}"


def spiceinit() -> str:
    osdi = sorted(kit.osdi_dir().glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no OSDI models in {kit.osdi_dir()}")
    return "\n".join(["* zith.crosscheck: one thread, the kit's OSDI models by absolute path",
                      "set num_threads=1"] + [f"osdi '{p}'" for p in osdi]) + "\n"


_VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.I | re.M)


def printed_values(log: str) -> dict:
    """{name: value} of every 'name = number' line ngspice printed (.meas results, print output)."""
    return {m.group(1).lower(): float(m.group(2)) for m in _VALUE.finditer(log)}


def run(deck: str, folder: Path, expect: list, name: str = "bench", subject: str = cost.SHARED) -> dict:
    """Run `deck` with `ngspice -b` in its own folder, its core-seconds charged to `subject` (the
    cell); return the values named in `expect`.

    A non-zero exit, an error line, a measurement ngspice reports failed or a name of `expect`
    that was not printed raises BenchError with the log tail."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.cir").write_text(deck)
    proc = cost.run(["ngspice", "-b", f"{name}.cir"], subject, cwd=folder, capture_output=True,
                    text=True)
    log = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [l for l in log.splitlines() if re.match(r"\s*error\b", l, re.I)
              or re.search(r"\bfailed\b", l, re.I)]
    values = printed_values(proc.stdout)
    missing = [k for k in expect if k.lower() not in values]
    if proc.returncode != 0 or errors or missing:
        tail = "\n".join(log.splitlines()[-LOG_TAIL:])
        raise BenchError(f"ngspice {folder / (name + '.cir')}: rc {proc.returncode}, errors "
                         f"{errors[:3]}, missing {missing[:5]} ({len(missing)}); log tail:\n{tail}")
    return {k: values[k.lower()] for k in expect}
