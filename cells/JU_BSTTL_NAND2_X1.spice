* JU_BSTTL_NAND2_X1 balanced secure triple-track NAND2
.SUBCKT JU_BSTTL_NAND2_X1 A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS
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

* pull-down network, n1 side: (A_T, B_T) and dummies (A_T, A_F), (B_T, B_F), each pair in the order of the layout
M1A n1 A_T x1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M1B x1 B_T n0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M2A n0 A_T x2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M2B x2 A_F n1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M3A n1 B_F x3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M3B x3 B_T n0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1

* pull-down network, n2 side: (A_T, B_F), (A_F, B_T), (A_F, B_F), each pair in the order of the layout
M4A n0 B_F x4 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M4B x4 A_T n2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M5A n2 B_T x5 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M5B x5 A_F n0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M6A n0 B_F x6 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
M6B x6 A_F n2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1

* validation latch, false side: n1 drives S_F, pmos keeper only
MLNF S_F n1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
MLPF S_F n1 VDD VDD sg13_lv_pmos w=1.90u l=0.13u ng=2 m=1
MKPF n1 S_F VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1

* validation latch, true side: n2 drives S_T
MLNT S_T n2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
MLPT S_T n2 VDD VDD sg13_lv_pmos w=1.90u l=0.13u ng=2 m=1
MKPT n2 S_T VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
.ENDS JU_BSTTL_NAND2_X1
