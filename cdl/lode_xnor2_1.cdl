* lode_xnor2_1: Y = !(A ^ B). Hand-written schematic, static CMOS (no pass gates, full swing):
* input inverters make AN = !A and BN = !B; then Y = !((A & BN) | (AN & B)), an AOI22 on the four.
.SUBCKT lode_xnor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPAI AN A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNAI AN A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPBI BN B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNBI BN B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 p1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MP2 p1 BN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MP3 Y AN p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MP4 Y B p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MN1 Y A n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MN2 n1 BN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MN3 Y AN n2 VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MN4 n2 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
.ENDS
