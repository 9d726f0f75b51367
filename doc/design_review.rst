Design review
=============

The review's findings are listed with the part whose test covers each.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - 1
     - EH.GS could not pair complement nodes of copy A with those of copy B, so two copies flipped by one strike passed.
     - serious
     - A group is a list of members and only nets of different members are paired, with one member per copy derived from ``copies``.
     - EH.GS case layouts and the clean DMR and TMR cells. Done for the cases in issue 8: in ``tests/test_decks_nets.py`` a_sb and b_sb 0.51 um apart and a_m 1.50 um from b_s give EH.GS lines naming them, and two nets of one copy side by side give none. The clean DMR and TMR cells wait for those cells. Open, row ``esthold_dmrff_1:cell``.
   * - 2
     - A strike 0.30 ns after a data edge at the slow corner closed the DMR latch on the old value and counted as a quiet error.
     - serious
     - The quiet part starts 1.0 ns after the edge and the bench stops if the fault-free cell settles later.
     - Slow-corner strike case and ``dmr_quiet_errors`` at both corners, with the upset benches and the DMR bench. Open.
   * - 3
     - The benches and the characteriser needed about 6 hours on 2 cores.
     - serious
     - One deck holds an instance per strike or table point and every stage is budgeted in device-nanoseconds.
     - Budget unit test and a 2-core ``.ci/run`` within 60 minutes, with the characteriser and CI budget. Open.
   * - 4
     - The DMR cell built from kit-style blocks came to 147 to 156 um2 against its 140 um2 goal.
     - serious
     - The cell follows the thesis's circuit with reset and at most 96 transistors, after findings 15 and 20. Its columns run tap, copy A, tap, shared logic, tap, copy B, tap, and series nodes may stay uncontacted.
     - Stick width unit test and the ``goals`` check, with the DMR cell. Open.
   * - 5
     - The DICE latch was judged while transparent, so even a plain latch passed.
     - serious
     - A latch is struck only while it holds and judged 100 ps before it opens.
     - Unhardened latch case against the DICE latch. Done in issue 7 on the schematic: ``tests/cases/seu/latch_plain.cdl`` gives quiet errors above 0 and ``esthold_dicelat_1`` gives 0 at both corners (``doc/seu/benches.md``). The extracted latch waits for its layout, row ``plan:esthold_dicelat_1``.
   * - 6
     - The EH.PIN verdict depended on where the cell met the Metal2 track grid.
     - serious
     - EH.PIN judges every placement class and our pins are wide enough for all of them.
     - Narrow pin case, every Esthold cell and the kit's inverter count. Done in issue 8 with the EH.PIN deck (``tests/test_decks_pins.py``): a pin 0.25 um wide misses 192 of 224 classes and names the first, N x 1 y 0, the three built cells reach every class, and the kit's ``sg13g2_inv_1`` reaches 12 classes with A and 32 with Y.
   * - 7
     - EH.GR flagged correct PMOS diffusion near the VDD tap strip because the ring was grown and not shrunk.
     - minor
     - The tap region is closed before its holes are taken.
     - Gap and spacing cases. Done in issue 8 with the EH.GR deck (``tests/test_decks_ring.py``): a 0.60 um gap passes and a 0.61 um gap fails, both in a rail tap strip and at the NWell edge, and PMOS diffusion 0.235 um from the VDD tap strip passes.
   * - 8
     - One fault entry could not fail both ``dmr_quiet_errors`` and ``dmr_margin``.
     - minor
     - The delay cut is two named fault entries with the same patch.
     - ``signoff run --only faults`` with both entries caught, with the delay-cut faults. Open.
   * - 9
     - Q could glitch when the DMR latch reopened after a recovered upset.
     - minor
     - The thesis's enable was kept and any glitch went on the miss list. Finding 14 supersedes this fix.
     - Superseded by finding 14.
   * - 10
     - The critical-charge search printed numbers for nets that never flipped or were never written.
     - minor
     - Both ends run first, a lost fault-free value stops the bench and an unflipped net reads above 200 fC.
     - Never-flipping net case and a fault patch without the write cycle, with the upset benches. Open.

Second round
------------

