* lode_dff_lctnut: rising-edge master-slave flip-flop of two LCTNUT latches (lode_lctnut.cdl),
* refs/000_5c9153c56959bcdb.txt Sec. III-B for each latch. Hand-written schematic (flat).
* Master (nets MI1..MI10, MQ): transparent while CLK=0 -- its TG nMOS/CG-pMOS take NCK where the latch
* takes CLK, and CLK where the latch takes NCK. Slave (nets SI1..SI10, Q): transparent while CLK=1.
* MQ drives the slave's D (net SD) through a buffer (MPBF1/MNBF1 -> MQB, MPBF2/MNBF2 -> SD): without it the
* weak C-element output MQ shares charge with the slave's five TG-fed nodes at the rising edge and
* takes ~1 ns to recover (measured on the unbuffered version, see docs/latches.md).
* Q takes D's value at the rising edge of CLK and holds it for the whole period.
* One clock inverter (MPCK/MNCK, 2 fingers) makes NCK for both; 96 = 2 x 48 devices in the paper's sense,
* + 2 clock inverter + 4 buffer = 102.
* Device names: the latch's device name + _M (master) or _S (slave).
.SUBCKT lode_dff_lctnut D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MPCK NCK CLK VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MNCK NCK CLK VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
* master-to-slave buffer (not in the paper)
MPBF1 MQB MQ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MNBF1 MQB MQ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPBF2 SD MQB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MNBF2 SD MQB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
* master latch (transparent while CLK=0)
MPI1_M MI2 MI1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI1_M MI2 MI3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPI2_M MI4 MI3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI2_M MI4 MI5 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPI3_M MI6 MI5 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI3_M MI6 MI7 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPI4_M MI8 MI7 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI4_M MI8 MI1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPG1_M Mxp1 MI8 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC1_M MI1 NCK Mxp1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC1_M MI1 CLK Mxn1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG1_M Mxn1 MI2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPG2_M Mxp2 MI2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC2_M MI3 NCK Mxp2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC2_M MI3 CLK Mxn2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG2_M Mxn2 MI4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPG3_M Mxp3 MI4 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC3_M MI5 NCK Mxp3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC3_M MI5 CLK Mxn3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG3_M Mxn3 MI6 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPG4_M Mxp4 MI6 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC4_M MI7 NCK Mxp4 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC4_M MI7 CLK Mxn4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG4_M Mxn4 MI8 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNT1_M MI1 NCK D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT1_M MI1 CLK D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT2_M MI3 NCK D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT2_M MI3 CLK D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT3_M MI5 NCK D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT3_M MI5 CLK D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT4_M MI7 NCK D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT4_M MI7 CLK D VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT5_M MQ NCK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPT5_M MQ CLK D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPA1_M Mya1 MI1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB1_M MI9 MI5 Mya1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNB1_M MI9 MI5 Myb1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA1_M Myb1 MI1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPA2_M Mya2 MI3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB2_M MI10 MI7 Mya2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNB2_M MI10 MI7 Myb2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA2_M Myb2 MI3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPA3_M Mya3 MI9 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB3_M Myc3 MI10 Mya3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC5_M MQ NCK Myc3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC5_M MQ CLK Myd3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNB3_M Myd3 MI10 Myb3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA3_M Myb3 MI9 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* slave latch (transparent while CLK=1)
MPI1_S SI2 SI1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI1_S SI2 SI3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPI2_S SI4 SI3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI2_S SI4 SI5 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPI3_S SI6 SI5 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI3_S SI6 SI7 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPI4_S SI8 SI7 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNI4_S SI8 SI1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPG1_S Sxp1 SI8 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC1_S SI1 CLK Sxp1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC1_S SI1 NCK Sxn1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG1_S Sxn1 SI2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPG2_S Sxp2 SI2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC2_S SI3 CLK Sxp2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC2_S SI3 NCK Sxn2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG2_S Sxn2 SI4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPG3_S Sxp3 SI4 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC3_S SI5 CLK Sxp3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC3_S SI5 NCK Sxn3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG3_S Sxn3 SI6 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPG4_S Sxp4 SI6 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC4_S SI7 CLK Sxp4 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC4_S SI7 NCK Sxn4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNG4_S Sxn4 SI8 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNT1_S SI1 CLK SD VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT1_S SI1 NCK SD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT2_S SI3 CLK SD VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT2_S SI3 NCK SD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT3_S SI5 CLK SD VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT3_S SI5 NCK SD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT4_S SI7 CLK SD VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPT4_S SI7 NCK SD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNT5_S Q CLK SD VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPT5_S Q NCK SD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPA1_S Sya1 SI1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB1_S SI9 SI5 Sya1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNB1_S SI9 SI5 Syb1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA1_S Syb1 SI1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPA2_S Sya2 SI3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB2_S SI10 SI7 Sya2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNB2_S SI10 SI7 Syb2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA2_S Syb2 SI3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPA3_S Sya3 SI9 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPB3_S Syc3 SI10 Sya3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MPC5_S Q CLK Syc3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MNC5_S Q NCK Syd3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNB3_S Syd3 SI10 Syb3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MNA3_S Syb3 SI9 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS
