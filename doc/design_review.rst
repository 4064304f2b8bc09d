Design review
=============

The first plan was given to three reviewers who had no part in it, as recorded in the plan's design review. Each row below is one of their findings, in our words, with the fix that the plan took and the test or run that covers it here. Where that test or run does not exist yet, the row says so, and the part stands in ``signoff/pending``. Rows S1 and on come from our own reading of the plan, the specification and the pending list. Rows T1 to T5 come from the plan's review of the floorplan, delay and sample change, which one reviewer made. Rows U1 and U2 come from the plan's review of the budget, energy, balance and study changes, which one reviewer made. Row E1 comes from the review of commit c83344a. Rows F1 to F5 come from the design review of the redrawn JU_BSTTL_NAND2_X1, made before any drawing by one helper who had no part in the proposal and was given only the plan, the locked specification and the proposal with its schematic. It simulated the schematic in ngspice at the six corners with 30 mismatch samples, and its runs are not kept in the project. Rows G1 to G9 come from the two design reviews of the balance redesign of JU_BSTTL_NAND2_X1, each made before any drawing by one helper who had no part in the proposal and was given the plan, the locked limits and the proposal with its schematic. Each ran signoff's simulation mode on the proposed and the unchanged schematic (leakage at six corners, keeper and vmargin with 30 samples at six corners, delay at tt) and the leakage bench on the extracted cell with the change added to its netlist. Their runs are not kept in the project. Row U3 is the plan's. Rows V1 to V6 and W1 to W6 come from the two design reviews of JU_SABL_AND2_X1, made before it was drawn on its final schematic by two helpers who had no part in the proposals. The first was given the plan, the CHES paper and the proposed schematic with its function, the second the proposal to pull the network's nodes up in precharge with the leakage bench's figures. Both simulated the schematic in ngspice (domino and data-before-CLK orders, 30 mismatch samples at six corners for the decision, holds of up to 5 us at fs_hot and ss), and their runs are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - JU_BSTTL_NAND2_X1 in precharge (A_V = 0, B_V = 1, A_F = 1, B_T = 1) holds S_T = 0, while a plain S_T = !(A & B) says 1, so the logic check fails. The plain function also hides the arc A_T to S_T.
     - Each output is its own pull-down network ANDed with A_V & B_V (SABL with CLK), positive unate in every pin, with ``precharge`` and ``legal`` keys in the signoff configuration. Verilog and Liberty use the same expressions.
     - signoff's logic check on JU_BSTTL_NAND2_X1 at all six corners, with its ``precharge`` and ``legal`` keys, and its liberty and arcs checks at tt and ss on the characterised Liberty (``.ci/run``). The other precharge cells are not built yet.
   * - R2
     - high
     - The WDDL netlist maps XOR to ``sg13g2_a22o_1``, which the kit does not have.
     - Every WDDL rail is built from ``sg13g2_and2_1`` and ``sg13g2_or2_1``. A test checks every written cell name against the kit's LEF.
     - Not built yet. The expansion test and the Icarus run of the WDDL block come with the synthesis study.
   * - R3
     - medium
     - OR2 mapped on the NAND2 cell with input and output rails swapped is a NOR2.
     - One mapping table with NAND2, AND2, OR2, NOR2 and NOT, and a truth-table test of all four gates.
     - Not built yet. Mapping test and Icarus run of keysub4, with the synthesis study.
   * - R4
     - medium
     - The traces (2,0), (-2,0), (0,1), (0,-1) give 1.5 bits on the first PCA direction, not 2.
     - Mutual information is reported on the first direction and on K - 1 directions. This case is a test with 1.5 and 2 bits.
     - Not built yet. Leakage study unit tests.
   * - R5
     - medium
     - SABL without the always-on NMOS and footer keeps a class-dependent inner node charge, and fights the precharge when CLK = 0.
     - JU_SABL_AND2_X1 has the always-on NMOS between the DPDN outputs and an NMOS footer on CLK.
     - The leakage bench prints the NSD of JU_SABL_AND2_X1 at every corner, and signoff runs its logic check (rows V1, V3 and W1).
   * - R6
     - high
     - The keeper was checked only at ss 125 C, while the stack-to-keeper and precharge-to-keeper ratios are lowest at the cold skewed corners.
     - Spec rows ``keeper_write`` and ``keeper_release`` at sf and fs, 1.08 V, -40 C and 125 C, with mismatch samples.
     - The keeper bench (``jutrack.benches.keeper``) in signoff's spec check, 30 mismatch samples at each of the six corners of the locked rows (``.ci/run``). On the redrawn cell write is at most 96.3 ps and release at most 87.9 ps, both at ss.
   * - R7
     - medium
     - A spacing 0.01 um under the rule in the lclayout technology file changes no gap on the routing grid, so the planted fault is not caught.
     - The fault sets a spacing under the gap that the grid produces, its build checks that lclayout made a different cell, and the fallback runs only when lclayout reports no solution.
     - Not built yet. The ``[[fault]]`` entry comes with the lclayout cells.
   * - R8
     - medium
     - vmargin had no load condition, no ff corner and no block check.
     - vmargin runs with S_T and S_F at the largest table load and S_V at the smallest, at every corner and over mismatch. Liberty's max_capacitance of S_T and S_F is that load. A post-route check reads the SPEF (see S1).
     - The vmargin bench with S_T and S_F at 52 fF and S_V at 1 fF, and the own row ``vmargin_load_bsttl_nand2`` that holds 52 fF above four of the largest data input capacitance plus 10 fF. signoff runs it with 30 mismatch samples at each of the six corners. The Liberty files set max_capacitance of S_T and S_F to the same 52 fF. The ff corner and the post-route check are not built yet.
   * - R9
     - medium
     - A single NAND2 making V for both the footer and S_V delays evaluation as much as S_V.
     - S_V comes from its own NAND2 and inverter on A_V and B_V.
     - LVS of JU_BSTTL_NAND2_X1 against its schematic, which has the separate branch, and the vmargin bench at all six corners (``.ci/run``).
   * - R10
     - high
     - About 760 characterisation decks at two corners take about 52 minutes on two cores.
     - A pilot times one BSTTL deck, and ``doc/budget.rst`` is written from measured seconds. One deck measures every arc of its event. CI prints each step's time.
     - The pilot and the step times in ``doc/budget.rst`` (the whole CI at 39 to 42 minutes on two cores, from two clean runs), and the step times that ``.ci/run`` prints.
   * - R11
     - high
     - The full synthesis study takes about 27 CPU minutes for the jutrack block alone.
     - CI runs two key classes. The full study is its own make target with a short report.
     - Not built yet. Study make target and recompute test.
   * - R12
     - medium
     - Guard strips placed off the rails use most of the extra height and make the BSTTL NAND2 28 to 34 sites wide.
     - The ptap1 and ntap1 strips lie under the rails, centred on the cell edges and shared with the next row.
     - signoff's drc and abutment on JU_TAP, JU_INV_X1 and JU_BSTTL_NAND2_X1 (``.ci/run``), and ``tests/test_template.py`` for the rule values behind the strips. The strips are under the rails, but the redrawn BSTTL NAND2 is 52 sites (125.80 um2, 6.9 times the WDDL pair), wider than the failing case, because of the stack, footer and load that the keeper and vmargin rows need (F3).
   * - R13
     - low
     - The energy window was not defined, and the capacitor fault shows only in the recharge of n1.
     - An event is one cycle, the evaluation and the precharge that follows it.
     - ``jutrack.leakage`` integrates the gate's VDD current over each 3 ns cycle, so the recharge in precharge is inside the event. ``tests/test_leakage.py`` checks the energy of an event on the kit's extracted AND2 against C VDD^2 of a 100 fF load. The capacitor fault is row U1.
   * - S1
     - medium
     - An XOR2 driving four NAND2 inputs can carry more load than the XOR2's largest table load, where vmargin was never simulated, and a margin of 25 ps at ss is about 15 ps at tt if ss is 1.7 times slower. A post-route check at ss alone passes such a net.
     - The post-route check runs at every Liberty corner, and fails any net whose load is above its driver's max_capacitance. The rule is written into the synthesis study's description in ``doc/studies.rst``.
     - Not built yet. It stands in ``signoff/pending`` as ``plan:study:postroute_vmargin``, and nothing has been simulated for it.
   * - S2
     - medium
     - The pending list held the row ``plan:spec:corner_samples`` with a ``tool:`` reason, saying that signoff ran the mismatch samples of the vmargin and keeper rows at tt only. The locked rows named no corners then, and signoff samples a row at every corner that the row lists. The change of the locked rows reports a trial row with 3 samples at tt and ss that gave 18 keeper values, the worst at ss, sample 1. We did not run that trial. Here the six-corner rows gave values at every corner. The fault was in our reading of the rows, not in signoff.
     - The locked vmargin, keeper_write and keeper_release rows list all six corners. The ``tool:`` row, the ``own:corners`` rows and ``jutrack.benches.corners`` with its make target and CI step are removed.
     - signoff's spec check in ``.ci/run``, which prints the vmargin and keeper values of 30 samples at each of the six corners. ``signoff/pending`` holds no ``own:corners`` row.
   * - T2
     - medium
     - A chain of triple-track cells moves at the pace of S_V. The data path could meet its bound while the chain stays many times slower than the WDDL pair, because the S_V path was only a stretch row.
     - ``delay_validity_bsttl_nand2`` binds, at 3.6 times the pair, the data bound with 30 % for the margin that vmargin needs.
     - ``jutrack.benches.delay`` in signoff's spec check at tt, with ``tests/test_delay.py`` (stub chains against RC hand values, the worst output picked in both orders, missing measurements and a garbled netlist). The data row is met at 2.764 on the redrawn cell and at 2.744 after the balance redesign. The S_V row was missed at 3.616 and is met at 3.579 since balance attempt 4 (datasheet, Balance).
   * - T3
     - medium
     - Where one input event switches two outputs, the smaller of two groups that sum to the event energy is at most half of it, while signoff's energy item wants each group within a factor of 1.35 of the whole event. The split items can never pass.
     - The groups of the outputs that switch together carry equal shares of the event energy. ``[models] differs`` is not used, because it would drop the energy comparison for every cell. The finding itself did not hold, because signoff takes half of an event that switches two outputs (row E1).
     - ``tests/test_energy.py``: the shares of a validity event against a second ngspice run of the supply energy, separately for evaluation and precharge, and a single-output data event against the same run, each within 5 %. signoff 1.6c passed the split items at tt and ss. At tt the S_T group from A_V is 50.4 fJ, and signoff printed 101.2 fJ for the whole event and judged a pass. In probe configurations with that group scaled by 0.25 and by 4, the item failed. On the redrawn cell the S_T and S_F items still pass. The S_V item that failed is row E1.
   * - U1
     - high
     - Only class 11 discharges n1, so a 1 fF capacitor there adds 1.44 fJ to four of the 16 events. A redesigned cell that passes ``nsd_bsttl_nand2`` with class 11 at 149.4 fJ and the other classes at 150.2 fJ goes from NSD 0.231 % to 0.184 % with the capacitor, so the fault lowers NSD and is never caught. Adding E to one class lowers sigma whenever that class lies more than 0.375 E below the mean.
     - The capacitor is 2 fF. A cell that passes the row cannot have class 11 that far below the mean, and the added 2.9 fJ alone gives a sigma of about 1.2 fJ, so the copy fails the row. The report gives the NSD with the capacitor on n1 and on n2.
     - Not caught yet, because the clean cell misses ``nsd_bsttl_nand2`` (0.461 at tt) and a fault can only be caught on a row that passes. The layout patch and its ``[[fault]]`` entry stand in ``signoff/pending``. With 2 fF added to the extracted netlist the leakage bench gave NSD 1.352 % on n1 and 1.673 % on n2 at tt, against 1.324 % clean (``doc/studies/leakage.rst``).
   * - U3
     - medium
     - In a chain V falls before the data rails, so in class 11 the pair (A_T, B_T) is still open when precharge starts. A reset device from n0 to VSS on !V then joins the precharge pmos to VSS through that pair, holds n1 below its inverter's threshold until the inputs fall, and draws a crowbar current that NSD hides, because it is the same in every class.
     - The reset level must be one that the open pair cannot short, or the reset must wait for every input rail to be 0. keeper_release and the characteriser's precharge decks drop V while a pair is open. The leakage report prints mean energy beside NSD.
     - The committed cell has no reset device (rows G1 and G6). keeper_release drops V 0.2 ns before the data rails of the open pair, and every validity event of the characteriser drops V with its data rails still set. The review of attempt 2 measured n2 crossing its threshold 44 to 53 ps after V fell at tt with the always-on device, against 45 to 53 ps without it. ``doc/studies/leakage.rst`` gives the mean energy of every cell beside NSD and NED.
   * - G1
     - high
     - Attempt 1, a pmos of 1.90 um from n0 to VDD on V, leaves n0 high at the start of every evaluation, which the footer must discharge first. On the schematic vmargin_bsttl_nand2 fell to 5.46 ps at fs_cold (sample 23), keeper_write rose to 104.27 ps at ss (22 of 30 samples over 100 ps) and delay_bsttl_nand2 rose by 0.17, which on the layout's 2.764 would miss 2.78.
     - The n0 pull-up was not drawn. Our nominal probes of 0.3, 0.6 and 1.0 um on the extracted cell gave delay ratios of 2.863 to 2.888 and keeper writes of 101.9 to 103.8 ps at ss, so no width keeps those rows.
     - The probes of attempt 1 in the datasheet's Balance section.
   * - G2
     - high
     - Attempt 1 still missed all three leakage rows. The extracted estimate gave nsd_bsttl_nand2 0.210 to 0.259, ned_bsttl_nand2 0.290 to 0.331 and nsd_bsttl_sttl 0.835 at ss, at 12 to 13 % more energy.
     - As G1.
     - As G1.
   * - G3
     - medium
     - Attempt 1 raised the largest data input capacitance by 0.35 fF on the schematic, which four data loads take out of the 1.34 fF of room of vmargin_load_bsttl_nand2.
     - As G1.
     - As G1.
   * - G4
     - high
     - Attempt 2, one footer finger turned into an always-on nmos (1.00/1.00 um, gate at VDD), still missed nsd_bsttl_nand2 and ned_bsttl_nand2 at every corner (0.273 to 0.351 and 0.388 to 0.447 on the extracted estimate) and nsd_bsttl_sttl at ss (0.947).
     - Not drawn. Attempt 3 changes only the order of the gates within the pairs, chosen with the leakage bench on the extracted cell.
     - signoff's spec check of attempt 3, in the datasheet's Balance section.
   * - G5
     - medium
     - The always-on device conducts whenever the data rails are set while V is still low, which is the start of every evaluation: about 70 uA at tt and 35 uA at ss, through the precharge pmos and the open pair. A stage that waits with its data set draws it statically, and no Liberty leakage state records it. Most of the 6.4 % of added energy is this current.
     - As G4. The committed cell has no always-on device.
     - As G4.
   * - G6
     - high
     - With the always-on device the characteriser's leakage window before a rising validity input holds the crowbar current, so the rising groups would lose about 0.13 pJ and the falling groups gain about as much.
     - As G5.
     - As G4.
   * - G7
     - medium
     - The locked rows judge the 16 history events, which all have A first. With attempt 2, NSD over the paper's eight events (both orders) moved only from 1.92 to 1.88 %, because classes 00 and 01 with B first cost about 5 fJ more than 10 and 11.
     - The leakage study prints NSD and NED over the paper's eight events beside the rows, and the datasheet gives them for every attempt.
     - ``doc/studies/leakage.rst`` and the datasheet's Balance section.
   * - G8
     - medium
     - A 1.00 um long gate at the rightmost footer position breaks the mirror symmetry of the stack about its centre column and adds about two sites.
     - As G4. Attempt 3 keeps the strip, its columns and its wiring, and changes which level each pair gate is taken to.
     - signoff's drc, lvs and ``balance_n1_n2`` on attempt 3.
   * - G9
     - low
     - The unchanged schematic already misses vmargin_bsttl_nand2 (18.92 ps at fs_cold sample 20) while the layout passes, so schematic figures are only compared with each other.
     - The attempts are judged on the extracted cell.
     - signoff's spec check on the extracted cell.
   * - U2
     - high
     - The budget of 100 CPU minutes came to 63 to 70 minutes on two cores with the measured spread between runs. It counted the single-core steps at half their time, had no line for the leakage, delay and hold rows or the fault re-simulation, and ran the leakage study twice. One keysub4 cycle of 31 cells costs about 7.4 CPU minutes at the vmargin bench's rate.
     - 80 CPU minutes in parallel and 8 minutes on one core, with a quarter for the spread, give 60 minutes on two cores. Every unit and step has a line, the leakage bench runs once inside signoff, and one block cycle is measured before the CI part of the synthesis study is sized.
     - ``doc/budget.rst`` holds the cost of every unit measured on this build, with the run named, and the projection of the first release, which is 1.7 times the budget. ``.ci/run`` prints the wall time and CPU seconds of every step. The keeper and vmargin benches simulate only what their run's rows read, and ``tests/test_benches.py`` compares each with the run it replaces. The characteriser runs the unmeasured steps of an event once and hands their node voltages to one session of all five slews, and ``tests/test_char.py`` compares that with the whole protocol in one transient. The characterisation (3.1 times its unit budget), the vmargin bench with every triple-track cell (about twice) and the leakage bench (1.6 times) are not within budget, with the measurements in ``doc/budget.rst``. The block cycle is not built yet.
   * - E1
     - medium
     - signoff's energy item on S_V from B_V of JU_BSTTL_NAND2_X1 failed at 74.42 fJ against events of 105.8 to 152.3 fJ, and ``signoff/pending`` blamed signoff with a ``tool:`` row. The review of c83344a reported probes showing that signoff halves an event that switches two outputs, as our split does (we did not repeat them): S_T's group from A_V passed at 73.25 fJ against a 148.6 fJ event, still passed with S_V's groups from A_V scaled to 1 % in a copy of the typical Liberty, and failed with its own group halved to 36.63 fJ. The miss was the side state with both rails of the other pair at 0, which ``legal`` allows. S_V switches alone there (105.8 fJ), while a group without ``when`` booked half of the events in which a data output switches too.
     - The characteriser adds a validity event for each validity input with no data rail set, and S_V's ``internal_power`` groups from A_V and B_V carry ``when`` conditions. Where a data output switches with S_V (``(A_T | A_F) & (B_T | B_F)`` for the balanced cell, ``A_F | B_F | A_T & B_T`` for STTL, with the other validity input at 1) the group carries half of the event, and elsewhere the whole. The same holds for JU_STTL_NAND2_X1. The ``tool:`` row is removed.
     - signoff's arcs check on both NAND2 cells at tt and ss, where every energy item passes (``signoff run signoff/jutrack.toml --only arcs,liberty`` in the working copy of this change: S_V of the balanced cell 105.7 fJ against 106 fJ at tt with S_V alone, 58.71 fJ against 118.9 fJ at ss with a data output). ``tests/test_energy.py`` compares every S_V group of both cells from A_V and B_V with a second ngspice run of each side state that its condition covers, evaluation and precharge apart, within 5 % at one grid point. The same groups with their conditions swapped fail on every side state, and over the nine legal data states the conditions agree with the outputs that switch.
   * - T4
     - low
     - At the chain's slew and load the rise and fall delays of ``sg13g2_and2_1`` differ by less than 20 %, so a 15 % check on and2_1 cannot catch a swapped edge.
     - The one-point check uses both edges of ``sg13g2_or2_1``, which differ by about 50 % there, and the sign of rise minus fall must match the kit's typical Liberty.
     - ``tests/test_delay.py``, the or2_1 rise and fall of the delay bench against the kit's typical Liberty at the chain's slew and load, within 15 %, with the sign of rise minus fall. The BSTTL evaluation and precharge delays are compared with our tt Liberty in the same way.
   * - T1
     - high
     - ``vmargin_load_bsttl_nand2`` had 2.99 fF of room at fs_hot, so A_T's input capacitance could grow by only 0.75 fF. Three times the stack width needs a load that doubles what vmargin and the delay chain carry.
     - Stack, footer, forward inverter and max_capacitance are sized as one set, and n2's own capacitance is cut first. The forward inverter went from 1.50/2.25 um to 1.00/1.90 um with a pmos keeper only, n2's wiring from 4.33 to 3.36 fF, and then the stack to 1.00 um and the footer to 6.00 um. The load row now takes the largest of the four data inputs (see F5), and max_capacitance rose from 32 to 52 fF with the forward pmos sized for it.
     - signoff's spec check of the load row, vmargin at 52 fF and both delay rows, with the committed cell's figures in ``doc/cells/JU_BSTTL_NAND2_X1.rst``. ``tests/test_benches.py`` checks that the table's largest load is the vmargin load.
   * - T5
     - medium
     - Shorter n1 and n2 wiring raises the percentage mismatch of an equal or smaller absolute difference, so a percentage bound rewards long wiring.
     - The capacitance table reports the absolute difference in fF beside each node, and two own spec rows bound it at the first layout's 0.313 fF (n1, n2) and 0.030 fF (S_T, S_F).
     - ``jutrack.benches.balance`` in signoff's spec check (``balance_n1_n2`` and ``balance_s_t_s_f``), with ``tests/test_balance.py`` (a hand case, both orders, a missing net and a garbled netlist). The redrawn cell gives 0.0042 fF and 0.0283 fF.
   * - F1
     - high
     - vmargin rested on the capacitance of the slow node sc0, which the schematic did not set. Splitting the first output inverter's nmos into the two fingers that the floorplan needed lowered vmargin at fs_cold from 64.0 to 49.9 ps, and with every finger count of the floorplan 6 of 30 samples fell below 20 ps (8.3 ps at worst). Each fF on sc0 moved vmargin by about 34 ps.
     - sc0 carries a gate capacitor of its own (nmos 1.00/0.50 um with source and drain at VSS), the slow pmos is 0.95/0.36 um instead of 0.30/0.30 um, and the sizes were set on the extracted layout, not on a schematic with lumped wiring.
     - signoff's vmargin row with 30 samples at six corners on the extracted cell: 25.2 ps at worst (fs_cold sample 30) on the redrawn cell, and 29.5 ps (fs_cold sample 9) after the balance redesign, with the slow pmos at 0.35 um.
   * - F2
     - high
     - keeper_write at ss missed by one sample (101.4 ps, seed 29), and on n1, which the row does not measure, 5 of 30 samples exceeded 100 ps.
     - The footer went from 4.00 to 6.00 um (six fingers, because a wider finger would step the Activ next to a pair gate under Gat.d), and n1 and n2 carry the same wiring.
     - signoff's keeper_write row: 96.3 ps at worst (ss sample 14). n1 is not measured by a row; its wiring equals n2's within 0.006 fF (``balance_n1_n2``), and its stack and latch are the mirror image of n2's.
   * - F3
     - high
     - The validation track needs 11 to 15 gate columns, and the V inverter's pmos and the 2.0 um output inverter pmos do not fit the pmos band. The cell comes to 36 to 40 sites, 1.48 to 1.65 times the area goal.
     - The width is now worked out from the drawn layout. The output branch shares its strips (five strips instead of eight), the input pins sit over the V inverter, and every pmos over a Metal1 level is at most 0.95 um tall. The drawn cell is 52 sites, because the data inputs came to 10.2 fF and the 52 fF load that follows needs the wider forward pmos and a slower S_V branch.
     - signoff's goal row, 125.80 um2 against 58.8 um2, in ``signoff/pending`` with the three attempts in ``doc/cells/JU_BSTTL_NAND2_X1.rst``.
   * - F4
     - medium
     - ``delay_validity_bsttl_nand2`` had no margin, 3.59 against 3.6, and 0.25 fF of wire on each node of the S_V branch took it to 3.70.
     - The reference is the pair's delay in the same run, as the row defines. The slow pmos of the output branch was set on the extracted cell so that vmargin keeps its 30 samples above 20 ps at fs_cold. The 3.5 that the review asked for was not reached, because every ps taken off the S_V rise comes off that margin.
     - signoff's delay row at tt: 3.616, missed after three attempts of the redraw, then met at 3.579 by balance attempt 4, whose gate order had left vmargin 8 ps more room (vmargin 29.5 ps at worst, fs_cold sample 9).
   * - F5
     - medium
     - 36 fF missed the max_capacitance rule in the data-arc state: C(A_T) was 6.51 fF at tt and C(B_T) 6.75 fF at fs_cold on the schematic.
     - ``jutrack.benches.vmargin`` measures all four data inputs, each on a rise in precharge and on one in evaluation with the B rails 0.3 ns after the A rails, and the load row takes the largest. On the extracted cell of the redraw that was 10.17 fF, mostly the coupling between the level buses, so max_capacitance is 52 fF. The level buses are drawn 0.16 um wide to cut that coupling.
     - signoff's load row (its room in the datasheet's Loads and thresholds), ``tests/test_benches.py`` (every data input measured in both states, the largest charge picked in both orders, a missing charge fails).
   * - V1
     - high
     - With A_F = 1, B_T = B_F = 0 and CLK = 1 (legal, the later input not yet arrived) the fully connected network opens no path, so S_F stays at 0, while the plan's table gives S_F = CLK & (A_F | B_F) = 1. signoff's logic check would fail there, and the arcs check would look for an A_F to S_F arc with B unset. No nmos network has both that function and one path in class (A_F, B_F).
     - The Liberty and Verilog functions are the network's own, S_F = CLK & (B_F | A_F & B_T), which equals the table's whenever both inputs are set (the rule of row R1). The datasheet states the difference.
     - signoff's logic, liberty and arcs checks on JU_SABL_AND2_X1 at tt and ss, ``tests/test_char.py`` (half-set inputs leave S_F at 0).
   * - V2
     - medium
     - B_F alone decides the cell, so in the domino order with B first S_F rises about 180 ps before A arrives in both B_F classes.
     - The datasheet says that B should be the later input. The leakage bench runs both input orders.
     - The leakage bench's B-first events. No row bounds the early decision.
   * - V3
     - high
     - The inner nodes x1 and n0 charge in precharge through paths that depend on the class until the inputs fall, so classes with B_F draw about 1.5 fJ more (NSD about 1.9 % at tt in the domino order, 2.1 % in the leakage bench).
     - pmos of 0.15/0.13 um on CLK from the network's nodes to VDD (see W1), so every node is at VDD after each precharge and at 0 after each evaluation.
     - The leakage bench on the extracted cell at six corners (NSD and NED of JU_SABL_AND2_X1 in ``doc/studies/leakage.rst``).
   * - V4
     - high
     - With CLK high and B not yet arrived, both sense nodes float, and at fs_hot leakage pulls them down until the amplifier fires alone, or decides wrongly when B arrives. The review saw it between 1.4 and 2 us. Our hold bench at fs_hot without keepers decided class (A_T, B_F) wrongly after 1 us.
     - Keepers of 0.15 um from VDD to n1 and n2, gated by S_F and S_T. At L = 0.50 um they took the leakage bench's NSD at tt from 0.07 % to 0.31 %, because they fight the winning side for a time that depends on the class. At 1.00 um it was 0.17 %, at 2.00 um 0.05 %, and 1.00 um was drawn as a compromise with the cell's width.
     - The own row ``sabl_hold`` (1 us of CLK high with only A set) at ss, sf_hot and fs_hot.
   * - V5
     - low
     - The decision row with the data set before CLK cannot fail: the losing output peaked at 0.37 % of VDD over six corners and 30 samples.
     - The row stays as the issue states it. The bench also prints the droop of the losing sense node, and the hold row adds the late input.
     - ``decision.sabl_and2_sense_droop_pct`` in every run of the decision bench, and ``sabl_hold``.
   * - V6
     - low
     - The single-device B_F path is 20 ps faster than the series pair. A narrower MBF would balance the paths.
     - Not taken. MBF at 0.50 um raised the leakage bench's NSD at tt from 0.17 % to 1.48 %.
     - A probe of the leakage bench on the schematic, not kept in the project.
   * - W1
     - high
     - With the reset on x1 and n0 only, d1 and d2 charge through nmos to about VDD - Vt. When the data is set in precharge, before CLK rises, their levels depend on the class, and NSD came back to about 1 % at every corner.
     - All four network nodes (d1, d2, x1, n0) are pulled up, each by 0.15/0.13 um on CLK, the same CLK load as two 0.30 um devices.
     - The leakage bench in the chain order. The data-before-CLK order was run only in the review (NSD 0.018 to 0.098 % without keepers).
   * - W2
     - medium
     - Row R5 names SABL NSD in the leakage study, but no row bounds it.
     - Not taken as a row. The leakage report prints NSD and NED of JU_SABL_AND2_X1 at every corner, beside the mean energy.
     - ``doc/studies/leakage.rst``.
   * - W3
     - medium
     - The leakage bench counts the gate's own supply only, and the energy that the CLK pin draws from the clock driver (9 to 13 fJ at tt) is left out.
     - The gut's CLK is on a branch of its own, and the report prints its energy per cycle (the charge into the pin while CLK is high, at VDD) and its NSD.
     - ``tests/test_leakage.py`` (10 fF on the CLK pin adds C VDD^2 to every cycle's clock energy).
   * - W4
     - low
     - The reset devices slow CLK to the outputs by about 15 %.
     - Characterised on the extracted cell.
     - signoff's arcs check.
   * - W5
     - low
     - The pulled-up nodes reach 95 % of VDD up to 307 ps after CLK falls at ss, so a shorter precharge brings back data-dependent charge.
     - Not built. The Liberty has no minimum pulse width for CLK, and the datasheet states the figure as the review's.
     - None in the project.
   * - W6
     - low
     - The output peak hides the margin of the decision, because the losing sense node droops 14 to 22 % of VDD.
     - The decision bench prints the droop of the losing sense node beside the output peak.
     - ``tests/test_decision.py`` (the droop of a stand-in whose sense nodes are the outputs' complements).
