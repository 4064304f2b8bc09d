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

Two choices fixed the deck cost. Each deck measures every arc that its event produces, so a validity event gives the data output's and S_V's arcs and their precharge arcs. The ngspice step is capped at 10 ps.

The redrawn JU_BSTTL_NAND2_X1 has no device of long L on its S_V path, so its decks hold a measured step 1.5 ns (was 6 ns) and an unmeasured one 0.7 ns (was 2.5 ns). The slowest arc, S_V rising at ss from a 0.5 ns slew into 52 fF, takes 0.85 ns, and signoff's arcs check passes the tables made with these holds. Timed with ``/usr/bin/time`` on ``python -m jutrack.char`` for tt and ss on the committed layout, the characterisation took 460.8 and 516.8 CPU seconds, 16.3 CPU minutes in all (91 decks a corner, JU_INV_X1 and JU_TAP included), against the 18 CPU minutes that each new triple-track cell may cost and the 37 of the first layout.

CI steps
--------

CPU minutes of each step, measured on the eight-core machine on the commit that moved the vmargin and keeper samples to all six corners, and the minutes they take on two cores. ``.ci/run`` prints the wall time of each step.

=================================================== ============ =============
step                                                CPU minutes  on two cores
=================================================== ============ =============
install (Debian packages, virtual environment)      0.5          0.5
library: layouts, LEF, extraction, capacitance      36.4         18.2
tables, characterisation at tt and ss
cellwall place and route                            0.2          0.2
pytest                                              1.3          0.7
signoff spec check (vmargin and keeper, 30 samples  38.5         19.3
at six corners; delay at tt)
signoff, every other check and the two faults       7.8          3.9
=================================================== ============ =============

The library step is ``time make library`` (36.4 CPU minutes with the extractions), the spec line is ``/usr/bin/time signoff run signoff/jutrack.toml --only spec`` and the other signoff line is the whole run (46.3 CPU minutes) less the spec check. The spec check makes 180 vmargin and 180 keeper runs, about 6.3 CPU seconds each, and one delay run of 18 CPU seconds.

The whole ``.ci/run`` on a clean clone of the same commit, with an empty HOME, took 78 CPU minutes (``time .ci/run``: 12 min 35 s on eight cores, with the steps at install 14 s, library 289 s, place and route 8 s, pytest 70 s and signoff 371 s). A second clean run, on the commit that only amended the datasheet, took 84.8 CPU minutes (13 min 35 s, with signoff at 428 s). The step figures above come from separate runs in a working copy and add up to 85. On two cores the clean runs come to 39 to 42 minutes, which leaves at least 18 minutes. The studies are not built yet and come out of that margin, as do the next triple-track cells, each of which must come in at half the BSTTL NAND2's characterisation cost or less. The levers, in order, are fewer time points (a 20 ps step cap where 5 % holds against signoff), a shorter settle after the measured edge, and fewer slews for the data events.
