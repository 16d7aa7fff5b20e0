* lode_oai21_1: Y = !((A1 | A2) & B). Hand-written schematic.
* Pull-down: (A1 || A2) in series with B; pull-up: A1-A2 series in parallel with B.
.SUBCKT lode_oai21_1 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MPA1 Y A1 p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MPA2 p1 A2 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNA1 n1 A1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MNA2 n1 A2 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MNB Y B n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
.ENDS
