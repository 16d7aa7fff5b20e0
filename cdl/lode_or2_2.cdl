* lode_or2_2: X = A | B. Hand-written schematic: the NOR2 (nY) of lode_or2_1, then an output inverter of
* twice the unit drive (two fingers).
.SUBCKT lode_or2_2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MPB p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPA nY A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNA nY A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNB nY B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPX X nY VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MNX X nY VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ENDS
