* RC case for jutrack.views.nodecap: 5 fF on n1 with 10 kohm to VSS, and in NODECAP_RC2
* the same with the capacitor doubled. At 1.2 V the resistor draws as much charge over a
* 100 ps ramp as the capacitor holds.
.subckt NODECAP_RC A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS
C0 n1 VSS 5f
R0 n1 VSS 10k
C1 n2 VSS 4f
C2 S_T VSS 2f
C3 S_F VSS 3f
.ends NODECAP_RC

.subckt NODECAP_RC2 A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS
C0 n1 VSS 10f
R0 n1 VSS 10k
C1 n2 VSS 4f
C2 S_T VSS 2f
C3 S_F VSS 3f
.ends NODECAP_RC2