Findings 11 to 15 are the five cases of issue 4 in order. The others come from running the stick planner over column orders and from a fresh reading of the changed plan. Findings 16 and 17 are built in issue 6. The parts that the other findings need are not built yet, so each stands as a ``review:`` row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - 11
     - One particle flips copy B and holds the latch node low while the comparator closes the latch, so Q stays wrong until the next edge. The shared logic was in no group, so EH.GS passed.
     - serious
     - The delay element, comparator, enable and output latch form a third member of the DMR group. Their drains keep 2.00 um from both copies.
     - EH.GS on the DMR cell with a shared-logic drain moved within 2.00 um of a copy, and a two-net strike of copy B and the latch node in the study, with the DMR cell, EH.GS and ``make study``. Open, row ``review:11``.
   * - 12
     - Two neighbouring DICE nodes struck through drains of opposite type both lose their drive, and the other two nodes then settle in the wrong state. Only {x1, x3} and {x2, x4} were grouped.
     - serious
     - A group names the drain types it pairs, and the DICE groups come from a two-node strike table. Our loop fails only for the PMOS drain of x(i) with the NMOS drain of x(i+1), so the four neighbouring groups are directed.
     - Pair table at both corners and EH.GS on a case with a directed pair 1.50 um apart. The pair table of ``esthold_dicelat_1`` finds the four directed neighbouring pairs at both corners and sets the groups (``doc/seu/esthold_dicelat_1_pairs.md``). In issue 8 EH.GS flags a directed pair {x1 p, x2 n} 1.50 um apart and leaves the reverse direction at 1.50 um unflagged (``tests/test_decks_nets.py``). Done.
   * - 13
     - The quiet bench struck storage nets only and left D undefined, so a strike on a clock net that opens two nodes never showed. Both strike times could also fall in one clock phase.
     - serious
     - The bench strikes every net of the extracted cell except supplies and inputs. D is held opposite to the stored value and one strike time falls in each clock phase.
     - A case latch whose half writes two nodes through one clock net gives quiet errors above 0. Done in issue 7 on the schematic with ``tests/cases/seu/dice_half_clock.cdl``. For a latch both strike times fall in the hold phase, as the Upset benches section says.
   * - 14
     - The thesis's enable reopens the latch while the delayed A is still wrong after a recovered upset. Every glitch was a pending row, so the list could never empty.
     - serious
     - The glitch must be 0 at both corners and over 30 mismatch samples, under spec row ``dmr_recovery_glitch``. This replaces the fix of finding 9.
     - Glitch bench of finding 19, with the DMR cell and its glitch bench. Open, rows ``review:14`` and ``esthold:spec:dmr_recovery_glitch``.
   * - 15
     - The DMR flip-flop replaces ``sg13g2_dfrbpq_1`` but had no reset. In a register reset at power-up its Q stays unknown until the first clock edge.
     - serious
     - Every copy of the DMR and TMR cells takes an active-low reset from ``RESET_B``, and the DMR cell is held to 96 transistors. The Verilog model and the Liberty include reset.
     - The logic check through reset and the recovery and removal arcs, with the DMR and TMR cells, their models and the characteriser. Open, row ``review:15``.
   * - 16
     - The planner found no route for the DICE latch in 442 column orders nor for two flip-flop copies in 544. It allowed one gate net per column, one straight Metal2 track per net and one poly contact height.
     - serious
     - Columns may split their gate, and nets are routed by negotiated congestion on poly, Metal1 and vertical Metal2. Poly contacts come at several heights and gates sit at the kit's contacted pitch.
     - Planning tests for a flip-flop with reset, the DICE core and two copies with tap columns, each held to its width, in ``tests/test_planning_cases.py``. The router of issue 6 drew both built cells, but none of the three cases routed. In issue 13 the flip-flop copy routes at 11.52 um (24 sites, against 28) with poly jogs between its pass and feedback columns, and the DICE core at 7.68 um. Each is drawn by the stick step and checked by every Esthold deck in the test. The two copies do not route up to 42.72 um, a strict xfail. Open, rows ``review:16`` and ``plan:case_two_copies``.
   * - 17
     - The flow routes Metal2 at an x pitch of 0.42 um and Metal1 at a y pitch of 0.48 um, not at the tech LEF's pitches. A pad placed for the site grid met a track at 1 of 7 x offsets, and y was never tested.
     - serious
     - The planner and EH.PIN read the platform's tracks. Every pin holds an on-track via at all 7 x and 8 y offsets in every orientation.
     - A 0.25 um case pin fails the access count and names its class (``tests/test_access.py``), and the planner stops a cell whose pin misses a class. Both built cells reach every class. Done in issue 6 for the planner and in issue 8 for the EH.PIN deck, whose 0.25 um case pin names its class and whose least count per pin equals the planner's on every built cell.
   * - 18
     - A 100 fC strike on the clock net of one DICE half overcomes the device that holds it and opens the access of x1 and x2 together. The latch then settles in the wrong state.
     - serious
     - No single net opens the access of two storage nodes. Each node has its own clock net or a series device gated from the other half's clock, and the clock nets enter the pair table.
     - The DICE quiet bench strikes every clock net, and a case latch with one clock net per half gives quiet errors above 0. Done in issue 7 on the schematic. Every miss of the case is on a half's clock net, and ``esthold_dicelat_1`` gives 0.
   * - 19
     - An enable that also compares the delayed A reopens the latch after a 50 ps transient on A, before the delayed transient arrives. The delayed transient then passes the open latch as a glitch of about 100 ps on Q.
     - serious
     - The enable closes as fast as the comparator allows and reopens only after longer than the delay element. The glitch bench adds a transient on A that flips nothing and holds D at the next edge equal to the stored value.
     - Glitch bench at both corners and 30 samples, and a case with the NOR enable in ``tests/cases/`` that shows a glitch above 0, with the DMR cell and its glitch bench. Open, row ``review:19``.
   * - 20
     - With one tap column on each side of the shared logic only, the outer side of each DMR copy had no tap column and its ring could not close. The cell of about 90 transistors comes to about 158 um2 with gaps and taps, over its 140 um2 goal.
     - serious
     - The columns run tap, copy A, tap, shared logic, tap, copy B, tap. The shared logic fills the member gaps where no drain diffusion needs the spacing, and the planning test holds the real width.
     - EH.GR passes on the clean DMR cell and fails with one tap column removed, and the ``goals`` check. In issue 8 EH.GR fails its own case with one tap column removed. In issue 13 the planner's tap column reaches its rail strips through its own active, with no contact, and leaves 0.48 um at the NWell edge, within the 0.60 um that EH.GR closes (``tests/test_plan.py``). The DMR cell is not built. Open, row ``review:20``.
   * - 21
     - Striking every net came to about 157,000 device-ns a corner for the DMR cell alone and about 1.9 million for all benches, against a budget of 450,000.
     - serious
     - A quiet run ends 1.5 ns after its strike, the glitch bench strikes only copy A's output node and the stretch rows take 4 strike times. The plan counts each figure, and an overrun is stated instead of dropping strikes.
     - Each bench prints its device-ns, a unit test holds them to the per-figure table, and a 2-core ``.ci/run`` prints its stage minutes, with the upset benches and CI. Open, row ``review:21``.
   * - 22
     - The run of the first-phase strike crosses the falling clock edge, and the local clock nets settle after the quiet part has begun. The settle check therefore stopped every flip-flop bench.
     - minor
     - Settling is measured after each clock edge and compared with the strike times placed after that edge.
     - The bench of the clean DMR cell runs at both corners without the settle error, with the DMR cell and its bench. Open, row ``review:22``.

