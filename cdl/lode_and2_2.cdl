* lode_and2_2: X = A & B. Hand-written schematic: the NAND2 (nY) of lode_and2_1, then an output inverter of
* twice the unit drive (two fingers).
.SUBCKT lode_and2_2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MPA nY A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB nY B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNA nY A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPX X nY VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MNX X nY VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ENDS
