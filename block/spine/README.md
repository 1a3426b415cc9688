# spine — a three-stage Muller ring through ORFS (ihp-sg13g2)

Stage i is a C-element `c<i>` with s_i = C(s_{i-1}, not s_{i+1}); `gate0` (and2) lets the token from
stage 2 into stage 0 while `go` is 1; `s0 s1 s2` are the observation ports. Run it with

    python -m zith.block build/block/<run> --cores 2

which runs the ORFS stages with WORK_HOME=build/block/<run>, then the kit's DRC and LVS on the merged
GDS and OpenSTA on the routed netlist (zith/block.py; tests in tests/test_09_block.py).

Flow choices:
- our views come in through ADDITIONAL_LEFS / ADDITIONAL_GDS / ADDITIONAL_TYP_LIBS;
- pre_floorplan.tcl connects VDD/VSS (add_global_connection + global_connect) and then makes every
  ring instance dont_touch, so the flow neither resizes nor swaps them;
- a 24 um core with pdn.tcl: the platform's TopMetal1/TopMetal2 ring and Metal1 followpins, no stripes;
- FILL_CELLS are fill cells only (decaps break M1.b in the kit's DRC); no metal fill (DRC runs
  with --no_density);
- LVS: write_cdl -include_fillers -masters {kit CDL, our CDL} from 6_final.odb, masters prepended,
  run_lvs.py --run_mode=deep (the flow's `make lvs` does nothing on this platform).

## Where OpenSTA cuts the loops, and how we choose it

OpenSTA levelizes without looking at set_disable_timing or set_false_path (Levelize::searchThru
looks only at timing checks, latch D->Q arcs and its own loop flags). Its depth-first search starts
at the input ports in name order, follows a net's loads in netlist order, and cuts each loop at the
arc into the first vertex of the loop it reaches. The ring is drawn so that this lands where we want:

- the only input, `go`, enters the ring at gate0/X, so every loop through gate0/X is cut at
  gate0 B->X (the forward ring, and the c2-c0 handshake);
- from there the search reaches c0/Y next, so the loops through it are cut at c0 B->Y (the c0-c1
  handshake and the backward ring);
- the c1-c2 handshake is cut at c1 B->Y when net s0 lists c1/A before inv2/A. The routed netlist
  (6_final.v) lists instances by name, and c1 < inv2.

constraint.sdc disables exactly these three arcs. `zith.block.sta_ring` passes only when the arcs
OpenSTA marks `loop` in report_disabled_edges are exactly the arcs the SDC marks `constraint`, and the
ring path gate0/X -> c0 A->Y -> c1 A->Y -> c2 A->Y -> gate0/B (set_max_delay between internal pins)
has delay in each C-element. A netlist that lists inv2 first moves OpenSTA's cut to c2 A->Y; the
test test_sta_fails_when_netlist_order_moves_opensta_cut shows the check catches that.
The SDC's other values (drive, load, input/output delay, derates, max_delay) are spec/sdc.json's;
tests/test_10_spec.py compares them.
