* lode_mux2_1: X = S ? A1 : A0. Hand-written schematic, static CMOS: SN = !S;
* Y = !((A0 & SN) | (A1 & S)) (AOI22), then X = !Y (output inverter of unit drive).
.SUBCKT lode_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MPSI SN S VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNSI SN S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 p1 A0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p1 SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y A1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y S p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A0 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y A1 n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 n2 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPX X Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNX X Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
