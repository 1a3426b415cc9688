"""The KLayout PCell library `zith`: a thin declaration that forwards its parameters to
zith.pcell.generate.  The algorithm lives in plain functions (tested directly).

In KLayout (the application, with KLAYOUT_PYTHONPATH as the README says, or pip's module):
`import zith.pcell.library as z; z.register()`, then place `ZithGate` from library `zith`; a script
places a cell with `z.place(layout, z.pcell_parameters(catalogue_cell))`.

What KLayout does with an exception raised in a PCell callback (seen in the application 0.30.8 run as
`klayout -b -r`, and in pip's module 0.30.12, alike): it catches it, SystemExit too, prints
"ERROR: <type>: <message> in PCellDeclaration.produce" and the traceback's places to stderr, leaves
that text on the layout's error layer (Layout.error_layer()) of a variant whose name is empty (0.30.12
writes that into a GDS it cannot read back) and goes on: the script carries on, `klayout -b -r` exits 0.
An exception the script itself raises ends `klayout -b -r` with exit status 1 and one line
"ERROR: <type>: <message>" (then the traceback's places) on stderr; in pip's module it propagates as
any exception does.  Hence:

- `produce_impl` draws a failure as a text on the boundary layer when a main window exists (a GUI
  user sees the message where the cell would be), and otherwise raises: KLayout prints it, and the
  variant holds no text that could pass for a cell;
- `place`, the path for scripts, checks the parameters before KLayout sees them (a malformed network
  string raises there, naming its stage, network and column, where KLayout cannot swallow it) and
  raises again an error KLayout left on the variant's error layer (the generator failed inside it).

The cell-name parameter is `gate_name`: the helper makes each parameter a class attribute, and `name`
hid PCellDeclaration.name(), which 0.30.8's default cell_name_impl calls ("'str' object is not callable
in PCellDeclaration.cell_name"); `cell` would hide the helper's target cell.
"""
import klayout.db as db

from zith import ZithError, catalogue, kit
from zith.pcell import generate, network

LIBRARY = "zith"


class ZithGate(db.PCellDeclarationHelper):
    """One row of straight gates from pull-network strings, one stage per string pair."""

    def __init__(self):
        super().__init__()
        first = pcell_parameters(default_cell())
        self.param("gate_name", self.TypeString, "Cell name", default=first["gate_name"])
        self.param("inputs", self.TypeString, "Inputs (space separated)", default=first["inputs"])
        self.param("outputs", self.TypeString, "Outputs (space separated)", default=first["outputs"])
        self.param("stages", self.TypeString, "Stages: node: pull-down | pull-up ; …", default=first["stages"])
        self.param("gate_order", self.TypeString, "Gate order (optional; found from the strings when empty)",
                   default=first["gate_order"])
        self.param("w_nmos", self.TypeDouble, "nMOS width (um)", default=first["w_nmos"])
        self.param("w_pmos", self.TypeDouble, "pMOS width (um)", default=first["w_pmos"])

    def display_text_impl(self):
        return f"{self.gate_name} ({self.stages})"

    def produce_impl(self):
        try:
            params = params_from_text(self.gate_name, self.inputs, self.outputs, self.stages,
                                      self.gate_order, self.w_nmos, self.w_pmos)
            scratch = db.Layout()    # held here: the built cell dies with its layout
            built = generate.build(params, scratch)
        except Exception as err:
            if not has_main_window():
                raise
            boundary = self.layout.layer(*kit.layer("prBoundary.boundary"))
            self.cell.shapes(boundary).insert(db.Text(f"zith error: {err}", db.Trans()))
            return
        self.cell.copy_shapes(built)


PCELL = ZithGate.__name__      # the PCell is registered under its class's name


class PCellError(ZithError, ValueError):
    """The parameters of a ZithGate do not describe a cell, or KLayout's call of the generator failed."""


def has_main_window() -> bool:
    """True inside the KLayout application with a main window (not `klayout -b`, not pip's module)."""
    try:
        import klayout.lay as lay
    except ImportError:
        return False
    application = getattr(lay, "Application", None)    # pip's klayout.lay has no Application
    instance = application.instance() if application else None
    return instance is not None and instance.main_window() is not None


def default_cell() -> dict:
    """The cell the PCell shows before its parameters are edited: the catalogue's first."""
    return catalogue.cell(catalogue.names()[0])


def pcell_parameters(cell: dict) -> dict:
    """A catalogue cell (cell.json) as ZithGate's parameters: the inverse of params_from_text."""
    return {"gate_name": cell["name"], "inputs": " ".join(cell["inputs"]), "outputs": " ".join(cell["outputs"]),
            "stages": " ; ".join(f"{s['node']}: {s['pull_down']} | {s['pull_up']}" for s in cell["stages"]),
            "gate_order": cell.get("gate_order", ""), "w_nmos": cell["w_nmos"], "w_pmos": cell["w_pmos"]}


def params_from_text(gate_name, inputs, outputs, stages, gate_order, w_nmos, w_pmos) -> dict:
    """The PCell's text parameters as a catalogue cell dictionary."""
    parsed = []
    for k, part in enumerate(p for p in stages.split(";") if p.strip()):
        node, sep, nets = part.partition(":")
        down, bar, up = nets.partition("|")
        if not sep or not bar:
            raise ValueError(f"stage {k + 1} {part.strip()!r} is not 'node: pull-down | pull-up'")
        parsed.append({"node": node.strip(), "pull_down": down.strip(), "pull_up": up.strip()})
    params = {"name": gate_name, "inputs": inputs.split(), "outputs": outputs.split(), "stages": parsed,
              "w_nmos": w_nmos, "w_pmos": w_pmos, "l": 0.13}
    if gate_order.strip():
        params["gate_order"] = gate_order
    return params


def check(parameters: dict) -> dict:
    """ZithGate's parameters (missing ones at their defaults) as a catalogue cell dictionary whose
    networks parse; raises PCellError naming the stage, the network and the column otherwise."""
    defaults = pcell_parameters(default_cell())
    values = {k: parameters.get(k, default) for k, default in defaults.items()}
    try:
        params = params_from_text(**values)
        network.build_stages(params)
    except ValueError as err:
        raise PCellError(f"{PCELL} {values['gate_name']}: {err}") from err
    return params


def place(layout: db.Layout, parameters: dict) -> db.Cell:
    """The ZithGate variant for `parameters` in `layout` (register() first), for scripts: raises where
    KLayout would only log (see the module's docstring)."""
    name = check(parameters)["name"]
    variant = layout.create_cell(PCELL, LIBRARY, parameters)
    if variant is None:
        raise PCellError(f"no PCell {PCELL} in a library {LIBRARY!r}: call register() first")
    failed = [s.text_string for s in variant.shapes(layout.error_layer()).each() if s.is_text()]
    if failed:
        message = failed[0].splitlines()[0].removesuffix(" in PCellDeclaration.produce")
        raise PCellError(f"{PCELL} {name}: {message}")
    return variant


def register() -> db.Library:
    lib = db.Library()
    lib.description = "Zith NCL threshold gates for IHP SG13G2"
    lib.layout().dbu = 0.001
    lib.layout().register_pcell(PCELL, ZithGate())
    lib.register(LIBRARY)
    return lib
