# zith_th22n_1

TH22n: TH22 with a reset input that forces Y to 0 (NULL), static form.

Written by `python -m zith.views.datasheet --sweep build/sweep/cells` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 from cell.json, the LEF and Liberty views, the hold benches and the kit comparison; do not edit. That commit holds every file these figures are made from (zith.views.datasheet.sources: cell.json and the hand CDL, spec/, the package pins, the zith code of the layout, the extraction, the views, the sweep and this writer); the LEF and Liberty views it reads are the committed views/, which `make regen` makes from those files before it runs this writer. The tables from the sweep name the sweep's run.

## Size and pins

From the committed views/zith.lef (`python -m zith.views.lef`, `make lef`, copied over by `make regen`); the site's size from the kit's sg13g2_stdcell.lef.

4.8 × 3.78 µm (18.14 µm²), 10 sites of CoreSite (0.48 × 3.78 µm).

| pin | direction | use | Metal1 rectangles of the port (µm, lower left–upper right) |
|---|---|---|---|
| Y | OUTPUT | SIGNAL | (2.3, 1.12)–(2.46, 1.67); (2.3, 1.12)–(3.99, 1.28); (3.83, 0.56)–(3.99, 1.28); (3.83, 0.95)–(4.67, 1.11); (4.34, 2.26)–(4.5, 3.2); (4.34, 2.26)–(4.67, 2.47); (4.51, 0.95)–(4.67, 2.47) |
| A | INPUT | SIGNAL | (1.62, 1.75)–(1.78, 2.81); (1.62, 2.65)–(2.97, 2.81); (1.79, 2.65)–(1.95, 2.98); (2.81, 2.31)–(2.97, 2.81); (2.81, 2.31)–(3.31, 2.47); (3.1, 1.8)–(3.36, 1.96); (3.15, 1.8)–(3.31, 2.47) |
| B | INPUT | SIGNAL | (0.89, 1.46)–(1.15, 1.62); (0.94, 1.46)–(1.1, 2.13) |
| RST | INPUT | SIGNAL | (3.61, 1.8)–(3.99, 1.96); (3.66, 1.8)–(3.99, 2.13) |
| VDD | INOUT | POWER | (0, 3.56)–(4.8, 4); (0.72, 2.99)–(0.98, 3.15); (0.77, 2.99)–(0.93, 4); (3.27, 2.65)–(3.53, 2.81); (3.32, 2.65)–(3.48, 4) |
| VSS | INOUT | GROUND | (0, -0.22)–(4.8, 0.22); (0.72, 0.61)–(0.98, 0.77); (0.77, -0.22)–(0.93, 0.77); (3.27, 0.61)–(3.53, 0.77); (3.32, -0.22)–(3.48, 0.77); (4.29, 0.61)–(4.55, 0.77); (4.34, -0.22)–(4.5, 0.77) |

## Per corner

From the committed Liberty views views/zith_<corner>.lib (`python -m zith.char.characterise`, `make liberty`, copied over by `make regen`). Worst delay and worst output transition: the greatest cell_rise/cell_fall and rise_transition/fall_transition over every arc and every table point whose load is within the output's max_capacitance (the table's loads past it are outside what a design may drive), with the arc, the output edge and the point (slew index, load index).

