* zith_th22n_1: TH22 threshold gate with hysteresis and an active-high reset to NULL (Y=0), static NCL form.
* Written by hand from the gate's equations (cell.json), not from the layout.
*   Z = (A*B + Y*(A+B))' held as in the TH22    Y = (Z + RST)' = NOR(Z, RST)
* Pull-down of Z: set (A*B) in parallel with hold1 ((A+B) in series with Y).
* Pull-up of Z:   reset (A'*B') in parallel with hold0 ((A'+B') in series with Y').
* In each series chain the first factor of the equation sits next to the stage's node.
* Layout: `python -m zith.pcell.generate zith_th22n_1` draws it from cell.json beside this file.
.SUBCKT zith_th22n_1 Y A B RST VDD VSS
*.PININFO A:I B:I RST:I Y:O VDD:B VSS:B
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
* output NOR(Z, RST): RST high forces Y low
MN5 Y Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 Y RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 Y Z p3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 p3 RST VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
