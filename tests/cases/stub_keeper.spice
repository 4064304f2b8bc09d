* Stub of JU_BSTTL_NAND2_X1 for the keeper bench, at 1.2 V. V is A_V and B_V, n2 follows the
* complement of V through 1 kOhm into 20 fF, and S_T is the complement of n2, so the threshold is
* 0.6 V. n1 dips by the fraction dip of VDD as V rises and recovers as vs catches up with V
* (100 ns time constant), so it is back at VDD long before the end of a 1 us hold. vs follows a
* falling V within picoseconds, so each hold starts from the same state.
.subckt JU_BSTTL_NAND2_X1 A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS dip=0.3
bv v VSS v = v(A_V) * v(B_V) / 1.2
bn2 n2x VSS v = 1.2 - v(v)
rn2 n2x n2 1k
cn2 n2 VSS 20f
bst S_T VSS v = 1.2 - v(n2)
bvs vs VSS i = (v(vs) - v(v)) * (0.5 * (1 + tanh(200 * (v(v) - v(vs)))) / 100k + 0.5 * (1 - tanh(200 * (v(v) - v(vs)))) / 10)
cvs vs VSS 1p
bn1 n1 VSS v = 1.2 - {dip} * (v(v) - v(vs))
rsf S_F VSS 1meg
rsv S_V VSS 1meg
.ends JU_BSTTL_NAND2_X1
