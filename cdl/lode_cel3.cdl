* lode_cel3: 3-input C-element, Fig. 1(c) of refs/000_5c9153c56959bcdb.txt (line 39).
* Y = !A when A == B == C, else Y keeps its value (line 36). Hand-written schematic.
* Stacks: VDD-MPA(A)-MPB(B)-MPC(C)-Y ; Y-MNC(C)-MNB(B)-MNA(A)-VSS.
.SUBCKT lode_cel3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MPA ya A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB yb B ya VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC Y C yb VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC Y C yc VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNB yc B yd VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA yd A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
