"""The house order of zith's modules: the stages of the pipeline, lowest first, each with the modules
(or packages) it holds. A module may import its own stage and the stages before it, never one after it,
and never a stage that SEPARATE names beside its own: a stage's code then depends only on what runs
before it, and the earliest failing stage locates a fault. tests/test_00_front_imports.py walks every
import of zith/ (those inside functions too) against this.

Why this order:
- base: what every stage reads (the kit's paths, spec/, the catalogue, the cost ledger, the pool, the
  cells' logic) and the two file formats more than one stage reads: netlist text (zith.netlist,
  sign-off and characterisation) and Liberty (zith.libertyfile, characterisation and the views), and
  which commit holds the files a document was made from (zith.provenance, the sweep and the datasheet);
- rules < template < pcell: the rule values, the cell template drawn from them, the generator, with
  the LEF abstract of a layout and OpenROAD's pin access on it, which the generator's acceptance asks
  (the views stage writes the library's LEF from the same abstract);
- signoff: DRC, LVS, XOR, abutment, extraction and pin access of the generated layouts;
- char: the characteriser and the benches on a netlist they are given (the extraction `make pex`
  wrote, or the hand CDL); they import nothing of sign-off (SEPARATE), so extraction is run by its
  own stage and the characteriser runs on a file;
- crosscheck: the independent Liberty bench, which imports neither the characteriser nor sign-off
  (SEPARATE) nor the views above it;
- views: LEF, the Liberty writer, Verilog, the datasheet, calibration against the kit's Liberty (which
  extracts kit cells, characterises them and writes their Liberty, so it needs all three stages);
- block: the routed designs (zith.block), their simulation (zith.block_sim, which reads the Verilog
  view) and the loop-free timing view that only zith.block uses (zith.loopfree).
"""

STAGES = (
    ("base", ("zith", "zith.catalogue", "zith.cli", "zith.cost", "zith.files", "zith.house", "zith.kit",
              "zith.libertyfile", "zith.logic", "zith.netlist", "zith.pool", "zith.provenance", "zith.spec")),
    ("rules", ("zith.rules",)),
    ("template", ("zith.template",)),
    ("pcell", ("zith.pcell",)),
    ("signoff", ("zith.signoff",)),
    ("char", ("zith.char",)),
    ("crosscheck", ("zith.crosscheck",)),
    ("views", ("zith.views",)),
    ("block", ("zith.block", "zith.block_sim", "zith.loopfree")),
)

# stages that stand side by side: neither imports the other, whatever their places in STAGES
SEPARATE = (("signoff", "char"), ("signoff", "crosscheck"), ("char", "crosscheck"))


def stage_of(module: str) -> str:
    """The stage of a dotted module name: that of the longest entry of STAGES it is or lies in; None
    when no entry holds it."""
    best, found = -1, None
    for stage, names in STAGES:
        for name in names:
            if (module == name or module.startswith(name + ".")) and len(name) > best and \
                    (name != "zith" or module == "zith"):
                best, found = len(name), stage
    return found


def allowed(importer: str, imported: str) -> bool:
    """Whether a module of stage `importer` may import one of stage `imported`."""
    order = [stage for stage, _ in STAGES]
    if importer == imported:
        return True
    if {importer, imported} in [set(pair) for pair in SEPARATE]:
        return False
    return order.index(imported) < order.index(importer)
