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

CPU minutes of each step on the eight-core machine, on the redrawn JU_BSTTL_NAND2_X1 (commit f07e650), and the minutes they take on two cores. ``.ci/run`` prints the wall time of each step.

=================================================== ============ =============
step                                                CPU minutes  on two cores
=================================================== ============ =============
install (Debian packages, virtual environment)      0.3          0.3
library: layouts, LEF, extraction, capacitance      15.9         8.0
tables, characterisation at tt and ss
cellwall place and route                            0.9          0.9
pytest                                              1.1          0.6
signoff, every check with the spec samples and the  55.9         28.0
two faults
=================================================== ============ =============

The library line is ``time make library`` in a working copy (15 min 46 s user and 12 s system). The characterisation alone, timed in a separate run (see above), took 16.3 CPU minutes, so the two timings differ by about 0.5 CPU minutes from run to run. The signoff line is ``time signoff run signoff/jutrack.toml`` in the same working copy (54 min 57 s user, 54 s system, 8 min 4 s wall). The spec check in it makes 180 vmargin and 180 keeper runs and one delay run, and takes 401 s of the wall time. Place and route of the 24-gate cellwall network is single-threaded, 45 to 53 s.

The whole ``.ci/run`` on a clean clone of commit f07e650, with an empty HOME, took 70.4 CPU minutes (``time .ci/run``: 11 min 43 s on eight cores, 69 min 10 s user and 1 min 11 s system, with the steps at install 15 s, library 156 s, place and route 53 s, pytest 62 s and signoff 413 s). On two cores that comes to about 36 minutes, which leaves about 24 minutes. The next triple-track cells each add about 16 CPU minutes of characterisation if they cost what this cell does, and the studies are not built yet; both come out of that margin. The levers, in order, are fewer time points (a 20 ps step cap where 5 % holds against signoff) and fewer slews for the data events.
