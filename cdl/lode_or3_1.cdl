* lode_or3_1: X = A | B | C. Hand-written schematic: a NOR3 (nY, 3-stack PMOS at 1.5x the or2 stage) then an
* output inverter of unit drive.
.SUBCKT lode_or3_1 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MPC p2 C VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=1 m=1
MPB p1 B p2 VDD sg13_lv_pmos w=1.68u l=0.13u ng=1 m=1
MPA nY A p1 VDD sg13_lv_pmos w=1.68u l=0.13u ng=1 m=1
MNA nY A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNB nY B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNC nY C VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPX X nY VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNX X nY VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
