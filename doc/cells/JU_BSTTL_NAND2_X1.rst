JU_BSTTL_NAND2_X1
=================

Balanced secure triple-track NAND2, after the BSTTL of "Enhancing Side Channel Attack-Resistance of the STTL Combining Multi-Vt Transistors with Capacitance and Current Paths Counterbalancing", section III.B. Every output is 0 in precharge. In evaluation S_T = !(A & B) on the rails, S_F is its complement, and S_V rises after both.

Function
--------

====== ===================================================== ======================
output function                                              remark
====== ===================================================== ======================
S_T    A_V & B_V & (A_T & B_F | A_F & B_T | A_F & B_F)
S_F    A_V & B_V & A_T & B_T
S_V    A_V & B_V                                             from its own branch
====== ===================================================== ======================

The cell precharges while ``!(A_V & B_V)``, and the inputs are legal while ``!(A_T & A_F) & !(B_T & B_F)``. Both conditions are in the signoff configuration.

Ports
-----

Input pins sit on six adjacent Metal2 tracks, left to right A_V, A_F, A_T, B_V, B_T, B_F.

======== ====== =============================================
port     dir    description
======== ====== =============================================
A_T A_F  in     rails of input A, adjacent tracks
A_V      in     validity of A, on the track next to A_F
B_T B_F  in     rails of input B, adjacent tracks
B_V      in     validity of B, on the track next to B_T
S_T S_F  out    output rails, mirror images about the stack
S_V      out    output validity
VDD VSS  supply Metal1 rails
======== ====== =============================================

Circuit
-------

The evaluation branch (NAND2 and inverter on A_V and B_V) makes V, which drives the six-finger footer and both precharge devices. Node n1 carries the pair (A_T, B_T) and the dummy pairs (A_T, A_F) and (B_T, B_F), and n2 carries (A_T, B_F), (A_F, B_T) and (A_F, B_F), so every input combination opens exactly one series pair of equal devices and every input rail drives three gates. The forward inverter of n1 drives S_F and that of n2 drives S_T. Each node has a pmos keeper gated by its output. A discharged node needs no nmos keeper, because the open pair and the footer hold it low for as long as the cell evaluates.

The output branch makes S_V alone. It is a NAND2 and three inverters. The first inverter rises through a weak long pmos into a gate capacitor on its output (sc0), so S_V rises late, and falls through a strong nmos, so S_V falls early. The delay of the rise is set by a pmos charging a fixed gate load, like the data output's rise into its maximum load, so the two track each other over the skewed corners. The gate capacitor makes the delay depend little on sc0's wiring.

Sizes
-----

All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos``. Widths are totals over fingers.

============================== =========== ======== ======= ===========================================
device                         W (um)      L (um)   fingers reason
============================== =========== ======== ======= ===========================================
stack pairs, 12 nmos           1.00        0.13     1       keeper_write at ss
footer nmos                    6.00        0.13     6       keeper_write at ss; all stack fingers are
                                                            1.00 um tall, because a step in the Activ
                                                            next to a pair gate breaks Gat.d
precharge pmos, each           1.90        0.13     2       keeper_release; 0.95 um fingers pass over
                                                            the five Metal1 levels
forward inverter nmos          1.00        0.13     2       S_T and S_F fall into 52 fF
forward inverter pmos          1.90        0.13     2       S_T and S_F rise into 52 fF ahead of S_V
keeper pmos                    0.30        0.50     1       weak against one pair and the footer
evaluation NAND2 nmos          1.70        0.13     1       V edges, the tallest that the nmos band
                                                            allows
