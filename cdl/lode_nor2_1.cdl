* lode_nor2_1: Y = !(A | B). Hand-written schematic.
* Series PMOS (A next to Y), parallel NMOS; PMOS widths doubled for the 2-stack (drive of lode_inv_1).
.SUBCKT lode_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPB p1 B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MPA Y A p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
