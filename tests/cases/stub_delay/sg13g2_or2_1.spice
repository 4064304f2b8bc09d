* Stub of sg13g2_or2_1 for the delay bench: X rises through 3 kOhm and falls through 1 kOhm
* into 10 fF, and A takes 2 fF, so a stage loaded by the next one rises in 24.95 ps and falls in 8.32 ps.
.subckt sg13g2_or2_1 X A B VDD VSS
bin drive VSS v = v(VDD, VSS) * (1 - 0.25 * (1 - tanh(200 * (v(A, VSS) - v(VDD, VSS) / 2))) * (1 - tanh(200 * (v(B, VSS) - v(VDD, VSS) / 2))))
bout X VSS i = (v(X, VSS) - v(drive, VSS)) * (0.5 * (1 + tanh(200 * (v(drive, VSS) - v(X, VSS)))) / 30k + 0.5 * (1 - tanh(200 * (v(drive, VSS) - v(X, VSS)))) / 10k)
cout X VSS 10f
cin A VSS 2f
.ends