evaluation NAND2 pmos          0.95        0.13     1       under the levels
evaluation inverter nmos       1.70        0.13     1       V falls on 6.00 um of footer and 3.80 um
evaluation inverter pmos       3.80        0.13     4       of precharge gate
output NAND2 nmos              0.40        0.13     1
output NAND2 pmos              0.95        0.13     1
first inverter nmos            1.00        0.13     1       S_V falls early
first inverter pmos            0.95        0.35     1       S_V rises late; set for vmargin at fs_cold
gate capacitor on sc0          1.00        0.50     1       nmos with source and drain at VSS
second inverter nmos, pmos     1.00, 1.60  0.13     1, 2
output inverter nmos, pmos     1.00, 1.60  0.13     1, 2
============================== =========== ======== ======= ===========================================

Loads and thresholds
--------------------

The largest load of the output tables, and so the ``max_capacitance`` of S_T, S_F and S_V, is 52 fF. The vmargin bench measures the input capacitance of all four data inputs as charge over swing, each on a rise in precharge and on one in evaluation (the B rails 0.3 ns after the A rails, so that the coupling between the A and B buses is charged as well). Most of that capacitance is coupling between the Metal1 level buses that carry the data inputs across the cell, which are drawn 0.16 um wide for that reason. The own row ``vmargin_load_bsttl_nand2`` holds 52 fF above four of the largest of these plus 10 fF of wire. In the signoff run of the clean-clone ``.ci/run`` of commit 574c69a the row has its least room at fs_hot, 3.55 fF, where the largest data input draws 9.61 fF (9.60 fF at tt). The Liberty's capacitance is the largest charge over swing that the characteriser measured on each pin over all its decks. Its largest data input, B_T at 10.23 fF at tt, reads above the bench's figure, and four of it with the wire still fit in 52 fF. The smallest load of the S_V table is 1 fF.

The keeper bench takes the threshold of the forward inverter n2 to S_T on the cell itself, by a DC sweep on a forced n2 in evaluation with no n2 pair open, so every mismatch sample has its own threshold.

Validity order and keeper
-------------------------

``jutrack.benches.vmargin`` runs the triple-track protocol for the four input classes with each validity input rising last, and prints the time from the rising data output to S_V's rise, both at VDD/2. ``jutrack.benches.keeper`` prints the time from V at VDD/2 to n2 crossing the threshold, falling in evaluation (write) and rising in precharge (release), for the three classes that open an n2 pair, and the droop of n1 at its lowest point during 1 us of evaluation for the two classes that open no n1 pair. Both benches drive every input pin from an ideal source with a 50 ps ramp, so a rail holds its level whatever the cell couples into it.

signoff runs both benches with 30 mismatch samples at each of the six corners, and the hold at ss, sf_hot and fs_hot without samples. The figures below are the least vmargin, the greatest write and release and the greater hold droop at each corner, from ``spec/values.csv`` of ``signoff run signoff/jutrack.toml`` on balance attempt 4 (the committed cell, see Balance).

========== ============ ============ ============== ===========
corner     vmargin      write        release        hold droop
========== ============ ============ ============== ===========
tt         43.0 ps      59.1 ps      55.5 ps
ss         65.6 ps      95.5 ps      85.4 ps        0.34 %
sf_cold    49.7 ps      82.6 ps      62.8 ps
sf_hot     76.2 ps      79.9 ps      63.8 ps        0.40 %
fs_cold    29.5 ps      75.7 ps      72.5 ps
fs_hot     55.2 ps      73.8 ps      74.1 ps        0.41 %
bound      >= 20 ps     <= 100 ps    <= 100 ps      <= 10 %
========== ============ ============ ============== ===========

Every row passes with the benches' ideal drive. keeper_write has the least room, 4.5 ps at ss sample 14, and vmargin 9.5 ps at fs_cold sample 9.

The rows are stated for inputs driven by cells of this library, as in a chain. Probe runs with kit buffers as drivers, not kept in the project, found two drives under which a row fails. With the data rails driven by ``sg13g2_buf_1``, keeper_write fails at ss. When V rises, n0 and the inner pair nodes fall and couple through the pair gates into the data rails, an X1 buffer lets its rail sag, and the open pair then sinks less current against the keeper. With the validity inputs driven by ``sg13g2_buf_8``, vmargin_bsttl_nand2 fails at fs_cold, because the faster validity edge lowers the nominal margin and the spread over the samples then reaches the bound.

