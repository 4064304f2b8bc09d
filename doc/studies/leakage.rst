Leakage study
=============

The leakage study measures how much each cell's supply energy depends on its data. The gate under test sits in the bench of Section IV.A of "Enhancing Side Channel Attack-Resistance of the STTL Combining Multi-Vt Transistors with Capacitance and Current Paths Counterbalancing". Its inputs come through gates of its own style and its outputs drive one, and these helper gates have a supply of their own, so only the gate under test is measured and its edges and their order are those of a chain.

Bench
-----

``jutrack.leakage`` runs one ngspice session for each cell, on the extracted netlists, and signoff runs it once at each of the six corners as the bench ``leakage``.

============================ ========================================== ============================================
style                        driver of each input                       load on the outputs
============================ ========================================== ============================================
triple-track (BSTTL, STTL)   a copy of the cell with B at 1, which      a copy of the cell with B at 1, on S_T, S_F
                             inverts A                                  and S_V
SABL                         a copy of the cell with B at 1, which      a copy of the cell with B at 1, on S_T and
                             passes A                                   S_F
WDDL pair                    ``sg13g2_and2_1`` with B at 1 on the true  the same pair
                             rail, ``sg13g2_or2_1`` with B at 0 on the
                             false rail
``sg13g2_and2_1``            ``sg13g2_and2_1`` with B at 1              ``sg13g2_and2_1`` with B at 1
============================ ========================================== ============================================

Every SABL gate of the bench runs on one CLK, which an ideal source drives through 1 kohm (about 30 ps into the three helper gates). CLK rises 0.1 ns into each cycle and falls at 1.6 ns, and the drivers' inputs rise at the times below, so each driver evaluates when its input arrives, as in a chain, and every gate precharges when CLK falls. The gate under test has its CLK on a branch of its own. Its clock energy is the charge into its CLK pin while CLK is high, times VDD, which is what a clock driver on VDD gives it, and the report prints it apart from the gate's own supply energy.

The ideal sources drive the drivers with 20 ps ramps, the slew of the paper. A cycle lasts 3 ns. The first input's driver raises its data rail at 0.1 ns and its validity at 0.4 ns, drops the validity at 1.6 ns and the data rail at 1.8 ns, and the second input's driver does the same 0.2 ns later. The WDDL drivers have no validity and precharge their rails to 0. The kit's AND2 holds each input value until the next cycle, so its events are transitions between input values, as in the CHES paper.

An event is one cycle, the evaluation and the precharge that follows it, because the data-dependent recharge of n1 or n2 happens in that precharge. Its energy is VDD times the integral of the gate's VDD current over the cycle, from ngspice's ``meas integ`` on the simulator's own time points. The session walks 21 cycles.

- Cycles 0 to 16 have A first and follow a de Bruijn sequence of the four classes (00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00), so cycles 1 to 16 are each class after each previous class once. These are the 16 history events.
- Cycles 17 to 20 have B first, in the order 00, 01, 10, 11. With the A-first history event of the same previous class and class, they are the paper's eight events.

The gate's VDD current is also written on a 10 ps grid (``trace.txt`` in each cell's run folder), for the mutual information of the next part of the study. The bench integrates each cycle of the trace as well and fails when a cycle differs from ngspice's integral by more than 1 % of the largest cycle energy.

The step is capped at 10 ps. At tt the energies of JU_BSTTL_NAND2_X1 (the cell before the balance redesign) moved by at most 0.15 fJ against a 2.5 ps cap (NSD 1.324 against 1.329 %), by 0.04 fJ at 5 ps and by 1.2 fJ at 20 ps.

Figures
-------

- energy per event and the mean over the 16 history events
- NED = (max(E) - min(E)) / max(E) and NSD = sigma(E) / mean(E), with sigma over the whole set of events, once over the 16 history events and once over the paper's eight
- the history matrix, energy by previous class (rows) and class (columns)
- the locked ratios, NSD and NED of JU_BSTTL_NAND2_X1 over those of the WDDL pair and its NSD over that of JU_STTL_NAND2_X1, all over the 16 history events

Results
-------

The figures below are from ``signoff run signoff/jutrack.toml`` on balance attempt 4 of JU_BSTTL_NAND2_X1, the committed cell (see the Balance section of its datasheet, which also gives the figures of the cell before the redesign), and the SABL rows from the run with the committed JU_SABL_AND2_X1, which left the other cells' figures unchanged. ``nsd_bsttl_nand2`` is met at tt, ss and sf_hot, ``nsd_bsttl_sttl`` everywhere but ss, and ``ned_bsttl_nand2`` nowhere. The rows that are missed stand in ``signoff/pending``.

