* Stub of JU_BSTTL_NAND2_X1 for the delay bench. Each output follows its own comparator through
* its own resistor into 10 fF, and each input takes 2 fF, so a stage loaded by the next one has
* 12 fF: S_T rises through 20k (166.4 ps), S_F through 30k (249.5 ps), both fall through 50k
* (415.9 ps), S_V rises through 80k (665.4 ps) and falls through 40k (332.7 ps).
.subckt JU_BSTTL_NAND2_X1 A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS
bv v VSS v = v(VDD, VSS) * 0.25 * (1 + tanh(200 * (v(A_V, VSS) - v(VDD, VSS) / 2))) * (1 + tanh(200 * (v(B_V, VSS) - v(VDD, VSS) / 2)))
bt nt VSS v = v(v, VSS) * (1 - 0.25 * (1 - tanh(200 * (v(A_F, VSS) - v(VDD, VSS) / 2))) * (1 - tanh(200 * (v(B_F, VSS) - v(VDD, VSS) / 2))))
bf nf VSS v = v(v, VSS) * 0.25 * (1 + tanh(200 * (v(A_T, VSS) - v(VDD, VSS) / 2))) * (1 + tanh(200 * (v(B_T, VSS) - v(VDD, VSS) / 2)))
bst S_T VSS i = (v(S_T, VSS) - v(nt, VSS)) * (0.5 * (1 + tanh(200 * (v(nt, VSS) - v(S_T, VSS)))) / 20k + 0.5 * (1 - tanh(200 * (v(nt, VSS) - v(S_T, VSS)))) / 50k)
bsf S_F VSS i = (v(S_F, VSS) - v(nf, VSS)) * (0.5 * (1 + tanh(200 * (v(nf, VSS) - v(S_F, VSS)))) / 30k + 0.5 * (1 - tanh(200 * (v(nf, VSS) - v(S_F, VSS)))) / 50k)
bsv S_V VSS i = (v(S_V, VSS) - v(v, VSS)) * (0.5 * (1 + tanh(200 * (v(v, VSS) - v(S_V, VSS)))) / 80k + 0.5 * (1 - tanh(200 * (v(v, VSS) - v(S_V, VSS)))) / 40k)
cst S_T VSS 10f
csf S_F VSS 10f
csv S_V VSS 10f
cat A_T VSS 2f
caf A_F VSS 2f
cav A_V VSS 2f
cbt B_T VSS 2f
cbf B_F VSS 2f
cbv B_V VSS 2f
.ends
