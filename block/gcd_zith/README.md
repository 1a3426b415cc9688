# gcd_zith — ORFS's gcd with zith_a32oi_1 offered to synthesis (ihp-sg13g2)

A small synchronous design that the flow ships (`$FLOW_HOME/designs/src/gcd`, with the platform
design's SDC), synthesised with our Liberty next to the kit's. zith_a32oi_1 is not dont_use; the
threshold gates are (they are statetable cells and are not logic for ABC).

- `FLOW_VARIANT=base` runs synth to finish. The routed result is signed off like the NCL blocks: kit
  DRC with `--no_density`, kit LVS in deep mode against `write_cdl -include_fillers`.
- `FLOW_VARIANT=kit_only` runs synthesis alone without our LEF, GDS and Liberty. It is the reference
  for the area.

ORFS's own gcd config sets `SWAP_ARITH_OPERATORS=1`. Synthesis then maps with `abc_new` and a GIA-only
script, which picks no zith_a32oi_1 on gcd. It also gives about 16 % less area than the default path.
This config keeps the default `abc` with abc_speed.script, which every design without that option
gets, so it answers whether a user's default flow takes the cell.

tests/test_09_block.py writes what synthesis chose to `build/block/test/synthesis.json`:
- the cells and area with our views;
- the cells and area without them;
- the zith_a32oi_1 instances in the routed netlist.
