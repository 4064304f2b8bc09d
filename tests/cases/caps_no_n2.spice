* Case for the caps table: a cell with n1, S_T and S_F but no n2
.subckt CAPS_NO_N2 A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS
C0 n1 VSS 5f
C1 S_T VSS 2f
C2 S_F VSS 3f
.ends CAPS_NO_N2
