* zith_nand5_1: Y = !(A&B&C&D&E), pins named as the kit's nand4.
* Written by hand from the equation (cell.json), not from the layout.
* Pull-down of Y: A*B*C*D*E in series (A next to Y, E next to VSS).
* Pull-up of Y:   A'+B'+C'+D'+E' in parallel.
* Layout: `python -m zith.pcell.generate zith_nand5_1` draws it from cell.json beside this file.
.SUBCKT zith_nand5_1 Y A B C D E VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n2 C n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n3 D n4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n4 E VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y E VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
