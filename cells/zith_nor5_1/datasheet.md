# zith_nor5_1

NOR5: 5-input NOR, Y = !(A|B|C|D|E); pin names as the kit's nor4.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

3.84 × 3.78 µm (14.52 µm²), 8 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (0.77, 0.73)–(0.93, 1.11); (0.77, 0.78)–(1.1, 1.11); (0.77, 0.95)–(3.31, 1.11); (1.96, 0.56)–(2.12, 1.11); (2.93, 2.31)–(3.31, 2.47); (2.98, 0.56)–(3.14, 1.11); (2.98, 2.31)–(3.14, 3.2); (3.15, 0.95)–(3.31, 2.47) |
| A | INPUT | SIGNAL | (0.43, 1.97)–(0.93, 2.13); (0.55, 1.63)–(0.93, 2.13) |
| B | INPUT | SIGNAL | (0.94, 2.48)–(1.27, 2.64); (1.11, 1.75)–(1.27, 2.64) |
| C | INPUT | SIGNAL | (1.45, 1.63)–(1.78, 2.13); (1.45, 1.97)–(1.95, 2.13); (1.62, 1.58)–(1.78, 2.13) |
| D | INPUT | SIGNAL | (1.96, 2.31)–(2.12, 2.98); (1.96, 2.31)–(2.29, 2.47); (1.96, 2.82)–(2.46, 2.98); (2.13, 1.75)–(2.29, 2.47) |
| E | INPUT | SIGNAL | (2.47, 1.63)–(2.85, 2.13); (2.47, 1.97)–(2.97, 2.13) |
| VDD | INOUT | POWER | (0, 3.56)–(3.84, 4); (0.21, 2.31)–(0.47, 2.47); (0.26, 2.31)–(0.42, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(3.84, 0.22); (0.26, -0.22)–(0.42, 1.16); (1.4, 0.61)–(1.66, 0.77); (1.45, -0.22)–(1.61, 0.77); (2.42, 0.61)–(2.68, 0.77); (2.47, -0.22)–(2.63, 0.77) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.1148 | 2.425 (E->Y rise at (6, 4): slew 2.5074 ns, load 0.108 pF) | 2.377 (E->Y rise at (6, 4): slew 2.5074 ns, load 0.108 pF) | 0.0546 (A->Y) | 106.7 |
| ss_1p08V_125C | 0.0724 | 2.420 (D->Y rise at (6, 3): slew 2.5074 ns, load 0.0648 pF) | 2.284 (E->Y rise at (6, 3): slew 2.5074 ns, load 0.0648 pF) | 0.0442 (A->Y) | 442.2 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 32 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

`Y = !(A|B|C|D|E)`

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 3.09 | 2.91 |
| B | 2.95 | 2.80 |
| C | 2.86 | 2.71 |
| D | 2.83 | 2.69 |
| E | 2.71 | 2.60 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A->Y | 0.517 | 0.121 | 0.799 | 0.173 |
| B->Y | 0.518 | 0.121 | 0.801 | 0.172 |
| C->Y | 0.507 | 0.119 | 0.785 | 0.169 |
| D->Y | 0.488 | 0.116 | 0.757 | 0.165 |
| E->Y | 0.455 | 0.113 | 0.706 | 0.159 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_nor5_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 1.145 | 1.870 | 0.748 | 1.011 | 1.276 |
| 27 | 1.178 | 1.898 | 0.773 | 1.036 | 1.319 |
| 125 | 1.171 | 1.825 | 0.781 | 1.028 | 1.313 |
| 150 | 1.161 | 1.793 | 0.778 | 1.018 | 1.302 |

![worst-edge delay against temperature](delay_vs_temperature.png)

## Beside the kit-built equivalent

Kit-built: sg13g2_nor4_1 + sg13g2_nor2b_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_nor5_1 | 14.52 | 0.520 | 1.181 | 0.808 | 1.833 |
| kit-built | 19.96 | 0.395 | 0.683 | 0.614 | 1.052 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_nor5_1 | 2.47 | 106.7 | 2.34 | 442.2 |
| kit-built | 2.43 | 203.2 | 2.31 | 984.2 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (sg13g2_nor4_1 + sg13g2_nor2b_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_nor5_1 | 0.231 | 0.569 | 0.800 | 1.181 | 1.819 | 2.880 | 4.648 |
| kit-built | 0.313 | 0.445 | 0.535 | 0.683 | 0.931 | 1.344 | 2.033 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_nor5_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_nor5_1](layout.png)
