* lode_tiehi: L_HI = 1. Loop of two devices: the PMOS (gate LO) pulls L_HI up, the NMOS (gate L_HI)
* pulls LO down; no gate is tied to a rail. Hand-written schematic.
.SUBCKT lode_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 LO L_HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 L_HI LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
