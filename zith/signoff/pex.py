"""Parasitic extraction of a cell's layout with klayout-pex (kpex, 2.5D engine).

    netlist = extract(cell)          # build/pex/<cell>/<cell>.pex.spice (zith.netlist.extracted)

Why kpex and not Magic: kpex extracts devices with KLayout's SG13G2 LVS deck, the same device
recognition as the kit's sign-off LVS, and its 2.5D engine gives both coupling capacitance and wire
resistance; Magic 8.3.629 counts sidewall capacitance 1.3-1.5x higher than kpex on the same layouts
(measured when the extraction was chosen) and writes its devices in a form netgen and our CDL do not share.

kpex exits 0 even when its own LVS fails, so the result is judged here: a netlist must exist for the
right cell, carry as many devices of each model as the hand CDL, and offer the CDL's ports. The
sign-off gate on connectivity stays the kit's LVS of the same GDS (zith.signoff.lvs).

kpex is installed in its own Python 3.12 venv (it needs 3.12):
    /root/.pyenv/versions/3.12.1/bin/python -m venv .venv-kpex
    .venv-kpex/bin/pip install -r requirements-kpex.txt
ZITH_KPEX may name another kpex executable.
"""
import json
import os
import shutil
import subprocess
from pathlib import Path

from zith import catalogue, cli, cost, ZithError
from zith.netlist import (NETLIST_SUFFIX, NetlistError, cdl_to_spice, device_models, extracted, net_capacitance,
                          subckt_ports, with_port_order)
from zith.signoff import kit_env

KPEX_VENV = catalogue.ROOT / ".venv-kpex"
# RC: the 2.5D engine adds the wire and contact resistances (tens of ohms in a cell) to the
# coupling capacitances; they cost a few nodes in simulation and leave nothing out.
MODE = "RC"
KPEX_LVS_MATCH = "Congratulations! Netlists match."


class PexError(ZithError, RuntimeError):
    """kpex gave no usable netlist for the cell (missing, wrong cell, devices or ports off)."""


def kpex_exe() -> Path:
    exe = Path(os.environ.get("ZITH_KPEX", KPEX_VENV / "bin" / "kpex"))
    if not exe.exists():
        raise PexError(f"no kpex at {exe}: install it with "
                       f"'python3.12 -m venv .venv-kpex && .venv-kpex/bin/pip install -r "
                       f"requirements-kpex.txt' (or set ZITH_KPEX)")
    return exe


def kpex_version() -> str:
    out = cost.run([str(kpex_exe()), "--version"], cost.SHARED, capture_output=True, text=True)
    return out.stdout.strip() or "kpex (version unknown)"


def one_core() -> str:
    """The lowest core this process may run on: kpex starts KLayout with 22 threads, pinned here."""
    return str(min(os.sched_getaffinity(0)))


def kpex_command(name: str, gds: Path, schematic: Path, out_dir: Path, mode: str) -> list:
    return ["taskset", "-c", one_core(), str(kpex_exe()), "extract",
            "--pdk", "ihp_sg13g2", "--gds", str(gds), "--cell", name,
            "--schematic", str(schematic), "--2.5D", "--mode", mode,
            "--threads", "1", "--cache-lvs", "False", "--out-dir", str(out_dir)]


def run_kpex(name: str, gds: Path, schematic: Path, run_dir: Path, mode: str,
             subject: str = cost.SHARED) -> Path:
    """Run kpex into run_dir/kpex (emptied first), its core-seconds charged to `subject`; return
    the folder kpex wrote the cell into."""
    out_dir = run_dir.resolve() / "kpex"
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    with open(run_dir / "kpex.log", "w") as log:
        done = cost.run(kpex_command(name, Path(gds).resolve(), Path(schematic).resolve(), out_dir, mode),
                        subject, stdout=log, stderr=subprocess.STDOUT, env=kit_env(), check=False,
                        cwd=run_dir)
    # exit 0 proves nothing (kpex exits 0 when its LVS fails), but a non-zero exit is a failure,
    # e.g. the RC netlist check (a device terminal off its net's resistor network)
    if done.returncode != 0:
        raise PexError(f"kpex exited {done.returncode} on {name}; see {run_dir / 'kpex.log'}")
    cell_dirs = sorted(p.parent for p in out_dir.glob(f"*/{name}_k25d_pex_netlist.spice"))
    if len(cell_dirs) != 1:
        raise PexError(f"kpex wrote {len(cell_dirs)} netlists for {name} under {out_dir} "
                       f"(expected 1); see {run_dir / 'kpex.log'}")
    return cell_dirs[0]


def check_devices(found: Path, schematic: Path, name: str) -> None:
    got, want = device_models(found, name), device_models(schematic, name)
    if got != want:
        raise PexError(f"kpex netlist of {name} has devices {dict(got)}, the schematic "
                       f"{dict(want)}: {found}")


def kpex_lvs_matched(cell_dir: Path, name: str) -> bool:
    log = cell_dir / f"{name}_lvs.log"
    return log.exists() and KPEX_LVS_MATCH in log.read_text(errors="replace")


def extract(name: str, run_dir: Path = None, gds: Path = None, schematic: Path = None,
            mode: str = MODE, subject: str = None) -> Path:
    """Extract cell `name` of `gds` (default: the catalogue's build/gds/<name>.gds) against
    `schematic` (default: its hand CDL). Writes run_dir/<name>.pex.spice with `.SUBCKT <name>` in
    the schematic's pin order, and run_dir/<name>.caps.json (total fF per net); returns the netlist.
    kpex's core-seconds go to `subject` (default: `name` when it is a catalogue cell, else shared).
    """
    gds = Path(gds or catalogue.gds(name))
    schematic = Path(schematic or catalogue.cdl(name))
    if not gds.exists():
        raise PexError(f"no layout of {name} at {gds}: write it first "
                       f"(zith.pcell.generate.write_gds)")
    run_dir = Path(run_dir or extracted(name).parent)
    run_dir.mkdir(parents=True, exist_ok=True)
    cell_dir = run_kpex(name, gds, schematic, run_dir, mode, subject or cost.owner(name))
    raw = cell_dir / f"{name}_k25d_pex_netlist.spice"
    text = raw.read_text()
    ports = subckt_ports(cdl_to_spice(schematic), name)  # raises if the schematic lacks the cell
    try:
        check_devices(raw, schematic, name)
        ordered = with_port_order(text, name, ports)
    except NetlistError as err:       # the netlist kpex wrote does not read as the cell's
        raise PexError(f"kpex netlist of {name}: {err}: {raw}") from None
    out = run_dir / f"{name}{NETLIST_SUFFIX}"
    out.write_text(f"* {name}: extracted by {kpex_version()} (2.5D, mode {mode}) from {gds.name}; "
                   f"kpex's own LVS {'matched' if kpex_lvs_matched(cell_dir, name) else 'DID NOT match'}\n"
                   + ordered)
    caps = {"cell": name, "unit": "fF", "mode": mode, "total_per_net": net_capacitance(out)}
    (run_dir / f"{name}.caps.json").write_text(json.dumps(caps, indent=1) + "\n")
    return out


def main(argv=None) -> int:
    parser = cli.ArgumentParser(prog="python -m zith.signoff.pex",
                                     description="Extract a catalogue cell's layout (build/gds/<cell>.gds) with klayout-pex.")
    parser.add_argument("cell")
    parser.add_argument("--run-dir", type=Path, help="default build/pex/<cell>")
    args = parser.parse_args(argv)
    catalogue.cell_json(args.cell)
    print(f"wrote {extract(args.cell, run_dir=args.run_dir)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
