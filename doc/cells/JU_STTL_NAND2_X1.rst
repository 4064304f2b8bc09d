JU_STTL_NAND2_X1
================

Secure triple-track NAND2 with the asymmetric pull-down of the STTL, after Fig. 1 of "Enhancing Side Channel Attack-Resistance of the STTL Combining Multi-Vt Transistors with Capacitance and Current Paths Counterbalancing". It is the reference that JU_BSTTL_NAND2_X1 is measured against. The two cells share the floorplan, the PCells, the validation track and the latch at the same sizes, and differ only in their pull-down network. Every output is 0 in precharge. In evaluation S_T = !(A & B) on the rails, S_F is its complement, and S_V rises after both.

Function
--------

====== ===================================================== ======================
output function                                              remark
====== ===================================================== ======================
S_T    A_V & B_V & (A_F | B_F)
S_F    A_V & B_V & A_T & B_T
S_V    A_V & B_V                                             from its own branch
====== ===================================================== ======================

The cell precharges while ``!(A_V & B_V)``, and the inputs are legal while ``!(A_T & A_F) & !(B_T & B_F)``. Both conditions are in the signoff configuration. Under legal inputs the functions are those of JU_BSTTL_NAND2_X1, and the two cells have the same ports, pin tracks and Verilog behaviour.

Ports
-----

Input pins sit on six adjacent Metal2 tracks, left to right A_V, A_F, A_T, B_V, B_T, B_F, as in JU_BSTTL_NAND2_X1.

======== ====== =============================================
port     dir    description
======== ====== =============================================
A_T A_F  in     rails of input A, adjacent tracks
A_V      in     validity of A, on the track next to A_F
B_T B_F  in     rails of input B, adjacent tracks
B_V      in     validity of B, on the track next to B_T
S_T S_F  out    output rails
S_V      out    output validity
VDD VSS  supply Metal1 rails
======== ====== =============================================

Circuit
-------

n1 discharges through the series pair (B_T, A_T), whose inner node is n3, and n2 through A_F or B_F, which share their drain on n2. Both paths end on n0 and the six-finger footer on V. One input combination (A = B = 1) opens the pair on n1. The other three open one or both of the single devices on n2, so n2 discharges through one device and the footer, or two devices in parallel and the footer, where n1 always discharges through two devices in series and the footer. A_T and B_T drive one gate each, and so do A_F and B_F. This is the asymmetry in current path and capacitance that the balanced cell removes.

The evaluation branch, the output branch that makes S_V, the precharge pair, the forward inverters and the pmos keepers are those of JU_BSTTL_NAND2_X1 at the same sizes (see its datasheet). The stack devices are 1.00/0.13 um like the balanced cell's pairs, and the footer is 6.00/0.13 um in six fingers. The keeper rows of the specification are run on JU_BSTTL_NAND2_X1 only. n1 of this cell discharges through the same pair and footer against the same keeper, with less capacitance on the node (see below), and n2 through a single device.

Loads and validity order
------------------------

S_T and S_F share the 52 fF ``max_capacitance`` of the balanced cell. The vmargin bench measures this cell's data inputs as it does the balanced cell's, and the own row ``vmargin_load_sttl_nand2`` holds 52 fF above four of the largest input plus 10 fF of wire.

``jutrack.benches.vmargin`` runs the triple-track protocol on this cell in every run in which it runs the balanced cell, from the same netlist file that signoff passes it. The figures below are the least vmargin at each corner over 30 mismatch samples, from ``spec/values.csv`` of ``signoff run signoff/jutrack.toml`` (run in the working copy of commit 78a70f2), and the input capacitance and load room at tt.

========== ============
corner     vmargin
========== ============
tt         64.6 ps
ss         99.7 ps
sf_cold    76.6 ps
sf_hot     106.4 ps
fs_cold    54.2 ps
fs_hot     84.1 ps
bound      >= 20 ps
========== ============

The largest data input is 5.98 fF at tt, which leaves 18.08 fF of room in the load row at tt and 17.95 fF at fs_cold, the least. Both nodes carry less capacitance than in the balanced cell (see below) and n2 discharges through a single device, so S_T and S_F rise earlier against the same S_V. The least vmargin, at fs_cold, has 34 ps of room above the bound.

Delay against the WDDL pair and the balanced cell
-------------------------------------------------

