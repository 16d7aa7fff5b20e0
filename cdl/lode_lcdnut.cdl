* lode_lcdnut: LCDNUT latch (DNU-tolerant), Yan et al., refs/000_5c9153c56959bcdb.txt Sec. III-A.
* Hand-written from the paper's prose (figures lost); reconstruction and citations in docs/latches.md.
* Q = D while CLK=1 (transparent, line 64); holds while CLK=0 (line 66).
* NCK is made inside by one inverter (MNCK/MPCK); the paper's count (42) is the rest.
* Storage module (line 60): input-split inverters IINV1..4 drive I2,I4,I6,I8:
*   IINVk: pMOS gate I(2k-1), nMOS gate I(2k+1), output I(2k)  (I9 wraps to I1)       lines 73, 107, 103
* clock-gated input-split inverters CG-IINV1..4 drive I1,I3,I5,I7 in hold mode:
*   CG-IINVk: pMOS gate I(2k-2), nMOS gate I(2k), output I(2k-1)  (I0 wraps to I8)     lines 73, 79, 89, 107
*   stack: VDD-data pMOS-CLK pMOS-out-NCK nMOS-data nMOS-VSS (clock devices next to the output, line 64)
* TG1..TG4: D to I1,I3,I5,I7 (line 64); TG5: D to Q (line 64). TG: nMOS gate CLK, pMOS gate NCK (line 41).
* Output: clock-gated 3-input C-element of I4, I6, I8 -> Q (lines 66, 125; line 60 says "4-input": a slip).
.SUBCKT lode_lcdnut D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* clock inverter (not in the paper's 48)
MPCK NCK CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNCK NCK CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* IINV1..IINV4
MPI1 I2 I1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI1 I2 I3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPI2 I4 I3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI2 I4 I5 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPI3 I6 I5 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI3 I6 I7 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPI4 I8 I7 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI4 I8 I1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* CG-IINV1 (out I1: p I8, n I2)
MPG1 xp1 I8 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC1 I1 CLK xp1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC1 I1 NCK xn1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG1 xn1 I2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* CG-IINV2 (out I3: p I2, n I4)
MPG2 xp2 I2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC2 I3 CLK xp2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC2 I3 NCK xn2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG2 xn2 I4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* CG-IINV3 (out I5: p I4, n I6)
MPG3 xp3 I4 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC3 I5 CLK xp3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC3 I5 NCK xn3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG3 xn3 I6 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* CG-IINV4 (out I7: p I6, n I8)
MPG4 xp4 I6 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC4 I7 CLK xp4 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC4 I7 NCK xn4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG4 xn4 I8 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* TG1..TG4 (D to I1, I3, I5, I7)
MNT1 I1 CLK D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT1 I1 NCK D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT2 I3 CLK D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT2 I3 NCK D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT3 I5 CLK D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT3 I5 NCK D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT4 I7 CLK D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT4 I7 NCK D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* TG5 (D to Q, the fast path)
MNT5 Q CLK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPT5 Q NCK D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* CE = clock-gated C(I4, I6, I8) -> Q (drives Q only while CLK=0)
MPA3 ya3 I4 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB3 yb3 I6 ya3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPD3 yc3 I8 yb3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC5 Q CLK yc3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC5 Q NCK yf3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MND3 yf3 I8 ye3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNB3 ye3 I6 yd3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA3 yd3 I4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
