# zith_o32ai_1

O32AI: 3-input OR and 2-input OR into a 2-input NAND, Y = !((A1|A2|A3)&(B1|B2)); pin names as the kit's o21ai.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

3.84 × 3.78 µm (14.52 µm²), 8 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (0.09, 1.29)–(0.25, 2.47); (0.09, 1.29)–(2.46, 1.45); (0.09, 2.31)–(0.47, 2.47); (0.26, 2.31)–(0.42, 3.2); (2.3, 1.12)–(2.46, 1.45); (2.3, 1.12)–(3.65, 1.28); (2.59, 0.78)–(2.85, 1.28); (3.32, 2.26)–(3.48, 2.52); (3.32, 2.26)–(3.65, 2.47); (3.49, 1.12)–(3.65, 2.47) |
| A1 | INPUT | SIGNAL | (1.62, 1.63)–(2.17, 1.79); (1.79, 1.63)–(1.95, 1.96) |
| A2 | INPUT | SIGNAL | (0.94, 2.48)–(1.44, 2.64); (1.11, 1.75)–(1.27, 2.13); (1.11, 1.97)–(1.44, 2.13); (1.28, 1.97)–(1.44, 2.64) |
| A3 | INPUT | SIGNAL | (0.43, 1.97)–(0.93, 2.13); (0.55, 1.63)–(0.93, 2.13) |
| B1 | INPUT | SIGNAL | (2.3, 2.48)–(2.8, 2.64); (2.47, 1.75)–(2.63, 2.01); (2.47, 1.8)–(2.8, 2.01); (2.64, 1.8)–(2.8, 2.64) |
| B2 | INPUT | SIGNAL | (2.98, 1.8)–(3.14, 2.98); (2.98, 1.8)–(3.31, 2.01); (2.98, 2.82)–(3.48, 2.98); (3.15, 1.75)–(3.31, 2.01) |
| VDD | INOUT | POWER | (0, 3.56)–(3.84, 4); (2.08, 2.99)–(2.34, 3.15); (2.13, 2.94)–(2.29, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(3.84, 0.22); (0.21, 0.95)–(0.47, 1.11); (0.26, -0.22)–(0.42, 1.11); (1.4, 0.61)–(1.66, 0.77); (1.45, -0.22)–(1.61, 0.77) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.1916 | 2.513 (A3->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 2.374 (A3->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0554 (A1->Y) | 161.4 |
| ss_1p08V_125C | 0.1212 | 2.511 (A3->Y rise at (6, 4): slew 2.5074 ns, load 0.108 pF) | 2.272 (A3->Y rise at (6, 4): slew 2.5074 ns, load 0.108 pF) | 0.0449 (A1->Y) | 686.9 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 32 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

`Y = !((A1|A2|A3)&(B1|B2))`

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A1 | 3.14 | 2.95 |
| A2 | 3.02 | 2.84 |
| A3 | 2.96 | 2.81 |
| B1 | 3.19 | 3.00 |
| B2 | 3.09 | 2.94 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A1->Y | 0.342 | 0.194 | 0.524 | 0.298 |
| A2->Y | 0.339 | 0.189 | 0.517 | 0.289 |
| A3->Y | 0.324 | 0.181 | 0.494 | 0.277 |
| B1->Y | 0.213 | 0.184 | 0.319 | 0.280 |
| B2->Y | 0.208 | 0.179 | 0.309 | 0.271 |

## Side-input cases

Where several states of the other inputs let an input move the output, each such state (a case) is characterised at every table point and written as timing and internal_power groups of its own, with `when` and `sdf_cond` naming the other inputs' levels (the kit's form, e.g. sg13g2_a21oi_1's B1), holding the output edges that more than one case moves; an edge that one case alone moves is in the default group only. The default groups (without `when`), which a tool uses when it does not evaluate the conditions, hold at every table point the slowest case's delay and output transition and the mean of the cases' internal power. The Verilog model has an `if (<sdf_cond>)` path per case and an `ifnone` path from the default group, an edge its case's group lacks taken from the default group. Delays (ns) at table point (1, 1); –: the case's group has no table of that edge.

| arc | other inputs (`when`) | output edges | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|---|---|
| A1->Y | `(!A2 * !A3 * B1 * B2)` | rise, fall | 0.342 | 0.159 | 0.524 | 0.237 |
| A1->Y | `(!A2 * !A3 * B1 * !B2)` | rise, fall | 0.339 | 0.194 | 0.518 | 0.298 |
| A1->Y | `(!A2 * !A3 * !B1 * B2)` | rise, fall | 0.336 | 0.186 | 0.515 | 0.284 |
| A2->Y | `(!A1 * !A3 * B1 * B2)` | rise, fall | 0.339 | 0.155 | 0.517 | 0.230 |
| A2->Y | `(!A1 * !A3 * B1 * !B2)` | rise, fall | 0.335 | 0.189 | 0.510 | 0.289 |
| A2->Y | `(!A1 * !A3 * !B1 * B2)` | rise, fall | 0.332 | 0.180 | 0.507 | 0.274 |
| A3->Y | `(!A1 * !A2 * B1 * B2)` | rise, fall | 0.324 | 0.149 | 0.494 | 0.220 |
| A3->Y | `(!A1 * !A2 * B1 * !B2)` | rise, fall | 0.321 | 0.181 | 0.487 | 0.277 |
| A3->Y | `(!A1 * !A2 * !B1 * B2)` | rise, fall | 0.318 | 0.172 | 0.484 | 0.262 |
| B1->Y | `(A1 * A2 * A3 * !B2)` | rise, fall | 0.211 | 0.131 | 0.316 | 0.190 |
| B1->Y | `(A1 * A2 * !A3 * !B2)` | rise, fall | 0.212 | 0.147 | 0.319 | 0.216 |
| B1->Y | `(A1 * !A2 * A3 * !B2)` | rise, fall | 0.211 | 0.139 | 0.316 | 0.204 |
| B1->Y | `(A1 * !A2 * !A3 * !B2)` | rise, fall | 0.213 | 0.184 | 0.319 | 0.280 |
| B1->Y | `(!A1 * A2 * A3 * !B2)` | rise, fall | 0.211 | 0.140 | 0.317 | 0.205 |
| B1->Y | `(!A1 * A2 * !A3 * !B2)` | rise, fall | 0.213 | 0.178 | 0.319 | 0.269 |
| B1->Y | `(!A1 * !A2 * A3 * !B2)` | rise, fall | 0.211 | 0.168 | 0.317 | 0.254 |
| B2->Y | `(A1 * A2 * A3 * !B1)` | rise, fall | 0.206 | 0.127 | 0.306 | 0.184 |
| B2->Y | `(A1 * A2 * !A3 * !B1)` | rise, fall | 0.208 | 0.142 | 0.308 | 0.209 |
| B2->Y | `(A1 * !A2 * A3 * !B1)` | rise, fall | 0.206 | 0.135 | 0.307 | 0.197 |
| B2->Y | `(A1 * !A2 * !A3 * !B1)` | rise, fall | 0.208 | 0.179 | 0.309 | 0.271 |
| B2->Y | `(!A1 * A2 * A3 * !B1)` | rise, fall | 0.206 | 0.135 | 0.307 | 0.197 |
| B2->Y | `(!A1 * A2 * !A3 * !B1)` | rise, fall | 0.208 | 0.171 | 0.309 | 0.258 |
| B2->Y | `(!A1 * !A2 * A3 * !B1)` | rise, fall | 0.207 | 0.161 | 0.308 | 0.243 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_o32ai_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.753 | 1.191 | 0.513 | 0.670 | 0.835 |
| 27 | 0.772 | 1.210 | 0.529 | 0.684 | 0.860 |
| 125 | 0.767 | 1.165 | 0.535 | 0.679 | 0.855 |
| 150 | 0.761 | 1.145 | 0.533 | 0.672 | 0.849 |

![worst-edge delay against temperature](delay_vs_temperature.png)

## Beside the kit-built equivalent

Kit-built: sg13g2_or3_1 + sg13g2_o21ai_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_o32ai_1 | 14.52 | 0.336 | 0.764 | 0.516 | 1.156 |
| kit-built | 21.77 | 0.275 | 0.616 | 0.417 | 0.893 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_o32ai_1 | 2.56 | 161.4 | 2.42 | 687.0 |
| kit-built | 2.41 | 260.9 | 2.26 | 1253.3 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (sg13g2_or3_1 + sg13g2_o21ai_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_o32ai_1 | 0.189 | 0.401 | 0.538 | 0.764 | 1.142 | 1.772 | 2.821 |
| kit-built | 0.251 | 0.331 | 0.438 | 0.616 | 0.912 | 1.406 | 2.229 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_o32ai_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_o32ai_1](layout.png)
