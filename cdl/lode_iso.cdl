* lode_iso: isolation cell, X = A & !ISO (ISO = 1 clamps X to 0). Hand-written schematic.
* Core inverter A -> AN, NOR2(AN, ISO) -> X; the NOR2 PMOS are in series VDD - (AN) - M - (ISO) - X.
.SUBCKT lode_iso A ISO X VDD VSS
*.PININFO A:I ISO:I X:O VDD:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 X AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 X ISO VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 M AN VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MP2 X ISO M VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
.ENDS
