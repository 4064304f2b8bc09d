CI budget
=========

CI must end within 60 minutes on a two-core machine, with at least 10 minutes to spare. The characterisation dominates, so its cost is set from a pilot rather than estimated.

Cost model
----------

The plan's budget for the first release is 80 CPU minutes for the steps that run in parallel and 8 minutes of wall time for those that run on one core. With a quarter for the spread between runs that is 60 minutes on two cores. The table gives the cost of each unit of our own, measured in this change on the eight-core machine with ``/usr/bin/time``, beside the plan's budget for it.

=================================================== ===================== ===================== ================
unit                                                before                now                   budget
=================================================== ===================== ===================== ================
one validity event of JU_BSTTL_NAND2_X1 (A_V_01,    5 decks of 8.69       27.2 CPU s
tt, five slews, five loads)                         CPU s at 80 ps
one data event of JU_BSTTL_NAND2_X1 (A_T_B_F, tt,   5 decks               15.9 CPU s
five slews, five loads)
characterisation of JU_BSTTL_NAND2_X1, one corner   10.4 CPU min          7.1 CPU min           2.25 CPU min
(tt, 19 events and 3 leakage states)
characterisation of JU_INV_X1, one corner (7 decks) 3.2 CPU s             3.2 CPU s             15 CPU s
vmargin, one mismatch run of both NAND2 cells       9.5 CPU s             6.3 to 7.2 CPU s      5 CPU s with
                                                                                                every triple-track
                                                                                                cell
keeper, one mismatch run                            8.9 CPU s             1.6 to 2.0 CPU s      2 CPU s
leakage bench, one corner                           not built             80 CPU s              50 CPU s
signoff spec check                                  560 s wall            31 CPU min, 290 s     26 CPU min with
                                                                          wall                  every cell and row
=================================================== ===================== ===================== ================

The two characterisation lines were taken one after the other in this change, on an otherwise idle machine, with ``/usr/bin/time`` on ``python -m jutrack.char --cells JU_BSTTL_NAND2_X1`` at tt: 622 CPU s for the code of commit 8da4918 (93 decks) and 425 CPU s for this change. The event lines are the ngspice children of one ``run_event`` call each, in the same session. The leakage line is ngspice alone on the four sessions of the bench at tt (38.6 CPU s for JU_BSTTL_NAND2_X1, 31.1 for JU_STTL_NAND2_X1, 7.1 for the WDDL pair and 3.0 for ``sg13g2_and2_1``).

In the run before this change the deck line (8.69 CPU s) and the characterisation of JU_BSTTL_NAND2_X1 (661 CPU s) were taken on an otherwise idle machine, and JU_INV_X1's while the spec check below ran. The vmargin and keeper lines before are ngspice alone on the decks of tt sample 1 of the clean-clone run of d2d91d3. The lines now are the bench commands on the header and netlist of that run's samples at tt, fs_cold and ss. The spec check now is ``signoff run signoff/jutrack.toml --only spec`` in the working copy with the bench code of c9b861a (its comments were reworded before the commit), while other simulations shared the machine, and before it is the wall time of the spec check in the clean-clone run of d2d91d3.

Savings
-------

