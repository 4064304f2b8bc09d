Design review
=============

The first plan was given to three reviewers who had no part in it, as recorded in the plan's design review. Each row below is one of their findings, in our words, with the fix that the plan took and the test or run that covers it here. Where that test or run does not exist yet, the row says so, and the part stands in ``signoff/pending``. Rows S1 and on come from our own reading of the plan, the specification and the pending list. Rows T2 to T4 come from the plan's review of the floorplan, delay and sample change, which one reviewer made. Its rows T1 and T5 belong to the redrawn floorplan and are not taken up here yet.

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
     - Not built yet. SABL NSD in the leakage study and signoff's logic check.
   * - R6
     - high
     - The keeper was checked only at ss 125 C, while the stack-to-keeper and precharge-to-keeper ratios are lowest at the cold skewed corners.
     - Spec rows ``keeper_write`` and ``keeper_release`` at sf and fs, 1.08 V, -40 C and 125 C, with mismatch samples.
     - The keeper bench (``jutrack.benches.keeper``) in signoff's spec check, 30 mismatch samples at each of the six corners of the locked rows (``.ci/run``). Write and release are over 100 ps and stand in ``signoff/pending``.
   * - R7
     - medium
     - A spacing 0.01 um under the rule in the lclayout technology file changes no gap on the routing grid, so the planted fault is not caught.
     - The fault sets a spacing under the gap that the grid produces, its build checks that lclayout made a different cell, and the fallback runs only when lclayout reports no solution.
     - Not built yet. The ``[[fault]]`` entry comes with the lclayout cells.
   * - R8
     - medium
     - vmargin had no load condition, no ff corner and no block check.
     - vmargin runs with S_T and S_F at the largest table load and S_V at the smallest, at every corner and over mismatch. Liberty's max_capacitance of S_T and S_F is that load. A post-route check reads the SPEF (see S1).
     - The vmargin bench with S_T and S_F at 32 fF and S_V at 1 fF, and the own row ``vmargin_load_bsttl_nand2`` that holds 32 fF above four A_T input capacitances plus 10 fF. signoff runs it with 30 mismatch samples at each of the six corners. The Liberty files set max_capacitance of S_T and S_F to the same 32 fF. The ff corner and the post-route check are not built yet.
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
     - signoff's drc and abutment on JU_TAP, JU_INV_X1 and JU_BSTTL_NAND2_X1 (``.ci/run``), and ``tests/test_template.py`` for the rule values behind the strips. The strips are under the rails, but the BSTTL NAND2 layout is 54 sites (130.64 um2, 7.2 times the WDDL pair), wider than the failing case, because all its nmos devices lie in one row with long keepers and a long output branch. A denser layout is still open.
   * - R13
     - low
     - The energy window was not defined, and the capacitor fault shows only in the recharge of n1.
     - An event is one cycle, the evaluation and the precharge that follows it.
     - Not built yet. The capacitor fault and the energy hand check come with the leakage study.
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
     - ``jutrack.benches.delay`` in signoff's spec check at tt, with ``tests/test_delay.py`` (stub chains against RC hand values, the worst output picked in both orders, missing measurements and a garbled netlist). Both delay rows are unmet today and stand in ``signoff/pending`` with their values.
   * - T3
     - medium
     - Where one input event switches two outputs, the smaller of two groups that sum to the event energy is at most half of it, while signoff's energy item wants each group within a factor of 1.35 of the whole event. The split items can never pass.
     - The groups of the outputs that switch together carry equal shares of the event energy. An item that signoff fails for the split stands in ``signoff/pending`` with a ``tool:`` reason and holds the release. ``[models] differs`` is not used, because it would drop the energy comparison for every cell.
     - ``tests/test_energy.py``: the shares of a validity event against a second ngspice run of the supply energy, separately for evaluation and precharge, and a single-output data event against the same run, each within 5 %. signoff 1.6c passed the split items at tt and ss. At tt the S_T group from A_V is 50.4 fJ, and signoff printed 101.2 fJ for the whole event and judged a pass. In probe configurations with that group scaled by 0.25 and by 4, the item failed. So no item fails for the split, and no ``tool:`` row is written.
   * - T4
     - low
     - At the chain's slew and load the rise and fall delays of ``sg13g2_and2_1`` differ by less than 20 %, so a 15 % check on and2_1 cannot catch a swapped edge.
     - The one-point check uses both edges of ``sg13g2_or2_1``, which differ by about 50 % there, and the sign of rise minus fall must match the kit's typical Liberty.
     - ``tests/test_delay.py``, the or2_1 rise and fall of the delay bench against the kit's typical Liberty at the chain's slew and load, within 15 %, with the sign of rise minus fall. The BSTTL evaluation and precharge delays are compared with our tt Liberty in the same way.
