* lode_cel2: 2-input C-element (Muller), Fig. 1(a) of refs/000_5c9153c56959bcdb.txt (line 39).
* Y = !A when A == B, else Y keeps its value (line 36). Hand-written schematic.
* Stacks: VDD-MPA(A)-MPB(B)-Y ; Y-MNB(B)-MNA(A)-VSS.
.SUBCKT lode_cel2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPA ya A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB Y B ya VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNB Y B yb VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA yb A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
