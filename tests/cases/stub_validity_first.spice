* Stub of JU_BSTTL_NAND2_X1 whose S_V rises 90 ps before its data outputs, at 1.2 V
.subckt JU_BSTTL_NAND2_X1 A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS
bv v0 VSS v = v(A_V) * v(B_V) / 1.2
bt t0 VSS v = v(A_V) * v(B_V) / 1.2 * (1 - v(A_T) * v(B_T) / 1.44)
bf f0 VSS v = v(A_V) * v(B_V) / 1.2 * v(A_T) * v(B_T) / 1.44
rv v0 S_V 1k
cv S_V VSS 10f
rt t0 S_T 1k
ct S_T VSS 100f
rf f0 S_F 1k
cf S_F VSS 100f
.ends JU_BSTTL_NAND2_X1
