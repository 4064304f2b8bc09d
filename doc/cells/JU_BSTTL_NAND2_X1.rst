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

======== ====== =============================================
port     dir    description
======== ====== =============================================
A_T A_F  in     rails of input A, adjacent Metal2 tracks
A_V      in     validity of A, on the track next to A_F
B_T B_F  in     rails of input B, adjacent Metal2 tracks
B_V      in     validity of B, on the track next to B_F
S_T S_F  out    output rails
S_V      out    output validity
VDD VSS  supply Metal1 rails
======== ====== =============================================

Circuit
-------

The evaluation branch (NAND2 and inverter on A_V and B_V) makes V, which drives the footer and both precharge devices. The output branch is a second NAND2 and inverter that makes S_V alone. Node n1 carries the pair (A_T, B_T) and the dummy pairs (A_T, A_F) and (B_T, B_F), and n2 carries (A_T, B_F), (A_F, B_T) and (A_F, B_F), so every input combination opens exactly one series pair and every input rail drives three gates. The forward inverter of n1 drives S_F and that of n2 drives S_T, each held by a weak keeper.

Sizes
-----

All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos``. Widths are totals over fingers.

============================ ============ ======== ======= =============================================
device                       W (um)       L (um)   fingers reason
============================ ============ ======== ======= =============================================
stack pairs, 12 nmos         0.60         0.13     1       equal devices for balance; 0.60 is the widest
                                                           that keeps the first Metal1 level clear
footer nmos                  1.20         0.13     2       one finger each side of the centre, so both
                                                           halves of the stack share it
precharge pmos, each         0.55         0.13     1       clears the highest Metal1 level over the
                                                           centre and overpowers the keeper nmos
forward inverter nmos        1.50         0.13     3       twice the X1 drive of ``sg13g2_inv_1``
forward inverter pmos        2.25         0.13     3       twice the X1 drive; three fingers leave the
                                                           three Metal1 levels free that cross the latch
keeper nmos and pmos         0.30         1.00     1       weak, so that one pair and the footer
                                                           overpower it; 0.30 is the narrowest width the
                                                           kit PCell draws clean in DRC
evaluation NAND2 nmos        0.74         0.13     1       X1
evaluation NAND2 pmos        0.56         0.13     1       short enough for the Metal1 levels below
evaluation inverter nmos     0.74         0.13     1       X1
evaluation inverter pmos     2.24         0.13     4       drives the footer and the precharge pair;
                                                           four fingers of 0.56 for the Metal1 levels
output NAND2, all devices    0.30         1.60     1       S_V must trail the data outputs at the cold
                                                           skewed corners too, see below
output inverter nmos         0.30         0.13     1       drives S_V quickly once the NAND2 has
output inverter pmos         0.60         0.13     2       switched
============================ ============ ======== ======= =============================================

A keeper of W = 0.15 um and L = 0.50 um has the same W/L and is shorter, but the kit's nmos and pmos PCells at that width break Act.b, Gat.b and Gat.d by themselves, so it is not used.

Loads and thresholds
--------------------

The largest load of the S_T and S_F tables, and so their ``max_capacitance``, is 32 fF. The vmargin bench measures the input capacitance of A_T as charge over swing on a rise in precharge and on one in evaluation, and the own spec row ``vmargin_load_bsttl_nand2`` holds 32 fF above four of the larger of the two plus 10 fF of wire. signoff's run of that row gave 2.99 fF of room at the worst corner (fs_hot). The smallest load of the S_V table is 1 fF.

The keeper bench takes the threshold of the forward inverter n2 to S_T on the cell itself. A source forces n2 through 1 mOhm while the cell evaluates with no n2 pair open, a DC sweep finds the point where S_T equals n2, and the source is then opened to 1 TOhm for the transients of the same ngspice session, so every mismatch sample has its own threshold. It is 0.61 V at tt.

Validity order and keeper
-------------------------

