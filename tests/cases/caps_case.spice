* Hand case for jutrack.views.caps: n1 has 2 fF to VSS and 1 fF to n2, n2 has 3 fF to VSS
.subckt CASE n1 n2 VSS
C1 n1 VSS 2f
C2 n1 n2 1e-15
C3 n2 VSS 3.0F
C4 n2
+ VSS 0
X1 n1 n2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends CASE
