* zith_th33_1: TH33 threshold gate with hysteresis (3 of 3 inputs), static NCL form.
* Written by hand from the gate's equations (cell.json), not from the layout.
*   set   = A*B*C                                      hold1 = Y*(A+B+C)
*   reset = A'*B'*C'                                   hold0 = Y'*(set)' = Y'*(A'+B'+C')
*   Z = (set + hold1)' pulled up by reset + hold0; Y = Z' the output.
* Pull-down of Z: set in parallel with hold1; pull-up of Z: reset in parallel with hold0.
* In each series chain the first factor of the equation sits next to Z.
* Layout: `python -m zith.pcell.generate zith_th33_1` draws it from cell.json beside this file.
.SUBCKT zith_th33_1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* set: A*B*C
MN0 Z A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* hold1: keeps DATA (Y=1) while one input is still DATA
MN3 Z Y n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n3 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n3 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 n3 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* reset: A'*B'*C'
MP0 Z A p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 B p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p2 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* hold0: keeps NULL (Y=0) while one input is still NULL
MP3 Z Y p3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 p3 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 p3 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 p3 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* output inverter
MN7 Y Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 Y Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
