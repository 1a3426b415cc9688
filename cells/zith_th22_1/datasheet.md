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

Change one input at a time, as NCL does; Y only follows when both inputs agree.

## Pin capacitance (fF)

| pin | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| A | 7.03 | 6.72 |
| B | 6.43 | 6.09 |

## Delays (ns) at input slew 0.0966 ns, load 0.0234 pF

Liberty cell_rise / cell_fall at table point (1, 1), the point the Verilog model's specify block uses.

| corner | A->Y rise | A->Y fall | B->Y rise | B->Y fall |
|---|---|---|---|---|
| tt_1p20V_27C | 0.216 | 0.228 | 0.209 | 0.224 |
| ss_1p08V_125C | 0.324 | 0.344 | 0.315 | 0.340 |

## Hold

Extracted netlist; a current of 10 nA drawn from the state node against the held state for 10 us; kept = the output stays on its side of VDD/2.

| held state | temperature (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| held NULL (Y=0, one input DATA) | -40 | kept | kept | kept | kept | kept |
| held NULL (Y=0, one input DATA) | 27 | kept | kept | kept | kept | kept |
| held NULL (Y=0, one input DATA) | 125 | kept | kept | kept | kept | kept |
| held NULL (Y=0, one input DATA) | 150 | kept | kept | kept | kept | kept |
| held DATA (Y=1, one input NULL) | -40 | kept | kept | kept | kept | kept |
| held DATA (Y=1, one input NULL) | 27 | kept | kept | kept | kept | kept |
| held DATA (Y=1, one input NULL) | 125 | kept | kept | kept | kept | kept |
| held DATA (Y=1, one input NULL) | 150 | kept | kept | kept | kept | kept |

Largest DC disturbance current the held state withstands (uA), worst process:

| temperature (C) | null | data |
|---|---|---|
| -40 | 53.7 (ss) | 75.7 (ss) |
| 27 | 51.2 (ss) | 75.7 (ss) |
| 125 | 50.2 (ss) | 69.7 (ss) |
| 150 | 50.2 (ss) | 67.7 (ss) |

## Beside the kit-built TH22

Kit-built: 2 x sg13g2_nand2_1 + sg13g2_o21ai_1 with the output fed back (areas from the kit's typ_1p20V_25C Liberty); delays and pin capacitance from the same ngspice benches on both schematic netlists (zith.char.kit_th22), worst arc at the middle table point.

| | area (um2) | delay tt_1p20V_27C (ns) | pin cap tt_1p20V_27C (fF) | delay ss_1p08V_125C (ns) | pin cap ss_1p08V_125C (fF) |
|---|---|---|---|---|---|
| zith_th22_1 | 16.33 | 0.390 | 5.86 | 0.568 | 5.55 |
| kit_th22 | 23.59 | 0.524 | 6.35 | 0.799 | 6.00 |

Middle table point: slew 0.3294 ns, load 0.0648 pF.
