* lode_celcg2: clock-gated 2-input C-element, Fig. 1(b) of refs/000_5c9153c56959bcdb.txt (line 39).
* While CLK=0: Y = !A when A == B, else Y keeps its value; while CLK=1 Y is not driven (the
* clock-gating devices are OFF in transparent mode, line 64). NCK made inside (MPCK/MNCK).
* Stacks: VDD-MPA(A)-MPB(B)-MPC(CLK)-Y ; Y-MNC(NCK)-MNB(B)-MNA(A)-VSS (clock devices next to Y).
.SUBCKT lode_celcg2 A B CLK Y VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MPCK NCK CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNCK NCK CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPA ya A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB yc B ya VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC Y CLK yc VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC Y NCK yd VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNB yd B yb VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA yb A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