``jutrack.benches.vmargin`` runs the triple-track protocol for the four input classes with each validity input rising last, and prints the time from the rising data output to S_V's rise, both at VDD/2. ``jutrack.benches.keeper`` prints the time from V at VDD/2 to n2 crossing the threshold, falling in evaluation (write) and rising in precharge (release), for the three classes that open an n2 pair. It also prints the droop of n1 at its lowest point during 1 us of evaluation, for the two classes that leave every n1 pair with one device off.

signoff runs both benches with 30 mismatch samples at each of the six corners that the locked rows list, and the hold at ss, sf_hot and fs_hot without samples. The figures below are the least vmargin and the greatest write and release at each corner, from signoff's spec check on the sizes above (``signoff run signoff/jutrack.toml``, ``spec/values.csv`` of that run). The droop is the greater of the two hold classes, from ``signoff sim signoff/jutrack.toml keeper`` at each hot corner.

========== ============ ============ ============== ===========
corner     vmargin      write        release        hold droop
========== ============ ============ ============== ===========
tt         216 ps       124 ps       174 ps
ss         322 ps       203 ps       225 ps         0.19 %
sf_cold    69 ps        175 ps       188 ps
sf_hot     406 ps       173 ps       176 ps         0.17 %
fs_cold    58 ps        156 ps       241 ps
fs_hot     332 ps       160 ps       206 ps         0.21 %
bound      >= 20 ps     <= 100 ps    <= 100 ps      <= 10 %
========== ============ ============ ============== ===========

vmargin and hold pass. Write and release miss at every corner and stay in ``signoff/pending``. The least write time is 111 ps, at tt.

Sizing attempts
---------------

Each attempt was laid out, extracted and run through the benches at the six corners without mismatch, attempt 3 through the keeper bench only.

========= =================================================== =============== =============== ================
attempt   change                                              vmargin (ps)    write (ps)      release (ps)
========= =================================================== =============== =============== ================
0         first sizes: stack 0.50, footer 1.00, evaluation    -128 to 36      139 to 235      151 to 220
          inverter pmos 1.12, output branch L 0.60
1         stack 0.60, footer 1.20, evaluation inverter pmos   158 to 654      115 to 193      153 to 223
          2.24, output branch L 0.85
2         output NAND2 L 1.60, output inverter at L 0.13      82 to 715       as in 1         as in 1
          with a 0.60 pmos
3         keeper L 2.00 on top of 2, 27.84 um wide; not kept  (not run)       124 to 207      150 to 216
========= =================================================== =============== =============== ================

The output branch with L = 0.60 speeds up at the cold skewed corners while the data path slows there, so S_V came first by up to 128 ps at sf_cold. L = 0.85 restored the order at every corner, but its weak inverter gave S_V a 2.3 ns delay and a 2.4 ns slew into 32 fF at tt, in a characterisation run of that layout. Attempt 2 keeps the delay in the NAND2 and drives S_V with a minimum-length inverter, so S_V into 32 fF now takes 0.85 ns at tt from a 10 ps input slew (tt Liberty). S_V still trails the data outputs by up to 715 ps at the hot corners.

