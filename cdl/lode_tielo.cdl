* lode_tielo: L_LO = 0. Same two-device loop as lode_tiehi, the low node is the pin. Hand-written schematic.
.SUBCKT lode_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 HI L_LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