Third round
-----------

The change of issue 7 (the access NMOS of the DICE latch on GATE itself, and a pair table over storage nodes and clock nets together) was read by one fresh reviewer with ngspice probes of its own. Both serious findings predate the change and hold for the latch with eight clock inverters too.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - 23
     - A strike on the NMOS drain of a data net that holds 0 drives it to about -0.6 V, and both access NMOS that it feeds conduct from the source side. One 200 fC strike on the shared ``data`` net upset the latch at both corners. The quiet bench struck a net only away from its value and the pair table left the data nets out.
     - serious
     - Each storage node has a data net of its own, in a chain of four inverters along the cell. The quiet bench strikes both drain types on every net, and the pair table takes the data nets as well.
     - The quiet bench on the schematic gives 0 at both corners with both drain types, and the pair table of 66 pairs finds no upset of a node with its own data net. Done in issue 7 on the schematic.
   * - 24
     - With one ``data_b`` inverter for x2 and x4, a falling D stalls ``data_b`` at 0.65 V while GATE is high, so the latch was not transparent.
     - serious
     - Own data nets halve each inverter's load.
     - ``tests/test_dicelat.py`` toggles D both ways with 50 ps and 500 ps edges at both corners, and the case ``tests/cases/seu/dice_shared_data.cdl`` fails it. The 30 mismatch samples at tt wait for the characteriser, row ``review:24``.
   * - 25
     - A 100 fC strike on the kit cell that drives GATE upsets the latch in 3 of 4 cases, and no bench strikes it.
     - minor
     - The datasheet states that a transient on GATE in the hold phase writes D, and a bench strikes a kit driver of GATE as the input benches of the C-elements do.
     - A GATE input-strike figure beside ``dicelat_quiet_errors`` at both corners. Open, row ``review:25``.
   * - 26
     - The budget rows count 14 pairs for the pair table and 14 nets for the quiet bench.
     - minor
     - The overrun is stated and no strike is dropped.
     - Each bench prints its device-ns and ``tests/test_seu.py`` holds them to the plan's rows, as a strict xfail while over. The quiet bench is within its row since the second change of issue 7 (13,746 device-ns). Open, row ``seu:pairs_budget``.
   * - 27
     - GATE loads the clock with about 6.7 fF against 3.2 fF for ``sg13g2_dlhq_1`` by the same measure.
     - minor
     - The second change of issue 7 drops the clock inverters, so GATE drives four access NMOS of 0.30 um only. The datasheet gives the GATE capacitance beside the kit cell's.
     - The characteriser's GATE capacitance at both corners against the kit Liberty. Open, row ``review:27``.