The three ratios are those of the bench's order, in which the later input precharges 0.2 ns after the first. In probe runs with both inputs precharging together, not kept in the project, the STTL cell's NSD came down to about that of the balanced cell and ``nsd_bsttl_sttl`` failed at every corner, so it is this order that unbalances JU_STTL_NAND2_X1 in the bench. A gate whose two inputs come from the same logic depth sees them precharge at about the same time, so a block meets both orders.

=========== ================ ================ ================
corner      nsd_bsttl_nand2  ned_bsttl_nand2  nsd_bsttl_sttl
=========== ================ ================ ================
tt          0.243            0.302            0.308
ss          0.250            0.287            0.848
sf_cold     0.294            0.330            0.348
sf_hot      0.248            0.295            0.375
fs_cold     0.308            0.341            0.348
fs_hot      0.255            0.309            0.391
bound       <= 0.25          <= 0.25          <= 0.5
=========== ================ ================ ================

Mean energy, NSD and NED of every cell over the 16 history events, and NSD and NED over the paper's eight:

=================== =========== ========== ========= ========= ========== ==========
cell                corner      mean (fJ)  NSD (%)   NED (%)   NSD 8 (%)  NED 8 (%)
=================== =========== ========== ========= ========= ========== ==========
JU_BSTTL_NAND2_X1   tt          168.64     0.698     2.486     1.883      4.496
                    ss          133.07     0.670     2.280     1.916      4.460
                    sf_cold     134.88     0.677     2.379     1.829      4.415
                    sf_hot      136.61     0.691     2.414     1.868      4.451
                    fs_cold     135.59     0.701     2.455     1.828      4.446
                    fs_hot      136.98     0.715     2.470     1.934      4.597
JU_STTL_NAND2_X1    tt          157.41     2.267     7.343     2.732      7.320
                    ss          123.93     0.790     2.675     1.942      4.799
                    sf_cold     125.87     1.948     6.451     2.468      6.849
                    sf_hot      127.68     1.842     5.935     2.360      6.319
                    fs_cold     126.42     2.013     6.499     2.516      6.968
                    fs_hot      127.99     1.829     5.833     2.419      6.402
JU_SABL_AND2_X1     tt          55.04      0.104     0.285     0.197      0.698
                    ss          44.71      0.102     0.274     0.171      0.567
                    sf_cold     45.10      0.098     0.249     0.201      0.704
                    sf_hot      45.15      0.145     0.397     0.196      0.716
                    fs_cold     44.76      0.071     0.202     0.186      0.651
                    fs_hot      44.83      0.177     0.427     0.219      0.758
WDDL pair           tt          16.17      2.872     8.223     3.155      9.634
                    ss          12.97      2.679     7.954     2.858      8.600
                    sf_cold     13.06      2.302     7.205     2.870      8.445
                    sf_hot      13.23      2.793     8.188     3.054      8.536
                    fs_cold     13.02      2.279     7.207     2.867      8.859
                    fs_hot      13.18      2.806     7.990     3.089      9.069
``sg13g2_and2_1``   tt          4.12       123.720   109.070   163.610    109.140
                    ss          3.28       122.470   109.220   161.580    109.220
                    sf_cold     3.33       122.970   109.390   163.360    109.410
                    sf_hot      3.37       122.170   109.170   161.560    109.170
                    fs_cold     3.33       123.470   109.080   163.160    109.080
                    fs_hot      3.36       123.060   108.930   162.100    108.930
=================== =========== ========== ========= ========= ========== ==========

The SABL cell is the most balanced of the bench at every corner, with a tenth to a quarter of the balanced NAND2's NSD and a sixteenth to a thirtieth of the WDDL pair's, with its network reset to VDD in every precharge and its sense-node wiring crossed at the centre (see its datasheet). The energy that its CLK pin draws (15.0 fJ at tt, 11.8 to 12.2 fJ at the other corners) is printed apart as ``sabl_and2_clock_mean_fj`` and depends more on the class (NSD 1.03 to 1.06 %), because the Miller charge of the CLK gates follows which sense node falls.

