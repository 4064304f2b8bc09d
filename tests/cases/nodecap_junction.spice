* Junction case for jutrack.views.nodecap: n1 carries the charge of a step junction to VSS (cjo 5 fF,
* vj 0.7 V, grading 0.5), 2 cjo vj (sqrt(1 + V / vj) - 1) at a reverse bias V. Its whole-node
* capacitance is 3.78 fF over a 1.2 V swing and 3.22 fF over 2.4 V. The charge is given as an
* expression, because an ngspice diode keeps its transient companion conductance in a DC sweep
* that follows a transient, and nodecap runs one after the other.
.subckt NODECAP_JUNCTION A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS
C0 n1 VSS Q='2 * 5f * 0.7 * (sqrt(1 + v(n1, VSS) / 0.7) - 1)'
C1 n2 VSS 1f
.ends NODECAP_JUNCTION