Fourth round
------------

The second change of issue 7 writes each node of the DICE latch through one NMOS on GATE, with no clock inverter and no clock net inside the cell (22 transistors), and draws the pair table from the storage nodes and the data nets. One fresh reviewer read it and ran about 45 ngspice decks of its own on the schematic at both corners. It found single-node strikes in the hold phase harmless (0 wrong outputs of 360 runs a corner, 10 to 500 fC, D opposite and equal), the write sound over 120 mismatch samples a corner, and GATE at 1.76 fF against 3.23 fF for ``sg13g2_dlhq_1``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - 28
     - A 100 fC strike on the NMOS drain of x1 from 650 to 150 ps before GATE falls, at tt with D held at 0, drags data_b1 low through the open access. data_b1 feeds the next inverter of the data chain, so x2, x3 and x4 are written the wrong way too and the latch closes on four wrong nodes. Six net, drain and value cases upset at tt and five at ss. The benches strike in the hold phase only, so ``dicelat_quiet_errors`` reads 0.
     - serious
     - No data net drives another: data_b1 and data_b3 from D, data2 and data4 each through an inverter of its own on D (26 transistors).
     - ``tests/test_dicelat.py`` strikes x1, x2, data_b1 and data2 at 0.6, 0.4 and 0.2 ns before GATE falls at both corners. The drawn latch fails it, a strict xfail. The case ``tests/cases/seu/dice_tree.cdl`` with the fix passes it and the transparency test. In issue 7 the planner did not route the fix in six column orders up to 19.2 um. In issue 13 the fix is the planning case ``case_dice_tree``, which routes at 20.64 um (78.0 um2, against 48 um2) in the latch's own order and in no narrower order of the study, a strict xfail. The drawn cell keeps the chain. Open, rows ``review:28`` and ``plan:case_dice_tree``.
   * - 29
     - The pair table strikes at 100 fC only. {data_b1, data_b3} and {data2, data4}, both NMOS drains, upset the latch from 140 to 160 fC and are in no group, so EH.GS would not check their distance. Two groups are in only because ss caught them at 100 fC.
     - serious
     - The pair table strikes at 1 pC as well, and a pair that upsets at either charge is a group.
     - The second table, ``doc/seu/esthold_dicelat_1_1000fc_pairs.md``, finds the 30 upsetting cases of the 100 fC table and 6 more, and the cell takes its 16 groups from both, the two data pairs among them. ``tests/test_seu.py`` joins the groups of two tables in both orders. The drawn latch keeps both data pairs 5.74 um apart. Done in issue 7.
   * - 30
     - At ss, the review's probes of the schematic gave D to Q of 398 and 498 ps against 283 and 250 ps for ``sg13g2_dlhq_1``, and setup of 370 and 380 ps against 60 and 150 ps, since x4 takes D through four inverters and an NMOS passes a weak high. The drawn latch's wiring capacitance makes its setup and D to Q larger, and its figures wait for the characteriser.
     - minor
     - The data tree of finding 28 gives 150 and 200 ps setup at ss. The datasheet gives setup and D to Q beside the kit cell's.
     - The characteriser's setup and D-to-Q arcs at both corners against the kit Liberty. Open, row ``review:30``.
   * - 31
     - The rule as first worded, that no net struck inside the cell opens an access, is false: a data net struck below VSS opens its own node's access. The plan's Cells and Netlist step still name clock nets, and its budget rows count 14 nets and 30 devices.
     - minor
     - No net inside the cell opens the access of two nodes, and a data net opens only its own node's. The plan's text and budget rows are counted again for the drawn cell.
     - This table and ``doc/seu/benches.md`` state the rule so. The plan is not ours to edit here. Open, row ``review:31``.

