* Stub of sg13g2_and2_1 for the delay bench: X rises through 2 kOhm and falls through 6 kOhm
* into 10 fF, and A takes 2 fF, so a stage loaded by the next one rises in 16.64 ps and falls in 49.91 ps.
* The comparator and the choice of resistor are steep tanh steps, so that ngspice's step control sees them.
.subckt sg13g2_and2_1 X A B VDD VSS
bin drive VSS v = v(VDD, VSS) * 0.25 * (1 + tanh(200 * (v(A, VSS) - v(VDD, VSS) / 2))) * (1 + tanh(200 * (v(B, VSS) - v(VDD, VSS) / 2)))
bout X VSS i = (v(X, VSS) - v(drive, VSS)) * (0.5 * (1 + tanh(200 * (v(drive, VSS) - v(X, VSS)))) / 20k + 0.5 * (1 - tanh(200 * (v(drive, VSS) - v(X, VSS)))) / 60k)
cout X VSS 10f
cin A VSS 2f
.ends
