* Behavioural stand-in for JU_SABL_AND2_X1 in the decision bench tests
* GLOW and GHIGH are the losing output's level, as a share of VDD, in classes 00 and 11;
* WIN scales the winning output.
.SUBCKT JU_SABL_AND2_X1 A_T A_F B_T B_F CLK S_T S_F VDD VSS GLOW=0 GHIGH=0 WIN=1
BT S_T VSS V = {v(VDD) * (WIN * v(CLK) * v(A_T) * v(B_T) + GLOW * v(CLK) * v(A_F) * v(B_F)) / (v(VDD) * v(VDD) * v(VDD))}
BF S_F VSS V = {v(VDD) * (WIN * v(CLK) * max(v(B_F), v(A_F) * v(B_T) / v(VDD)) + GHIGH * v(CLK) * v(A_T) * v(B_T) / v(VDD)) / (v(VDD) * v(VDD))}
* sense nodes, the complements of the outputs
BN1 n1 VSS V = {v(VDD) - v(S_F)}
BN2 n2 VSS V = {v(VDD) - v(S_T)}
.ENDS JU_SABL_AND2_X1
