JU_SABL_AND2_X1
===============

Sense-amplifier based logic AND2, after the SABL of Tiri, Akmal and Verbauwhede as "Information Theoretic Evaluation of Side-Channel Resistant Logic Styles" uses it (Section 2). Both outputs are 0 while CLK is 0. While CLK is 1 the cell evaluates S_T = A & B on the rails, and S_F is its complement.

Function
--------

====== ============================= ==========================================
output function                      remark
====== ============================= ==========================================
S_T    CLK & A_T & B_T
S_F    CLK & (B_F | A_F & B_T)       CLK & (A_F | B_F) once both inputs are set
====== ============================= ==========================================

The cell precharges while ``!CLK``, and the inputs are legal while ``!(A_T & A_F) & !(B_T & B_F)``. Both conditions are in the signoff configuration.

The functions are those of the cell's own network. They differ from the plan's S_F = CLK & (A_F | B_F) only where one input is still unset, which the legal condition allows and which a chain passes through while the later input is on its way. With A_F = 1 and B unset the network opens no path, so S_F stays at 0 (review row V1). No nmos network can both raise S_F on A_F alone and open exactly one path in the class (A_F, B_F), because the path that A_F alone opens and the path that B_F alone opens would both conduct there. Note that B_F alone decides the cell, so in a chain B should be the later input (row V2).

Ports
-----

All signal pins are Metal2 pins on the template's tracks. The B pair and the S pair share two tracks, the S pins above the B pins. Each S pin carries the Metal2 lane from its inverter, and the A_F pin the balance plate (see Layout), so the router can reach them along their length. The B pins are three Metal1 pitches long, so that the two rails of the pair can take their vias on different Metal3 tracks. With the S pins stacked directly on the B pins and 0.84 um pins, OpenROAD needed 7 to 10 minutes to route the cellwall block, which holds two of these cells, because two vias on one Metal3 track a Metal2 pitch apart break Metal3 spacing.

======== ====== ============ =============================================
port     dir    x (um)       description
======== ====== ============ =============================================
A_F A_T  in     2.64, 3.12   rails of input A, adjacent tracks
B_T B_F  in     3.60, 4.08   rails of input B, adjacent tracks
CLK      in     5.04         precharge while 0, evaluate while 1
S_F S_T  out    3.60, 4.08   output rails, above the B pins
VDD VSS  supply              Metal1 rails
======== ====== ============ =============================================

Circuit
-------

A cross-coupled pair on the sense nodes n1 (false side) and n2 (true side) sits on a fully connected differential pull-down network. The sources of the pair's nmos are the network's outputs d1 and d2, which an always-on nmos (gate at VDD) joins. The network has one inner node, x1, and its common node n0 goes to VSS through the two-finger footer on CLK. The output inverters drive S_F from n1 and S_T from n2.

While CLK is 0 the precharge pmos pull n1 and n2 to VDD, and four reset pmos on CLK pull d1, d2, x1 and n0 to VDD. The footer is off, so no path reaches VSS whatever the inputs. When CLK rises the footer discharges n0, the open path discharges its side of the network and its sense node, and the pair latches. Every node of the network is then discharged through the open path, the always-on device or the footer.

Each of the four evaluation classes opens exactly one path from d1 or d2 to n0, and x1 is joined to one side:

=========== ============================= ====================================== ======================================
class       path to n0                    x1                                     the other network output
=========== ============================= ====================================== ======================================
A_T, B_T    d2, MAT, x1, MBT              on the path                            d1 through MON
A_T, B_F    d1, MBF                       to d2 through MAT                      d2 through MON, with x1
A_F, B_T    d1, MAF, x1, MBT              on the path                            d2 through MON
A_F, B_F    d1, MBF                       to d1 through MAF                      d2 through MON
=========== ============================= ====================================== ======================================

MAT and MAF never conduct together, nor MBT and MBF, so no second path opens. Node by node:

- n0 is held to VSS by the footer during the whole evaluation.
- x1 is joined to d2 by A_T or to d1 by A_F, and one of the two is 1 in every class.
- d1 and d2 are joined by MON, and one of them reaches n0 through the path, so both end at 0.
- n1 or n2, whichever lies over the path, falls with its network output, and the other is held at VDD by its cross-coupled pmos and keeper.

So at the end of every evaluation d1, d2, x1 and n0 are at 0 and exactly one sense node is low, and at the end of every precharge all six are at VDD. The charge that the next precharge draws is the same in every class.

The reset pmos are our addition to the SABL of the paper (rows V3 and W1 of ``doc/design_review.rst``). Without them x1 and n0 charge in precharge through paths that depend on the class, only until the inputs fall, and the leakage bench read NSD 2.1 % at tt on the schematic. With them, and without keepers, the review read 0.03 to 0.07 % at tt and the cold corners (row W1). The keepers hold a sense node that is still high while CLK is 1 and the later input has not arrived. Without them both sense nodes float, and at fs_hot the cell decided class (A_T, B_F) wrongly after 1 us (row V4). The keepers fight the winning side for a while, which costs balance, so they are long: NSD on the schematic was 0.31 % at L = 0.50 um, 0.17 % at 1.00 um and 0.05 % at 2.00 um.

