* JU_SABL_AND2_X1 sense-amplifier based logic AND2
.SUBCKT JU_SABL_AND2_X1 A_T A_F B_T B_F CLK S_T S_F VDD VSS
*.PININFO A_T:I A_F:I B_T:I B_F:I CLK:I S_T:O S_F:O VDD:B VSS:B

* precharge pair
MP1 n1 CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP2 n2 CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* sense amplifier: n1 over d1 (false side), n2 over d2 (true side)
MCP1 n1 n2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MCP2 n2 n1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MCN1 n1 n2 d1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MCN2 n2 n1 d2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1

* keepers, which hold a sense node that is still high while CLK = 1 and the later input
* has not arrived
MKF n1 S_F VDD VDD sg13_lv_pmos w=0.15u l=1.00u ng=1 m=1
MKT n2 S_T VDD VDD sg13_lv_pmos w=0.15u l=1.00u ng=1 m=1

* always-on device between the network outputs
MON d1 VDD d2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* fully connected network: d2 to n0 through A_T, B_T; d1 through B_F, or A_F and B_T
MAT d2 A_T x1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MAF d1 A_F x1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MBT x1 B_T n0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MBF d1 B_F n0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1

* footer
MF n0 CLK VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 m=1

* network reset: every network node at VDD at the end of precharge, whatever the class
MRD1 d1 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MRD2 d2 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MRX1 x1 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MRN0 n0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* output inverters
MONF S_F n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MOPF S_F n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MONT S_T n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MOPT S_T n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS JU_SABL_AND2_X1
