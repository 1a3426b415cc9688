# every_cell — every catalogue cell once, routed between kit cells (ihp-sg13g2)

Each input `x0..x7` enters as `p<k>` (sg13g2_buf_1 `bx<k>`) and `n<k>` (sg13g2_inv_1 `ix<k>`); `rst`
enters through `brst`. Each of our cells `u_<type>` takes its own mix of those nets, so no two of them
share all their inputs, and its output leaves through a kit inverter `o_<type>` to the port `y_<type>`.
The netlist has no loop. Run it with

    python -m zith.block every_cell build/block/<run> --cores 2

which runs the ORFS stages with WORK_HOME=build/block/<run>, then the kit's DRC and LVS on the merged
GDS and OpenSTA at both default corners (zith/block.py, zith/loopfree.py; tests in
tests/test_09_block.py).

It holds what a later cell must not miss: tests/test_09_block.py fails when a catalogue cell
(`catalogue.names()`) is not instantiated in `every_cell.v`, when the config's ADDITIONAL_GDS does not
list exactly the cells it instantiates, and when the routed netlist does not keep each of them.

Files:
- `every_cell.v`: the netlist (flat, 37 instances: 10 of ours, 9 sg13g2_buf_1, 18 sg13g2_inv_1);
- `config.mk`, `constraint.sdc`: ORFS with our LEF, GDS and Liberty; the SDC holds the port environment
  only (spec/sdc.json, compared by tests/test_10_spec.py), the path budget is spec/sdc.json's;
- no `loops.json`: the design has no loop.

Flow choices (as block/spine, through block/common/):
- our views come in through ADDITIONAL_LEFS / ADDITIONAL_GDS / ADDITIONAL_TYP_LIBS;
- common/pre_floorplan.tcl connects VDD/VSS (add_global_connection + global_connect);
- a 33.6 x 30.24 um core (70 sites x 8 rows) with common/pdn.tcl: the platform's TopMetal1/TopMetal2
  ring and Metal1 followpins, no stripes;
- FILL_CELLS are fill cells only (decaps break M1.b in the kit's DRC); no metal fill (DRC runs
  with --no_density);
- LVS: write_cdl -include_fillers -masters {kit CDL, our CDL} from 6_final.odb, masters prepended,
  run_lvs.py --run_mode=deep. The LVS must fail when u_a31oi and u_o31ai trade their A1 nets.

## Timing

A design without loops.json has no loop list (zith.block.read_loops): its timing view is the routed
netlist as it is, with the flow's SPEF. Timed there at tt and ss, against spec/sdc.json's path budget
for every_cell: every path from an input port to each of the ten output ports, each through one of our
cells. OpenSTA reports its own loop cuts with `report_disabled_edges`; one there fails the timing, so a
loop added without a loop list cannot go untimed (the test puts u_th22's B on its own output and
expects that failure). The cycle budget in spec/sdc.json is never applied here.
