* lode_buf_8: X = A; first stage of drive 2, output stage of drive 8. Hand-written schematic.
.SUBCKT lode_buf_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 net1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN1 X net1 VSS VSS sg13_lv_nmos w=5.91u l=0.13u ng=6 m=1
MP1 X net1 VDD VDD sg13_lv_pmos w=8.94u l=0.13u ng=6 m=1
.ENDS