The CMOS AND2's NED is above 100 % because three of its events give energy back to the supply (-1.53 fJ for 00 then 01 at tt): a rising input couples charge through the gate into nodes that the pmos holds at VDD. Its NSD is two orders above the precharged cells', as expected of a static gate whose output switches in only some events.

History matrices
----------------

Energy in fJ at tt and at the worst corner of each ratio, by previous class (rows) and class (columns), all with A first.

JU_BSTTL_NAND2_X1 at tt:

======== ======== ======== ======== ========
previous 00       01       10       11
======== ======== ======== ======== ========
00       167.46   169.55   167.16   168.50
01       167.78   170.24   167.31   169.52
10       168.52   169.41   167.17   168.32
11       167.99   171.42   168.41   169.53
======== ======== ======== ======== ========

JU_BSTTL_NAND2_X1 at fs_cold:

======== ======== ======== ======== ========
previous 00       01       10       11
======== ======== ======== ======== ========
00       134.63   136.24   134.43   135.47
01       134.93   136.91   134.50   136.44
10       135.44   136.15   134.42   135.30
11       135.00   137.80   135.34   136.35
======== ======== ======== ======== ========

JU_STTL_NAND2_X1 at tt:

======== ======== ======== ======== ========
previous 00       01       10       11
======== ======== ======== ======== ========
00       157.15   151.52   156.67   153.41
01       163.02   156.83   161.42   157.60
10       157.18   152.07   157.09   153.43
11       163.53   157.45   162.08   158.19
======== ======== ======== ======== ========

JU_STTL_NAND2_X1 at ss:

======== ======== ======== ======== ========
previous 00       01       10       11
======== ======== ======== ======== ========
00       123.65   122.44   122.77   123.03
01       125.38   123.67   124.41   123.83
10       123.70   122.88   123.68   123.07
11       125.81   124.57   125.35   124.70
======== ======== ======== ======== ========

In the balanced cell the spread is now 4.3 fJ at tt, against 9.6 fJ before the redesign. The class moves the energy more than the previous class (column means 167.5 to 170.2 fJ, row means 168.2 to 169.3 fJ), and class 01 is the most expensive column. NSD over the paper's eight events (1.88 % at tt) is much higher than over the 16 history events (0.70 %), because every class costs 3 to 7 fJ more with B first (172.3 to 175.2 fJ at tt). The STTL cell depends mostly on the previous class at tt (classes 01 and 11 before it cost about 6 fJ more) and little at ss, which is why nsd_bsttl_sttl is worst at ss.

Capacitor fault
---------------

The plan's fault adds 4 fF between n1 and VSS of JU_BSTTL_NAND2_X1. Row U1 of ``doc/design_review.rst`` set it at 2 fF, and the plan's later review sized it from the bound of ``nsd_bsttl_nand2``, because a smaller capacitor on a cell that passes the row can leave sigma unchanged. It can only be caught on a row that the clean cell passes, and the clean cell misses ``nsd_bsttl_nand2`` at three corners, so neither the patch to the layout nor its ``[[fault]]`` entry is written yet. Both stand in ``signoff/pending``. On the cell before the redesign (commit 73754ba), with the capacitor added to the extracted netlist (``python -m jutrack.leakage --cap n1 tt 1.2 25 FOLDER``, and ``--cap n2``), the bench gave at tt:

================ =========== ========= ========= ================
copy             mean (fJ)   NSD (%)   NED (%)   nsd_bsttl_nand2
================ =========== ========= ========= ================
clean            169.64      1.324     5.480     0.461
2 fF on n1       170.40      1.352     5.480     0.471
2 fF on n2       171.91      1.673     5.856     0.582
================ =========== ========= ========= ================

Not built yet
-------------

Mutual information, the mismatch study of 30 samples and the plots come in the next part of the study. JU_BSTTL_XOR2_X1 joins the bench when it is built. All of these stand in ``signoff/pending``.

Tests
-----

``tests/test_leakage.py`` checks the schedule (every pair of classes once, the two orders of a class after the same class), NSD and NED by hand in three orders, the history matrix of a stub whose energy is known for every pair, a missing class, a short energy list, a missing measurement, a trace that is garbled, short, missing or on an uneven grid, the trapezoid rule on a trace of 1 mA, and a trace that disagrees with ngspice's integrals. On the kit's extracted AND2 at tt, 100 fF more on the output adds C VDD^2 = 144 fJ within 3 % to each of the three events in which X rises, and less than 3 fJ to the twelve in which X stays low or falls.
