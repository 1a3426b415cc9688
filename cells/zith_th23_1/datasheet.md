# zith_th23_1

TH23: 3-input NCL threshold gate with hysteresis (2 of 3), static form.

Written by zith.views.datasheet from cell.json, the Liberty views, the hold benches and the kit comparison; do not edit.

## Function

| A | B | C | Y after |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 1 | - | 1 |
| 1 | - | 1 | 1 |
| - | 1 | 1 | 1 |
| 1 | 0 | 0 | Y (held) |
| 0 | 1 | 0 | Y (held) |
| 0 | 0 | 1 | Y (held) |

Change one input at a time, as NCL does; '-' is either level.

## Pin capacitance (fF)

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 7.59 | 7.24 |
| B | 10.67 | 10.17 |
| C | 10.29 | 9.76 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A->Y | 0.227 | 0.286 | 0.343 | 0.437 |
| B->Y | 0.247 | 0.300 | 0.374 | 0.461 |
| C->Y | 0.236 | 0.296 | 0.358 | 0.455 |

## Side-input cases

Where several states of the other inputs let an input move the output, each edge is characterised in the slowest of them at table point (3, 3):

| arc | output edge | side inputs | of cases |
|---|---|---|---|
| A->Y | rise | B=0 C=1 | 2 |
| B->Y | rise | A=0 C=1 | 2 |
| C->Y | rise | A=0 B=1 | 2 |

## Hold

Extracted netlist; a current of 10 nA drawn from the state node against the held state for 10 us; kept = the output stays on its side of VDD/2.

Held states: held NULL (Y=0) with A=1 B=0 C=0; held DATA (Y=1) with A=0 B=1 C=0.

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
| -40 | 35.7 (ss) | 75.7 (ss) |
| 27 | 34.2 (ss) | 75.2 (ss) |
| 125 | 34.2 (ss) | 69.2 (ss) |
| 150 | 34.2 (ss) | 67.7 (ss) |

Damaged copies at 125 C (the extracted netlist with one hold chain's output-gated device removed): which held state each loses, and after how long (us). In the naming of Zhou and Smith (Static Implementation of Quasi-Delay-Insensitive Pre-Charge Half-Buffers, Fig. 2) hold0 = set' keeps NULL and hold1 = reset' keeps DATA, so the hold0-cut copy loses held NULL and the hold1-cut copy held DATA.

| copy | loses | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| hold0 cut | held NULL (Y=0) | 0.34 | 0.38 | 0.23 | 0.48 | 0.27 |
| hold1 cut | held DATA (Y=1) | 0.38 | 0.48 | 0.16 | 0.27 | 0.50 |

## Beside the kit-built equivalent

Kit-built: sg13g2_a22oi_1 + sg13g2_or2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_th23_1 | 29.03 | 0.289 | 0.453 | 0.447 | 0.681 |
| kit-built | 36.25 | 0.286 | 0.524 | 0.439 | 0.798 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_th23_1 | 7.36 | 227.6 | 6.94 | 912.9 |
| kit-built | 5.90 | 410.0 | 5.57 | 2001.3 |
