* Written for tests/test_07_char.py: kit-style CDL lines cdl_to_spice must convert.
* A continuation line, a CDL '/' before the subckt name, a '$' comment and a parasitic C.
.SUBCKT pair Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n
+ l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1 $ the pull-up
C0 Y VSS 1.5f
.ENDS
.SUBCKT wrap Y A VDD VSS
X0 Y A VDD VSS / pair
.ENDS
