# zith_a33oi_1

A33OI: two 3-input ANDs into a 2-input NOR, Y = !((A1&A2&A3)|(B1&B2&B3)); pin names as the kit's a22oi.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

4.32 × 3.78 µm (16.33 µm²), 9 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (0.09, 0.78)–(0.25, 2.81); (0.09, 0.78)–(0.47, 0.94); (0.09, 2.65)–(4.16, 2.81); (2.64, 2.65)–(2.8, 3.2); (3.83, 0.56)–(3.99, 1.16); (3.83, 0.95)–(4.16, 1.16); (3.83, 2.43)–(3.99, 3.03); (3.83, 2.43)–(4.16, 2.81); (4, 0.95)–(4.16, 2.81) |
| A1 | INPUT | SIGNAL | (0.43, 1.12)–(0.93, 1.28); (0.55, 1.12)–(0.93, 1.62) |
| A2 | INPUT | SIGNAL | (0.94, 0.78)–(1.44, 0.94); (1.11, 1.29)–(1.27, 1.67); (1.11, 1.29)–(1.44, 1.45); (1.28, 0.78)–(1.44, 1.45) |
| A3 | INPUT | SIGNAL | (1.45, 1.63)–(1.78, 2.13); (1.45, 1.97)–(1.95, 2.13); (1.62, 1.58)–(1.78, 2.13) |
| B1 | INPUT | SIGNAL | (3.32, 1.97)–(3.82, 2.13); (3.49, 1.41)–(3.65, 1.67); (3.49, 1.46)–(3.82, 1.67); (3.66, 1.46)–(3.82, 2.13) |
| B2 | INPUT | SIGNAL | (2.81, 1.12)–(3.31, 1.28); (2.93, 1.12)–(3.31, 1.62) |
| B3 | INPUT | SIGNAL | (1.96, 1.12)–(2.29, 1.62); (1.96, 1.12)–(2.46, 1.28); (2.13, 1.12)–(2.29, 1.67) |
| VDD | INOUT | POWER | (0, 3.56)–(4.32, 4); (0.21, 2.99)–(0.47, 3.15); (0.26, 2.99)–(0.42, 4); (1.23, 2.99)–(1.49, 3.15); (1.28, 2.99)–(1.44, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(4.32, 0.22); (1.74, 0.61)–(2, 0.77); (1.79, -0.22)–(1.95, 0.77) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.2908 | 2.091 (A1->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 1.723 (B3->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0576 (A3->Y) | 161.2 |
| ss_1p08V_125C | 0.1779 | 2.158 (A1->Y fall at (6, 4): slew 2.5074 ns, load 0.108 pF) | 1.700 (A1->Y fall at (6, 4): slew 2.5074 ns, load 0.108 pF) | 0.0466 (A3->Y) | 494.5 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 64 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

`Y = !((A1&A2&A3)|(B1&B2&B3))`

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A1 | 2.99 | 2.83 |
| A2 | 3.08 | 2.90 |
| A3 | 3.18 | 2.98 |
| B1 | 2.96 | 2.82 |
| B2 | 2.94 | 2.77 |
| B3 | 3.05 | 2.87 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A1->Y | 0.249 | 0.257 | 0.373 | 0.402 |
| A2->Y | 0.257 | 0.264 | 0.385 | 0.415 |
| A3->Y | 0.264 | 0.267 | 0.395 | 0.422 |
| B1->Y | 0.232 | 0.223 | 0.345 | 0.348 |
| B2->Y | 0.240 | 0.229 | 0.356 | 0.359 |
| B3->Y | 0.247 | 0.233 | 0.369 | 0.368 |

## Side-input cases

Where several states of the other inputs let an input move the output, each such state (a case) is characterised at every table point and written as timing and internal_power groups of its own, with `when` and `sdf_cond` naming the other inputs' levels (the kit's form, e.g. sg13g2_a21oi_1's B1), holding the output edges that more than one case moves; an edge that one case alone moves is in the default group only. The default groups (without `when`), which a tool uses when it does not evaluate the conditions, hold at every table point the slowest case's delay and output transition and the mean of the cases' internal power. The Verilog model has an `if (<sdf_cond>)` path per case and an `ifnone` path from the default group, an edge its case's group lacks taken from the default group. Delays (ns) at table point (1, 1); –: the case's group has no table of that edge.

| arc | other inputs (`when`) | output edges | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|---|---|
| A1->Y | `(A2 * A3 * B1 * B2 * !B3)` | rise, fall | 0.249 | 0.245 | 0.373 | 0.385 |
| A1->Y | `(A2 * A3 * B1 * !B2 * B3)` | rise, fall | 0.239 | 0.245 | 0.357 | 0.385 |
| A1->Y | `(A2 * A3 * B1 * !B2 * !B3)` | rise, fall | 0.198 | 0.252 | 0.292 | 0.395 |
| A1->Y | `(A2 * A3 * !B1 * B2 * B3)` | rise, fall | 0.229 | 0.244 | 0.343 | 0.383 |
| A1->Y | `(A2 * A3 * !B1 * B2 * !B3)` | rise, fall | 0.191 | 0.251 | 0.281 | 0.394 |
| A1->Y | `(A2 * A3 * !B1 * !B2 * B3)` | rise, fall | 0.191 | 0.251 | 0.282 | 0.394 |
| A1->Y | `(A2 * A3 * !B1 * !B2 * !B3)` | rise, fall | 0.179 | 0.257 | 0.261 | 0.402 |
| A2->Y | `(A1 * A3 * B1 * B2 * !B3)` | rise, fall | 0.257 | 0.252 | 0.385 | 0.397 |
| A2->Y | `(A1 * A3 * B1 * !B2 * B3)` | rise, fall | 0.247 | 0.252 | 0.369 | 0.397 |
| A2->Y | `(A1 * A3 * B1 * !B2 * !B3)` | rise, fall | 0.205 | 0.259 | 0.302 | 0.408 |
| A2->Y | `(A1 * A3 * !B1 * B2 * B3)` | rise, fall | 0.237 | 0.251 | 0.355 | 0.396 |
| A2->Y | `(A1 * A3 * !B1 * B2 * !B3)` | rise, fall | 0.197 | 0.258 | 0.290 | 0.406 |
| A2->Y | `(A1 * A3 * !B1 * !B2 * B3)` | rise, fall | 0.197 | 0.258 | 0.291 | 0.406 |
| A2->Y | `(A1 * A3 * !B1 * !B2 * !B3)` | rise, fall | 0.184 | 0.264 | 0.270 | 0.415 |
| A3->Y | `(A1 * A2 * B1 * B2 * !B3)` | rise, fall | 0.264 | 0.259 | 0.395 | 0.409 |
| A3->Y | `(A1 * A2 * B1 * !B2 * B3)` | rise, fall | 0.254 | 0.254 | 0.381 | 0.402 |
| A3->Y | `(A1 * A2 * B1 * !B2 * !B3)` | rise, fall | 0.210 | 0.261 | 0.309 | 0.412 |
| A3->Y | `(A1 * A2 * !B1 * B2 * B3)` | rise, fall | 0.245 | 0.258 | 0.366 | 0.408 |
| A3->Y | `(A1 * A2 * !B1 * B2 * !B3)` | rise, fall | 0.202 | 0.260 | 0.298 | 0.411 |
| A3->Y | `(A1 * A2 * !B1 * !B2 * B3)` | rise, fall | 0.203 | 0.260 | 0.299 | 0.411 |
| A3->Y | `(A1 * A2 * !B1 * !B2 * !B3)` | rise, fall | 0.189 | 0.267 | 0.277 | 0.422 |
| B1->Y | `(A1 * A2 * !A3 * B2 * B3)` | rise, fall | 0.232 | 0.223 | 0.345 | 0.348 |
| B1->Y | `(A1 * !A2 * A3 * B2 * B3)` | rise, fall | 0.223 | 0.223 | 0.332 | 0.347 |
| B1->Y | `(A1 * !A2 * !A3 * B2 * B3)` | rise, fall | 0.178 | 0.222 | 0.259 | 0.346 |
| B1->Y | `(!A1 * A2 * A3 * B2 * B3)` | rise, fall | 0.213 | 0.222 | 0.317 | 0.346 |
| B1->Y | `(!A1 * A2 * !A3 * B2 * B3)` | rise, fall | 0.170 | 0.221 | 0.247 | 0.345 |
| B1->Y | `(!A1 * !A2 * A3 * B2 * B3)` | rise, fall | 0.171 | 0.221 | 0.248 | 0.345 |
| B1->Y | `(!A1 * !A2 * !A3 * B2 * B3)` | rise, fall | 0.157 | 0.221 | 0.225 | 0.345 |
| B2->Y | `(A1 * A2 * !A3 * B1 * B3)` | rise, fall | 0.240 | 0.229 | 0.356 | 0.359 |
| B2->Y | `(A1 * !A2 * A3 * B1 * B3)` | rise, fall | 0.231 | 0.229 | 0.343 | 0.358 |
| B2->Y | `(A1 * !A2 * !A3 * B1 * B3)` | rise, fall | 0.183 | 0.228 | 0.267 | 0.358 |
| B2->Y | `(!A1 * A2 * A3 * B1 * B3)` | rise, fall | 0.221 | 0.228 | 0.328 | 0.358 |
| B2->Y | `(!A1 * A2 * !A3 * B1 * B3)` | rise, fall | 0.176 | 0.228 | 0.256 | 0.357 |
| B2->Y | `(!A1 * !A2 * A3 * B1 * B3)` | rise, fall | 0.176 | 0.228 | 0.256 | 0.357 |
| B2->Y | `(!A1 * !A2 * !A3 * B1 * B3)` | rise, fall | 0.161 | 0.227 | 0.232 | 0.356 |
| B3->Y | `(A1 * A2 * !A3 * B1 * B2)` | rise, fall | 0.247 | 0.233 | 0.369 | 0.368 |
| B3->Y | `(A1 * !A2 * A3 * B1 * B2)` | rise, fall | 0.240 | 0.232 | 0.357 | 0.365 |
| B3->Y | `(A1 * !A2 * !A3 * B1 * B2)` | rise, fall | 0.189 | 0.232 | 0.276 | 0.366 |
| B3->Y | `(!A1 * A2 * A3 * B1 * B2)` | rise, fall | 0.230 | 0.232 | 0.342 | 0.366 |
| B3->Y | `(!A1 * A2 * !A3 * B1 * B2)` | rise, fall | 0.181 | 0.231 | 0.264 | 0.365 |
| B3->Y | `(!A1 * !A2 * A3 * B1 * B2)` | rise, fall | 0.182 | 0.231 | 0.266 | 0.364 |
| B3->Y | `(!A1 * !A2 * !A3 * B1 * B2)` | rise, fall | 0.166 | 0.230 | 0.240 | 0.363 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_a33oi_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.596 | 0.916 | 0.438 | 0.642 | 0.626 |
| 27 | 0.592 | 0.893 | 0.446 | 0.641 | 0.643 |
| 125 | 0.622 | 0.912 | 0.481 | 0.674 | 0.639 |
| 150 | 0.634 | 0.921 | 0.493 | 0.686 | 0.633 |

![worst-edge delay against temperature](delay_vs_temperature.png)

## Beside the kit-built equivalent

Kit-built: 2 x sg13g2_nand3_1 + sg13g2_and2_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_a33oi_1 | 16.33 | 0.264 | 0.589 | 0.419 | 0.909 |
| kit-built | 27.22 | 0.226 | 0.394 | 0.352 | 0.589 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_a33oi_1 | 2.56 | 160.9 | 2.41 | 494.8 |
| kit-built | 2.59 | 339.9 | 2.43 | 1280.5 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (2 x sg13g2_nand3_1 + sg13g2_and2_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_a33oi_1 | 0.193 | 0.341 | 0.435 | 0.589 | 0.847 | 1.276 | 1.989 |
| kit-built | 0.228 | 0.285 | 0.323 | 0.394 | 0.514 | 0.712 | 1.043 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_a33oi_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_a33oi_1](layout.png)