The holds run in a transient of their own at ``trtol=0.005`` (since commit d2d91d3). Before that they read 0.62, 0.99 and 0.75 %. A probe deck at sf_hot (nominal, not kept in the project) with a 20 ps step cap gave 0.15 and 0.42 % for the two holds after the writes, and 0.33 and 0.42 % from the precharged operating point, against 0.17 and 0.42 % and 0.33 and 0.42 % at the tight tolerance and 0.91 and 0.99 % at ngspice's default. The default step read n1 too low, and the start from the operating point reads the first hold deeper than the start after the writes.

Delay against the WDDL pair
---------------------------

``jutrack.benches.delay`` runs three chains of four extracted gates in one ngspice run at tt: JU_BSTTL_NAND2_X1 with each cell's S_T, S_F and S_V on the next cell's A_T, A_F and A_V and B held at 1, ``sg13g2_and2_1`` with B at 1 and ``sg13g2_or2_1`` with B at 0. The delays are those of the third gate, from its input at VDD/2 to its output at VDD/2. The figures are those that the bench printed in the same signoff run (``spec/delay/tt/command.log``) on balance attempt 4.

============================ ============ ============ ==========
path                         rise         fall         mean
============================ ============ ============ ==========
A_V to S_F                   183.5 ps     195.3 ps     189.4 ps
A_V to S_T                   183.1 ps     197.2 ps     190.2 ps
A_V to S_V                   339.2 ps     156.9 ps     248.0 ps
``sg13g2_and2_1`` A to X     69.1 ps      57.2 ps      63.1 ps
``sg13g2_or2_1`` A to X      58.6 ps      92.3 ps      75.5 ps
============================ ============ ============ ==========

The WDDL pair's delay is the mean of the four kit delays, 69.3 ps. The data path is 2.744 times that (``delay_bsttl_nand2``, bound 2.78, met) and S_V 3.579 times (``delay_validity_bsttl_nand2``, bound 3.6, met). In the chain A_V rises with a 37 ps slew and falls with a 28 ps slew.

Attempts
--------

Each attempt was drawn, passed signoff's drc and lvs, and was extracted with ``signoff extract``. Attempts 2 and 3a were run through the project's benches (``jutrack.benches.keeper``, ``vmargin`` and ``delay``) from a scratch script, at the six corners without mismatch, and those runs are not kept in the project. Attempts 3, 4a and 4 were run by ``signoff run signoff/jutrack.toml`` with 30 samples at six corners, and attempt 4 is the cell as committed.

======== ========================================================= ======= ========= ========= ========= ======= ========
attempt  change                                                    sites   write     release   vmargin   data    S_V
======== ========================================================= ======= ========= ========= ========= ======= ========
0        first layout: stack 0.60, keepers and output branch at    54      203 ps    241 ps    57.7 ps   5.96    14.2
         long L, all nmos in one row (issue before this one)
1        stack 1.00 and footer 6.00 in one strip, precharge over   59      not run   not run   not run
         the footer, pmos keeper only, X1-sized forward inverter,
         output branch of NAND2 and three inverters, eight strips
2        output branch in five strips, input pins over the V       53      89.0 ps   82.9 ps   15.9 ps   2.95    3.54
         inverter, S_T and S_F load 44 fF
3a       level buses 0.16 um wide, load 52 fF from all four data   54      88.5 ps   84.5 ps   24.9 ps   2.82    3.47
         inputs, forward pmos 1.90, one free track beside S_F
3        forward nmos 1.00, V branch nmos 1.70, output NAND2 and   54      94.4 ps   85.4 ps   21.7 ps   2.774   3.616
         slow pmos 0.95 (slow L 0.36), load 54 fF
4a       V's riser on B_V's track and latch F two tracks after     52      96.7 ps   87.7 ps   18.6 ps   2.764   3.579
         the pins, load 52 fF, slow L 0.35
