* JU_STTL_NAND2_X1 secure triple-track NAND2, asymmetric pull-down
.SUBCKT JU_STTL_NAND2_X1 A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS
*.PININFO A_T:I A_F:I A_V:I B_T:I B_F:I B_V:I S_T:O S_F:O S_V:O VDD:B VSS:B

* validation, evaluation branch: V = A_V & B_V
MVNA VB A_V vx1 VSS sg13_lv_nmos w=1.70u l=0.13u ng=1 m=1
MVNB vx1 B_V VSS VSS sg13_lv_nmos w=1.70u l=0.13u ng=1 m=1
MVPA VB A_V VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MVPB VB B_V VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MVNI V VB VSS VSS sg13_lv_nmos w=1.70u l=0.13u ng=1 m=1
MVPI V VB VDD VDD sg13_lv_pmos w=3.80u l=0.13u ng=4 m=1

* validation, output branch: S_V = A_V & B_V, late rise through a weak pmos into a gate load
MSNA SB A_V vx2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MSNB vx2 B_V VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MSPA SB A_V VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MSPB SB B_V VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MSN0 sc0 SB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MSP0 sc0 SB VDD VDD sg13_lv_pmos w=0.95u l=0.35u ng=1 m=1
MSC VSS sc0 VSS VSS sg13_lv_nmos w=1.00u l=0.50u ng=1 m=1
MSN1 sc1 sc0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MSP1 sc1 sc0 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2 m=1
MSN2 S_V sc1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MSP2 S_V sc1 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2 m=1

* precharge pair
MP1 n1 V VDD VDD sg13_lv_pmos w=1.90u l=0.13u ng=2 m=1
MP2 n2 V VDD VDD sg13_lv_pmos w=1.90u l=0.13u ng=2 m=1

* footer
MF n0 V VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=6 m=1

* pull-down network: n1 through the series pair A_T, B_T, n2 through A_F or B_F
M1A n1 B_T n3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M1B n3 A_T n0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M2A n0 A_F n2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M2B n2 B_F n0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1

* validation latch, false side: n1 drives S_F, pmos keeper only
MLNF S_F n1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
MLPF S_F n1 VDD VDD sg13_lv_pmos w=1.90u l=0.13u ng=2 m=1
MKPF n1 S_F VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1

* validation latch, true side: n2 drives S_T
MLNT S_T n2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
MLPT S_T n2 VDD VDD sg13_lv_pmos w=1.90u l=0.13u ng=2 m=1
MKPT n2 S_T VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
.ENDS JU_STTL_NAND2_X1
