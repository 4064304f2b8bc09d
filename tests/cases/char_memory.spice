* Hand case for the characteriser's handover: B charges m through 60 kOhm into 100 fF
* (6 ns), and Y follows A plus m, so the time at which Y crosses half of VDD when A rises
* depends on how far m has charged (about 0.12 V when A rises).
.subckt JU_MEM A B Y VDD VSS
rb B m 60k
cm m VSS 100f
bsum Y VSS V = V(A, VSS) + V(m, VSS)
.ends JU_MEM
