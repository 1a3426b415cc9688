# zith_o31ai_1

O31AI: 3-input OR into a 2-input NAND with B1, Y = !((A1|A2|A3)&B1); pin names as the kit's o21ai.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

3.36 × 3.78 µm (12.70 µm²), 7 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (0.43, 2.43)–(0.59, 3.03); (0.43, 2.82)–(1.61, 2.98); (1.45, 2.65)–(1.61, 2.98); (1.45, 2.65)–(2.46, 2.81); (2.3, 2.48)–(2.46, 2.81); (2.3, 2.48)–(2.97, 2.64); (2.76, 0.61)–(3.14, 0.77); (2.81, 2.14)–(2.97, 3.2); (2.81, 2.14)–(3.14, 2.3); (2.98, 0.61)–(3.14, 2.3) |
| A1 | INPUT | SIGNAL | (1.62, 1.58)–(1.78, 1.96); (1.62, 1.8)–(1.95, 1.96); (1.79, 1.8)–(1.95, 2.13) |
| A2 | INPUT | SIGNAL | (0.94, 1.97)–(1.27, 2.13); (1.11, 1.58)–(1.27, 2.13) |
| A3 | INPUT | SIGNAL | (0.43, 1.12)–(0.93, 1.28); (0.55, 1.12)–(0.93, 1.62) |
| B1 | INPUT | SIGNAL | (2.3, 1.12)–(2.8, 1.28); (2.42, 1.12)–(2.8, 1.62) |
| VDD | INOUT | POWER | (0, 3.56)–(3.36, 4); (2.25, 2.99)–(2.51, 3.15); (2.3, 2.99)–(2.46, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(3.36, 0.22); (0.38, 0.61)–(0.64, 0.77); (0.43, -0.22)–(0.59, 0.77); (1.45, -0.22)–(1.61, 0.82) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.1948 | 2.494 (A3->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 2.338 (A3->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0532 (A1->Y) | 137.9 |
| ss_1p08V_125C | 0.1244 | 2.483 (A3->Y rise at (6, 4): slew 2.5074 ns, load 0.108 pF) | 2.218 (A3->Y rise at (6, 4): slew 2.5074 ns, load 0.108 pF) | 0.0430 (A1->Y) | 494.4 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 16 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

`Y = !((A1|A2|A3)&B1)`

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A1 | 3.09 | 2.90 |
| A2 | 2.96 | 2.79 |
| A3 | 2.92 | 2.76 |
| B1 | 3.08 | 2.92 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A1->Y | 0.322 | 0.178 | 0.493 | 0.272 |
| A2->Y | 0.319 | 0.174 | 0.486 | 0.265 |
| A3->Y | 0.306 | 0.167 | 0.465 | 0.253 |
| B1->Y | 0.122 | 0.171 | 0.170 | 0.259 |

## Side-input cases

Where several states of the other inputs let an input move the output, each such state (a case) is characterised at every table point and written as timing and internal_power groups of its own, with `when` and `sdf_cond` naming the other inputs' levels (the kit's form, e.g. sg13g2_a21oi_1's B1), holding the output edges that more than one case moves; an edge that one case alone moves is in the default group only. The default groups (without `when`), which a tool uses when it does not evaluate the conditions, hold at every table point the slowest case's delay and output transition and the mean of the cases' internal power. The Verilog model has an `if (<sdf_cond>)` path per case and an `ifnone` path from the default group, an edge its case's group lacks taken from the default group. Delays (ns) at table point (1, 1); –: the case's group has no table of that edge.

| arc | other inputs (`when`) | output edges | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|---|---|
| B1->Y | `(A1 * A2 * A3)` | rise, fall | 0.121 | 0.123 | 0.169 | 0.177 |
| B1->Y | `(A1 * A2 * !A3)` | rise, fall | 0.122 | 0.137 | 0.169 | 0.201 |
| B1->Y | `(A1 * !A2 * A3)` | rise, fall | 0.122 | 0.130 | 0.169 | 0.190 |
| B1->Y | `(A1 * !A2 * !A3)` | rise, fall | 0.122 | 0.171 | 0.170 | 0.259 |
| B1->Y | `(!A1 * A2 * A3)` | rise, fall | 0.122 | 0.131 | 0.169 | 0.191 |
| B1->Y | `(!A1 * A2 * !A3)` | rise, fall | 0.122 | 0.165 | 0.170 | 0.249 |
| B1->Y | `(!A1 * !A2 * A3)` | rise, fall | 0.122 | 0.157 | 0.169 | 0.235 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_o31ai_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.734 | 1.162 | 0.501 | 0.654 | 0.814 |
| 27 | 0.752 | 1.179 | 0.515 | 0.666 | 0.838 |
| 125 | 0.744 | 1.134 | 0.519 | 0.657 | 0.831 |
| 150 | 0.737 | 1.114 | 0.517 | 0.651 | 0.823 |

![worst-edge delay against temperature](delay_vs_temperature.png)

## Beside the kit-built equivalent

Kit-built: sg13g2_nor3_1 + sg13g2_nand2b_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_o31ai_1 | 12.70 | 0.318 | 0.746 | 0.488 | 1.128 |
| kit-built | 18.14 | 0.253 | 0.458 | 0.388 | 0.708 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_o31ai_1 | 2.63 | 137.9 | 2.48 | 494.4 |
| kit-built | 2.62 | 228.2 | 2.46 | 1043.8 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (sg13g2_nor3_1 + sg13g2_nand2b_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_o31ai_1 | 0.164 | 0.382 | 0.520 | 0.746 | 1.124 | 1.753 | 2.801 |
| kit-built | 0.240 | 0.306 | 0.353 | 0.458 | 0.633 | 0.926 | 1.414 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_o31ai_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_o31ai_1](layout.png)
