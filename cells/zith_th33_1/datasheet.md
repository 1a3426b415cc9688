# zith_th33_1

TH33: 3-input NCL threshold gate with hysteresis (3 of 3), static form.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

5.28 × 3.78 µm (19.96 µm²), 11 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (3.32, 1.12)–(3.48, 1.67); (3.32, 1.12)–(4.5, 1.28); (4.34, 0.95)–(4.5, 1.28); (4.34, 0.95)–(5.18, 1.11); (4.85, 0.56)–(5.01, 1.11); (4.85, 2.26)–(5.01, 3.2); (4.85, 2.26)–(5.18, 3.15); (5.02, 0.95)–(5.18, 3.15) |
| A | INPUT | SIGNAL | (2.42, 1.46)–(2.8, 1.62); (2.64, 1.46)–(2.8, 2.98); (2.64, 2.82)–(3.48, 2.98); (3.32, 2.31)–(3.48, 2.98); (3.32, 2.31)–(4.33, 2.47); (4.12, 1.8)–(4.38, 1.96); (4.17, 1.8)–(4.33, 2.47) |
| B | INPUT | SIGNAL | (0.43, 1.41)–(0.59, 2.47); (0.43, 2.31)–(2.12, 2.47); (1.96, 1.75)–(2.12, 2.47) |
| C | INPUT | SIGNAL | (0.94, 1.97)–(1.27, 2.13); (1.06, 1.63)–(1.27, 2.13); (1.06, 1.63)–(1.32, 1.79) |
| VDD | INOUT | POWER | (0, 3.56)–(5.28, 4); (0.21, 2.65)–(0.47, 2.81); (0.26, 2.65)–(0.42, 4); (1.23, 2.99)–(1.49, 3.15); (1.28, 2.99)–(1.44, 4); (4.34, 2.77)–(4.5, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(5.28, 0.22); (0.26, -0.22)–(0.42, 1.16); (1.28, -0.22)–(1.44, 0.99); (4.29, 0.61)–(4.55, 0.77); (4.34, -0.22)–(4.5, 0.77) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.3 | 1.452 (A->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 1.247 (B->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 0.0643 (C->Y) | 267.5 |
| ss_1p08V_125C | 0.3 | 2.173 (B->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 1.917 (B->Y rise at (6, 6): slew 2.5074 ns, load 0.3 pF) | 0.0519 (C->Y) | 871.0 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 14 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

| A | B | C | Y after |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | Y (held) |
| 0 | 1 | 0 | Y (held) |
| 0 | 0 | 1 | Y (held) |
| 1 | 1 | 0 | Y (held) |
| 1 | 0 | 1 | Y (held) |
| 0 | 1 | 1 | Y (held) |

Change one input at a time, as NCL does; '-' is either level.

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 6.31 | 5.95 |
| B | 6.03 | 5.70 |
| C | 6.16 | 5.77 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A->Y | 0.259 | 0.292 | 0.399 | 0.448 |
| B->Y | 0.262 | 0.301 | 0.402 | 0.461 |
| C->Y | 0.256 | 0.295 | 0.396 | 0.455 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_th33_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.466 | 0.714 | 0.328 | 0.456 | 0.476 |
| 27 | 0.468 | 0.712 | 0.336 | 0.459 | 0.479 |
| 125 | 0.473 | 0.700 | 0.350 | 0.466 | 0.483 |
| 150 | 0.475 | 0.695 | 0.355 | 0.467 | 0.485 |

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
| -40 | 122.2 / 171.2 | 72.2 / 99.7 | 192.2 / 253.7 | 133.7 / 160.2 | 113.2 / 182.2 |
| 27 | 113.7 / 163.2 | 68.7 / 98.2 | 178.7 / 233.2 | 124.7 / 153.2 | 105.7 / 171.7 |
| 125 | 106.7 / 142.2 | 66.7 / 90.2 | 164.2 / 196.2 | 116.2 / 134.2 | 99.2 / 147.2 |
| 150 | 105.2 / 136.2 | 66.2 / 87.7 | 161.2 / 187.2 | 114.7 / 129.2 | 98.2 / 140.7 |

![largest withstood disturbance current against temperature](disturbance_vs_temperature.png)

State after the return to NULL: after each DATA wave (every set of inputs that sets Y = 1), the inputs return to NULL one at a time in every order; Y must stay DATA after each partial return and reach NULL only when the last input leaves, each state held for the stated interval against the stated disturbance (zith.char.hysteresis). Cases passed:

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 |
| 27 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 |
| 125 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 |
| 150 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 |

Lowest supply at which hysteresis still holds (V): both held states distinct and stable over the stated interval against the stated disturbance current, by bisection on VDD (spec/sweep.json's resolution; 'none': not even at the corner's own supply). Compared, never a pass mark. The stated current sets it more than the loop does: it is the supply at which the hold chains still carry that current. Worst = the highest over the processes; the kit-built equivalent from the same bench:

| temperature (C) | tt | ss | ff | sf | fs | worst | kit-built worst |
|---|---|---|---|---|---|---|---|
| -40 | 0.371 | 0.433 | 0.310 | 0.405 | 0.384 | 0.433 (ss) | 0.410 (ss) |
| 27 | 0.306 | 0.379 | 0.243 | 0.341 | 0.311 | 0.379 (ss) | 0.353 (ss) |
| 125 | 0.207 | 0.276 | 0.162 | 0.246 | 0.195 | 0.276 (ss) | 0.249 (ss) |
| 150 | 0.186 | 0.249 | 0.157 | 0.233 | 0.169 | 0.249 (ss) | 0.237 (sf) |

![lowest holding supply against temperature](vmin_vs_temperature.png)

## Hold-cut copies

The hold benches: extracted netlist; a current of 10 nA drawn from the state node against the held state for 10 us; kept = the output stays on its side of VDD/2.

Held states: held NULL (Y=0) with A=1 B=0 C=0; held DATA (Y=1) with A=0 B=1 C=1.

Damaged copies at 125 C (the extracted netlist with one hold chain's output-gated device removed): which held state each loses, and after how long (us). In the naming of Zhou and Smith (Static Implementation of Quasi-Delay-Insensitive Pre-Charge Half-Buffers, Fig. 2) hold0 = set' keeps NULL and hold1 = reset' keeps DATA, so the hold0-cut copy loses held NULL and the hold1-cut copy held DATA.

| copy | loses | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| hold0 cut | held NULL (Y=0) | 0.43 | 0.45 | 0.45 | 0.54 | 0.39 |
| hold1 cut | held DATA (Y=1) | 0.32 | 0.38 | 0.15 | 0.25 | 0.37 |

## Beside the kit-built equivalent

Kit-built: sg13g2_nand3_1 + sg13g2_or2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_th33_1 | 19.96 | 0.277 | 0.442 | 0.424 | 0.661 |
| kit-built | 34.47 | 0.390 | 0.620 | 0.605 | 0.965 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_th33_1 | 5.24 | 267.4 | 4.92 | 871.2 |
| kit-built | 4.79 | 431.0 | 4.50 | 1786.0 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (sg13g2_nand3_1 + sg13g2_or2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_th33_1 | 0.267 | 0.342 | 0.381 | 0.442 | 0.551 | 0.751 | 1.083 |
| kit-built | 0.347 | 0.450 | 0.515 | 0.620 | 0.797 | 1.090 | 1.578 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_th33_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_th33_1](layout.png)
