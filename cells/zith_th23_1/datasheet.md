# zith_th23_1

TH23: 3-input NCL threshold gate with hysteresis (2 of 3), static form.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

7.68 × 3.78 µm (29.03 µm²), 16 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (6.04, 1.75)–(6.2, 2.01); (6.04, 1.8)–(6.37, 2.01); (6.04, 1.8)–(7.56, 1.96); (6.21, 1.8)–(6.37, 2.13); (7.23, 0.56)–(7.39, 1.16); (7.23, 0.61)–(7.56, 1.16); (7.23, 1.8)–(7.39, 3.2); (7.4, 0.61)–(7.56, 1.96) |
| A | INPUT | SIGNAL | (2.13, 1.75)–(2.29, 2.47); (2.13, 1.97)–(2.46, 2.47); (2.13, 2.31)–(5.52, 2.47); (5.36, 1.75)–(5.52, 2.47) |
| B | INPUT | SIGNAL | (0.38, 1.46)–(0.64, 1.62); (0.43, 1.46)–(0.59, 2.13); (0.43, 1.97)–(1.95, 2.13); (1.79, 1.29)–(1.95, 2.13); (1.79, 1.29)–(2.8, 1.45); (2.64, 1.29)–(2.8, 2.13); (2.64, 1.97)–(5.01, 2.13); (4.85, 1.75)–(5.01, 2.13) |
| C | INPUT | SIGNAL | (0.89, 1.46)–(1.61, 1.62); (0.94, 1.46)–(1.1, 1.79); (1.45, 0.95)–(1.61, 1.62); (1.45, 0.95)–(3.31, 1.11); (3.15, 0.95)–(3.31, 1.67) |
| VDD | INOUT | POWER | (0, 3.56)–(7.68, 4); (0.72, 2.99)–(0.98, 3.15); (0.77, 2.99)–(0.93, 4); (4.12, 2.99)–(4.38, 3.15); (4.17, 2.99)–(4.33, 4); (6.72, 2.26)–(6.88, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(7.68, 0.22); (0.77, -0.22)–(0.93, 0.82); (4.17, -0.22)–(4.33, 0.82); (5.14, 0.61)–(5.4, 0.77); (5.19, -0.22)–(5.35, 0.77); (6.67, 0.95)–(6.93, 1.11); (6.72, -0.22)–(6.88, 1.11) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.3 | 1.466 (B->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 1.236 (B->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 0.0646 (B->Y) | 313.3 |
| ss_1p08V_125C | 0.3 | 2.184 (B->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 1.902 (B->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 0.0522 (B->Y) | 927.3 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 11 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

| A | B | C | Y after |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 1 | - | 1 |
| 1 | - | 1 | 1 |
| - | 1 | 1 | 1 |
| 1 | 0 | 0 | Y (held) |
| 0 | 1 | 0 | Y (held) |
| 0 | 0 | 1 | Y (held) |

Change one input at a time, as NCL does; '-' is either level.

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 6.67 | 6.30 |
| B | 9.77 | 9.23 |
| C | 9.79 | 9.22 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A->Y | 0.228 | 0.286 | 0.343 | 0.437 |
| B->Y | 0.247 | 0.300 | 0.374 | 0.461 |
| C->Y | 0.236 | 0.296 | 0.358 | 0.455 |

## Side-input cases

Where several states of the other inputs let an input move the output, each such state (a case) is characterised at every table point and written as timing and internal_power groups of its own, with `when` and `sdf_cond` naming the other inputs' levels (the kit's form, e.g. sg13g2_a21oi_1's B1), holding the output edges that more than one case moves; an edge that one case alone moves is in the default group only. The default groups (without `when`), which a tool uses when it does not evaluate the conditions, hold at every table point the slowest case's delay and output transition and the mean of the cases' internal power. The Verilog model has an `if (<sdf_cond>)` path per case and an `ifnone` path from the default group, an edge its case's group lacks taken from the default group. Delays (ns) at table point (1, 1); –: the case's group has no table of that edge.

| arc | other inputs (`when`) | output edges | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|---|---|
| A->Y | `(B * !C)` | rise | 0.228 | – | 0.343 | – |
| A->Y | `(!B * C)` | rise | 0.227 | – | 0.340 | – |
| B->Y | `(A * !C)` | rise | 0.228 | – | 0.346 | – |
| B->Y | `(!A * C)` | rise | 0.247 | – | 0.374 | – |
| C->Y | `(A * !B)` | rise | 0.228 | – | 0.345 | – |
| C->Y | `(!A * B)` | rise | 0.236 | – | 0.358 | – |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_th23_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.464 | 0.714 | 0.326 | 0.455 | 0.473 |
| 27 | 0.465 | 0.710 | 0.333 | 0.456 | 0.476 |
| 125 | 0.469 | 0.695 | 0.347 | 0.461 | 0.479 |
| 150 | 0.470 | 0.690 | 0.351 | 0.463 | 0.480 |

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
| -40 | 62.2 / 131.2 | 35.7 / 75.7 | 99.7 / 195.2 | 68.7 / 122.7 | 57.2 / 139.7 |
| 27 | 58.7 / 125.7 | 34.2 / 75.2 | 93.7 / 180.2 | 64.7 / 118.2 | 53.7 / 132.2 |
| 125 | 55.7 / 109.7 | 34.2 / 69.2 | 86.7 / 152.2 | 60.7 / 104.2 | 51.2 / 113.7 |
| 150 | 55.2 / 105.7 | 34.2 / 67.7 | 85.2 / 145.2 | 60.2 / 100.2 | 51.2 / 108.7 |

![largest withstood disturbance current against temperature](disturbance_vs_temperature.png)

State after the return to NULL: after each DATA wave (every set of inputs that sets Y = 1), the inputs return to NULL one at a time in every order; Y must stay DATA after each partial return and reach NULL only when the last input leaves, each state held for the stated interval against the stated disturbance (zith.char.hysteresis). Cases passed:

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 |
| 27 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 |
| 125 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 |
| 150 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 | 12 of 12 |

Lowest supply at which hysteresis still holds (V): both held states distinct and stable over the stated interval against the stated disturbance current, by bisection on VDD (spec/sweep.json's resolution; 'none': not even at the corner's own supply). Compared, never a pass mark. The stated current sets it more than the loop does: it is the supply at which the hold chains still carry that current. Worst = the highest over the processes; the kit-built equivalent from the same bench:

| temperature (C) | tt | ss | ff | sf | fs | worst | kit-built worst |
|---|---|---|---|---|---|---|---|
| -40 | 0.379 | 0.445 | 0.319 | 0.414 | 0.409 | 0.445 (ss) | 0.425 (ss) |
| 27 | 0.315 | 0.387 | 0.253 | 0.354 | 0.336 | 0.387 (ss) | 0.364 (ss) |
| 125 | 0.220 | 0.288 | 0.176 | 0.263 | 0.229 | 0.288 (ss) | 0.257 (ss) |
| 150 | 0.199 | 0.265 | 0.171 | 0.255 | 0.207 | 0.265 (ss) | 0.230 (ss) |

![lowest holding supply against temperature](vmin_vs_temperature.png)

## Hold-cut copies

The hold benches: extracted netlist; a current of 10 nA drawn from the state node against the held state for 10 us; kept = the output stays on its side of VDD/2.

Held states: held NULL (Y=0) with A=1 B=0 C=0; held DATA (Y=1) with A=0 B=1 C=0.

Damaged copies at 125 C (the extracted netlist with one hold chain's output-gated device removed): which held state each loses, and after how long (us). In the naming of Zhou and Smith (Static Implementation of Quasi-Delay-Insensitive Pre-Charge Half-Buffers, Fig. 2) hold0 = set' keeps NULL and hold1 = reset' keeps DATA, so the hold0-cut copy loses held NULL and the hold1-cut copy held DATA.

| copy | loses | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| hold0 cut | held NULL (Y=0) | 0.34 | 0.38 | 0.24 | 0.48 | 0.27 |
| hold1 cut | held DATA (Y=1) | 0.38 | 0.48 | 0.16 | 0.27 | 0.50 |

## Beside the kit-built equivalent

Kit-built: sg13g2_a22oi_1 + sg13g2_or2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_th23_1 | 29.03 | 0.289 | 0.453 | 0.447 | 0.680 |
| kit-built | 36.25 | 0.286 | 0.524 | 0.439 | 0.798 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_th23_1 | 7.06 | 312.4 | 6.62 | 927.5 |
| kit-built | 5.32 | 482.6 | 4.98 | 2014.3 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (sg13g2_a22oi_1 + sg13g2_or2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_th23_1 | 0.277 | 0.353 | 0.393 | 0.453 | 0.556 | 0.756 | 1.088 |
| kit-built | 0.265 | 0.353 | 0.418 | 0.524 | 0.701 | 0.994 | 1.482 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_th23_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_th23_1](layout.png)