Fifth round
-----------

The shared review's third round read the plan after the DICE latch was drawn, with about 60 schematic decks of a 26-transistor latch of the reviewer's own. Its findings keep the shared numbers 32 to 36.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - 32
     - In hold every access gate is at 0 V, so a data net pulled up cannot reach its node. From 0.5 to 0.3 ns before GATE falls at ss, {data_b1 p, x3 p} upsets the latch through the open access, and so do 11 more pairs with a data net pulled up. None of them upsets in hold at 100 fC or 1 pC, so EH.GS would pass those drains side by side.
     - serious
     - Each node's data net and the inner nets of its data inverters join that node's member in every group the node is in, pairing any drain type. A pair table over the last 1.0 ns before GATE falls, with D at both values, confirms it.
     - A unit test reads the members from the built stick JSON, and the closing-window pair table in ``make study`` lists no upsetting pair outside a group, with the latch redrawn with a data inverter per node. Open, row ``review:32``.
   * - 33
     - 62 of the kit's 83 cells with gates have poly leaving the gate stripe within 0.18 um of their active, so EH.GATE over the whole routed block would stop on the kit's own cells.
     - serious
     - On the block EH.GATE runs per Esthold instance, as the other rules do. The rule is worded so that a contact pad widening the stripe on both sides is no bend, while a jog or a horizontal run within Gat_c of an active is.
     - The EH.GATE cases hold a symmetric pad that passes and a jog 0.17 um from an active that fails (``tests/test_decks_geometry.py``). The block check on a copy holding ``sg13g2_nand2_1`` waits for the routed block. Open for the block, row ``review:33``.
   * - 34
     - The binding bench rows add up to 779,000 device-ns, the DICE rows counted too few nets and devices, and the whole-cycle rows ran at both corners. At 3 ms per device-ns on 2 cores the benches take about 32 minutes against 8.
     - serious
     - The whole-cycle rows run at tt on 100 pairs, the DICE rows are counted again, and benches and the characteriser drop the step limit with a breakpoint at each strike. The benches get 12 minutes of the stage table.
     - Each bench prints its device-ns against the per-figure table, a 2-core ``.ci/run`` prints its stage minutes, and a test shows the same outcomes with and without the step limit on the bench's own cases. Open, row ``review:34``.
   * - 35
     - A 100 fC strike on Q itself leaves Q wrong for 375 to 395 ps at ss, fought only by the output driver, so the glitch row could not be met by either remedy the plan named.
     - minor
     - ``q_glitch_ps`` reads strikes on storage and data nets, and a strike on Q is reported apart as ``q_set_ps``.
     - The sizing note of the latch gives both figures at both corners, with the latch's edge and glitch figures. Open, row ``review:35``.
   * - 36
     - With D opposite, a data net at 1 sits beside a node at 0, so no strike on it opens the access. With D equal and the latch holding 0, a 100 fC strike on data_b1 pulls x1 down and Q is wrong for 220 ps at ss.
     - minor
     - The data nets are struck with D at both values, 48 more instance runs a corner.
     - The quiet bench's instance count and its cases with D equal in the unit tests, with the latch's edge and glitch figures. Open, row ``review:36``.
