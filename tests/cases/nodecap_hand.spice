* Hand-sum case for jutrack.views.nodecap: n1 carries the drains of an off nmos and an off
* pmos, the gates of an inverter onto S_F, and 1 fF of wire to VSS
.subckt NODECAP_HAND A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS
X0 n1 A_T VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 n1 VDD VDD VDD sg13_lv_pmos ad=0.323p pd=2.58u as=0.1805p ps=1.33u w=0.95u l=0.13u pre_layout=0
X2 S_F n1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 S_F n1 VDD VDD sg13_lv_pmos ad=0.1805p pd=1.33u as=0.323p ps=2.58u w=0.95u l=0.13u pre_layout=0
Cw0 n1 VSS 1f
Cw1 n2 VSS 1f
.ends NODECAP_HAND