``jutrack.benches.delay`` runs a chain of four extracted JU_STTL_NAND2_X1 in the same ngspice run as the chains of JU_BSTTL_NAND2_X1, ``sg13g2_and2_1`` and ``sg13g2_or2_1`` (see the balanced cell's datasheet for the protocol). The figures are those that the bench printed in the same signoff run (``spec/delay/tt/command.log``).

============================ ============ ============ ==========
path                         rise         fall         mean
============================ ============ ============ ==========
A_V to S_F                   163.7 ps     182.8 ps     173.2 ps
A_V to S_T                   140.1 ps     179.1 ps     159.6 ps
A_V to S_V                   343.7 ps     157.5 ps     250.6 ps
============================ ============ ============ ==========

The data path is 2.50 times the WDDL pair (69.3 ps) and S_V 3.616 times. S_V has the same branch and the same load in both cells, so its delay is the same to the picosecond. Since the balanced cell's attempt 4 (its datasheet, Balance) the slow pmos of that branch is 0.35 um long in both cells, and S_V is 3.579 times the pair in the signoff run of that attempt.

Against the balanced cell
-------------------------

========================== =============== ============== ========= ===================================
figure                     JU_BSTTL_NAND2  JU_STTL_NAND2  BSTTL     STTL paper, Table IV (AND2)
                           _X1             _X1            / STTL
========================== =============== ============== ========= ===================================
area                       125.80 um2      104.03 um2     1.21      1.41
data delay, A_V to output  191.6 ps        173.2 ps       1.106     1.18
validity delay, A_V to S_V 250.6 ps        250.6 ps       1.000
========================== =============== ============== ========= ===================================

The areas are signoff's ``CELL.area_um2`` figures, and the delays are the worst means of the delay bench (``bsttl_over_sttl_ratio`` and ``bsttl_over_sttl_validity_ratio``). The balanced cell costs less here than in the paper because both cells carry the same validation track, latches and pin tracks, which take about three quarters of this cell's width, and the eight further devices of the balanced stack add only nine sites (4.32 um). The paper's delay is the mean of evaluation and precharge. Ours is the slower of S_T and S_F, where S_F is the slower output in both cells.

Layout
------

The cell is 20.64 um wide (43 sites), 104.03 um2, 5.7 times the WDDL pair. It is drawn by the same assembly as JU_BSTTL_NAND2_X1 (``jutrack/layout/tripletrack.py``), with a stack strip of 11 contact columns in place of 19: n1, n3 and n0 left of the footer, n0, n2 and n0 right of it. The precharge pair lies over the footer, latch T is the mirror image of latch F about the footer's centre column, and the data inputs and V cross both latches on the same Metal1 levels, so the wiring differs from the balanced cell's only where the stack is shorter. n1 and n2 run on equal Metal2 lines, mirror images of each other, from their latch to the precharge drains. n1 comes down on the end column of the strip, beside the latch, and n2 on the middle column between the A_F and B_F gates. The extraction gives n2 0.23 fF more wiring than n1.

Timing
------

The Liberty files hold the arcs under the protocol, from the same characteriser and decks as the balanced cell. At tt, with an 80 ps input slew and 10 fF on the output, interpolated in the tables:

====================== ======== ======== ==============================================
arc                    rise     fall     JU_BSTTL_NAND2_X1 rise, fall
====================== ======== ======== ==============================================
A_V to S_F             185 ps   219 ps   199 ps, 232 ps
A_V to S_T             162 ps   223 ps   206 ps, 235 ps
A_V to S_V             356 ps   179 ps   356 ps, 179 ps
A_T to S_F             114 ps            126 ps
A_F to S_T             95 ps             132 ps
====================== ======== ======== ==============================================

Input capacitance at tt (Liberty ``capacitance``):

====== ========= ====== =========
pin    C (fF)    pin    C (fF)
====== ========= ====== =========
A_T    4.92      B_T    5.65
A_F    5.99      B_F    5.48
A_V    10.30     B_V    8.99
====== ========= ====== =========

Each data rail drives one stack gate here and three in the balanced cell, so the data inputs take about half the balanced cell's capacitance.

The energy of an event that switches S_V and a data output is split between the two outputs' ``internal_power`` groups as in the balanced cell. S_V's groups carry the condition ``A_F | B_F | A_T & B_T`` (half of the event) and its negation (the whole event, S_V alone), with the other validity input at 1. At tt, slew 10 ps and 1 fF, S_V's rise plus fall energy from A_V is 68.83 fJ and 102.01 fJ (typical Liberty of this change).

Capacitance of n1, n2, S_T and S_F
----------------------------------

The table gives both cells side by side. The wiring column is the extracted capacitance of the net, coupled and to ground, from the netlist that ``signoff extract`` writes. The whole-node column is the charge that ngspice draws into the net of the same extracted netlist while a source ramps it from 0 to VDD, less the conduction charge of a DC sweep over the same voltages, divided by VDD (``jutrack.views.nodecap``). The cell is held in evaluation with no pair open, and every other net is held by a source, so the figure counts wiring, junctions, overlaps and gates once each. The committed table is the one that ``make library`` wrote for this commit, its first line names the netlists and conditions, and signoff's rebuilt check compares it with the table that each run builds.

.. include:: nand2.caps.rst

In STTL the devices carry most of the mismatch. n1 holds one end column of the pair and n2 the shared drain of two devices, with two gate overlaps, so n2 is 0.732 fF heavier in whole-node capacitance against 0.231 fF of wiring. The balanced cell puts three pairs on each node and keeps both columns at a few aF. On a small case netlist with two drains, an inverter's gates and 1 fF of wire (``tests/test_nodecap.py``), the measurement lies 7 % below a hand sum of the kit model's junction, overlap and gate capacitance, and the test holds it within 25 %.
