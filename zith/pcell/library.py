"""The KLayout PCell library `zith`: a thin declaration that forwards its parameters to
zith.pcell.generate.  The algorithm lives in plain functions (tested directly), because a PCell that
raises inside KLayout comes out empty and silent; here a failure is drawn as a text on the boundary
layer instead, so that it shows.

In KLayout: `import zith.pcell.library; zith.pcell.library.register()`, then place `ZithGate` from
library `zith`.
"""
import klayout.db as db

from zith import catalogue
from zith.pcell import generate

LIBRARY = "zith"


class ZithGate(db.PCellDeclarationHelper):
    """One row of straight gates from pull-network strings, one stage per string pair."""

    def __init__(self):
        super().__init__()
        first = default_cell()
        self.param("name", self.TypeString, "Cell name", default=first["name"])
        self.param("inputs", self.TypeString, "Inputs (space separated)", default=" ".join(first["inputs"]))
        self.param("outputs", self.TypeString, "Outputs (space separated)", default=" ".join(first["outputs"]))
        self.param("stages", self.TypeString, "Stages: node: pull-down | pull-up ; …",
                   default=" ; ".join(f"{s['node']}: {s['pull_down']} | {s['pull_up']}" for s in first["stages"]))
        self.param("gate_order", self.TypeString, "Gate order (optional; found from the strings when empty)",
                   default=first.get("gate_order", ""))
        self.param("w_nmos", self.TypeDouble, "nMOS width (um)", default=first["w_nmos"])
        self.param("w_pmos", self.TypeDouble, "pMOS width (um)", default=first["w_pmos"])

    def display_text_impl(self):
        return f"{self.name} ({self.stages})"

    def produce_impl(self):
        try:
            params = params_from_text(self.name, self.inputs, self.outputs, self.stages,
                                      self.gate_order, self.w_nmos, self.w_pmos)
            scratch = db.Layout()
            built = generate.build(params, scratch)
            self.cell.copy_shapes(built)
        except Exception as err:  # shown in the layout, never swallowed silently
            self.cell.shapes(self.layout.layer(189, 4)).insert(db.Text(f"zith error: {err}", db.Trans()))


def default_cell() -> dict:
    """The cell the PCell shows before its parameters are edited: the catalogue's first."""
    return catalogue.cell(catalogue.names()[0])


def params_from_text(name, inputs, outputs, stages, gate_order, w_nmos, w_pmos) -> dict:
    """The PCell's text parameters as a catalogue cell dictionary."""
    parsed = []
    for k, part in enumerate(p for p in stages.split(";") if p.strip()):
        node, sep, nets = part.partition(":")
        down, bar, up = nets.partition("|")
        if not sep or not bar:
            raise ValueError(f"stage {k + 1} {part.strip()!r} is not 'node: pull-down | pull-up'")
        parsed.append({"node": node.strip(), "pull_down": down.strip(), "pull_up": up.strip()})
    params = {"name": name, "inputs": inputs.split(), "outputs": outputs.split(), "stages": parsed,
              "w_nmos": w_nmos, "w_pmos": w_pmos, "l": 0.13}
    if gate_order.strip():
        params["gate_order"] = gate_order
    return params


def register() -> db.Library:
    lib = db.Library()
    lib.description = "Zith NCL threshold gates for IHP SG13G2"
    lib.layout().dbu = 0.001
    lib.layout().register_pcell("ZithGate", ZithGate())
    lib.register(LIBRARY)
    return lib
