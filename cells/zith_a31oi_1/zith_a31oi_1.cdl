* zith_a31oi_1: Y = !((A1&A2&A3) | B1), pins named as the kit's a21oi.
* Written by hand from the equation (cell.json), not from the layout.
* Pull-down of Y: A1*A2*A3 in parallel with B1 (A1 next to Y).
* Pull-up of Y:   B1' next to Y in series with (A1'+A2'+A3') next to VDD.
* Layout: `python -m zith.pcell.generate zith_a31oi_1` draws it from cell.json beside this file.
.SUBCKT zith_a31oi_1 Y A1 A2 A3 B1 VDD VSS
*.PININFO A1:I A2:I A3:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A2 n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n2 A3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y B1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y B1 p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p1 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 p1 A3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
