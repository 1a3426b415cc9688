# Zith

Zith is a standard-cell library for the IHP SG13G2 open PDK: NULL Convention Logic threshold gates with
hysteresis, drawn on the kit's own cell template so that they abut the kit's cells and run through
OpenROAD-flow-scripts (platform `ihp-sg13g2`) beside them. The first cell is `zith_th22_1`, a static
12-transistor TH22 (a 2-input Muller C-element).

Each cell is data (`cells/<cell>/cell.json`: pull networks, pins, widths, state table) plus a hand-written
netlist (`cells/<cell>/<cell>.cdl`). The layout is generated from that data; every view is derived from
the layout or from simulation of its extracted netlist, and checked against the kit's own sign-off decks.

## Two commands

```
make        # install what is missing into .venv, build the layout and the views at tt 1.20 V 27 °C and ss 1.08 V 125 °C
make test   # the tests, stage by stage: template, pcell, DRC, LVS, PEX/sim, routed block, Liberty/char, views, spec
```

The kit is found through `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`); without it every target and test stops with
an error that starts with `nokit`. ORFS is found through `FLOW_HOME`. Kit tools need `PDK=ihp-sg13g2`
(the Makefile and `.ci/run` export it).

Other targets: `make gds` (layout only), `make views`, `make sweep` (all five process corners at −40, 27,
125 and 150 °C), `make block` (the `spine` ring through ORFS), `make regen` (the only target that rewrites
the committed views), `make clean`. CI runs `.ci/run`, which installs what is missing, prints `UNMET.md`
and the core count, and runs `make test` with each stage's wall time.

## Where things lie

| what | where |
|---|---|
| cell data, hand netlists | `cells/<cell>/cell.json`, `cells/<cell>/<cell>.cdl`, `cells/<cell>/datasheet.md` |
| layout generator | `zith/pcell/` (network strings → gate order → Metal1 routing → drawing); `python -m zith.pcell.generate <cell>`; in KLayout, `import zith.pcell.library as z; z.register()` gives the PCell `ZithGate` in library `zith` |
| our choices, each with a reason | `spec/`: `template.json` (recorded from the kit GDS), `corners.json`, `rc.json` (RC set per corner), `sdc.json` (block constraints), `limits.json` (Liberty limits, tolerances of the gates) |
| LEF abstract (committed) | `views/zith.lef` (use with the kit's `sg13g2_tech.lef` and `sg13g2_stdcell.lef`, which defines `CoreSite`) |
| Liberty (committed) | `views/zith_<corner>.lib`, e.g. `views/zith_tt_1p20V_27C.lib`, `views/zith_ss_1p08V_125C.lib` |
| Verilog model (committed) | `views/zith.v` |
| layout GDS (generated, never committed) | `build/gds/<cell>.gds` (`make gds`) |
| freshly built views | `build/views/` (`make views`; `make regen` copies them to `views/`) |
| corner sweep | `build/sweep/zith_<corner>.lib` |
| ORFS design | `block/spine/` (config.mk, constraint.sdc, Verilog); results under `build/block/` |
| figures not yet met | `UNMET.md` |

## Packages

Python packages the project imports are listed once, in `requirements.txt` (pytest, klayout, numpy, pyyaml,
pandas, docopt), installed into `.venv`. klayout-pex (`kpex`, the cell extractor) needs Python 3.12 and
runs as a tool from its own venv `.venv-kpex` (`requirements-kpex.txt`); `make` installs both.
The Liberty characteriser is our own (ngspice benches in `zith/char/`): LibreCell's `lctime` was not
available from the package registry, and CharLib does not run as shipped and cannot handle a
C-element, so neither is used.