The characteriser runs the unmeasured steps of an event once. They ramp at 20 ps whatever the table's slew, so the state that they leave is the same for all five slews. A setup deck runs them up to 0.35 ns before the measured step and writes every node voltage with ``wrnodev``. One ngspice session then runs the five slews one after the other, each from those voltages (``.ic`` without ``uic``, so the operating point is forced to them and then released), and alters the measured input's source between runs. The setup is simulated once instead of five times, and the netlist and models are read twice instead of five times. Events without unmeasured steps (JU_INV_X1's) run from zero as before.

Against the decks of commit 8da4918, on all four cells at tt and ss, every delay and slew of the Liberty files moved by 0.06 ps at most and every energy by 0.81 % at most. The figures of the decks themselves agree to 0.006 % (B_V events of JU_BSTTL_NAND2_X1 at ss, 30 ps). The deck figures agree that closely, so we take the larger energy moves to come from the choice of the slowest side state, which can flip where two side states have nearly equal delays and then takes the other state's energy. We did not trace each such point. At tt the four cells took 1166 CPU s before and 798 after, at ss 803 after. ``tests/test_char.py`` compares the split decks with the whole protocol in one transient on the extracted JU_BSTTL_NAND2_X1 at tt, for a validity event (evaluation and precharge) and a data event at every load, within 0.5 ps and 1 %, with the 80 ps run altered from a 30 ps one. On a hand case whose node m is still charging when the measured input rises, the split run reads the same delay within 0.05 ps, and the same session started from a state file with m at 0 reads it more than 3 ps later.

A shorter hold after each measured step does not pay. With 1.0 ns instead of 1.5 ns the characterisation at tt took 618 instead of 792 CPU s, but precharge energies moved by up to 3.6 % and data energies by up to 2 %, because the integration window cut the tail of the recharge.


signoff runs a bench once for each corner that a row without samples names (the nominal run, with ``SIGNOFF_SEED`` empty) and once for each mismatch sample. Only the sampled rows read a sample's figures, and only the other rows read the nominal run's. The benches now simulate only what their run's rows read.

- The keeper bench leaves the two 1 us holds out of the mismatch runs, because keeper_hold has no samples. That takes a run from 8.9 to about 1.8 CPU s. The nominal runs at ss, sf_hot and fs_hot still hold for 1 us.
- The vmargin bench leaves the charge cycles out of the mismatch runs, because the two load rows have no samples.
- Both benches evaluate for 1.0 ns in cycles of 2.2 ns instead of the protocol's 1.8 ns in 3 ns. Every crossing is looked for only up to the cycle's precharge, so a slow S_V fails the run. The keeper's threshold sweep takes 10 mV steps instead of 1 mV.

Against the runs they replace, on tt sample 1, ss sample 14, sf_cold sample 5 and fs_cold sample 30 of that run, every vmargin figure moved by 0.03 ps at most and every write and release by 0.03 ps. The 10 mV sweep moved the threshold by 0.04 mV at most against 1 mV, at tt, ss, sf_cold, sf_hot and fs_cold (one sample each). ``tests/test_benches.py`` compares both benches with the protocol's cycles on the extracted cell at tt (0.5 ps), and checks that a mismatch run prints exactly the figures of the sampled rows. The worst value of every spec row before and after:

=========================== ================================ ================================
row                         clean-clone run of d2d91d3       ``--only spec`` on c9b861a
=========================== ================================ ================================
vmargin_bsttl_nand2         25.19 ps (fs_cold sample 30)     25.19 ps (fs_cold sample 30)
vmargin_sttl_nand2          54.21 ps (fs_cold sample 18)     54.21 ps (fs_cold sample 18)
keeper_write                96.347 ps (ss sample 14)         96.328 ps (ss sample 14)
keeper_release              87.942 ps (ss sample 26)         87.941 ps (ss sample 26)
keeper_hold                 0.426 % (fs_hot)                 0.426 % (fs_hot)
delay_bsttl_nand2           2.764                            2.764
delay_validity_bsttl_nand2  3.616                            3.616
vmargin_load_bsttl_nand2    1.34 fF (tt)                     1.34 fF (tt)
vmargin_load_sttl_nand2     17.95 fF (fs_cold)               17.95 fF (fs_cold)
balance_n1_n2               0.0042 fF                        0.0042 fF
balance_s_t_s_f             0.0283 fF                        0.0283 fF
=========================== ================================ ================================

Clean-clone runs
----------------

Each pair of runs below was made one after the other on the same eight-core machine with nothing else running, each a fresh clone with an empty HOME under ``/usr/bin/time -v bash .ci/run``. The runs of c83344a fail at signoff's lock check only, because its copy of the limits predates the leakage rows. Every other check ran. The two pairs were made in different sessions, and c83344a took 120.5 CPU minutes in the first and 92.0 in the second, so only figures within a pair compare.

=========================== ===================== ===================== ===================== =====================
                            c83344a               c9b861a               c83344a               e53fbff
=========================== ===================== ===================== ===================== =====================
wall time                   19 min 18 s           16 min 10 s           14 min 47 s           15 min 9 s
CPU time                    120.5 CPU min         92.7 CPU min          92.0 CPU min          82.0 CPU min
install                     14 s                  14 s, 0.2 CPU min     10 s                  12 s, 0.2 CPU min
library                     365 s                 359 s, 43.4 CPU min   258 s                 214 s, 23.6 CPU min
place and route             43 s                  42 s, 0.8 CPU min     42 s                  42 s
pytest                      76 s                  125 s, 2.5 CPU min    66 s                  156 s, 3.0 CPU min
signoff                     656 s                 424 s, 45.9 CPU min   509 s                 481 s, 54.6 CPU min
=========================== ===================== ===================== ===================== =====================

c9b861a took 0.77 of the CPU time of c83344a in the first pair, and e53fbff 0.89 in the second, against the 0.5 that the budget work asked for. e53fbff carries more than c83344a did: the S_V-alone events, the holds at the tight tolerance, and the leakage bench, which adds about 8 CPU minutes to the spec check (six corners at 80 CPU s). Without the leakage bench the ratio is about 0.80. The library step is the characterisation almost whole and fell from 43.4 to 23.6 CPU minutes between c9b861a and e53fbff. On two cores e53fbff comes to about 43 minutes, and with a quarter for the spread to about 54. The clean clone of 23f2e28 (the balance redesign, no change to the benches or the characteriser) took 86.6 CPU minutes and 16 min 32 s in the same session, with the library step at 244 s and 27.3 CPU minutes.

JU_SABL_AND2_X1
---------------

The SABL cell is the first cell since the budget work, and it comes in below its share. Each figure was taken with ``/usr/bin/time`` on the extracted cell of the committed layout, while a layout run shared the machine:

=================================================== ===================== ================
unit                                                CPU                   budget
=================================================== ===================== ================
characterisation, tt (12 events, 3 leakage states)  1.6 CPU min           2.25 CPU min
characterisation, ss                                1.7 CPU min           2.25 CPU min
decision bench, one mismatch run                    1.1 CPU s
hold bench, one run (2.0 us of transient)           9.8 CPU s
leakage bench, the SABL session alone, one corner   21 CPU s
=================================================== ===================== ================

The spec check runs the decision bench 180 times and the hold bench three times, about 3.8 CPU minutes, and the leakage bench's SABL session adds about 2.1 CPU minutes over the six corners. The hold bench takes its time step from a 100 ps print step, because the cap that a 5 ps print step sets made one run on the schematic take 4.7 CPU minutes.

The clean clone of 912b62b (the committed SABL cell) and that of cf41073 (the commit before it) ran one after the other in the same session:

=========================== ===================== =====================
                            cf41073               912b62b
=========================== ===================== =====================
wall time                   21 min 23 s           21 min 5 s
CPU time                    113.4 CPU min         111.9 CPU min
install                     15 s                  14 s
library                     319 s, 35.8 CPU min   334 s, 38.0 CPU min
place and route             64 s                  90 s
pytest                      234 s, 4.3 CPU min    221 s, 4.0 CPU min
signoff                     646 s, 71.9 CPU min   601 s, 68.1 CPU min
=========================== ===================== =====================

The pair lies within the spread between runs: 912b62b took 1.5 CPU minutes less than the commit before it, although it adds the SABL cell's characterisation (3.3 CPU minutes measured alone), its two rows (about 3.8) and its leakage session (about 2.1). The library steps differ by 2.2 CPU minutes. cf41073 took 82.9 CPU minutes in the clean clone of the previous session, so the machine ran about a third slower in this one, and only figures within the pair compare. On two cores 912b62b comes to about 56 minutes and the single-core steps by this session's figures, and to about 41 when scaled by the previous session's run of cf41073.

Place and route of cellwall grew from 64 s to 90 s in the pair (42 s in earlier sessions). Most of it is OpenROAD's pin access on the SABL cell's LEF, whose Metal1 obstruction is many small rectangles. Before its pins were lengthened it took 7 to 10 minutes, because the router needed a stubborn-tiles pass on the B pins (see the cell's datasheet).


What does not reach its budget
------------------------------

The characterisation is 3.1 times its budget (7.1 CPU minutes for JU_BSTTL_NAND2_X1 at tt against 2.25), and no further lever that we tried keeps the tables within 1 % or 0.5 ps of today's.

- Starting the unmeasured steps of an event together, with 0.7 ns (1.0 ns where S_V rises) before the measured step, took a validity deck from 5.6 to 4.2 ns and a data deck from 4.0 to 2.9 ns. On six events of both NAND2 cells (A_V_00, A_V_11, B_V_01, A_T_B_T, A_F_B_T, B_F_A_F) at the slews of 10 and 500 ps, at tt and ss, it moved the evaluation delays by up to 1.7 ps, the evaluation energy by 2 to 6 % and the data events' energy by 30 % and more. The inner stack nodes and n0 do not settle in 0.7 ns, so the state that the measured edge starts from depends on how long ago each rail rose. This is the history effect that the leakage study measures.
- A larger step with a tighter truncation tolerance, with the crossings read on a cubic through the saved waveform instead of by linear interpolation between points, left errors of 0.5 to 1.4 ps in delay and 0.7 to 1.4 % in energy at caps of 20 to 50 ps (``trtol`` 0.1 to 0.3), on two events of JU_BSTTL_NAND2_X1 (A_V_01, A_T_B_F) at tt and three slews. The error is in the solution itself, not in reading it.
- Choosing the slowest side state at the corners of the table would save 6 to 12 of the 93 decks of a triple-track cell, by count and not run, because S_F from A_V, the S_V-alone group and most data arcs each have one side state.

The vmargin bench needs about 3.3 CPU s a cell in each mismatch run (0.56 s of it loading the models), so with JU_BSTTL_XOR2_X1 a run takes about 10 CPU s against the 5 budgeted. A 20 ps step cap moved the margins by 3 ps, and 10 ps is already 0.6 ps from a 1 ps reference. Two cells in one deck would share the model load but draw each device's mismatch in another order, so every sample would change.

Projection of the first release
-------------------------------

At these costs the first release (four precharge cells and eight static cells at tt and ss) comes to about 58 CPU minutes of characterisation (7.1 for each triple-track cell and corner, the SABL cell counted as one), about 61 CPU minutes of spec check (vmargin 32, leakage 15, keeper 6, the SABL decision row 6, delay 2) and the rest of signoff and pytest (18 CPU minutes for four cells in the run of c9b861a), about 137 CPU minutes against the 80 of the plan for everything. That is 1.7 times the budget, so the plan's characterisation, vmargin and leakage lines must change before the remaining cells land. The leakage line assumes that JU_BSTTL_XOR2_X1 and JU_SABL_AND2_X1 each cost about what JU_BSTTL_NAND2_X1 costs in the bench today (38.6 CPU s a corner). The SABL cell has since come in at 3.3 CPU minutes of characterisation for both corners, 3.8 for its two rows and 2.1 for its leakage session, against the 14.2, 6 and 3.9 that this projection put on it.

The vmargin cycle was tried shorter once more, on four mismatch samples at each of the six corners and both cells (48 runs). With 0.6 ns of evaluation in a 1.6 ns cycle the margins moved by 0.03 ps at most, but S_V crossed up to 0.52 ns after the last validity input at ss (sample 3), so a slower sample would fail its run; 0.4 and 0.5 ns failed at ss. Keeping 1.0 ns of evaluation in a 1.8 ns cycle moved the margins by up to 0.19 ps, because the precharge no longer finishes before the next cycle. Neither was taken.

Earlier measurements
--------------------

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
