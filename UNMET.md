# What the library owes

One list for the whole project; `.ci/run` prints it. It holds every cell the library plan
(`spec/plan.json`) owes that is not in `cells/` with every stage green, every figure not met, every view,
bench or target not built, every fault found and not fixed (a failing test case kept as a listed miss
among them), and every item of the later releases. A row leaves when what it wants is built, met and
tested; no release is tagged while a row stands. `tests/test_10_spec_unmet.py` holds this list to the
plan and the catalogue, and each measured figure that names a committed result to that result.

Kinds: `cell` (a cell owed, not built), `figure` (a figure not met, or not measured yet), `view` (a
view, bench or target not built), `fault` (found and not fixed), `later` (the later releases).
Source: the run or committed file a measured figure comes from; "issue N's trial" is a measurement
written in that issue's text, on the commit it names, not repeated here.

| kind | item | wanted | measured | source | reason | issue |
|---|---|---|---|---|---|---|
| cell | zith_th22_2 | in the library: cell.json, hand CDL, layout, every CI stage green, LEF, Liberty at both default corners, Verilog, hold benches, datasheet, a routed block, with a stronger output stage | not built | cells/ holds no folder for it | cell.json has one w_nmos and one w_pmos for every device: per-stage widths and fingers (the kit's `ng=2` devices) come first | 22 |
| cell | zith_th22n_2 | the same | not built | cells/ holds no folder for it | as zith_th22_2 | 22 |
| cell | zith_th23_2 | the same | not built | cells/ holds no folder for it | as zith_th22_2 | 22 |
| cell | zith_a32oi_2 | the same, every device doubled | not built | cells/ holds no folder for it | as zith_th22_2 | 22 |
| cell | zith_th22d_2 | the same | not built | cells/ holds no folder for it | cell.json has one w_nmos and one w_pmos for every device: the per-stage widths and fingers come first (its _1 stands) | 22 |
| cell | zith_th33_2 | the same | not built | cells/ holds no folder for it | cell.json has one w_nmos and one w_pmos for every device: the per-stage widths and fingers come first (its _1 stands) | 22 |
| cell | zith_a31oi_2 | the same | not built | cells/ holds no folder for it | cell.json has one w_nmos and one w_pmos for every device: the per-stage widths and fingers come first (its _1 stands) | 22 |
| cell | zith_a33oi_2 | the same | not built | cells/ holds no folder for it | cell.json has one w_nmos and one w_pmos for every device: the per-stage widths and fingers come first (its _1 stands) | 22 |
| cell | zith_o31ai_2 | the same | not built | cells/ holds no folder for it | cell.json has one w_nmos and one w_pmos for every device: the per-stage widths and fingers come first (its _1 stands) | 22 |
| cell | zith_o32ai_2 | the same | not built | cells/ holds no folder for it | cell.json has one w_nmos and one w_pmos for every device: the per-stage widths and fingers come first (its _1 stands) | 22 |
| cell | zith_nand5_2 | the same | not built | cells/ holds no folder for it | cell.json has one w_nmos and one w_pmos for every device: the per-stage widths and fingers come first (its _1 stands) | 22 |
| cell | zith_nor5_2 | the same | not built | cells/ holds no folder for it | cell.json has one w_nmos and one w_pmos for every device: the per-stage widths and fingers come first (its _1 stands) | 22 |
| figure | zith_th23_1 width | ≤ 13 sites (spec/widths.json) | 16 sites (rows tried and proved unroutable: 12 of 12 at 13 sites, 8 of 12 at 14, 2 of 4 at 15) | `views/zith.lef` (SIZE of zith_th23_1) | the narrower widths' other rows end UNKNOWN (the search's budget spent): neither a route nor a proof | 5, 21 |
| figure | zith_a31oi_1 width | ≤ 6 sites (spec/widths.json: the kit's nand4_1 puts 8 devices in 6) | 7 sites (both rows of four straight gates that fit 6 sites proved unroutable, 2 of 2 INFEASIBLE) | `views/zith.lef` (SIZE of zith_a31oi_1) and its search report (`make gds`, build/gds/zith_a31oi_1.search.json) | the generator's exact router proves that neither row it places at 6 sites routes; what lets the kit's nand4_1 hold its 8 devices in 6 sites where these rows do not route was not examined | 20 |
| figure | zith_o31ai_1 width | ≤ 6 sites (spec/widths.json: the kit's nand4_1 puts 8 devices in 6) | 7 sites (both rows of four straight gates that fit 6 sites proved unroutable, 2 of 2 INFEASIBLE) | `views/zith.lef` (SIZE of zith_o31ai_1) and its search report (`make gds`, build/gds/zith_o31ai_1.search.json) | as zith_a31oi_1 (the same networks, nMOS and pMOS exchanged) | 20 |
| figure | zith_th22d_1 width | ≤ 10 sites (spec/widths.json, as zith_th22n_1) | 11 sites (every row the generator places at 10 sites proved unroutable, 12 of 12 INFEASIBLE) | `views/zith.lef` (SIZE of zith_th22d_1) and its search report (`make gds`, build/gds/zith_th22d_1.search.json) | its reset sits in the hysteresis stage (a pMOS in series with the whole pull-up, next to Z, and an nMOS to VSS) where zith_th22n_1's sits in its output NOR; the generator proves each row it places at 10 sites unroutable. Of the other networks issue 21 lists, none was generated here (the issue's trial: the RST pMOS next to VDD no route at 12–18 sites; an inner inverter with a NAND output stage, 16 devices, 12 sites) | 21 |
| figure | zith_th23_1 generation time on one core (`make bench`) | < 60 s | 455 s wall, 1.87 M solver conflicts (428 s in the solver). Until it is under the goal, CI does not generate it a second time to compare a one-at-a-time run byte for byte with `make gds`'s side-by-side one (tests/test_02_pcell.py does so for the other cells) | `make bench` at commit 7425127, one core | the first route leaves pin A out of some Metal2 tracks' reach, so the search runs again at its width (16 sites) with a via landing on A (zith.pcell.access) | 5, 21 |
| figure | zith_th22d_1 generation time on one core (`make bench`) | < 60 s | 504 k solver conflicts, 84 s in the solver (`python -m zith.pcell.generate zith_th22d_1` at commit 88ee58b with this cell added, on one core beside an 8-worker `make regen`, so not alone; `make bench` alone not run). Until it is under the goal, CI does not generate it a second time to compare a one-at-a-time run byte for byte with `make gds`'s side-by-side one, as zith_th23_1 | build/gds/zith_th22d_1.search.json of that run | three routing rounds: the first route left RST out of reach of five Metal2 offsets, the second A of one, the third routes with landings on A and RST; each round searches the rows again | 21 |
| figure | characterisation cost per cell and corner (mean of the four cells at tt 27 °C and ss 125 °C: ngspice, the extraction's share and the characteriser's own Python) | ≤ 30 core-s (spec/char.json cost_goal_core_s) | 43.8 core-s (zith_th22_1 22, zith_th22n_1 36, zith_a32oi_1 57, zith_th23_1 59; about 250 before). Not measured again since issue 15, which runs every side-input case at every point (zith_a32oi_1: 23 cases for each edge where 5 were run at every point before), so the figure is higher now | `python -m zith.char.bench --processes 4` at commit 47a0995, 8-core machine | every time step costs about 3 Newton iterations of 10–20 PSP devices, an edge 60–110 steps at the accuracy the finer-step check asks, and zith_a32oi_1 has 114 hidden edges at 7 slews | 14 |
| figure | the whole CI on 2 cores (GNU `time` around `.ci/run` on a clean clone with an empty HOME; `make cost`'s ledger and projection from that run) | within 60 min (spec/ci.json ci_wall_s), and at most 800 core-s and 200 per catalogue cell (spec/ci.json ci_core_s: 3508 for the twelve cells with the generation beyond 60 s, as `make cost` counts it), and for 24 cells 5600 core-s within 60 min | with the twelve cells of issue 21, on 8 cores alone (`CI=true KEEP_GOING=1 bash .ci/run` on a clean clone of a5e242d, one stage failing on the extraction fault below): 9469 core-s of test stages in 57.7 min (char 5084, block 1187, pcell 1076, views 734, pex 567: 1165 with ten cells at c77468c, before the vector simulations' largest step), the ledger projecting 75 min on 2 cores for 10 cells and 152 min for 24 (a lower bound); with the ten cells of issue 20: 8841 core-s of test stages in 93.6 min at commit c6f07b2 (`taskset -c 0,1 .ci/run` with KEEP_GOING=1, beside a 6-core CI run and the sweep, so high; the char stage alone 5174 core-s and 48 min, zith_a33oi_1 1812 of them); the ledger of that run projects 205 min for 24 cells. With the four cells: 2428 core-s in 26.9 min at commit 0728e3a (2490 core-s in 28.0 min at e178a18; 2688 core-s in 30.3 min at 3d28ac8; 3221 core-s in 36.5 min at b333fe6 before issue 16); the ledger of the 3d28ac8 run projects 11494 core-s and 130 min for 24 cells | `taskset -c 0,1 .ci/run` at commit 0728e3a (and e178a18, 3d28ac8, b333fe6), the other six cores idle; at c6f07b2 with KEEP_GOING=1, other runs beside it | the Liberty stage, 767 core-s at e178a18 (both default corners characterised afresh at every point and every side-input case, the independent bench, the finer-step check; zith_a32oi_1 alone 322), whose cost per cell and corner is the row above; and the routed blocks, 622 core-s whatever the cell count (ORFS's pin access, run in both global and detailed routing, is about a third of the flows); with the six cells of issue 20 the Liberty stage grew most (zith_a33oi_1, zith_o32ai_1 and zith_a32oi_1 1812, 618 and 629 core-s), then the extraction stage (967) and the generation (897, zith_th23_1's 395 on one core the long pole) | 14, 16, 20, 21 |
| figure | each routed design's core-seconds in the block stage | spec/ci.json design_budget_core_s: gcd_zith 250, ncl_add4 230, spine 60, every_cell 100 | gcd_zith 306, ncl_add4 307 (with its kit-built variant), spine 74 at 3d28ac8 (alone); at c6f07b2, beside a 6-core CI run and the sweep: gcd_zith 483 (every combinational cell offered since issue 20), ncl_add4 423, spine 102, every_cell 106 (budget 100); at a5e242d on 8 cores alone, every_cell holding the twelve cells: gcd_zith 510, ncl_add4 452, spine 108, every_cell 112 | `make cost` after `taskset -c 0,1 .ci/run` at commit 3d28ac8, with KEEP_GOING=1 at c6f07b2, and after `CI=true KEEP_GOING=1 bash .ci/run` at a5e242d | ORFS's pin access runs in both global and detailed routing; gcd_zith's route is the long pole | 16 |
| figure | worst timing point of the characteriser against the kit's Liberty (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_a21oi_1 at typ 25 °C and slow 125 °C) | closer than the linear ramp gives | delay +15.2 % (typ, nand2 A->Y cell_rise at slew 2.51 ns, load 1 fF), transition −23.9 % (slow, inv fall_transition at slew 1.26 ns, load 0.108 pF) | `make calibrate` (README, calibration section, names its commit) | a standalone ngspice bench on inv_1 and nand2_1 at typ (kept outside the repository, run for issue 15) tried other inputs of the same 20–80 % time: a tanh edge or the normalised output of a chain of kit inverters takes the medians from about 5 % to 1.5–4 % and the mid-table transitions from −22 % to within −7 %, but leaves +10…+15 % at the 1 fF load, which moves to within ±2.4 % only when the extraction's wiring capacitance (0.33 fF on inv_1 Y) is left out: the kit's Liberty looks characterised without it (an inference from two cells). Not adopted yet: the shape changes every figure and the independent bench must follow it | 15 |
| figure | hidden power (input pins' internal_power) against the independent bench (`zith.crosscheck`) | within 20 % or a tolerance that still sees a factor of 2 on every entry (0.2 fJ before issue 15) | up to 0.87 fJ apart on the four cells of issue 15 (zith_th23_1 A hidden fall_power at tt: Liberty 0.62 fJ, bench 1.49 fJ), so the tolerance is 1 fJ; zith_a31oi_1's B1 is 2.8 fJ apart (the listed misses below) and a factor of 2 on entries below 2 fJ goes unseen | tests/test_08_liberty_independent.py's bench on the committed views, issue 15's run | with the VSS charge counted, a hidden edge's energy depends on what earlier edges left on floating stack nodes, and the two benches reach a state by different walks | 15 |
| figure | each LVS setup's W/L compare tolerance (netgen's from the kit's setup file; the kit KLayout deck's, measured on copies in the KLayout on PATH and in pip's) | stated in spec/ with its reason, a copy just past it failing and one just inside passing, both sides of W and L, for every cell and both tools | not stated; the only size case is the kit LVS with one device 5 nm narrower (−0.68 %) | tests/test_04_lvs.py as it stands | not measured yet | 18 |
| figure | bistable supply: the lowest VDD at which both held states exist as DC solutions with no current, per TH cell, its kit-built equivalent and sweep corner | measured by continuation from the corner's supply | not built | the sweep's benches (zith/char/hysteresis.py) | the sweep's `vmin` bisects on a held state against the stated current instead (the fault row below) | 27 |
| figure | functional supply: the lowest VDD at which every DATA / partial NULL / NULL / partial DATA sequence settles and holds with no current, time points along every ramp at a density in spec/ | measured per TH cell, its kit-built equivalent and sweep corner | not built | issue 27's second bench (outside the repository): zith_th22_1 0.425 V at −40 °C and 0.223 V at 150 °C, the kit-built 0.419 V and 0.266 V | no bench of ours runs the sequences with ramps | 27 |
| view | `make install PREFIX=<folder>`: every cell's GDS in one file, the LEF, the Liberty of each built corner, the Verilog, one CDL with every hand netlist and the datasheets, laid out as the kit's libs.ref/sg13g2_stdcell, with a manifest (commit, sha256) and `zith.mk`, an ORFS fragment (TH gates dont_use for synthesis) that the blocks include too | built and used by block/*/config.mk | not built: views/ has neither GDS nor CDL; ADDITIONAL_LEFS, ADDITIONAL_GDS and the Liberty per corner are set only in block/*/config.mk; README has no "Use Zith in your own flow" | issue 28's trial on a clean clone | not built | 28 |
| view | Liberty at the sweep's extreme corners as committed views (fast 1.32 V −40 °C; slow 1.08 V 150 °C, where the kit's models are used past their 125 °C range) | views/zith_<corner>.lib beside the two default corners, for timing a pipeline from −40 °C to 150 °C | not built: the sweep characterises all 20 corners under build/sweep, but only spec/corners.json's default corners (tt 27 °C, ss 125 °C) are views | spec/corners.json `default` | the views follow the default corners only | not yet filed |
| view | an NCL design whose registers reset to DATA with zith_th22d_1, routed and simulated from reset | built and tested | not built (zith_th22d_1 is routed in block/every_cell, which is timed but not simulated) | block/ as it stands | block/ncl_add4 is a pipeline without a ring: every register resets to NULL, and a DATA token at reset would be a token its testbench does not send; a design with a ring that holds a token from reset is not written | 21 |
| view | `python -m zith.signoff.lvs CELL --cdl FILE` and the same for netgen: a user's own netlist against a catalogue cell's layout, port order included, non-zero exit on FAIL or UNKNOWN | built and tested | not built | zith/signoff/lvs.py, zith/signoff/netgen_lvs.py | not built | 18 |
| view | one test that the views agree on each cell's pin names, order and directions (cell.json, the CDL header and `*.PININFO`, the LEF, both Liberty files, the Verilog), failing on a copy of any view with two pins swapped | built and tested | not built | tests/ as they stand | not built | 18 |
| fault | port order of the `.SUBCKT` line | a swap of two ports in a hand CDL's `.SUBCKT` line fails LVS | zith_a32oi_1 with A1 and B1 swapped there: PASS from the kit LVS and netgen; PEX rewrites the extracted netlist to the CDL's order and the vector simulations wire by it, so every check is green while a flow that instantiates the cell by position wires it wrong | issue 18's trial on a clone of 2dae72b | both tools match pins by name; nothing compares the order with cell.json's | 18 |
| fault | netgen's property errors | a device size error fails `zith.signoff.netgen_lvs` | W 740 → 755 nm (+2.0 %), L 130 → 135 nm (+3.8 %), W and L both doubled on one nMOS of zith_a32oi_1's CDL: netgen reports each ("Property errors were found"), the verdict is PASS for all three (the kit LVS fails all three) | issue 18's trial on a clone of 2dae72b | the verdict reads only "Circuits match uniquely" | 18 |
| fault | a half-written sign-off report | refused with one line naming the cell | kpex's own LVS mismatch becomes only a header line in the extracted netlist, which the characteriser and the datasheet go on using; a DRC run whose log says it completed but which wrote no `.lyrdb` is not noticed | issue 18's reading of zith/signoff | not checked | 18 |
| fault | checks that cannot run and pass | a check that cannot run fails | a missing SPEF gives STA without parasitics (zith/block.py); a design without a constraint.sdc of its own is never timed (since issue 20 a design without loops.json is timed as its routed netlist stands: block/every_cell), so gcd_zith's clock is never checked; the ngspice runner accepts `nan`; the re-characterisation skips a point whose fresh value is missing; the loop-free verdict counts only lines that start with "Error"; the CI's 3600 s limit is printed, never enforced | issue 19's reading of the code at 2dae72b | not checked | 19 |
| fault | chosen worst, least and greatest values | each tested on unequal inputs in both orders | tested one way for two values only; untested: the slowest side-input case that sets a timing table, the output transition that cuts max_capacitance, default_input_pin_cap, the Verilog delay over timing groups, the kit comparison's worst edge, the largest withstood current and the state a cut copy loses, the worst cycle, slack and wire, the independent bench's slowest context and best tie | issue 19's reading of tests/ at 2dae72b | not tested | 19 |
| fault | checks over several items without a case where one item fails alone | one item just past its limit fails while the rest pass, each side and term | hold over five processes, STA at two corners (must-fail runs at the first corner only), the path budget (no must-fail case), the re-characterisation per corner (delay at tt only, leakage at ss only), the cycle budget (failing side only) | issue 19's reading of tests/ at 2dae72b | not tested | 19 |
| fault | four survivors of a seeded mutation draw | each killed by a test | zith/loopfree.py `or` → `and` (a loop pin on an input-driven net accepted), zith/views/lef.py `or` → `and` (a prBoundary that is not one rectangle accepted; that check has since moved to zith/pcell/abstract.py), zith/views/liberty.py `> 1` → `> 2` (the "slowest of N cases" comments drop out; no test runs the Liberty writer), zith/signoff/lvs.py `and` → `or` (a block's verdict moves between UNKNOWN and FAIL) | issue 19's draw (24 mutants over 16 modules) | no test reaches them | 19 |
| fault | the sweep's `vmin` and its name | "the lowest supply at which hysteresis still holds" names the bistable supply | the figure is the supply at which the hold chain still carries the stated 10 nA (zith_th22_1, ss −40 °C: 0.378 / 0.444 / 0.510 V at 1 / 10 / 100 nA; both held states exist as DC solutions down to 0.10–0.15 V); at 0 A the probe "holds" at 0.02 V, so it cannot tell held from lost | issue 27's second bench (outside the repository) against the committed sweep results | the bench judges a held state over a fixed interval against a current | 27 |
| fault | where the hold comparison disturbs the kit-built loop | each loop disturbed at its weakest node, named | ours at Z, the kit-built at n_hold, not its weakest: at its output Y the same 10 nA gives 0.445 / 0.3875 / 0.263 V (ss −40 / 27 / 150 °C) against 0.422 / 0.362 / 0.233 V; disturbed each at its weakest node the two tie within 2 mV, while the datasheets show the kit-built loop holding 22–29 mV lower | issue 27's second bench (outside the repository) | the current is applied at the state net cell.json names | 27 |
| fault | one sweep job failed once under load | every job passes, or the cause is known | `make sweep JOBS=4` on a clone of 464402b (other runs sharing the cores) failed 1 of 324 jobs: FileNotFoundError on build/sweep/runs/liberty/zith_th22n_1/ff_1p32V_150C/arcs1/arcs.log, the folder arcs1 missing; alone it passed, and all 80 liberty jobs passed when run again under the same load | issue 27's run | cause unknown | 27 |
| fault | the front door's promise on the sign-off entries | an unknown cell, a missing GDS or a missing report gives one line and exit 2 and leaves no folder | `zith.signoff.drc` and `zith.signoff.lvs` run the kit's scripts on a missing GDS, report UNKNOWN and leave folders in build/signoff; `zith.signoff.xor`, `abut`, `netgen_lvs` and `pin_access` print 24–31-line tracebacks | issue 28's trial on a clean clone | not checked at the entries | 28 |
| fault | long silences and buried failures | no phase of `make` silent for more than about 30 s; a failing `make test` stage ends with its first failure | the first `make` prints nothing for 253 s while zith_th23_1 is generated and ends with no summary; a Liberty cut at line 1500 fails the parse stage with the line buried under 9 knock-on failures and 298 lines | issue 28's trial on a clean clone | not built | 28 |
| fault | the PCell's placed cell name | the catalogue cell's name, as the LEF's | `ZithGate` when the KLayout application places zith_th22_1 | issue 28's trial | the PCell names the cell after its declaration | 28 |
| fault | the datasheets' spelling and pictures | one spelling per unit; a scale bar and pin names on the layout picture; the netlist named beside every figure that exists for two netlists | µm² and um2, °C and C; no scale, no pin names; a pin capacitance and a delay appear twice with two values (extracted and schematic) and the reader is not told which is which | issue 28's reading of cells/*/datasheet.md | not written | 28 |
| fault | two survivors of a seeded mutation draw | each killed by a test | the variant test in `zith/block.py`'s entry swapped (the kit-built netlist routed when the base design is asked for); a Liberty output pin declared `direction : input` passes the independent bench with no finding (a missing output pin crashes it) | issue 28's draw | no test calls the entry with a valid design; the bench does not check directions | 28 |
| fault | the extraction is not the same run to run | `make pex` on the same GDS writes the same netlist, so every figure of a cell repeats | two klayout-pex extractions of the same zith_th23_1 GDS (clean clones of 0728e3a and of 6b01772, byte-identical GDS) differ beyond the date line: internal net numbers (`$8`/`$9`) and the coupling-capacitance fragments on Metal1 (four Cext lines more in one). On the clone of 6b01772, zith_th23_1's hold0-cut copy lost its held NULL at ff 125 °C after 0.24 us where the committed datasheet (and the run on 0728e3a) says 0.23, and tests/test_09_datasheet.py::test_datasheet_figures_match_their_sources[zith_th23_1] failed on that one line; the CI runs at 0728e3a (8 and 2 cores) passed it. On a clean clone of a5e242d (twelve cells) three hold-cut times moved by one unit against the datasheets `make regen` wrote from its own extraction at bd13cc1: zith_th22d_1 hold0 cut fs 0.45 → 0.46 and hold1 cut tt 0.35 → 0.36, zith_th23_1 hold1 cut ss 0.48 → 0.47 us. Since then tests/test_09_datasheet.py takes a hold-cut time one unit of its last digit off as this listed fault while this row stands (a failing case kept, not a pass: two units off, or any other line, still fails) | `CI=true bash .ci/run` on clean clones of 0728e3a and 6b01772, 8 cores, their build/pex/zith_th23_1/zith_th23_1.pex.spice compared; `CI=true KEEP_GOING=1 bash .ci/run` on a clean clone of a5e242d | not found yet: kpex runs KLayout with many threads (the extraction's thread count is not pinned to one); a figure whose rounding sits at a boundary then moves by its last digit, and a datasheet check that compares text line by line fails on it | 17, 21 |
| fault | the committed Liberty beyond a tolerance of the independent bench (failing test cases kept as listed misses) | every entry of every cell within its tolerance of spec/limits.json | `zith_a31oi_1 tt_1p20V_27C B1 hidden fall_power(0)` (Liberty 2.03 fJ, bench −0.75 fJ), `zith_a31oi_1 tt_1p20V_27C B1 hidden fall_power(6)`, `zith_a31oi_1 ss_1p08V_125C B1 hidden fall_power(0)` (1.76 fJ, −0.51 fJ), `zith_a31oi_1 ss_1p08V_125C B1 hidden fall_power(6)`: beyond the 1 fJ hidden-power tolerance; `zith_a33oi_1 tt_1p20V_27C B1->Y fall_transition(0,0)` (0.0787 ns, bench 0.0740 ns, +6.4 %), `zith_a33oi_1 tt_1p20V_27C B3->Y fall_transition(0,0)`, `zith_a33oi_1 ss_1p08V_125C B1->Y fall_transition(0,0)` (+6.2 %), `zith_a33oi_1 ss_1p08V_125C B3->Y fall_transition(0,0)`, each in the default group and in its slowest case's (A1 * A2 * !A3), whose other six cases agree within 0.7 %; `zith_nand5_1 ss_1p08V_125C C->Y cell_fall(0,0)` (0.1823 ns, bench 0.1734 ns, +5.2 %): beyond the 5 % resimulation tolerance; `zith_nand5_1 ss_1p08V_125C leakage when !A&B&!C&!D&!E&Y` (33.07 pW, bench 38.43 pW, −14.0 %): beyond the 5 % leakage tolerance; `zith_th22d_1 tt_1p20V_27C RST hidden fall_power(0)` (Liberty −0.65 fJ, bench 1.14 fJ), `zith_th22d_1 tt_1p20V_27C RST hidden fall_power(6)`, `zith_th22d_1 ss_1p08V_125C RST hidden fall_power(0)` (−0.46 fJ, 1.03 fJ), `zith_th22d_1 ss_1p08V_125C RST hidden fall_power(6)`: beyond the 1 fJ hidden-power tolerance (these four from the bench run on the views `make regen` wrote at commit 1322efa, the extractions of that run) | tests/test_08_liberty_independent.py on the committed views (it checks this list each run; the figures from its bench, run alone on the same extractions) | not confirmed by a bench of its own; each is an entry whose value depends on charge left on a stack node that no input drives: the hidden edge on the node between the A pMOS and B1's pMOS while A1..A3 are high, the fall at the smallest load with the A-stack nodes that A1 and A2 join to Y (charged through nMOS towards VDD − Vth, a level still rising when the edge comes), and the leakage state with four of five nMOS off, whose stack nodes may not settle within the characteriser's 100 us hold where the bench takes a DC point. zith_th22d_1's RST falling with an input DATA releases the node between the RST pMOS and the rest of Z's pull-up, which floats while RST is high (reset and hold0 both off), into Z: how much charge it holds depends on the walk. The characteriser reaches each context through one long walk, the bench by the shortest walk from all inputs low (the hidden-power figure row's cause) | 15, 20, 21 |
| fault | hidden rise_power and fall_power swapped on one input pin, caught by the independent bench (a failing test case kept as a listed miss) | caught on every pin | missed where the pin's hidden rise and fall differ by less than the 1 fJ hidden-power tolerance (the figure row above): zith_th22n_1 B (tt_1p20V_27C), zith_th22n_1 RST (tt_1p20V_27C), zith_th23_1 A (tt_1p20V_27C), zith_a32oi_1 A3 (tt_1p20V_27C), zith_a32oi_1 B2 (tt_1p20V_27C), zith_a31oi_1 A3 (tt_1p20V_27C), zith_a33oi_1 A3 (tt_1p20V_27C), zith_a33oi_1 B2 (tt_1p20V_27C), zith_a33oi_1 B3 (tt_1p20V_27C), zith_nand5_1 E (tt_1p20V_27C), zith_nor5_1 A (tt_1p20V_27C), zith_nor5_1 B (tt_1p20V_27C), zith_nor5_1 C (tt_1p20V_27C), zith_nor5_1 D (tt_1p20V_27C), zith_o31ai_1 A1 (tt_1p20V_27C), zith_o31ai_1 A2 (tt_1p20V_27C), zith_o31ai_1 A3 (tt_1p20V_27C), zith_o32ai_1 A1 (tt_1p20V_27C), zith_o32ai_1 A2 (tt_1p20V_27C), zith_o32ai_1 A3 (tt_1p20V_27C), zith_o32ai_1 B1 (tt_1p20V_27C), zith_o32ai_1 B2 (tt_1p20V_27C), zith_th22_1 B (ss_1p08V_125C), zith_th22n_1 B (ss_1p08V_125C), zith_th22n_1 RST (ss_1p08V_125C), zith_th23_1 A (ss_1p08V_125C), zith_a32oi_1 A3 (ss_1p08V_125C), zith_a32oi_1 B1 (ss_1p08V_125C), zith_a32oi_1 B2 (ss_1p08V_125C), zith_a31oi_1 A1 (ss_1p08V_125C), zith_a31oi_1 A2 (ss_1p08V_125C), zith_a31oi_1 A3 (ss_1p08V_125C), zith_a33oi_1 A3 (ss_1p08V_125C), zith_a33oi_1 B2 (ss_1p08V_125C), zith_a33oi_1 B3 (ss_1p08V_125C), zith_nand5_1 D (ss_1p08V_125C), zith_nand5_1 E (ss_1p08V_125C), zith_nor5_1 A (ss_1p08V_125C), zith_nor5_1 B (ss_1p08V_125C), zith_nor5_1 C (ss_1p08V_125C), zith_nor5_1 D (ss_1p08V_125C), zith_nor5_1 E (ss_1p08V_125C), zith_o31ai_1 A1 (ss_1p08V_125C), zith_o31ai_1 A2 (ss_1p08V_125C), zith_o31ai_1 A3 (ss_1p08V_125C), zith_o31ai_1 B1 (ss_1p08V_125C), zith_o32ai_1 A1 (ss_1p08V_125C), zith_o32ai_1 A2 (ss_1p08V_125C), zith_o32ai_1 A3 (ss_1p08V_125C), zith_o32ai_1 B1 (ss_1p08V_125C), zith_o32ai_1 B2 (ss_1p08V_125C), zith_th22d_1 A (tt_1p20V_27C), zith_th22d_1 RST (tt_1p20V_27C), zith_th22d_1 A (ss_1p08V_125C), zith_th22d_1 B (ss_1p08V_125C), zith_th22d_1 RST (ss_1p08V_125C), zith_th33_1 C (ss_1p08V_125C) (57 of 96 pin-corners; every pin of zith_o32ai_1 at both corners, and of zith_nor5_1, zith_o31ai_1 and zith_th22d_1 at ss, is missed: their hidden edges' rise and fall differ by less than 1 fJ on every pin; some pin of each other cell is caught) | tests/test_08_liberty_independent.py on the committed views (it checks this list each run) | the hidden-power tolerance | 15, 20, 21 |
| fault | a capacitance range's min taken for its max on a cell's first input, caught by the independent bench (a failing test case kept as a listed miss) | caught on every cell | missed where that pin's rise_capacitance_range is narrower than the 15 % range tolerance (spec/limits.json pin_capacitance_range), so the copy's max stays within it of the bench's: zith_nor5_1 A (tt_1p20V_27C) (range 11.6 % of its max), zith_nor5_1 A (ss_1p08V_125C) (10.7 %), zith_o31ai_1 A1 (ss_1p08V_125C) (13.5 %), zith_o32ai_1 A1 (ss_1p08V_125C) (13.9 %) | tests/test_08_liberty_independent.py on the committed views (it checks this list each run); the ranges from views/zith_<corner>.lib | the range tolerance is wider than these pins' ranges | 20 |
| later | static PCHB full-adder sum and carry cells | in the library, as the cells above | not built | spec/plan.json | a later release | not yet filed |
| later | weighted threshold gates up to four inputs | in the library | not built (block/ncl_add4 builds its TH34w2 from zith_a32oi_1 and kit gates) | spec/plan.json | a later release | not yet filed |
| later | _4 drives | in the library | not built | spec/plan.json | a later release, after the _2 drives | not yet filed |
| later | a semi-static keeper variant for the static-against-semi-static comparison across temperature | laid out beside the static cells and compared from −40 °C to 150 °C (the kit's models used past their 125 °C range there) | not built | spec/plan.json | a later release | not yet filed |
