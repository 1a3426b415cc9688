# zith_th22n_1

TH22n: TH22 with a reset input that forces Y to 0 (NULL), static form.

Written by zith.views.datasheet from cell.json, the Liberty views, the hold benches and the kit comparison; do not edit.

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

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 7.41 | 7.07 |
| B | 6.46 | 6.12 |
| RST | 3.62 | 3.45 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A->Y | 0.314 | 0.232 | 0.477 | 0.351 |
| B->Y | 0.308 | 0.229 | 0.470 | 0.348 |
| RST->Y | 0.220 | 0.117 | 0.330 | 0.165 |

## Side-input cases

Where several states of the other inputs let an input move the output, each edge is characterised in the slowest of them at table point (3, 3):

| arc | output edge | side inputs | of cases |
|---|---|---|---|
| RST->Y | fall | A=0 B=1 | 3 |

## Hold

Extracted netlist; a current of 10 nA drawn from the state node against the held state for 10 us; kept = the output stays on its side of VDD/2.

Held states: held NULL (Y=0) with A=1 B=0 RST=0; held DATA (Y=1) with A=0 B=1 RST=0.

| held state | temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| held NULL (Y=0) | -40 | kept | kept | kept | kept | kept |
| held NULL (Y=0) | 27 | kept | kept | kept | kept | kept |
| held NULL (Y=0) | 125 | kept | kept | kept | kept | kept |
| held NULL (Y=0) | 150 | kept | kept | kept | kept | kept |
| held DATA (Y=1) | -40 | kept | kept | kept | kept | kept |
| held DATA (Y=1) | 27 | kept | kept | kept | kept | kept |
| held DATA (Y=1) | 125 | kept | kept | kept | kept | kept |
| held DATA (Y=1) | 150 | kept | kept | kept | kept | kept |

Largest DC disturbance current the held state withstands (uA), worst process:

| temperature (C) | null | data |
|---|---|---|
| -40 | 53.7 (ss) | 75.7 (ss) |
| 27 | 51.2 (ss) | 75.2 (ss) |
| 125 | 50.2 (ss) | 68.7 (ss) |
| 150 | 50.7 (ss) | 66.7 (ss) |

Damaged copies at 125 C (the extracted netlist with one hold chain's output-gated device removed): which held state each loses, and after how long (us). In the naming of Zhou and Smith (Static Implementation of Quasi-Delay-Insensitive Pre-Charge Half-Buffers, Fig. 2) hold0 = set' keeps NULL and hold1 = reset' keeps DATA, so the hold0-cut copy loses held NULL and the hold1-cut copy held DATA.

| copy | loses | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| hold0 cut | held NULL (Y=0) | 0.42 | 0.44 | 0.36 | 0.55 | 0.36 |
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
| zith_th22n_1 | 4.90 | 193.7 | 4.62 | 873.9 |
| kit-built | 5.02 | 377.2 | 4.74 | 1874.3 |
