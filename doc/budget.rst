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

Two choices fixed the deck cost. Each deck measures every arc that its event produces, so a validity event gives the data output's and S_V's arcs and their precharge arcs. The ngspice step was capped at 10 ps.

The redrawn JU_BSTTL_NAND2_X1 has no device of long L on its S_V path, so its decks hold a measured step 1.5 ns (was 6 ns) and an unmeasured one 0.7 ns (was 2.5 ns). The slowest arc, S_V rising at ss from a 0.5 ns slew into 52 fF, takes 0.85 ns, and signoff's arcs check passes the tables made with these holds. Timed with ``/usr/bin/time`` on ``python -m jutrack.char`` for tt and ss on the committed layout, the characterisation took 460.8 and 516.8 CPU seconds, 16.3 CPU minutes in all (91 decks a corner, JU_INV_X1 and JU_TAP included), against the 18 CPU minutes that each new triple-track cell may cost and the 37 of the first layout.

The step cap is now 6 ps. With 10 ps, signoff's arcs check found the S_T slew of JU_STTL_NAND2_X1 at 1 fF 2.08 ps above its own run (18.56 ps against 16.48 ps, 2 ps allowed), and the balanced cell's fastest edges were 1.4 to 2.0 ps high. Both come from the 20 % and 80 % crossings being interpolated between time points 10 ps apart. On that deck the slew read 18.56, 17.73, 17.14, 16.81 and 16.52 ps at caps of 10, 8, 7, 6 and 2 ps, and the deck took 3.56, 4.20, 4.33, 4.95 and 12.50 CPU seconds. The characterisation at tt went from 460.8 CPU seconds (the balanced cell, JU_INV_X1 and JU_TAP at 10 ps) to 701.8 (the balanced cell alone at 6 ps). ss was not timed alone at 6 ps.

JU_STTL_NAND2_X1 has the balanced cell's events and decks and four stack devices in place of twelve. Timed with ``/usr/bin/time`` on ``python -m jutrack.char --cells JU_STTL_NAND2_X1``, it took 415.6 CPU seconds at tt and 465.2 at ss (83 decks a corner), 14.7 CPU minutes, against the 18 that a new triple-track cell may cost. These timings alone, and the 701.8 above, were taken after the clean-clone run below, when the machine ran slower. The whole characterisation at tt took 1110 CPU seconds and 143 s of wall time then, and 112 s of wall time inside the ``make library`` run of the table below, so CPU figures on this machine move by about a quarter from run to run.

CI steps
--------

CPU minutes of each step on the eight-core machine, for JU_TAP, JU_INV_X1, JU_BSTTL_NAND2_X1 and JU_STTL_NAND2_X1 (commit 78a70f2), and the minutes they take on two cores. ``.ci/run`` prints the wall time of each step.

=================================================== ============ =============
step                                                CPU minutes  on two cores
=================================================== ============ =============
install (Debian packages, virtual environment)      0.3          0.3
library: layouts, LEF, extraction, capacitance      30.7         15.4
table, characterisation at tt and ss
cellwall place and route                            0.9          0.9
pytest                                              1.3          0.7
signoff, every check with the spec samples and the  64.4         32.2
two faults
=================================================== ============ =============

The library line is ``time make library`` in a working copy (30 min 24 s user and 18 s system, 3 min 56 s wall), of which the capacitance table's eight ngspice runs take 0.2 CPU minutes. The signoff line is ``time signoff run signoff/jutrack.toml`` in the same working copy (63 min 30 s user, 56 s system, 9 min 25 s wall). The spec check in it makes 180 vmargin runs, each on both NAND2 cells, 180 keeper runs and one delay run with the chains of both cells, and takes 468 s of the wall time. Place and route of the 25-gate cellwall network is single-threaded, 40 to 56 s.

Against the run of commit f07e650 the library step grew by 14.8 CPU minutes, for the STTL cell and the 6 ps cap together. The timings alone above put more than that on the two, because they ran in the slower period, so the split between them is not known better. The signoff step grew by 8.5 CPU minutes, the STTL cell's arcs, logic and vmargin runs and its delay chain.

The whole ``.ci/run`` on a clean clone of commit 78a70f2, with an empty HOME, took 96.4 CPU minutes (``time .ci/run``: 15 min 17 s on eight cores, 95 min 3 s user and 1 min 20 s system, with the steps at install 9 s, library 238 s, place and route 40 s, pytest 61 s and signoff 566 s). On two cores that comes to about 49 minutes, which leaves about 11 minutes. The XOR2 and SABL cells and the studies do not fit in that margin at today's cost. The levers, in order, are fewer decks for the data events (one slew row measured where the others follow within 5 %) and a 7 ps cap, which read the edge above 0.66 ps high and cost 22 % over 10 ps on that deck.

S_V power groups
----------------

S_V's power groups need an event in which S_V switches alone, so each triple-track cell has two more validity events (A_V and B_V with no data rail set), ten decks a corner. One such deck of JU_BSTTL_NAND2_X1 at tt and 80 ps took 6.35 CPU seconds against 7.85 for a validity event with data (``/usr/bin/time`` on ngspice in the deck's own folder). For both NAND2 cells at tt and ss that adds about 4.3 CPU minutes to the library step, which the budget work of the next change has to pay for.

The keeper bench runs its two holds in a transient of their own at ``trtol=0.005``, so that a dip of n1 that the circuit makes between two 1 ns steps is read at its depth. On the extracted JU_BSTTL_NAND2_X1 at tt one run went from 6.56 to 7.69 CPU seconds (the least of seven to nine runs each, on a machine loaded by a parallel build). Over the 180 runs of the spec check that is about 200 CPU seconds.
