* JU_TAP well and substrate tap, also the row endcap
.SUBCKT JU_TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS JU_TAP
