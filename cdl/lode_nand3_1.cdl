* lode_nand3_1: Y = !(A & B & C). Hand-written schematic.
* Series NMOS (A next to Y) at 2x the unit width (below the depth rule of cells/gates.py; delay in reports/kit_comparison.md), parallel PMOS.
.SUBCKT lode_nand3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPC Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNA Y A n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MNB n1 B n2 VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MNC n2 C VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
.ENDS
