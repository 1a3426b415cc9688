# zith_a32oi_1

A32OI: 3-input AND and 2-input AND into a 2-input NOR, Y = !((A1&A2&A3)|(B1&B2)); pin names as the kit's a21oi and a221oi.

Written by zith.views.datasheet from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit.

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
| tt_1p20V_27C | 0.2941 | 2.078 (A1->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 1.705 (B2->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0551 (A3->Y) | 108.5 |
| ss_1p08V_125C | 0.1817 | 2.843 (A1->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 2.485 (A1->Y fall at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0446 (A3->Y) | 491.8 |

Switching energy: the energy drawn from VDD per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load (Liberty's internal power leaves the load's charge out); the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 32 reachable stable states.

## Function

`Y = !((A1&A2&A3)|(B1&B2))`

## Pin capacitance (fF)

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A1 | 3.29 | 3.14 |
| A2 | 3.23 | 3.07 |
| A3 | 3.46 | 3.28 |
| B1 | 3.33 | 3.18 |
| B2 | 3.47 | 3.30 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A1->Y | 0.233 | 0.244 | 0.349 | 0.381 |
| A2->Y | 0.242 | 0.250 | 0.361 | 0.393 |
| A3->Y | 0.248 | 0.254 | 0.371 | 0.401 |
| B1->Y | 0.225 | 0.163 | 0.333 | 0.245 |
| B2->Y | 0.233 | 0.166 | 0.346 | 0.253 |

## Side-input cases

Where several states of the other inputs let an input move the output, each edge is characterised in the slowest of them at table point (3, 3):

| arc | output edge | side inputs | of cases |
|---|---|---|---|
| A1->Y | rise | A2=1 A3=1 B1=1 B2=0 | 3 |
| A1->Y | fall | A2=1 A3=1 B1=0 B2=0 | 3 |
| A2->Y | rise | A1=1 A3=1 B1=1 B2=0 | 3 |
| A2->Y | fall | A1=1 A3=1 B1=0 B2=0 | 3 |
| A3->Y | rise | A1=1 A2=1 B1=1 B2=0 | 3 |
| A3->Y | fall | A1=1 A2=1 B1=0 B2=0 | 3 |
| B1->Y | rise | A1=1 A2=1 A3=0 B2=1 | 7 |
| B1->Y | fall | A1=1 A2=0 A3=1 B2=1 | 7 |
| B2->Y | rise | A1=1 A2=1 A3=0 B1=1 | 7 |
| B2->Y | fall | A1=1 A2=0 A3=1 B1=1 | 7 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit d976c6f (8 workers, 324 jobs run); its results are cells/zith_a32oi_1/sweep.json.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.583 | 0.896 | 0.429 | 0.628 | 0.608 |
| 27 | 0.579 | 0.873 | 0.436 | 0.627 | 0.625 |
| 125 | 0.608 | 0.890 | 0.470 | 0.659 | 0.619 |
| 150 | 0.619 | 0.899 | 0.482 | 0.670 | 0.614 |

![worst-edge delay against temperature](delay_vs_temperature.png)

## Beside the kit-built equivalent

Kit-built: sg13g2_and3_1 + sg13g2_a21oi_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_a32oi_1 | 14.52 | 0.248 | 0.574 | 0.393 | 0.883 |
| kit-built | 21.77 | 0.287 | 0.600 | 0.429 | 0.901 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_a32oi_1 | 2.67 | 108.4 | 2.53 | 491.9 |
| kit-built | 2.40 | 219.0 | 2.27 | 1047.1 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (sg13g2_and3_1 + sg13g2_a21oi_1), both on their schematic netlists by the same benches, from the sweep:

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_a32oi_1 | 0.172 | 0.325 | 0.419 | 0.574 | 0.831 | 1.260 | 1.974 |
| kit-built | 0.228 | 0.361 | 0.451 | 0.600 | 0.848 | 1.262 | 1.950 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_a32oi_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_a32oi_1](layout.png)
