* zith_nor5_1: Y = !(A|B|C|D|E), pins named as the kit's nor4.
* Written by hand from the equation (cell.json), not from the layout.
* Pull-down of Y: A+B+C+D+E in parallel.
* Pull-up of Y:   E'*D'*C'*B'*A' in series (E next to Y, A next to VDD).
* Layout: `python -m zith.pcell.generate zith_nor5_1` draws it from cell.json beside this file.
.SUBCKT zith_nor5_1 Y A B C D E VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y E VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y E p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 D p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p2 C p3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 p3 B p4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 p4 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
