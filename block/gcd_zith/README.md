# gcd_zith — ORFS's gcd with every combinational zith cell offered to synthesis (ihp-sg13g2)

A small synchronous design that the flow ships (`$FLOW_HOME/designs/src/gcd`, with the platform
design's SDC), synthesised with our Liberty next to the kit's. Every combinational cell of the
catalogue is offered: none of them is dont_use, and ADDITIONAL_GDS lists the layout of each
(tests/test_09_block.py checks both against `catalogue.names()`). The threshold gates are dont_use
(they are statetable cells and are not logic for ABC), and their layouts are not read.

- `FLOW_VARIANT=base` runs synth to finish. The routed result is signed off like the NCL blocks: kit
  DRC with `--no_density`, kit LVS in deep mode against `write_cdl -include_fillers`.
- `FLOW_VARIANT=kit_only` runs synthesis alone without our LEF, GDS and Liberty. It is the reference
  for the area.

ORFS's own gcd config sets `SWAP_ARITH_OPERATORS=1`. Synthesis then maps with `abc_new` and a GIA-only
script, which picked no zith_a32oi_1 on gcd when that was the only cell offered. It also gave about
16 % less area than the default path. This config keeps the default `abc` with abc_speed.script, which
every design without that option gets, so it answers which cells a user's default flow takes.

tests/test_09_block.py writes what synthesis chose to `build/block/test/synthesis.json`:
- the cells and area with our views;
- the cells and area without them;
- the count of each zith cell synthesis took (`zith_taken`), and of each in the routed netlist
  (`routed_zith`). The test fails unless synthesis takes at least one, and unless the routed netlist
  holds exactly the instances of ours (name and cell) that synthesis wrote to `1_2_yosys.v`.

What synthesis took, from the block stage
`ZITH_STAGE=block taskset -c 5,6,7 .venv/bin/python -m pytest -q -p no:cacheprovider tests/test_09_block.py`
run on commit ec8bbff9d8a22b8681c56c2815e17dddc2f9f2bc with uncommitted changes in the working tree
(the six new cells, their views, this design's config), in `build/block/test/synthesis.json`:
- zith_o31ai_1: 8; zith_a31oi_1: 3; zith_a32oi_1: 2; zith_nor5_1: 2; zith_o32ai_1: 1; zith_a33oi_1 and
  zith_nand5_1: none. The routed netlist kept the same 16 instances.
- Cell area after synthesis: 5557.13 um² in 395 cells with our views, 5295.93 um² in 373 cells without
  them: abc_speed.script maps for delay, and with our cells offered it gave 4.9 % more area.
