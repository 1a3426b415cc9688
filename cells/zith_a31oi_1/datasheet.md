# zith_a31oi_1

A31OI: 3-input AND into a 2-input NOR with B1, Y = !((A1&A2&A3)|B1); pin names as the kit's a21oi.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

3.36 × 3.78 µm (12.70 µm²), 7 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (0.43, 0.56)–(0.59, 1.16); (0.43, 0.61)–(1.95, 0.77); (1.79, 0.61)–(1.95, 1.11); (1.79, 0.95)–(2.97, 1.11); (2.81, 0.56)–(2.97, 3.2) |
| A1 | INPUT | SIGNAL | (0.43, 1.46)–(0.59, 1.96); (0.43, 1.63)–(0.81, 1.79) |
| A2 | INPUT | SIGNAL | (0.94, 1.12)–(1.1, 1.45); (0.94, 1.29)–(1.27, 1.45); (1.11, 1.29)–(1.27, 1.67) |
| A3 | INPUT | SIGNAL | (1.74, 1.46)–(2, 1.62); (1.79, 1.46)–(1.95, 2.13) |
| B1 | INPUT | SIGNAL | (2.3, 1.97)–(2.63, 2.13); (2.47, 1.58)–(2.63, 2.13) |
| VDD | INOUT | POWER | (0, 3.56)–(3.36, 4); (0.43, 2.26)–(0.59, 4); (1.45, 2.94)–(1.61, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(3.36, 0.22); (2.25, 0.61)–(2.51, 0.77); (2.3, -0.22)–(2.46, 0.77) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.297 | 2.060 (A1->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 1.690 (B1->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0531 (A3->Y) | 134.3 |
| ss_1p08V_125C | 0.1838 | 2.815 (A1->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 2.459 (A1->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0430 (A3->Y) | 417.1 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 16 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

`Y = !((A1&A2&A3)|B1)`

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A1 | 2.97 | 2.80 |
| A2 | 3.00 | 2.82 |
| A3 | 3.11 | 2.91 |
| B1 | 3.05 | 2.89 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A1->Y | 0.212 | 0.226 | 0.317 | 0.352 |
| A2->Y | 0.222 | 0.233 | 0.331 | 0.365 |
| A3->Y | 0.228 | 0.236 | 0.341 | 0.372 |
| B1->Y | 0.216 | 0.109 | 0.321 | 0.153 |

## Side-input cases

Where several states of the other inputs let an input move the output, each such state (a case) is characterised at every table point and written as timing and internal_power groups of its own, with `when` and `sdf_cond` naming the other inputs' levels (the kit's form, e.g. sg13g2_a21oi_1's B1), holding the output edges that more than one case moves; an edge that one case alone moves is in the default group only. The default groups (without `when`), which a tool uses when it does not evaluate the conditions, hold at every table point the slowest case's delay and output transition and the mean of the cases' internal power. The Verilog model has an `if (<sdf_cond>)` path per case and an `ifnone` path from the default group, an edge its case's group lacks taken from the default group. Delays (ns) at table point (1, 1); –: the case's group has no table of that edge.

| arc | other inputs (`when`) | output edges | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|---|---|
| B1->Y | `(A1 * A2 * !A3)` | rise, fall | 0.216 | 0.109 | 0.321 | 0.153 |
| B1->Y | `(A1 * !A2 * A3)` | rise, fall | 0.208 | 0.109 | 0.309 | 0.152 |
| B1->Y | `(A1 * !A2 * !A3)` | rise, fall | 0.166 | 0.108 | 0.240 | 0.152 |
| B1->Y | `(!A1 * A2 * A3)` | rise, fall | 0.198 | 0.108 | 0.294 | 0.152 |
| B1->Y | `(!A1 * A2 * !A3)` | rise, fall | 0.158 | 0.108 | 0.229 | 0.152 |
| B1->Y | `(!A1 * !A2 * A3)` | rise, fall | 0.159 | 0.108 | 0.230 | 0.152 |
| B1->Y | `(!A1 * !A2 * !A3)` | rise, fall | 0.146 | 0.108 | 0.209 | 0.152 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_a31oi_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.567 | 0.869 | 0.417 | 0.610 | 0.586 |
| 27 | 0.562 | 0.846 | 0.423 | 0.608 | 0.601 |
| 125 | 0.589 | 0.863 | 0.455 | 0.638 | 0.595 |
| 150 | 0.599 | 0.871 | 0.466 | 0.649 | 0.590 |

![worst-edge delay against temperature](delay_vs_temperature.png)

## Beside the kit-built equivalent

Kit-built: sg13g2_nand3_1 + sg13g2_nor2b_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_a31oi_1 | 12.70 | 0.232 | 0.557 | 0.367 | 0.856 |
| kit-built | 18.14 | 0.277 | 0.580 | 0.416 | 0.879 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_a31oi_1 | 2.66 | 134.1 | 2.50 | 417.2 |
| kit-built | 2.60 | 239.5 | 2.45 | 953.3 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (sg13g2_nand3_1 + sg13g2_nor2b_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_a31oi_1 | 0.147 | 0.309 | 0.403 | 0.557 | 0.815 | 1.244 | 1.957 |
| kit-built | 0.220 | 0.342 | 0.432 | 0.580 | 0.828 | 1.241 | 1.930 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_a31oi_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_a31oi_1](layout.png)
