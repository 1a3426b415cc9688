# spine — a three-stage Muller ring through ORFS (ihp-sg13g2)

Stage i is a C-element `c<i>` with s_i = C(s_{i-1}, not s_{i+1}); `gate0` (and2) lets the token from
stage 2 into stage 0 while `go` is 1; `s0 s1 s2` are the observation ports. Run it with

    python -m zith.block spine build/block/<run> --cores 2

which runs the ORFS stages with WORK_HOME=build/block/<run>, then the kit's DRC and LVS on the merged
GDS and OpenSTA on the loop-free view at both default corners (zith/block.py, zith/loopfree.py; tests
in tests/test_09_block.py).

Flow choices (shared with block/ncl_add4 through block/common/):
- our views come in through ADDITIONAL_LEFS / ADDITIONAL_GDS / ADDITIONAL_TYP_LIBS;
- common/pre_floorplan.tcl connects VDD/VSS (add_global_connection + global_connect);
- a 24 um core with common/pdn.tcl: the platform's TopMetal1/TopMetal2 ring and Metal1 followpins,
  no stripes;
- FILL_CELLS are fill cells only (decaps break M1.b in the kit's DRC); no metal fill (DRC runs
  with --no_density);
- LVS: write_cdl -include_fillers -masters {kit CDL, our CDL} from 6_final.odb, masters prepended,
  run_lvs.py --run_mode=deep (the flow's `make lvs` does nothing on this platform).

## Timing: the loop-free view

OpenSTA levelizes without looking at set_disable_timing: it cuts each loop where its depth-first search
closes it, which depends on the order of the netlist. So OpenSTA never sees the ring's loops:
loops.json names the three pins that close them (gate0/B for the token's turn, c0/B and c1/B for the
two handshakes that do not pass gate0), and zith.loopfree puts each on an input port of its own and
makes the net it left an output port with the same load. On that view `report_disabled_edges` has no
`loop` entry. Timed there, against spec/sdc.json's budgets for spine:
- the data paths from `go` to s0..s2;
- each loop's cycle: its forward segment rising and falling (cut port round to the net's port) plus
  the net's wire back to the cut pin, measured on the routed netlist itself.
A list with one pin left out is caught: OpenSTA cuts that loop itself and the check fails.
