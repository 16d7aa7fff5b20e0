* lode_lsdn_2: 3.3 V -> 1.2 V level shifter, X = A. Hand-written schematic (docs/level_shifters.md).
* HV (thick-oxide) input inverter on VDD takes A up to VDDH on its gates; core output inverter.
.SUBCKT lode_lsdn_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 AB A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
MP0 AB A VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=2 m=1
MN1 X AB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP1 X AB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
