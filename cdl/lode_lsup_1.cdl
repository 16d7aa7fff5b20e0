* lode_lsup_1: 1.2 V -> 3.3 V level shifter, X = A. Hand-written schematic (docs/level_shifters.md).
* Core inverter A->AB on VDD; HV NMOS pull-downs MN1 (A) / MN2 (AB); cross-coupled HV PMOS MP1/MP2 on VDDH;
* HV output inverter N1 -> X on VDDH.
.SUBCKT lode_lsup_1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MN0 AB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 AB A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 N1 A VSS VSS sg13_hv_nmos w=2.6u l=0.45u ng=1 m=1
MN2 N2 AB VSS VSS sg13_hv_nmos w=2.6u l=0.45u ng=1 m=1
MP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.5u l=0.6u ng=1 m=1
MP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.5u l=0.6u ng=1 m=1
MN3 X N1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP3 X N1 VDDH VDDH sg13_hv_pmos w=1.15u l=0.4u ng=1 m=1
.ENDS
