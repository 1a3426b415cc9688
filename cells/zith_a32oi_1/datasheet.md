# zith_a32oi_1

A32OI: 3-input AND and 2-input AND into a 2-input NOR, Y = !((A1&A2&A3)|(B1&B2)); pin names as the kit's a21oi and a221oi.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

3.84 × 3.78 µm (14.52 µm²), 8 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (0.09, 0.95)–(0.25, 2.47); (0.09, 0.95)–(0.42, 1.16); (0.09, 2.31)–(2.97, 2.47); (0.26, 0.56)–(0.42, 1.16); (2.64, 0.95)–(2.8, 2.47); (2.64, 0.95)–(3.48, 1.11); (2.76, 2.82)–(3.02, 2.98); (2.81, 2.31)–(2.97, 2.98); (3.32, 0.56)–(3.48, 1.16) |
| A1 | INPUT | SIGNAL | (0.43, 1.97)–(0.93, 2.13); (0.55, 1.63)–(0.93, 2.13) |
| A2 | INPUT | SIGNAL | (0.94, 1.12)–(1.27, 1.28); (1.11, 1.12)–(1.27, 1.67) |
| A3 | INPUT | SIGNAL | (1.45, 1.63)–(1.78, 2.13); (1.45, 1.97)–(1.95, 2.13); (1.62, 1.58)–(1.78, 2.13) |
| B1 | INPUT | SIGNAL | (2.98, 1.63)–(3.36, 2.13); (2.98, 1.97)–(3.48, 2.13) |
| B2 | INPUT | SIGNAL | (1.96, 1.12)–(2.34, 1.62); (1.96, 1.12)–(2.46, 1.28) |
| VDD | INOUT | POWER | (0, 3.56)–(3.84, 4); (0.21, 2.65)–(0.47, 2.81); (0.26, 2.65)–(0.42, 4); (1.23, 2.99)–(1.49, 3.15); (1.28, 2.99)–(1.44, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(3.84, 0.22); (1.74, 0.61)–(2, 0.77); (1.79, -0.22)–(1.95, 0.77) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.293 | 2.078 (A1->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 1.710 (B2->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0554 (A3->Y) | 154.3 |
| ss_1p08V_125C | 0.1807 | 2.844 (A1->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 2.497 (A1->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0448 (A3->Y) | 499.9 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 32 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

`Y = !((A1&A2&A3)|(B1&B2))`

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A1 | 3.02 | 2.86 |
| A2 | 3.00 | 2.83 |
| A3 | 3.18 | 2.98 |
| B1 | 3.00 | 2.84 |
| B2 | 3.08 | 2.90 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A1->Y | 0.233 | 0.244 | 0.349 | 0.381 |
| A2->Y | 0.242 | 0.250 | 0.361 | 0.393 |
| A3->Y | 0.248 | 0.254 | 0.371 | 0.401 |
| B1->Y | 0.224 | 0.163 | 0.333 | 0.245 |
| B2->Y | 0.233 | 0.166 | 0.346 | 0.253 |

## Side-input cases

Where several states of the other inputs let an input move the output, each such state (a case) is characterised at every table point and written as timing and internal_power groups of its own, with `when` and `sdf_cond` naming the other inputs' levels (the kit's form, e.g. sg13g2_a21oi_1's B1), holding the output edges that more than one case moves; an edge that one case alone moves is in the default group only. The default groups (without `when`), which a tool uses when it does not evaluate the conditions, hold at every table point the slowest case's delay and output transition and the mean of the cases' internal power. The Verilog model has an `if (<sdf_cond>)` path per case and an `ifnone` path from the default group, an edge its case's group lacks taken from the default group. Delays (ns) at table point (1, 1); –: the case's group has no table of that edge.

| arc | other inputs (`when`) | output edges | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|---|---|
| A1->Y | `(A2 * A3 * B1 * !B2)` | rise, fall | 0.233 | 0.238 | 0.349 | 0.372 |
| A1->Y | `(A2 * A3 * !B1 * B2)` | rise, fall | 0.222 | 0.237 | 0.332 | 0.371 |
| A1->Y | `(A2 * A3 * !B1 * !B2)` | rise, fall | 0.186 | 0.244 | 0.273 | 0.381 |
| A2->Y | `(A1 * A3 * B1 * !B2)` | rise, fall | 0.242 | 0.245 | 0.361 | 0.384 |
| A2->Y | `(A1 * A3 * !B1 * B2)` | rise, fall | 0.230 | 0.244 | 0.344 | 0.383 |
| A2->Y | `(A1 * A3 * !B1 * !B2)` | rise, fall | 0.192 | 0.250 | 0.283 | 0.393 |
| A3->Y | `(A1 * A2 * B1 * !B2)` | rise, fall | 0.248 | 0.247 | 0.371 | 0.389 |
| A3->Y | `(A1 * A2 * !B1 * B2)` | rise, fall | 0.238 | 0.246 | 0.356 | 0.388 |
| A3->Y | `(A1 * A2 * !B1 * !B2)` | rise, fall | 0.197 | 0.254 | 0.290 | 0.401 |
| B1->Y | `(A1 * A2 * !A3 * B2)` | rise, fall | 0.224 | 0.163 | 0.333 | 0.245 |
| B1->Y | `(A1 * !A2 * A3 * B2)` | rise, fall | 0.216 | 0.163 | 0.320 | 0.245 |
| B1->Y | `(A1 * !A2 * !A3 * B2)` | rise, fall | 0.172 | 0.162 | 0.250 | 0.244 |
| B1->Y | `(!A1 * A2 * A3 * B2)` | rise, fall | 0.206 | 0.162 | 0.305 | 0.245 |
| B1->Y | `(!A1 * A2 * !A3 * B2)` | rise, fall | 0.165 | 0.162 | 0.239 | 0.244 |
| B1->Y | `(!A1 * !A2 * A3 * B2)` | rise, fall | 0.165 | 0.162 | 0.239 | 0.244 |
| B1->Y | `(!A1 * !A2 * !A3 * B2)` | rise, fall | 0.151 | 0.161 | 0.217 | 0.243 |
| B2->Y | `(A1 * A2 * !A3 * B1)` | rise, fall | 0.233 | 0.166 | 0.346 | 0.253 |
| B2->Y | `(A1 * !A2 * A3 * B1)` | rise, fall | 0.225 | 0.166 | 0.334 | 0.253 |
| B2->Y | `(A1 * !A2 * !A3 * B1)` | rise, fall | 0.178 | 0.166 | 0.259 | 0.253 |
| B2->Y | `(!A1 * A2 * A3 * B1)` | rise, fall | 0.215 | 0.165 | 0.319 | 0.252 |
| B2->Y | `(!A1 * A2 * !A3 * B1)` | rise, fall | 0.171 | 0.165 | 0.248 | 0.252 |
| B2->Y | `(!A1 * !A2 * A3 * B1)` | rise, fall | 0.172 | 0.165 | 0.249 | 0.252 |
| B2->Y | `(!A1 * !A2 * !A3 * B1)` | rise, fall | 0.157 | 0.165 | 0.226 | 0.252 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_a32oi_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.583 | 0.895 | 0.429 | 0.628 | 0.608 |
| 27 | 0.579 | 0.873 | 0.436 | 0.626 | 0.625 |
| 125 | 0.608 | 0.890 | 0.470 | 0.658 | 0.619 |
| 150 | 0.619 | 0.899 | 0.482 | 0.670 | 0.614 |

![worst-edge delay against temperature](delay_vs_temperature.png)

## Beside the kit-built equivalent

Kit-built: sg13g2_and3_1 + sg13g2_a21oi_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_a32oi_1 | 14.52 | 0.248 | 0.574 | 0.394 | 0.883 |
| kit-built | 21.77 | 0.287 | 0.600 | 0.429 | 0.901 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_a32oi_1 | 2.61 | 154.1 | 2.46 | 500.1 |
| kit-built | 2.31 | 257.3 | 2.16 | 1054.0 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (sg13g2_and3_1 + sg13g2_a21oi_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_a32oi_1 | 0.172 | 0.325 | 0.419 | 0.574 | 0.831 | 1.260 | 1.973 |
| kit-built | 0.228 | 0.361 | 0.451 | 0.600 | 0.848 | 1.262 | 1.950 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_a32oi_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_a32oi_1](layout.png)
