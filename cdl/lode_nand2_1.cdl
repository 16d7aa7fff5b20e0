* lode_nand2_1: Y = !(A & B). Hand-written schematic.
* Series NMOS (A next to Y), parallel PMOS; NMOS widths doubled for the 2-stack (drive of lode_inv_1).
.SUBCKT lode_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNA Y A n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MNB n1 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
.ENDS
