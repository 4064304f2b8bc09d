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
WDDL pair                    ``sg13g2_and2_1`` with B at 1 on the true  the same pair
                             rail, ``sg13g2_or2_1`` with B at 0 on the
                             false rail
``sg13g2_and2_1``            ``sg13g2_and2_1`` with B at 1              ``sg13g2_and2_1`` with B at 1
============================ ========================================== ============================================

The ideal sources drive the drivers with 20 ps ramps, the slew of the paper. A cycle lasts 3 ns. The first input's driver raises its data rail at 0.1 ns and its validity at 0.4 ns, drops the validity at 1.6 ns and the data rail at 1.8 ns, and the second input's driver does the same 0.2 ns later. The WDDL drivers have no validity and precharge their rails to 0. The kit's AND2 holds each input value until the next cycle, so its events are transitions between input values, as in the CHES paper.

An event is one cycle, the evaluation and the precharge that follows it, because the data-dependent recharge of n1 or n2 happens in that precharge. Its energy is VDD times the integral of the gate's VDD current over the cycle, from ngspice's ``meas integ`` on the simulator's own time points. The session walks 21 cycles.

- Cycles 0 to 16 have A first and follow a de Bruijn sequence of the four classes (00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00), so cycles 1 to 16 are each class after each previous class once. These are the 16 history events.
- Cycles 17 to 20 have B first, in the order 00, 01, 10, 11. With the A-first history event of the same previous class and class, they are the paper's eight events.

The gate's VDD current is also written on a 10 ps grid (``trace.txt`` in each cell's run folder), for the mutual information of the next part of the study. The bench integrates each cycle of the trace as well and fails when a cycle differs from ngspice's integral by more than 1 % of the largest cycle energy.

The step is capped at 10 ps. At tt the energies of JU_BSTTL_NAND2_X1 moved by at most 0.15 fJ against a 2.5 ps cap (NSD 1.324 against 1.329 %), by 0.04 fJ at 5 ps and by 1.2 fJ at 20 ps.

Figures
-------

- energy per event and the mean over the 16 history events
- NED = (max(E) - min(E)) / max(E) and NSD = sigma(E) / mean(E), with sigma over the whole set of events, once over the 16 history events and once over the paper's eight
- the history matrix, energy by previous class (rows) and class (columns)
- the locked ratios, NSD and NED of JU_BSTTL_NAND2_X1 over those of the WDDL pair and its NSD over that of JU_STTL_NAND2_X1, all over the 16 history events

Results
-------

The figures below are from ``signoff sim signoff/jutrack.toml leakage`` on the working copy of the change that added the bench, with the layouts and extraction of commit 73754ba. All three locked rows are missed at every corner and stand in ``signoff/pending``.

=========== ================ ================ ================
corner      nsd_bsttl_nand2  ned_bsttl_nand2  nsd_bsttl_sttl
=========== ================ ================ ================
tt          0.461            0.666            0.587
ss          0.502            0.678            1.739
sf_cold     0.573            0.760            0.685
sf_hot      0.460            0.645            0.701
fs_cold     0.597            0.777            0.680
fs_hot      0.438            0.622            0.679
bound       <= 0.25          <= 0.25          <= 0.5
=========== ================ ================ ================

Mean energy, NSD and NED of every cell over the 16 history events, and NSD and NED over the paper's eight:

=================== =========== ========== ========= ========= ========== ==========
cell                corner      mean (fJ)  NSD (%)   NED (%)   NSD 8 (%)  NED 8 (%)
=================== =========== ========== ========= ========= ========== ==========
JU_BSTTL_NAND2_X1   tt          169.64     1.324     5.480     1.918      5.807
                    ss          133.79     1.344     5.393     1.937      5.937
                    sf_cold     135.56     1.319     5.477     1.905      5.646
                    sf_hot      137.56     1.285     5.284     1.901      5.907
                    fs_cold     136.48     1.361     5.596     1.876      5.581
                    fs_hot      138.07     1.229     4.974     1.962      6.066
JU_STTL_NAND2_X1    tt          157.63     2.257     7.265     2.706      7.210
                    ss          124.03     0.773     2.612     1.936      4.720
                    sf_cold     126.04     1.925     6.370     2.486      6.921
                    sf_hot      127.85     1.832     5.931     2.359      6.357
                    fs_cold     126.56     2.001     6.454     2.501      6.902
                    fs_hot      128.14     1.811     5.766     2.400      6.334
WDDL pair           tt          16.17      2.872     8.223     3.155      9.634
                    ss          12.97      2.679     7.954     2.858      8.600
                    sf_cold     13.06      2.302     7.205     2.870      8.445
                    sf_hot      13.23      2.793     8.188     3.054      8.536
                    fs_cold     13.02      2.279     7.207     2.867      8.859
                    fs_hot      13.18      2.806     7.990     3.089      9.069
