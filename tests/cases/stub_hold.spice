* Stub of JU_BSTTL_NAND2_X1 for the keeper bench, at 1.2 V, whose n1 dips for 0.3 ns halfway
* through the hold. V, n2, S_T and vs are those of stub_keeper.spice. While V is high, clock
* charges toward 12 V through 12 MOhm into 1 pF (about 1 mV/ns), and it is emptied within
* picoseconds when V falls. When clock passes its level at time at after V rises, kick falls from
* VDD within about 10 ps and couples the fraction dip of its swing onto n1. The keeper (43 kOhm
* into 10 fF) brings n1 back with a 0.43 ns time constant, so n1 stays below half the depth for
* 0.3 ns. No source has a corner near the dip. slow adds the early droop of stub_keeper.spice,
* which has recovered by 500 ns.
.subckt JU_BSTTL_NAND2_X1 A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS dip=0.3 at=500n slow=0
bv v VSS v = v(A_V) * v(B_V) / 1.2
bn2 n2x VSS v = 1.2 - v(v)
rn2 n2x n2 1k
cn2 n2 VSS 20f
bst S_T VSS v = 1.2 - v(n2)
bvs vs VSS i = (v(vs) - v(v)) * (0.5 * (1 + tanh(200 * (v(v) - v(vs)))) / 100k + 0.5 * (1 - tanh(200 * (v(v) - v(vs)))) / 10)
cvs vs VSS 1p
bclock clock VSS i = v(v) / 1.2 * (v(clock) - 12) / 12meg + (1 - v(v) / 1.2) * v(clock) / 10
cclock clock VSS 1p
bkick kd VSS v = 0.6 * (1 - tanh(200k * (v(clock) - {12 * (1 - exp(-at / 12u))})))
rkick kd kick 1k
ckick kick VSS 2f
brest rest VSS v = 1.2 - {slow} * (v(v) - v(vs))
rkeep rest n1 43k
cn1 n1 VSS {(1 - dip) * 10f}
ccouple kick n1 {dip * 10f}
rsf S_F VSS 1meg
rsv S_V VSS 1meg
.ends JU_BSTTL_NAND2_X1
