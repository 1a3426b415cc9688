# zith_nand5_1

NAND5: 5-input NAND, Y = !(A&B&C&D&E); pin names as the kit's nand4.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

3.36 × 3.78 µm (12.70 µm²), 7 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (0.09, 1.29)–(0.25, 2.47); (0.09, 1.29)–(0.42, 1.45); (0.09, 2.31)–(0.47, 2.47); (0.26, 0.56)–(0.42, 1.45); (0.26, 2.31)–(0.42, 3.2); (0.26, 2.31)–(0.47, 2.64); (0.26, 2.48)–(2.46, 2.64); (1.28, 2.48)–(1.44, 3.03); (2.3, 2.43)–(2.46, 3.03) |
| A | INPUT | SIGNAL | (0.43, 1.97)–(0.93, 2.13); (0.55, 1.63)–(0.93, 2.13) |
| B | INPUT | SIGNAL | (0.94, 1.12)–(1.27, 1.28); (1.11, 1.12)–(1.27, 1.67) |
| C | INPUT | SIGNAL | (1.62, 1.12)–(1.78, 1.67); (1.62, 1.12)–(1.95, 1.28) |
| D | INPUT | SIGNAL | (2.08, 1.63)–(2.46, 1.79); (2.3, 1.63)–(2.46, 2.13) |
| E | INPUT | SIGNAL | (2.64, 1.12)–(2.8, 1.67); (2.64, 1.12)–(2.97, 1.28) |
| VDD | INOUT | POWER | (0, 3.56)–(3.36, 4); (0.77, 2.94)–(0.93, 4); (1.79, 2.94)–(1.95, 4); (2.81, 2.26)–(2.97, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(3.36, 0.22); (2.76, 0.61)–(3.02, 0.77); (2.81, -0.22)–(2.97, 0.77) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.1846 | 2.641 (A->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 2.450 (A->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0543 (E->Y) | 94.0 |
| ss_1p08V_125C | 0.1106 | 2.717 (B->Y fall at (6, 4): slew 2.5074 ns, load 0.108 pF) | 2.454 (A->Y fall at (6, 4): slew 2.5074 ns, load 0.108 pF) | 0.0439 (E->Y) | 129.9 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 32 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

`Y = !(A&B&C&D&E)`

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 2.80 | 2.67 |
| B | 2.75 | 2.61 |
| C | 2.82 | 2.67 |
| D | 2.89 | 2.74 |
| E | 3.09 | 2.90 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A->Y | 0.128 | 0.324 | 0.178 | 0.520 |
| B->Y | 0.131 | 0.339 | 0.184 | 0.544 |
| C->Y | 0.135 | 0.357 | 0.188 | 0.573 |
| D->Y | 0.137 | 0.354 | 0.192 | 0.569 |
| E->Y | 0.138 | 0.368 | 0.194 | 0.591 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_nand5_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.834 | 1.335 | 0.587 | 0.899 | 0.767 |
| 27 | 0.828 | 1.297 | 0.600 | 0.896 | 0.766 |
| 125 | 0.878 | 1.329 | 0.658 | 0.952 | 0.818 |
| 150 | 0.897 | 1.345 | 0.677 | 0.972 | 0.836 |

![worst-edge delay against temperature](delay_vs_temperature.png)

## Beside the kit-built equivalent

Kit-built: sg13g2_nand4_1 + sg13g2_nand2b_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_nand5_1 | 12.70 | 0.370 | 0.829 | 0.597 | 1.335 |
| kit-built | 19.96 | 0.302 | 0.531 | 0.479 | 0.833 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_nand5_1 | 2.51 | 93.8 | 2.37 | 129.8 |
| kit-built | 2.60 | 212.2 | 2.44 | 639.4 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (sg13g2_nand4_1 + sg13g2_nand2b_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_nand5_1 | 0.198 | 0.424 | 0.577 | 0.829 | 1.250 | 1.951 | 3.118 |
| kit-built | 0.266 | 0.362 | 0.426 | 0.531 | 0.707 | 0.999 | 1.487 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_nand5_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_nand5_1](layout.png)
