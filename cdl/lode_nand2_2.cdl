* lode_nand2_2: Y = !(A & B), twice the drive of lode_nand2_1. Hand-written schematic.
* Series NMOS (A next to Y), parallel PMOS; every device two fingers of the lode_nand2_1 width.
.SUBCKT lode_nand2_2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPA Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MPB Y B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MNA Y A n1 VSS sg13_lv_nmos w=2.96u l=0.13u ng=2 m=1
MNB n1 B VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=2 m=1
.ENDS