| corner | max_capacitance (pF) | worst delay (ns) | worst output transition (ns) | switching energy (pJ) | mean leakage (pW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.2983 | 1.877 (RST->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 1.645 (RST->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0634 (B->Y) | 248.7 |
| ss_1p08V_125C | 0.1912 | 2.579 (RST->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 2.372 (RST->Y rise at (6, 5): slew 2.5074 ns, load 0.18 pF) | 0.0511 (B->Y) | 883.1 |

Switching energy: the energy drawn from the supplies per output edge, averaged over a rise and a fall, at the table's middle point (3, 3) (input slew 0.3294 ns, load 0.0648 pF): (rise_power + fall_power) / 2 + ½·C·VDD² with C that load. Liberty's internal power of an edge is VDD × the mean of the charge drawn from the high rails (VDD and the inputs held high) and the charge into VSS, less ½·C·VDD² per output that moves and less the static leakage over the run, the same definition on both edges; so ½·C·VDD² added back gives the energy per edge. Where an input has side-input cases, each edge's largest case; the largest over the arcs, named.

Mean leakage: Liberty's cell_leakage_power, the unweighted mean of the leakage_power of the cell's 10 reachable stable states; a state's leakage is the power drawn from VDD plus that drawn from every input held high (the gate leakage through it).

## Function

| A | B | RST | Y after |
|---|---|---|---|
| - | - | 1 | 0 |
| 0 | 0 | 0 | 0 |
| 1 | 1 | 0 | 1 |
| 0 | 1 | 0 | Y (held) |
| 1 | 0 | 0 | Y (held) |

Change one input at a time, as NCL does; '-' is either level.

RST is active high: it forces Y = 0. Its arc to the output is typed `combinational` (negative_unate) in the Liberty, not `clear`: OpenSTA disables clear and preset arcs by default, so a reset arc of those types would go untimed in a block (tests/test_08_liberty.py checks both). cell_fall of the arc is the reset asserted with Y = 1; cell_rise is the reset released with every input DATA.

## Pin capacitance (fF)

Liberty `capacitance` of each input: the input source's charge from the start of its ramp until the input reaches 50 % of VDD, over 0.5·VDD, as the mean of rise_capacitance and fall_capacitance, each the mean over the input's edges that way: every arc edge in every side-input case at every table point, and every hidden edge (one that moves no output) at every input slew with the smallest load.

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 6.31 | 5.92 |
| B | 6.05 | 5.66 |
| RST | 3.15 | 2.95 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall of each arc's default timing group (the one without `when`: where the input has side-input cases, the slowest case at every point) at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A->Y | 0.314 | 0.232 | 0.478 | 0.351 |
| B->Y | 0.308 | 0.229 | 0.470 | 0.348 |
| RST->Y | 0.220 | 0.117 | 0.330 | 0.166 |

## Side-input cases

Where several states of the other inputs let an input move the output, each such state (a case) is characterised at every table point and written as timing and internal_power groups of its own, with `when` and `sdf_cond` naming the other inputs' levels (the kit's form, e.g. sg13g2_a21oi_1's B1), holding the output edges that more than one case moves; an edge that one case alone moves is in the default group only. The default groups (without `when`), which a tool uses when it does not evaluate the conditions, hold at every table point the slowest case's delay and output transition and the mean of the cases' internal power. The Verilog model has an `if (<sdf_cond>)` path per case and an `ifnone` path from the default group, an edge its case's group lacks taken from the default group. Delays (ns) at table point (1, 1); –: the case's group has no table of that edge.

| arc | other inputs (`when`) | output edges | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|---|---|
| RST->Y | `(A * B)` | rise, fall | 0.220 | 0.117 | 0.330 | 0.166 |
| RST->Y | `(A * !B)` | fall | – | 0.117 | – | 0.165 |
| RST->Y | `(!A * B)` | fall | – | 0.117 | – | 0.165 |

## Across temperature

Every process at -40, 27, 125, 150 C on the extracted netlist, from the sweep (zith.char.sweep): made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run); its results are cells/zith_th22n_1/sweep.json. The kit's corners span -40 to 125 C: at 150 C its models are used past that range.

Worst-edge delay (ns): the slowest arc edge at table point (3, 3) (input slew 0.3294 ns, load 0.0648 pF).

| temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| -40 | 0.619 | 0.958 | 0.423 | 0.584 | 0.650 |
| 27 | 0.629 | 0.967 | 0.434 | 0.592 | 0.664 |
| 125 | 0.633 | 0.944 | 0.448 | 0.596 | 0.669 |
| 150 | 0.632 | 0.933 | 0.452 | 0.596 | 0.668 |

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
| -40 | 92.2 / 130.7 | 53.7 / 75.7 | 147.7 / 192.2 | 101.7 / 122.7 | 85.2 / 138.7 |
| 27 | 86.7 / 124.7 | 51.2 / 75.2 | 138.2 / 176.2 | 95.7 / 117.2 | 80.2 / 130.7 |
| 125 | 82.2 / 107.7 | 50.2 / 68.7 | 129.2 / 146.7 | 90.2 / 102.7 | 76.2 / 110.7 |
| 150 | 81.7 / 102.7 | 50.7 / 66.7 | 127.2 / 139.2 | 89.2 / 98.2 | 75.7 / 105.7 |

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
| -40 | 0.379 | 0.445 | 0.319 | 0.414 | 0.396 | 0.445 (ss) | 0.425 (ss) |
| 27 | 0.315 | 0.387 | 0.253 | 0.354 | 0.319 | 0.387 (ss) | 0.364 (ss) |
| 125 | 0.220 | 0.288 | 0.186 | 0.268 | 0.207 | 0.288 (ss) | 0.257 (ss) |
| 150 | 0.207 | 0.265 | 0.186 | 0.255 | 0.186 | 0.265 (ss) | 0.230 (ss) |

![lowest holding supply against temperature](vmin_vs_temperature.png)

## Hold-cut copies

The hold benches: extracted netlist; a current of 10 nA drawn from the state node against the held state for 10 us; kept = the output stays on its side of VDD/2.

Held states: held NULL (Y=0) with A=1 B=0 RST=0; held DATA (Y=1) with A=0 B=1 RST=0.

Damaged copies at 125 C (the extracted netlist with one hold chain's output-gated device removed): which held state each loses, and after how long (us). In the naming of Zhou and Smith (Static Implementation of Quasi-Delay-Insensitive Pre-Charge Half-Buffers, Fig. 2) hold0 = set' keeps NULL and hold1 = reset' keeps DATA, so the hold0-cut copy loses held NULL and the hold1-cut copy held DATA.

| copy | loses | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| hold0 cut | held NULL (Y=0) | 0.42 | 0.45 | 0.36 | 0.55 | 0.36 |
| hold1 cut | held DATA (Y=1) | 0.28 | 0.38 | 0.10 | 0.20 | 0.34 |

## Beside the kit-built equivalent

Kit-built: 2 x sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nor2b_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_th22n_1 | 18.14 | 0.293 | 0.604 | 0.444 | 0.908 |
| kit-built | 32.66 | 0.330 | 0.626 | 0.505 | 0.959 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_th22n_1 | 4.49 | 248.4 | 4.19 | 883.4 |
| kit-built | 4.58 | 443.8 | 4.30 | 1886.3 |

Worst-edge delay (ns) against load at tt_1p20V_27C, input slew 0.3294 ns, beside the kit-built equivalent (2 x sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nor2b_1), both on their schematic netlists by the same benches, from the sweep made by `python -m zith.char.sweep --workers 8` at commit bd13cc17d3c0d52526c7c33d051953c94ddd57a0 (8 workers, 652 jobs run):

| load (pF) | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| zith_th22n_1 | 0.225 | 0.362 | 0.453 | 0.604 | 0.853 | 1.268 | 1.958 |
| kit-built | 0.311 | 0.388 | 0.478 | 0.626 | 0.875 | 1.288 | 1.977 |

![worst-edge delay against load beside the kit-built equivalent](delay_vs_load.png)

## Layout

build/gds/zith_th22n_1.gds drawn with the kit's layer properties (zith.views.plots).

![layout of zith_th22n_1](layout.png)
