* lode_celcg3: clock-gated 3-input C-element, Fig. 1(d) of refs/000_5c9153c56959bcdb.txt (line 39).
* While CLK=0: Y = !A when A == B == C, else Y keeps its value; while CLK=1 Y is not driven
* (line 64). NCK made inside (MPCK/MNCK).
* Stacks: VDD-MPA(A)-MPB(B)-MPD(C)-MPC(CLK)-Y ; Y-MNC(NCK)-MND(C)-MNB(B)-MNA(A)-VSS.
.SUBCKT lode_celcg3 A B C CLK Y VDD VSS
*.PININFO A:I B:I C:I CLK:I Y:O VDD:B VSS:B
MPCK NCK CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNCK NCK CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPA ya A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB yb B ya VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPD yc C yb VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC Y CLK yc VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC Y NCK yf VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MND yf C ye VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNB ye B yd VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA yd A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