Sizes
-----

All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos``.

============================== =========== ======== ======= ===========================================
device                         W (um)      L (um)   fingers reason
============================== =========== ======== ======= ===========================================
precharge pmos, each           1.00        0.13     1
cross-coupled pmos             0.50        0.13     1
cross-coupled nmos             1.00        0.13     1       in series with the network and the footer
keeper pmos                    0.15        1.00     1       weak, so that it fights the winning side
                                                            little
always-on nmos                 0.30        0.13     1       weak against the open path
network nmos                   1.00        0.13     1
footer nmos                    2.00        0.13     2
reset pmos on d1, d2, x1, n0   0.15        0.13     1
output inverter nmos, pmos     0.74, 1.12  0.13     1       the X1 drive of the kit's ``sg13g2_inv_1``
============================== =========== ======== ======= ===========================================

Decision and hold
-----------------

``jutrack.benches.decision`` sets the data rails before CLK rises, for each of the four classes, with both outputs on 0.5 fF, the smallest load of the Liberty tables. It prints the peak of the output that must stay at 0 in % of VDD and the lowest level of the losing sense node as its droop. With ``--hold`` it raises CLK, then A, and B only 1 us later, in the classes (A_T, B_F) and (A_T, B_T), so both sense nodes float on their keepers until B decides. The own rows are ``sabl_decision`` (30 mismatch samples at each of the six corners) and ``sabl_hold`` (ss, sf_hot and fs_hot, where leakage is largest), both bound at 10 % of VDD.

The figures below are from ``spec/values.csv`` and the benches' logs of ``signoff run signoff/jutrack.toml`` on the committed cell: the greatest output peak and sense-node droop over the 30 samples of each corner, and the nominal hold runs.

=========== ================== ================== ================== ==================
corner      decision peak      decision droop     hold peak          hold droop
=========== ================== ================== ================== ==================
tt          0.731 %            22.39 %
ss          0.796 %            22.14 %            0.765 %            17.59 %
sf_cold     0.786 %            20.64 %
sf_hot      0.796 %            20.46 %            0.703 %            16.06 %
fs_cold     0.779 %            23.45 %
fs_hot      0.774 %            23.59 %            0.701 %            18.10 %
bound       <= 10 %                               <= 10 %
=========== ================== ================== ================== ==================

Both rows pass with a wide margin. The peak is mostly CLK's feedthrough to the losing output. The droop of the losing sense node is the real margin of the decision: the node stays above 76 % of VDD. The output inverter's threshold was not measured.

Area, delay and energy
----------------------

Beside JU_BSTTL_NAND2_X1 and the WDDL pair (``sg13g2_and2_1`` on the true rails and ``sg13g2_or2_1`` on the false rails) at tt. The areas are signoff's ``CELL.area_um2`` and the kit's LEF. The delays are interpolated at an 80 ps input slew and 10 fF in the committed typical Liberty, and in the kit's typical Liberty for the WDDL pair. The energies are the mean over the 16 history events of the leakage bench in ``signoff run signoff/jutrack.toml`` on the committed cell, the gate's own supply, with the SABL cell's CLK pin apart.

=================================== ===================== ===================== =====================
figure                              JU_SABL_AND2_X1       JU_BSTTL_NAND2_X1     WDDL pair
=================================== ===================== ===================== =====================
area                                50.80 um2 (21 sites)  125.80 um2 (52 sites) 18.14 um2 (two cells
                                                                                of 2.40 by 3.78 um)
evaluation, clock or validity to    259 ps (CLK to S_T),  203 ps (A_V to S_T),  120 ps (AND2 A to X),
output, rise                        264 ps (CLK to S_F)   198 ps (A_V to S_F)   112 ps (OR2 A to X)
precharge, fall                     138 ps, 140 ps        234 ps, 230 ps        106 ps, 142 ps
data rail to output, rise           216 to 256 ps         124 ps (A_T to S_F)
energy per cycle, own supply        55.0 fJ               168.6 fJ              16.2 fJ
energy per cycle, CLK pin           15.0 fJ
NSD, 16 events                      0.104 %               0.698 %               2.872 %
NED, 16 events                      0.285 %               2.486 %               8.223 %
=================================== ===================== ===================== =====================

Over the six corners the SABL cell's NSD is 0.071 % (fs_cold) to 0.177 % (fs_hot), against 0.670 to 0.715 % for the balanced NAND2 and 2.28 to 2.87 % for the WDDL pair. Over the paper's eight events it is 0.171 to 0.219 %, because B-first cycles cost a little more. Its clock energy depends more on the class (NSD 1.03 to 1.06 %), because the CLK pin's Miller charge follows which sense node falls. The cell is 2.8 times the WDDL pair's area and 1.7 times its delay (the mean of the four edges in the table, 200 ps against 120 ps), and draws 3.4 times its energy from its own supply (4.3 times with the CLK pin).

