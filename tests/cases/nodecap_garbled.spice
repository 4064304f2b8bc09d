* Garbled case: an extraction cut off inside a capacitor line, with no .ends
.subckt NODECAP_HAND A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS
X0 n1 A_T VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 n1
