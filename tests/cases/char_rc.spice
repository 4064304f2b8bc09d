* Hand case for jutrack.char: an "inverter" made of a 1 kOhm resistor from A to Y
.subckt JU_RC A Y VDD VSS
r1 A Y 1k
.ends JU_RC