Write and release are set by the charge on n2 (the forward inverter's gates and 4.3 fF of wiring) against the stack and the precharge device. Attempt 3 doubled the keeper length, was laid out and extracted in a scratch copy, and made write slower and release only a little faster, so it was dropped and the cell keeps the sizes of attempt 2. The stack cannot grow beyond 0.60 um and the precharge pair beyond 0.55 um without moving the Metal1 levels. A one-off sweep of scaled device widths on the extracted netlist, not kept in the project, reached 100 ps of write at ss only with about three times the stack and footer widths. That calls for a denser floorplan with a second nmos row, which is an architecture change and needs a review first.

Layout
------

The cell is 25.92 um wide (54 sites) and its area is 130.64 um2 (signoff's ``JU_BSTTL_NAND2_X1.area_um2``), against 18.14 um2 for the WDDL pair ``sg13g2_and2_1`` and ``sg13g2_or2_1`` it replaces, so 7.2 times larger. The specification bounds it at 58.8 um2, 3.24 times the pair as in Table IV of the STTL paper, and that goal stands in ``signoff/pending``.

From left to right the cell holds the output branch, the evaluation branch (mirrored), latch F, the stack with the precharge pair over its footer, and latch T. Latch T is the mirror image of latch F about the centre column of the footer, and n1 and n2 reach the precharge pair on equal Metal2 buses under the stack. V and the validity inputs cross both latches on Metal1, so that each latch sees the same wiring. The input pins are over the n1 half of the stack.

All nmos devices lie in one row, so the width is set by the 28 nmos gate columns, the four-finger evaluation inverter pmos and by the long keepers and output branch. A second nmos row or shorter keepers would make the cell narrower.

Timing
------

The Liberty files ``liberty/jutrack_tt_1p20V_25C.lib`` and ``liberty/jutrack_ss_1p08V_125C.lib`` hold the arcs under the protocol. Validity arcs rise from precharge with the data rails set and fall with the precharge, data arcs rise with both validity inputs high, and each table keeps the slowest side state. At tt, with an 80 ps input slew and 10 fF on the output, interpolated in the tables:

====================== ======== ======== ==============================================
arc                    rise     fall     beside
====================== ======== ======== ==============================================
A_V to S_F             318 ps   436 ps   ``sg13g2_and2_1`` A to X: 120 ps, 106 ps
A_V to S_T             319 ps   427 ps   ``sg13g2_or2_1`` A to X: 112 ps, 142 ps
A_T to S_F             206 ps
====================== ======== ======== ==============================================

Where a validity input switches S_V and one data output in the same step, the event's energy from the supply, less leakage and the CV2 of the loads that rise, is split equally between the two outputs' ``internal_power`` groups at every grid point. OpenSTA adds the groups of every output that switches, so the sum over the two outputs is the event energy. A data input switches one output, whose group carries the whole event.

The inputs are heavy: A_T takes 5.2 fF and A_V 20.9 fF at tt (Liberty capacitance). A_V drives the long validity buses and the output NAND2's 1.6 um gates. S_T and S_F may drive 32 fF (``max_capacitance``), so one validity input of the next cell already uses most of S_V's 32 fF.

Delay against the WDDL pair
---------------------------

``jutrack.benches.delay`` runs three chains of four extracted gates in one ngspice run at tt: JU_BSTTL_NAND2_X1 with each cell's S_T, S_F and S_V on the next cell's A_T, A_F and A_V and B held at 1, ``sg13g2_and2_1`` with B at 1 and ``sg13g2_or2_1`` with B at 0. Every gate is driven and loaded by a copy of itself. The delays are those of the third gate, from its input at VDD/2 to its output at VDD/2. With B at 1 the NAND2 inverts, so the third cell raises S_F in one cycle and S_T in the next. The figures below are those that the bench printed in signoff's spec check (``signoff run signoff/jutrack.toml``, tt, no mismatch, ``spec/delay/tt/command.log`` of that run).

============================ ============ ============ ==========
path                         rise         fall         mean
============================ ============ ============ ==========
A_V to S_F                   361 ps       464 ps       413 ps
A_V to S_T                   355 ps       450 ps       403 ps
A_V to S_V                   772 ps       1200 ps      986 ps
``sg13g2_and2_1`` A to X     69 ps        57 ps        63 ps
``sg13g2_or2_1`` A to X      59 ps        92 ps        75 ps
============================ ============ ============ ==========

The WDDL pair's delay is the mean of the four kit delays, 69.3 ps. The data path of the cell is 5.96 times that (``delay_bsttl_nand2``, bound 2.78) and S_V 14.2 times (``delay_validity_bsttl_nand2``, bound 3.6). Both rows stand in ``signoff/pending``. In the chain A_V rises with a 268 ps slew and falls with a 331 ps slew, because S_V drives the next cell's 20.9 fF of A_V.

Extracted capacitance
---------------------

Wiring capacitance of each node, coupled and to ground, from the netlist that ``signoff extract`` writes (``make library``). Device capacitance is not included. The mismatch is taken against the mean of the two nets.

.. include:: JU_BSTTL_NAND2_X1.caps.rst

In the extracted netlist n1 couples more to A_V and B_V than n2 does. The input pins sit over the n1 half.
