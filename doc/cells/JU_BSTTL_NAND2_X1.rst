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
stack pairs, 12 nmos         0.50         0.13     1       equal devices for balance; 0.50 keeps the
                                                           stack under the first Metal1 level
footer nmos                  1.00         0.13     2       one finger each side of the centre, so both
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
evaluation inverter pmos     1.12         0.13     2       X1, as two fingers of 0.56 for the same reason
output branch, all devices   0.30         0.60     1       long L makes S_V slower than the data path
============================ ============ ======== ======= =============================================

These are the first sizes. signoff's logic check passes with them at all six corners of the configuration (tt, ss, and sf and fs at 1.08 V, -40 C and 125 C). The spec rows for the validity margin and the keeper fight, over corners and mismatch, are not built yet, so the margins are not yet known.

A keeper of W = 0.15 um and L = 0.50 um has the same W/L and is shorter, but the kit's nmos and pmos PCells at that width break Act.b, Gat.b and Gat.d by themselves, so it is not used.

Layout
------

The cell is 23.04 um wide (48 sites) and its area is 116.12 um2 (signoff's ``JU_BSTTL_NAND2_X1.area_um2``), against 18.14 um2 for the WDDL pair ``sg13g2_and2_1`` and ``sg13g2_or2_1`` it replaces, so 6.4 times larger.

From left to right the cell holds the output branch, the evaluation branch (mirrored), latch F, the stack with the precharge pair over its footer, and latch T. Latch T is the mirror image of latch F about the centre column of the footer, and n1 and n2 reach the precharge pair on equal Metal2 buses under the stack. V and the validity inputs cross both latches on Metal1, so that each latch sees the same wiring. The input pins are over the n1 half of the stack.

All nmos devices lie in one row, so the width is set by the 28 nmos gate columns and by the long keepers and output branch. A second nmos row or shorter keepers would make the cell narrower.

Extracted capacitance
---------------------

Wiring capacitance of each node, coupled and to ground, from the netlist that ``signoff extract`` writes (``make library``). Device capacitance is not included. The mismatch is taken against the mean of the two nets.

.. include:: JU_BSTTL_NAND2_X1.caps.rst

In the extracted netlist, n1 couples more to A_V and B_V than n2 does, because the input pins sit over the n1 half.
