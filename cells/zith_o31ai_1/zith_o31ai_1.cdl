* zith_o31ai_1: Y = !((A1|A2|A3) & B1), pins named as the kit's o21ai.
* Written by hand from the equation (cell.json), not from the layout.
* Pull-down of Y: B1 next to Y in series with (A1+A2+A3) next to VSS.
* Pull-up of Y:   A3'*A2'*A1' (A3 next to Y, A1 next to VDD) in parallel with B1'.
* Layout: `python -m zith.pcell.generate zith_o31ai_1` draws it from cell.json beside this file.
.SUBCKT zith_o31ai_1 Y A1 A2 A3 B1 VDD VSS
*.PININFO A1:I A2:I A3:I B1:I Y:O VDD:B VSS:B
MN0 Y B1 n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n1 A2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n1 A3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A3 p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 A2 p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p2 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y B1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
