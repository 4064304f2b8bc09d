* Two-pin cell for the LEF writer tests
.SUBCKT JU_CASE A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS JU_CASE
