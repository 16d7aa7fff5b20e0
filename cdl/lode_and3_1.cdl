* lode_and3_1: X = A & B & C. Hand-written schematic: a NAND3 (nY, 3-stack NMOS at 1.5x the and2 stage) then
* an output inverter of unit drive.
.SUBCKT lode_and3_1 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MPA nY A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB nY B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC nY C VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNA nY A n1 VSS sg13_lv_nmos w=1.12u l=0.13u ng=1 m=1
MNB n1 B n2 VSS sg13_lv_nmos w=1.12u l=0.13u ng=1 m=1
MNC n2 C VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=1 m=1
MPX X nY VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNX X nY VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
