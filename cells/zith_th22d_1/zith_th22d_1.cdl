* zith_th22d_1: TH22 with an active-high reset RST that forces Y to 1 (DATA), static NCL form.
* Written by hand from the gate's equations (cell.json), not from the layout.
*   set   = A*B + RST                                  hold1 = Y*(A+B)
*   reset = RST'*A'*B'                                 hold0 = RST'*Y'*(A'+B')
*   Z = (set + hold1)' pulled up by RST' in series with (reset + hold0); Y = Z' the output.
* RST pulls Z low (Y = 1) and its series pMOS, next to Z, cuts the pull-up; with Y = 1 hold1 keeps
* DATA after RST falls wherever an input is DATA, and reset pulls Z up where both are NULL.
* In each series chain the first factor of the equation sits next to Z.
* Layout: `python -m zith.pcell.generate zith_th22d_1` draws it from cell.json beside this file.
.SUBCKT zith_th22d_1 Y A B RST VDD VSS
*.PININFO A:I B:I RST:I Y:O VDD:B VSS:B
* set: A*B
MN0 Z A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* hold1: keeps DATA (Y=1) while one input is still DATA
MN2 Z Y n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n2 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* set by reset: RST
MN5 Z RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* the pull-up's series device: RST'
MP0 Z RST p0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* reset: A'*B'
MP1 p0 A p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* hold0: keeps NULL (Y=0) while one input is still NULL
MP3 p0 Y p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 p2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 p2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* output inverter
MN6 Y Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 Y Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