Layout
------

The cell is 10.08 um wide (21 sites). The nmos row holds, left to right, the S_F inverter, the strip n1 | d1 | x1 (MCN1, MAF), the strip x1 | n0 | VSS | n0 | d1 (MBT, the footer, MBF), the strip x1 | d2 | n2 (MAT, MCN2), the S_T inverter and the always-on device in a strip of its own. The pmos row holds the S_F inverter, MCP1, one strip of the keepers and the precharge pair (VDD | n1 | VDD | n2 | VDD), MCP2, the S_T inverter and a block of the four reset devices in two tiers. The sense amplifier and the output inverters are mirror images about the footer's VSS column at x = 3.84 um. The network is not symmetric, because d1 carries more devices than d2, and the reset devices and the always-on device lie at the right-hand end.

The balance of the cell rests on the couplings of n1 and n2, and not only on their totals. n0 falls when CLK rises and pulls down whichever sense node it couples to, and the node that stays high must then draw that charge back. n1 stays high only in class 11 and n2 in the other three, so any difference between the two couplings to n0 (or to CLK and x1) shows as a class-11 energy. Three measures hold the couplings level:

- The cross-coupling lanes of n1 and n2 cross at the centre line. Each sense node leaves its own column on the lower lane, over n0, and reaches the far gate on the upper lane, so n0 and CLK see both nodes alike. The footer's CLK contact sits between the two vias of the crossing.
- A stub of n0 on its lane mirrors the part of the lane that runs on to the reset block.
- A_T reaches MAT across the cell while A_F's gate is next to its pin, so A_F carries a Metal2 plate at the left-hand edge (drawn as obstruction in the LEF) that brings its wiring to that of A_T. The plate's height was set on the leakage bench at tt, where a plate reaching about 0.1 um higher or lower gave NSD 0.37 %.

Wiring capacitance of the mirror pairs, from the capacitors of the netlist that ``signoff extract`` writes, and the largest coupling differences that remain:

==== ========== ==== ==========
net  C (fF)     net  C (fF)
==== ========== ==== ==========
n1   5.130      n2   4.828
S_F  1.790      S_T  1.859
A_F  1.383      A_T  1.407
==== ========== ==== ==========

=================== ========== =================== ==========
coupling            C (fF)     mirror              C (fF)
=================== ========== =================== ==========
n1 to n0            0.597      n2 to n0            0.676
n1 to CLK           0.289      n2 to CLK           0.201
n1 to x1            0.260      n2 to x1            0.099
S_T to CLK          0.087      S_F to CLK          0.006
=================== ========== =================== ==========

On the first clean layout (same devices, lanes not crossed, no plate) n1 to n0 was 0.681 fF against 0.051 fF and A_T's wiring 1.38 fF against 0.64 fF, and the leakage bench read NSD 2.26 % at tt, with class 11 2.8 fJ above the others. Crossing the lanes and the plate took it to 0.092 % at tt and 0.079 % at ss in the bench alone, at 2.5 fJ more mean energy, and the longer pins of the committed layout read 0.104 % at tt. These were runs of the bench on the extracted cell while it was drawn, not kept in the project. The figures of the committed cell at every corner are under Area, delay and energy.

Timing
------

The Liberty files hold the arcs under the protocol. CLK arcs start with the data rails set and measure the rise in evaluation and the fall in precharge. Data arcs start with CLK at 1 and the other input's rail set, or unset for B_F, and measure the rise only, because a data rail never makes an output fall. Where several side states give the same arc, the slowest is kept. At tt, with an 80 ps input slew and 10 fF on the output, interpolated in the tables of the committed typical Liberty:

================ ======== ========
arc              rise     fall
================ ======== ========
CLK to S_T       259 ps   138 ps
CLK to S_F       264 ps   140 ps
A_T to S_T       217 ps
B_T to S_T       253 ps
A_F to S_F       221 ps
B_F to S_F       216 ps
B_T to S_F       256 ps
================ ======== ========

Input capacitance at tt (Liberty ``capacitance``): A_T 3.09 fF, A_F 3.25 fF, B_T 2.84 fF, B_F 2.80 fF and CLK 10.70 fF. On the first clean layout A_T read 3.06 fF and A_F 2.32 fF.

Open points
-----------

- The reset devices need time to pull the network up after CLK falls. The review measured 95 % of VDD up to 307 ps after CLK falls at ss on the schematic (row W5). The Liberty has no minimum pulse width for CLK, and no bench of ours checks one.
- The leakage bench runs the chain order only, in which the inputs arrive after CLK. With the data set during precharge the review measured NSD 0.018 to 0.098 % on the schematic without keepers (row W1).
