* lode_xor2_1: X = A ^ B. Hand-written schematic, static CMOS (no pass gates, full swing):
* input inverters make AN = !A and BN = !B; then X = !((A & B) | (AN & BN)), an AOI22 on the four.
.SUBCKT lode_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MPAI AN A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNAI AN A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPBI BN B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNBI BN B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 p1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MP2 p1 B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MP3 X AN p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MP4 X BN p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MN1 X A n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MN2 n1 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MN3 X AN n2 VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MN4 n2 BN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
.ENDS
