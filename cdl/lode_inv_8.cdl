* lode_inv_8: Y = !A, six fingers of 0.985 / 1.49 um. Hand-written schematic.
.SUBCKT lode_inv_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=5.91u l=0.13u ng=6 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=8.94u l=0.13u ng=6 m=1
.ENDS