4        slow L back to 0.36                                       52      96.3 ps   87.9 ps   25.2 ps   2.764   3.616
======== ========================================================= ======= ========= ========= ========= ======= ========

Write, release and vmargin are the worst values over the corners (nominal devices for attempts 2 and 3a, 30 samples for attempts 0 and 3). data and S_V are the two delay ratios at tt.

Attempt 2 measured the load only on A_T (9.67 fF), and 44 fF left no room for the 10.48 fF that A_F reached once every data input was measured. The wider forward pmos of attempt 3a bought back part of the vmargin that the heavier load took. In attempt 3 the slow pmos was set so that vmargin keeps its 30 samples above 20 ps at fs_cold. Attempt 4a shows the trade: 10 nm less on the slow pmos met the S_V delay row (3.579) and lost vmargin at fs_cold sample 16 (18.6 ps), so attempt 4 went back to 0.36 um. The gate order of balance attempt 3 gave vmargin 8 ps more, and balance attempt 4 took the 0.35 um again (see Balance).

Balance
-------

The cell is judged by the leakage rows (``nsd_bsttl_nand2``, ``ned_bsttl_nand2`` and ``nsd_bsttl_sttl``, see ``doc/studies/leakage.rst``). The leakage bench found the previous class moving the energy as much as the class itself, through n0 and the inner nodes of the pairs. Two proposals with an added device were reviewed by simulation before drawing (rows G1 to G9 of ``doc/design_review.rst``) and were not drawn. The third changes only the order of the two gates within the pairs and was drawn.

================= ======================================================= ====================== ====================== ====================== ==========
attempt           change                                                  nsd_bsttl_nand2        ned_bsttl_nand2        nsd_bsttl_sttl         mean (tt)
                                                                          tt, worst              tt, worst              tt, worst
================= ======================================================= ====================== ====================== ====================== ==========
0                 the cell of commit 73754ba                              0.461, 0.597 fs_cold   0.666, 0.777 fs_cold   0.587, 1.739 ss        169.6 fJ
1 (estimate)      pmos 1.90 um from n0 to VDD on V                        0.210, 0.259 fs_cold   0.290, 0.331 ss        0.267, 0.835 ss        190.6 fJ
2 (estimate)      one footer finger always on, 1.00/1.00 um, gate at VDD  0.290, 0.351 fs_cold   0.402, 0.447 fs_cold   0.369, 0.947 ss        180.6 fJ
3                 gate order swapped in the pairs on x1, x4 and x5        0.242, 0.306 fs_cold   0.301, 0.341 fs_cold   0.308, 0.867 ss        168.8 fJ
4                 attempt 3 with the slow pmos of the S_V branch at       0.243, 0.308 fs_cold   0.302, 0.341 fs_cold   0.308, 0.848 ss        168.6 fJ
                  0.35 um
bound                                                                     <= 0.25                <= 0.25                <= 0.5
================= ======================================================= ====================== ====================== ====================== ==========

================= ============ ============ ============ ========= ========= ============
attempt           write        release      vmargin      data      S_V       area
================= ============ ============ ============ ========= ========= ============
0                 96.3 ps      87.9 ps      25.2 ps      2.764     3.616     125.80 um2
1 (schematic)     104.3 ps     76.1 ps      5.5 ps       2.617     3.361     not drawn
2 (schematic)     71.8 ps      86.3 ps      39.3 ps      2.345     3.361     not drawn
3                 95.5 ps      85.4 ps      33.5 ps      2.744     3.616     125.80 um2
4                 95.5 ps      85.4 ps      29.5 ps      2.744     3.579     125.80 um2
================= ============ ============ ============ ========= ========= ============

Write, release and vmargin are the worst over the six corners and 30 samples, data and S_V the two delay ratios at tt. The figures come from these runs:

