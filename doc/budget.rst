CI budget
=========

CI must end within 60 minutes on a two-core machine, with at least 10 minutes to spare. The characterisation dominates, so its cost is set from a pilot rather than estimated.

Pilot
-----

Two copies of one JU_BSTTL_NAND2_X1 deck were run at once, each on its own core (``taskset``), so that each saw a loaded two-core machine. Each deck holds five instances of the extracted cell, one for each load, and is one ngspice process with one thread.

=============================================== ========== ===============
deck                                            seconds    decks a corner
=============================================== ========== ===============
validity event (A_V rise and fall, class 1 0,   16.3       40
80 ps slew)
data event (A_T rise with B_F set, 80 ps slew)  11.5       40
=============================================== ========== ===============

That gives 1110 CPU seconds for the BSTTL NAND2 at one corner, and 37 CPU minutes for tt and ss. The whole ``make library`` on eight cores took 36.4 CPU minutes (``make views``, the run that wrote the committed Liberty files), which agrees. JU_INV_X1 and JU_TAP add a few seconds.

Two choices fixed the deck cost. Each deck measures every arc that its event produces, so a validity event gives the data output's and S_V's arcs and their precharge arcs. The steps before a measured edge are held for 2.5 ns, because the output branch's NAND2 (L = 1.6 um) needs about 2 ns at ss to settle its inner node, and a shorter hold made the A_V to S_V delay 6 % slow against signoff's own run. The ngspice step is capped at 10 ps.

CI steps
--------

Minutes on two cores, from the CPU minutes of the runs on this machine, halved. ``.ci/run`` prints the time of each step.

==================================================== ===========
step                                                 minutes
==================================================== ===========
install (Debian packages, virtual environment)       0.5
layouts, LEF, extraction, capacitance tables         0.7
characterisation, tt and ss                          18.5
pytest                                               1.0
own benches at five corners, 10 samples each         4.9
signoff run, with faults and the spec samples        9.5
whole CI                                             35
==================================================== ===========

This leaves 25 minutes. The cellwall place and route and the studies are not built yet and come out of that margin. The next levers, in order, are fewer time points (a 20 ps step cap where 5 % holds against signoff), a shorter settle after the measured edge, and fewer slews for the data events.
