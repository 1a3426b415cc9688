# zith_th22_1

TH22: 2-input NCL threshold gate with hysteresis (Muller C-element), static form.

Written by zith.views.datasheet from cell.json, the Liberty views, the hold benches and the kit comparison; do not edit.

## Function

| A | B | Y after |
|---|---|---|
| 0 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | 1 | Y (held) |
| 1 | 0 | Y (held) |

Change one input at a time, as NCL does; '-' is either level.

## Pin capacitance (fF)

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 7.56 | 7.23 |
| B | 6.50 | 6.16 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall at table point (1, 1), the point the Verilog model's specify block uses.

| arc | tt_1p20V_27C rise | tt_1p20V_27C fall | ss_1p08V_125C rise | ss_1p08V_125C fall |
|---|---|---|---|---|
| A->Y | 0.216 | 0.228 | 0.324 | 0.344 |
| B->Y | 0.209 | 0.223 | 0.315 | 0.340 |

## Hold

Extracted netlist; a current of 10 nA drawn from the state node against the held state for 10 us; kept = the output stays on its side of VDD/2.

Held states: held NULL (Y=0) with A=1 B=0; held DATA (Y=1) with A=0 B=1.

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
| 27 | 51.2 (ss) | 75.7 (ss) |
| 125 | 50.2 (ss) | 69.7 (ss) |
| 150 | 50.2 (ss) | 67.7 (ss) |

Damaged copies at 125 C (the extracted netlist with one hold chain's output-gated device removed): which held state each loses, and after how long (us). In the naming of Zhou and Smith (Static Implementation of Quasi-Delay-Insensitive Pre-Charge Half-Buffers, Fig. 2) hold0 = set' keeps NULL and hold1 = reset' keeps DATA, so the hold0-cut copy loses held NULL and the hold1-cut copy held DATA.

| copy | loses | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| hold0 cut | held NULL (Y=0) | 0.40 | 0.43 | 0.33 | 0.51 | 0.34 |
| hold1 cut | held DATA (Y=1) | 0.29 | 0.39 | 0.11 | 0.22 | 0.36 |

## Beside the kit-built equivalent

Kit-built: 2 x sg13g2_nand2_1 + sg13g2_o21ai_1, wired as cell.json's kit_equivalent says; areas from the kit's typ_1p20V_25C Liberty. Both measured by the same ngspice benches on their schematic netlists in one run (zith.char.kit_built); worst edge over every arc at each table point.

| | area (um2) | tt_1p20V_27C (1, 1) (ns) | tt_1p20V_27C (3, 3) (ns) | ss_1p08V_125C (1, 1) (ns) | ss_1p08V_125C (3, 3) (ns) |
|---|---|---|---|---|---|
| zith_th22_1 | 16.33 | 0.209 | 0.390 | 0.318 | 0.568 |
| kit-built | 23.59 | 0.285 | 0.524 | 0.439 | 0.798 |

Table points are (slew index, load index) of the kit's 7x7 template.

| | mean pin cap tt_1p20V_27C (fF) | leakage tt_1p20V_27C (pW) | mean pin cap ss_1p08V_125C (fF) | leakage ss_1p08V_125C (pW) |
|---|---|---|---|---|
| zith_th22_1 | 5.70 | 187.9 | 5.38 | 845.5 |
| kit-built | 6.27 | 254.8 | 5.93 | 1307.7 |