- Attempt 0: the clean-clone ``.ci/run`` of commit e53fbff.
- Attempts 1 and 2: the two design reviews. The leakage ratios and mean energy are the leakage bench on the extracted cell of 73754ba with the device added to its netlist (an estimate without the device's own wiring). The other rows are signoff's simulation mode on the schematic with 30 samples, on which the unchanged cell reads write 89.9 ps, release 86.1 ps, vmargin 18.9 ps, data 2.448 and S_V 3.361, so they compare only with those.
- Attempts 3 and 4: ``signoff run signoff/jutrack.toml`` on the drawn cell, in the working copy of commit 40c0548 and of the change after it. Attempt 4 is the committed cell.

The pull-up of attempt 1 leaves n0 high at the start of evaluation, which the footer must discharge before the open pair can, so the data output, the write and vmargin slow down whatever its width. Nominal probes on the extracted cell with 0.3, 0.6 and 1.0 um gave delay ratios of 2.863 to 2.888 and writes of 101.9 to 103.8 ps at ss. The always-on finger of attempt 2 keeps n0 low but conducts whenever the data rails are set while V is still low, about 70 uA at tt, through the precharge pmos and the open pair.

For attempt 3 the two gates of each of the six pairs were swapped on the extracted cell of 73754ba (64 orders, a probe script that is not kept in the project) and each order was run in the leakage bench at tt. Five orders gave nsd_bsttl_nand2 below 0.25 at tt (0.198 to 0.244), and the delay bench at tt on each of the 64 put three of them above the data bound of 2.78 (2.807 to 2.867). The other two (0.234 and 0.244, with ratios of 2.753 and 2.743) were run at the six corners, and the one with the lower worst NED (swapping x1, x4 and x5, 0.342 against 0.370) was drawn. The drawn cell reads within 0.01 of that probe at every corner. Every keeper, vmargin and delay row improved, the two balance rows moved by 0.001 fF or less (0.005 and 0.0285 fF), vmargin_load_bsttl_nand2 gained room (see Loads and thresholds), and the area is unchanged.

The lowest ned_bsttl_nand2 of the 64 orders at tt was 0.265, on an order that misses the data delay row, so the order alone does not reach the NED row. Attempt 3 left vmargin 8 ps more room, and attempt 4 spent 4 ps of it on a faster S_V rise: the slow pmos of the S_V branch went from 0.36 to 0.35 um (as in the redraw's attempt 4a), which meets ``delay_validity_bsttl_nand2`` at 3.579 with vmargin at 29.5 ps (fs_cold sample 9). JU_STTL_NAND2_X1 shares the branch. nsd_bsttl_nand2 is met at tt, ss and sf_hot, and ned_bsttl_nand2 at no corner. ``nsd_bsttl_sttl`` at ss compares with the STTL cell's NSD of only 0.79 % there.

Layout
------

The cell is 24.96 um wide (52 sites) and its area is 125.80 um2 (signoff's ``JU_BSTTL_NAND2_X1.area_um2``), 6.9 times the 18.14 um2 of the WDDL pair ``sg13g2_and2_1`` and ``sg13g2_or2_1``. The specification's goal is 58.8 um2, and it stands in ``signoff/pending``.

From left to right the cell holds the output branch, the evaluation branch with the input pins over its inverter (V comes down to its level on B_V's track, above that pin), one free track beside S_F, latch F, the stack with the precharge pair over its footer, and latch T. The stack is one strip of 19 contact columns, the n1 pairs left of the footer and the n2 pairs right of it, and is the mirror image of itself about the centre column. Latch T is the mirror image of latch F about the same column, and the keeper of each latch lies over the end of the stack. n0 runs on a Metal2 line over the stack, n1 and n2 on equal Metal2 lines from the precharge drains to their latch. The four data inputs and V run on five Metal1 levels between the nmos and pmos rows and cross both latches alike. Every pmos device over a level is at most 0.95 um tall.

The stack and footer take 9.48 um of Activ, the validation track 9.06 um, and the input pins and the free track a further 1.8 um in which no device lies. A narrower cell needs a narrower stack, which keeper_write does not allow at ss, or a second nmos row, for which the five levels leave no room over the stack.

Timing
------

The Liberty files ``liberty/jutrack_tt_1p20V_25C.lib`` and ``liberty/jutrack_ss_1p08V_125C.lib`` hold the arcs under the protocol. Each deck holds a measured step 1.5 ns and an unmeasured one 0.7 ns, which covers the slowest arc (S_V rising in 0.85 ns at ss from a 0.5 ns slew into 52 fF). At tt, with an 80 ps input slew and 10 fF on the output, interpolated in the tables:

====================== ======== ======== ==============================================
arc                    rise     fall     beside
====================== ======== ======== ==============================================
A_V to S_F             198 ps   230 ps   ``sg13g2_and2_1`` A to X: 120 ps, 106 ps
A_V to S_T             203 ps   234 ps   ``sg13g2_or2_1`` A to X: 112 ps, 142 ps
A_V to S_V             352 ps   178 ps
A_T to S_F             124 ps
====================== ======== ======== ==============================================

Where a validity input switches S_V and one data output in the same step, the event's energy from the supply, less leakage and the CV2 of the loads that rise, is split equally between the two outputs' ``internal_power`` groups. OpenSTA adds the groups of every output that switches, so the sum is the event energy. Where the other pair's rails are both 0, S_V switches alone, and its group under the condition ``!((A_T | A_F) & (B_T | B_F))`` (with the other validity input at 1) carries the whole event. At tt, slew 10 ps and 1 fF, S_V's rise plus fall energy from B_V is 73.83 fJ where a data output switches with it and 105.49 fJ where it switches alone (the committed typical Liberty).

Input capacitance at tt (Liberty ``capacitance``):

====== ========= ====== =========
pin    C (fF)    pin    C (fF)
====== ========= ====== =========
A_T    8.54      B_T    10.23
A_F    10.17     B_F    9.38
A_V    10.29     B_V    8.99
====== ========= ====== =========

A_V fell from 20.9 fF on the first layout to 10.3 fF, because the validity buses no longer cross the stack and the output NAND2 is at minimum length.

Against the asymmetric reference
--------------------------------

JU_STTL_NAND2_X1 is this cell with the STTL's pull-down (A_T and B_T in series on n1, A_F and B_F in parallel on n2) and everything else at the same sizes. Beside Table IV of the STTL paper (AND2 row):

========================== =============== ============== ========= ===================================
figure                     JU_BSTTL_NAND2  JU_STTL_NAND2  BSTTL     STTL paper, Table IV (AND2)
                           _X1             _X1            / STTL
========================== =============== ============== ========= ===================================
area                       125.80 um2      104.03 um2     1.21      1.41
data delay, A_V to output  191.6 ps        173.2 ps       1.106     1.18
validity delay, A_V to S_V 250.6 ps        250.6 ps       1.000
========================== =============== ============== ========= ===================================

The delays are the worst means that ``jutrack.benches.delay`` printed in the signoff run in the working copy of commit 78a70f2, with both chains in the same ngspice run. The validation track, latches and pin tracks are common to both cells, so the balanced stack adds only nine sites. See the STTL cell's datasheet for the comparison in full.

Capacitance of n1, n2, S_T and S_F
----------------------------------

Wiring capacitance of each node, coupled and to ground, from the netlist that ``signoff extract`` writes (``make library``), and the whole-node capacitance, wiring and devices together, as charge over swing in ngspice on the same netlist (``jutrack.views.nodecap``, described in the STTL cell's datasheet). The differences are the first net's less the second's. Own spec rows bound the absolute wiring difference at the first layout's 0.313 fF for n1 and n2 and 0.030 fF for S_T and S_F. In this cell the device part is the same on both nodes of each pair, so the whole-node difference equals the wiring difference.

.. include:: nand2.caps.rst
