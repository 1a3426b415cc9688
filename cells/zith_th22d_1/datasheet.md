# zith_th22d_1

TH22d: TH22 with a reset input that forces Y to 1 (DATA), static form.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

5.28 × 3.78 µm (19.96 µm²), 11 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (2.25, 1.8)–(4.16, 1.96); (3.78, 0.95)–(4.16, 1.11); (3.83, 1.8)–(3.99, 2.52); (4, 0.95)–(4.16, 1.96) |
| A | INPUT | SIGNAL | (1.62, 1.46)–(1.78, 1.84); (1.62, 1.46)–(1.95, 1.79); (1.62, 1.46)–(3.02, 1.62) |
| B | INPUT | SIGNAL | (0.94, 1.63)–(1.1, 2.13); (0.94, 1.63)–(1.27, 1.84); (1.11, 1.58)–(1.27, 1.84) |
| RST | INPUT | SIGNAL | (4.34, 1.63)–(4.84, 1.79); (4.51, 1.63)–(4.67, 1.96) |
| VDD | INOUT | POWER | (0, 3.56)–(5.28, 4); (0.72, 2.65)–(0.98, 2.81); (0.77, 2.65)–(0.93, 4); (2.93, 2.99)–(3.19, 3.15); (2.98, 2.99)–(3.14, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(5.28, 0.22); (0.72, 0.61)–(0.98, 0.77); (0.77, -0.22)–(0.93, 0.77); (2.98, -0.22)–(3.14, 0.82); (4.8, 0.95)–(5.06, 1.11); (4.85, -0.22)–(5.01, 1.11) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.3 | 1.404 (A->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 1.246 (RST->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 0.0637 (B->Y) | 234.2 |
| ss_1p08V_125C | 0.3 | 2.099 (A->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 1.914 (A->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 0.0514 (B->Y) | 780.5 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 10 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

| A | B | RST | Y after |
|---|---|---|---|
| - | - | 1 | 1 |
| 0 | 0 | 0 | 0 |
| 1 | 1 | 0 | 1 |
| 0 | 1 | 0 | Y (held) |
| 1 | 0 | 0 | Y (held) |

Change one input at a time, as NCL does; '-' is either level.

RST is active high: it forces Y = 1. Its arc to the output is typed `combinational` (positive_unate) in the Liberty, not `preset`: OpenSTA disables clear and preset arcs by default, so a reset arc of those types would go untimed in a block (tests/test_08_liberty.py checks both). cell_rise of the arc is the reset asserted with Y = 0; cell_fall is the reset released with every input NULL.

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 6.17 | 5.80 |
| B | 6.12 | 5.72 |
| RST | 3.02 | 2.84 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A->Y | 0.224 | 0.302 | 0.337 | 0.464 |
| B->Y | 0.219 | 0.293 | 0.330 | 0.451 |
| RST->Y | 0.169 | 0.266 | 0.245 | 0.406 |

## Side-input cases

Where several states of the other inputs let an input move the output, each such state (a case) is characterised at every table point and written as timing and internal_power groups of its own, with `when` and `sdf_cond` naming the other inputs' levels (the kit's form, e.g. sg13g2_a21oi_1's B1), holding the output edges that more than one case moves; an edge that one case alone moves is in the default group only. The default groups (without `when`), which a tool uses when it does not evaluate the conditions, hold at every table point the slowest case's delay and output transition and the mean of the cases' internal power. The Verilog model has an `if (<sdf_cond>)` path per case and an `ifnone` path from the default group, an edge its case's group lacks taken from the default group. Delays (ns) at table point (1, 1); –: the case's group has no table of that edge.

| arc | other inputs (`when`) | output edges | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|---|---|
| RST->Y | `(A * !B)` | rise | 0.169 | – | 0.245 | – |
| RST->Y | `(!A * B)` | rise | 0.165 | – | 0.239 | – |
| RST->Y | `(!A * !B)` | rise, fall | 0.165 | 0.266 | 0.238 | 0.406 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_th22d_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.466 | 0.715 | 0.322 | 0.457 | 0.474 |
| 27 | 0.468 | 0.712 | 0.328 | 0.459 | 0.478 |
| 125 | 0.470 | 0.700 | 0.339 | 0.462 | 0.482 |
| 150 | 0.471 | 0.696 | 0.342 | 0.462 | 0.482 |

![worst-edge delay against temperature](delay_vs_temperature.png)

Held states kept (held NULL / held DATA) with the stated disturbance current over the stated interval (see Hold-cut copies for the bench):

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | kept / kept | kept / kept | kept / kept | kept / kept | kept / kept |
| 27 | kept / kept | kept / kept | kept / kept | kept / kept | kept / kept |
| 125 | kept / kept | kept / kept | kept / kept | kept / kept | kept / kept |
| 150 | kept / kept | kept / kept | kept / kept | kept / kept | kept / kept |

Largest DC disturbance current each held state withstands (uA, held NULL / held DATA):

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 63.2 / 131.7 | 36.2 / 75.7 | 102.2 / 195.2 | 69.7 / 123.2 | 57.7 / 139.7 |
| 27 | 59.7 / 126.2 | 34.7 / 75.7 | 95.7 / 180.7 | 65.7 / 118.2 | 54.7 / 132.7 |
| 125 | 56.7 / 110.2 | 34.7 / 69.7 | 89.7 / 152.2 | 62.7 / 104.2 | 52.7 / 113.7 |
| 150 | 56.7 / 105.7 | 34.7 / 67.7 | 88.2 / 145.2 | 61.7 / 100.2 | 52.2 / 109.2 |

![largest withstood disturbance current against temperature](disturbance_vs_temperature.png)

State after the return to NULL: after each DATA wave (every set of inputs that sets Y = 1), the inputs return to NULL one at a time in every order; Y must stay DATA after each partial return and reach NULL only when the last input leaves, each state held for the stated interval against the stated disturbance (zith.char.hysteresis). Cases passed:

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 |
| 27 | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 |
| 125 | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 |
| 150 | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 |

Lowest supply at which hysteresis still holds (V): both held states distinct and stable over the stated interval against the stated disturbance current, by bisection on VDD (spec/sweep.json's resolution; 'none': not even at the corner's own supply). Compared, never a pass mark. The stated current sets it more than the loop does: it is the supply at which the hold chains still carry that current. Worst = the highest over the processes; the kit-built equivalent from the same bench:

| temperature (C) | tt | ss | ff | sf | fs | worst | kit-built worst |
|---|---|---|---|---|---|---|---|
| -40 | 0.379 | 0.445 | 0.319 | 0.414 | 0.409 | 0.445 (ss) | 0.422 (ss) |
| 27 | 0.315 | 0.387 | 0.253 | 0.354 | 0.336 | 0.387 (ss) | 0.364 (ss) |
| 125 | 0.220 | 0.288 | 0.176 | 0.263 | 0.229 | 0.288 (ss) | 0.268 (sf) |
| 150 | 0.199 | 0.265 | 0.171 | 0.255 | 0.207 | 0.265 (ss) | 0.272 (sf) |

![lowest holding supply against temperature](vmin_vs_temperature.png)

## Hold-cut copies

The hold benches: extracted netlist; a current of 10 nA drawn from the state node against the held state for 10 us; kept = the output stays on its side of VDD/2.

Held states: held NULL (Y=0) with A=1 B=0 RST=0; held DATA (Y=1) with A=0 B=1 RST=0.

Damaged copies at 125 C (the extracted netlist with one hold chain's output-gated device removed): which held state each loses, and after how long (us). In the naming of Zhou and Smith (Static Implementation of Quasi-Delay-Insensitive Pre-Charge Half-Buffers, Fig. 2) hold0 = set' keeps NULL and hold1 = reset' keeps DATA, so the hold0-cut copy loses held NULL and the hold1-cut copy held DATA.

| copy | loses | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| hold0 cut | held NULL (Y=0) | 0.57 | 0.64 | 0.38 | 0.77 | 0.45 |
| hold1 cut | held DATA (Y=1) | 0.35 | 0.43 | 0.15 | 0.27 | 0.45 |

## Beside the kit-built equivalent

Kit-built: sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand3b_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_th22d_1 | 19.96 | 0.275 | 0.438 | 0.422 | 0.657 |
| kit-built | 29.03 | 0.355 | 0.670 | 0.555 | 1.043 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_th22d_1 | 4.39 | 234.1 | 4.12 | 780.6 |
| kit-built | 4.42 | 372.0 | 4.13 | 1588.2 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand3b_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_th22d_1 | 0.264 | 0.339 | 0.378 | 0.438 | 0.535 | 0.724 | 1.056 |
| kit-built | 0.275 | 0.419 | 0.514 | 0.670 | 0.928 | 1.357 | 2.071 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_th22d_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_th22d_1](layout.png)