``sg13g2_and2_1``   tt          4.12       123.72    109.07    163.61     109.14
                    ss          3.28       122.47    109.22    161.58     109.22
                    sf_cold     3.33       122.97    109.39    163.36     109.41
                    sf_hot      3.37       122.17    109.17    161.56     109.17
                    fs_cold     3.33       123.47    109.08    163.16     109.08
                    fs_hot      3.36       123.06    108.93    162.10     108.93
=================== =========== ========== ========= ========= ========== ==========

The CMOS AND2's NED is above 100 % because three of its events give energy back to the supply (-1.53 fJ for 00 then 01 at tt): a rising input couples charge through the gate into nodes that the pmos holds at VDD. Its NSD is two orders above the precharged cells', as expected of a static gate whose output switches in only some events.

History matrices
----------------

Energy in fJ at tt and at the worst corner of each ratio, by previous class (rows) and class (columns), all with A first.

JU_BSTTL_NAND2_X1 at tt:

======== ======== ======== ======== ========
previous 00       01       10       11
======== ======== ======== ======== ========
00       170.52   168.32   165.37   167.57
01       172.55   169.79   167.99   168.32
10       171.68   170.09   167.38   168.44
11       174.95   171.36   169.48   170.43
======== ======== ======== ======== ========

JU_BSTTL_NAND2_X1 at fs_cold:

======== ======== ======== ======== ========
previous 00       01       10       11
======== ======== ======== ======== ========
00       137.18   135.33   132.95   134.81
01       138.95   136.73   135.12   135.51
10       138.07   136.85   134.54   135.47
11       140.83   137.98   136.26   137.15
======== ======== ======== ======== ========

JU_STTL_NAND2_X1 at tt:

======== ======== ======== ======== ========
previous 00       01       10       11
======== ======== ======== ======== ========
00       157.32   151.79   156.94   153.56
01       163.18   157.11   161.69   157.76
10       157.35   152.36   157.36   153.58
11       163.68   157.74   162.36   158.35
======== ======== ======== ======== ========

JU_STTL_NAND2_X1 at ss:

======== ======== ======== ======== ========
previous 00       01       10       11
======== ======== ======== ======== ========
00       123.78   122.59   122.87   123.12
01       125.45   123.77   124.46   123.88
10       123.82   123.02   123.77   123.17
11       125.88   124.67   125.40   124.76
======== ======== ======== ======== ========

In the balanced cell the previous class moves the energy about as much as the class itself. Every class costs 3 to 5 fJ more after class 11 than after class 00, and class 10 is the cheapest in every row. The STTL cell depends mostly on the previous class at tt (classes 01 and 11 before it cost about 6 fJ more) and little at ss, which is why nsd_bsttl_sttl is worst at ss. Both patterns are the inner-node and n0 history that the balance redesign has to remove.

Capacitor fault
---------------

The plan's fault adds 2 fF between n1 and VSS of JU_BSTTL_NAND2_X1 (row U1 of ``doc/design_review.rst``). It can only be caught on a row that the clean cell passes, and the clean cell misses ``nsd_bsttl_nand2``, so neither the patch to the layout nor its ``[[fault]]`` entry is written yet. Both stand in ``signoff/pending``. With the capacitor added to the extracted netlist (``python -m jutrack.leakage --cap n1 tt 1.2 25 FOLDER``, and ``--cap n2``) the bench gave at tt:

================ =========== ========= ========= ================
copy             mean (fJ)   NSD (%)   NED (%)   nsd_bsttl_nand2
================ =========== ========= ========= ================
clean            169.64      1.324     5.480     0.461
2 fF on n1       170.40      1.352     5.480     0.471
2 fF on n2       171.91      1.673     5.856     0.582
================ =========== ========= ========= ================

Not built yet
-------------

Mutual information, the mismatch study of 30 samples and the plots come in the next part of the study. JU_BSTTL_XOR2_X1 and JU_SABL_AND2_X1 join the bench when they are built. All of these stand in ``signoff/pending``.

Tests
-----

``tests/test_leakage.py`` checks the schedule (every pair of classes once, the two orders of a class after the same class), NSD and NED by hand in three orders, the history matrix of a stub whose energy is known for every pair, a missing class, a short energy list, a missing measurement, a trace that is garbled, short, missing or on an uneven grid, the trapezoid rule on a trace of 1 mA, and a trace that disagrees with ngspice's integrals. On the kit's extracted AND2 at tt, 100 fF more on the output adds C VDD^2 = 144 fJ within 3 % to each of the three events in which X rises, and less than 3 fJ to the twelve in which X stays low or falls.
