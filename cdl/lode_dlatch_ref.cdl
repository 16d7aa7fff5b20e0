* lode_dlatch_ref: the unhardened static D latch of Fig. 8, refs/000_5c9153c56959bcdb.txt lines 229-231
* (figure lost; the textbook form is used): TG from D to Q (nMOS gate CLK, pMOS gate NCK, line 41),
* inverter Q -> QB, clocked inverter QB -> Q enabled while CLK=0. Q = D while CLK=1, holds while CLK=0.
* Same TG5 size and output node style as the LCDNUT/LCTNUT (Q unbuffered), so the Table-5 bench compares
* like with like. NCK made inside (MPCK/MNCK). Feedback stack: VDD-MPF(QB)-MPFC(CLK)-Q-MNFC(NCK)-MNF(QB)-VSS.
.SUBCKT lode_dlatch_ref D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MPCK NCK CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNCK NCK CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNT Q CLK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPT Q NCK D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPI QB Q VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI QB Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPF xp QB VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPFC Q CLK xp VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNFC Q NCK xn VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNF xn QB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
