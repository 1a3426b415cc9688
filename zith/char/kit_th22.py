"""The TH22 users build today from kit cells, measured with our benches beside ours.

Wiring (a C-element, Y = A*B + Y*(A+B)):
    u_set   sg13g2_nand2_1   n_set   = !(A*B)
    u_hold  sg13g2_o21ai_1   n_hold  = !((A+B)*Y)       A1=A, A2=B, B1=Y (the fed-back output)
    u_out   sg13g2_nand2_1   Y       = !(n_set*n_hold) = A*B + (A+B)*Y
The benches' own checks prove it a C-element: the arc bench requires Y to hold 0 and 1 while one
input differs and to follow when both agree; the leakage bench holds every stable state 100 µs.

    python -m zith.char.kit_th22          # writes build/char/kit_th22_compare.json
"""
import json
import sys
import time
from pathlib import Path

from zith import catalogue, kit
from zith.char import characterise, ngspice

NAME = "kit_th22"
KIT_CELLS = ("sg13g2_nand2_1", "sg13g2_o21ai_1")
REPORT = catalogue.BUILD / "char" / "kit_th22_compare.json"
# grid points (slew index, load index): the middle of the table and its four corners
POINTS = [(3, 3), (0, 0), (0, 6), (6, 0), (6, 6)]


def netlist_text() -> str:
    kit_spice = ngspice.select_subckts(ngspice.cdl_to_spice(kit.stdcell_cdl()), KIT_CELLS)
    inst = lambda name, cell, nets: ngspice.instance_line(name, cell, kit_spice, nets)
    wrapper = (f".subckt {NAME} Y A B VDD VSS\n"
               + inst("u_set", "sg13g2_nand2_1", {"Y": "n_set", "A": "A", "B": "B",
                                                  "VDD": "VDD", "VSS": "VSS"})
               + inst("u_hold", "sg13g2_o21ai_1", {"Y": "n_hold", "A1": "A", "A2": "B", "B1": "Y",
                                                   "VDD": "VDD", "VSS": "VSS"})
               + inst("u_out", "sg13g2_nand2_1", {"Y": "Y", "A": "n_set", "B": "n_hold",
                                                  "VDD": "VDD", "VSS": "VSS"})
               + ".ends\n")
    return f"* {NAME}: C-element from kit cells (zith.char.kit_th22)\n" + kit_spice + wrapper


def write_netlist(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{NAME}.sp"
    path.write_text(netlist_text())
    return path


def _figures(result: dict) -> dict:
    """Delays, transitions and energies at the measured points; pin caps; leakage."""
    slews, loads = result["slews"], result["loads"]
    arcs = {}
    for arc in result["arcs"]:
        points = {}
        for i, j in result["points"]:
            points[f"slew {slews[i]} ns, load {loads[j]} pF"] = {
                k: arc[k][i][j] for k in ("cell_rise", "cell_fall", "rise_transition",
                                          "fall_transition", "rise_power", "fall_power")}
        arcs[f"{arc['related_pin']}->Y"] = points
    return {"arcs": arcs,
            "pin_capacitance": {p: {k: c[k] for k in ("rise", "fall", "capacitance")}
                                for p, c in result["pin_caps"].items()},
            "leakage": {s["when"]: s["value"] for s in result["leakage"]},
            "cell_leakage_power": result["cell_leakage_power"],
            "netlist": result["netlist"]}


def compare(corners=("tt_1p20V_27C", "ss_1p08V_125C"), ours_netlist=None, worker: str = "kit_th22",
            points=None, processes: int = 2) -> dict:
    """Ours and the kit-built TH22 through the same benches at the same points, per corner."""
    points = points or POINTS
    ours_netlist = Path(ours_netlist or catalogue.cdl(characterise.CELL))
    kit_netlist = write_netlist(ngspice.run_folder(worker, NAME))
    report = {"points": "grid (slew index, load index) " + str(points),
              "conventions": "zith.char.characterise: linear ramps, 50 % delays, 20-80 % "
                             "transitions; pin capacitance = mean over the measured points; "
                             "power in pJ per transition, leakage in pW",
              "corners": {}}
    for corner in corners:
        start = time.monotonic()
        ours = characterise.characterise(ours_netlist, corner, worker=f"{worker}/ours",
                                         processes=processes, points=points)
        theirs = characterise.characterise(kit_netlist, corner, cell=NAME, worker=f"{worker}/kit",
                                           processes=processes, points=points)
        report["corners"][corner] = {"zith_th22_1": _figures(ours), NAME: _figures(theirs),
                                     "wall_seconds": round(time.monotonic() - start, 1)}
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(json.dumps(report, indent=1))
    return report


if __name__ == "__main__":
    compare()
    print(f"written {REPORT}")
    sys.exit(0)
