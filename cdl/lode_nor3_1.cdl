* lode_nor3_1: Y = !(A | B | C). Hand-written schematic.
* Series PMOS (A next to Y), parallel NMOS.
.SUBCKT lode_nor3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MPC p2 C VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MPB p1 B p2 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MPA Y A p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
