* zith_th22_1: TH22 threshold gate with hysteresis (2-input Muller C-element), static NCL form.
* Written by hand from the gate's equations (cell.json), not from the layout.
*   Y = A*B + Y*(A+B)   (Z = Y', the internal state node; Y the output)
* Pull-down of Z: set (A*B) in parallel with hold1 ((A+B) in series with Y).
* Pull-up of Z:   reset (A'*B') in parallel with hold0 ((A'+B') in series with Y').
* In each series chain the first factor of the equation sits next to Z.
* Layout: `python -m zith.pcell.generate zith_th22_1` draws it from cell.json beside this file.
.SUBCKT zith_th22_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* set
MN0 Z A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* hold1: keeps DATA (Y=1) while one input is still DATA
MN2 Z Y n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n2 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* reset
MP0 Z A p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* hold0: keeps NULL (Y=0) while one input is already DATA
* hold0 cut: MP2 removed (zith.char.hold.cut_hold)
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 p2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* output inverter
MN5 Y Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 Y Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
