# zith_th22_1

TH22: 2-input NCL threshold gate with hysteresis (Muller C-element), static form.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

4.32 × 3.78 µm (16.33 µm²), 9 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (2.3, 1.12)–(2.46, 1.67); (2.3, 1.12)–(2.8, 1.28); (2.64, 0.95)–(2.8, 1.28); (2.64, 0.95)–(4.16, 1.11); (3.83, 0.56)–(3.99, 1.11); (3.83, 1.97)–(3.99, 3.2); (3.83, 1.97)–(4.16, 2.13); (4, 0.95)–(4.16, 2.13) |
| A | INPUT | SIGNAL | (1.62, 1.75)–(1.78, 2.47); (1.62, 2.31)–(1.95, 2.47); (1.79, 2.31)–(1.95, 2.98); (1.79, 2.82)–(2.63, 2.98); (2.47, 2.48)–(2.63, 2.98); (2.47, 2.48)–(3.14, 2.64); (2.98, 2.14)–(3.14, 2.64); (2.98, 2.14)–(3.31, 2.3); (3.1, 1.8)–(3.14, 2.64); (3.1, 1.8)–(3.31, 2.3); (3.1, 1.8)–(3.36, 1.96) |
| B | INPUT | SIGNAL | (0.94, 1.97)–(1.27, 2.13); (1.06, 1.63)–(1.27, 2.13); (1.06, 1.63)–(1.32, 1.79) |
| VDD | INOUT | POWER | (0, 3.56)–(4.32, 4); (0.89, 2.99)–(1.15, 3.15); (0.94, 2.99)–(1.1, 4); (3.32, 2.6)–(3.48, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(4.32, 0.22); (0.89, 0.61)–(1.15, 0.77); (0.94, -0.22)–(1.1, 0.77); (3.27, 0.61)–(3.53, 0.77); (3.32, -0.22)–(3.48, 0.77) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.3 | 1.360 (A->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 1.237 (A->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 0.0625 (B->Y) | 233.3 |
| ss_1p08V_125C | 0.3 | 2.041 (A->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 1.905 (A->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 0.0505 (B->Y) | 853.2 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 6 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

| A | B | Y after |
|---|---|---|
| 0 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | 1 | Y (held) |
| 1 | 0 | Y (held) |

Change one input at a time, as NCL does; '-' is either level.

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 6.41 | 6.01 |
| B | 6.11 | 5.71 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A->Y | 0.216 | 0.228 | 0.324 | 0.344 |
| B->Y | 0.209 | 0.223 | 0.315 | 0.340 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_th22_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.407 | 0.602 | 0.288 | 0.399 | 0.413 |
| 27 | 0.410 | 0.605 | 0.293 | 0.401 | 0.418 |
| 125 | 0.414 | 0.596 | 0.304 | 0.405 | 0.422 |
| 150 | 0.414 | 0.592 | 0.308 | 0.406 | 0.423 |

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
| -40 | 92.2 / 131.7 | 53.7 / 75.7 | 146.2 / 195.2 | 101.2 / 123.2 | 85.2 / 140.2 |
| 27 | 86.2 / 126.2 | 51.2 / 75.7 | 136.2 / 180.7 | 94.7 / 118.2 | 79.7 / 132.7 |
| 125 | 81.2 / 110.2 | 50.2 / 69.7 | 125.7 / 152.2 | 88.7 / 104.2 | 75.2 / 113.7 |
| 150 | 80.2 / 105.7 | 50.2 / 67.7 | 123.7 / 145.2 | 87.7 / 100.7 | 74.7 / 109.2 |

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
| -40 | 0.379 | 0.445 | 0.319 | 0.414 | 0.396 | 0.445 (ss) | 0.422 (ss) |
| 27 | 0.315 | 0.387 | 0.253 | 0.354 | 0.319 | 0.387 (ss) | 0.364 (ss) |
| 125 | 0.220 | 0.288 | 0.181 | 0.268 | 0.207 | 0.288 (ss) | 0.261 (ss) |
| 150 | 0.203 | 0.265 | 0.181 | 0.255 | 0.182 | 0.265 (ss) | 0.237 (sf) |

![lowest holding supply against temperature](vmin_vs_temperature.png)

## Hold-cut copies

The hold benches: extracted netlist; a current of 10 nA drawn from the state node against the held state for 10 us; kept = the output stays on its side of VDD/2.

Held states: held NULL (Y=0) with A=1 B=0; held DATA (Y=1) with A=0 B=1.

Damaged copies at 125 C (the extracted netlist with one hold chain's output-gated device removed): which held state each loses, and after how long (us). In the naming of Zhou and Smith (Static Implementation of Quasi-Delay-Insensitive Pre-Charge Half-Buffers, Fig. 2) hold0 = set' keeps NULL and hold1 = reset' keeps DATA, so the hold0-cut copy loses held NULL and the hold1-cut copy held DATA.

| copy | loses | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| hold0 cut | held NULL (Y=0) | 0.39 | 0.43 | 0.33 | 0.51 | 0.34 |
| hold1 cut | held DATA (Y=1) | 0.30 | 0.39 | 0.11 | 0.22 | 0.36 |

## Beside the kit-built equivalent

Kit-built: 2 x sg13g2_nand2_1 + sg13g2_o21ai_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_th22_1 | 16.33 | 0.209 | 0.390 | 0.318 | 0.568 |
| kit-built | 23.59 | 0.285 | 0.524 | 0.439 | 0.798 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_th22_1 | 5.36 | 233.5 | 5.00 | 853.3 |
| kit-built | 5.63 | 310.4 | 5.26 | 1317.7 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (2 x sg13g2_nand2_1 + sg13g2_o21ai_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_th22_1 | 0.216 | 0.282 | 0.319 | 0.390 | 0.510 | 0.709 | 1.040 |
| kit-built | 0.249 | 0.352 | 0.417 | 0.524 | 0.700 | 0.994 | 1.483 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_th22_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_th22_1](layout.png)
