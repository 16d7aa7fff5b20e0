* lode_nor2_2: Y = !(A | B), twice the drive of lode_nor2_1. Hand-written schematic.
* Series PMOS (A next to Y), parallel NMOS; every device two fingers of the lode_nor2_1 width.
.SUBCKT lode_nor2_2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPB p1 B VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=2 m=1
MPA Y A p1 VDD sg13_lv_pmos w=4.48u l=0.13u ng=2 m=1
MNA Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MNB Y B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ENDS
