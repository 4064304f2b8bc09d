* Hand case for jutrack.benches.balance: n1 3 fF, n2 2.7 fF, S_T 3.02 fF, S_F 3 fF
.subckt CASE n1 n2 S_T S_F VSS
C1 n1 VSS 2f
C2 n1 n2 1f
C3 n2 VSS 1.7f
C4 S_T VSS 3.02f
C5 S_F VSS 3f
.ends CASE
