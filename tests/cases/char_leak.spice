* Leakage case for jutrack.char.decks: 120 kOhm from VDD to VSS and 1.2 MOhm from A to VSS, so a
* cell at 1.2 V draws 12 uW with A low and 13.2 uW with A high. Y is held at VSS by 1 MOhm.
.subckt JU_LEAK A VDD Y VSS
r1 VDD VSS 120k
r2 A VSS 1.2meg
r3 Y VSS 1meg
.ends JU_LEAK
