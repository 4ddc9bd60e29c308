Design review
=============

Before any design work the plan was read against the specification, the locked limits and the kit's models and Liberty files, and concrete cases were worked through it by hand. No circuit was simulated at that stage. The table keeps each finding with its failing case, the fix, and the test or run that covers it now. Findings 12 and 13 came from a second reading of the plan and were checked the same way. Findings 14 to 18 came from a reading of the plan's second revision (replica-timed latch, energy and run-cost targets, the drawn row and its configurations) against the circuits and benches as built and the sign-off tool's help and source. Findings 19 to 23 came from a reading of its third revision (search enable, global mask and match vector, the drawn periphery and the whole core) against the same material and the run folders of the whole run of commit 0360acd. Findings 24 to 28 came from a reading of its fourth revision (power at every corner, the clock timing table, run cost and the ternary variant) against the records of the whole run of commit 575ffcd, and finding 29 from a reading of the search modes as built, from their netlists, benches and the row_search waveform at ss. Findings 30 to 35 came from a reading of its fifth revision (the drawn macro at every corner, the whole row's energy against a NOR row, ternary words on the drawn periphery and run cost on 2 cores) against the records of the whole run of commit 94a6ed9, the Makefile and scripts/signoff_all.sh.

Status says what the runs of this revision show. "Open" means the test that covers the finding is not built yet, and the part that brings it is named. Each such part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 3 22 6 22 22 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - At the rising edge one precharge line falls while the far searchline is still high, so every mismatched pair's pFET fights a conducting stack and every matchline pFET fights an on discharge nFET (2 to 4 pJ a search). The energy table also lacked wire, latch glitch and short-circuit lines.
     - high
     - Two precharge lines in clk_phase. pre_pair_n falls after the replica searchline is low, and pre_ml_n falls after a three-stage pair-recovery delay. The energy table counts every line.
     - row_search prints the rising-edge gaps at every corner it runs, held by the project rows searchline_low_before_pair_precharge, pair_recovered_before_matchline_precharge and discharge_gate_low_before_matchline_precharge. macro_random_search prints power_mw with the core supply split by block.
     - Covered. See the results table in the README for the figures of the last run.
   * - 2
     - Cells started at their metastable point are only tipped by a write, so a write path too weak to flip a stored value still scores zero misses.
     - high
     - Every cell starts by .ic. Written words hold the complement of their first data, and one row is rewritten with its complement.
     - macro_write_search at every corner searches the old word (miss) and the new word (hit) after the rewrite. cell_write writes both values into cells that hold the opposite one.
     - Covered.
   * - 3
     - The output slot of a write cycle reports a hit, because the latch passes sixteen precharged matchlines during a write.
     - medium
     - sen travels down the controller's pipeline, and hit and addr are 0 in a write slot.
     - macro_write_search checks hit = 0 in every write slot, including the rewrite that follows a search that hit. The controller smoke test checks the same.
     - Covered by macro_write_search and by ctrl_bench, where every write slot must read hit = 0, including 192 writes right after a search that hit.
   * - 4
     - One stretched evaluate moves the latch-closing edge to 10 ns, and a matched row that starts from its operating point never recovers from a discharge.
     - medium
     - row_search runs three cycles: every row mismatched, a 100 MHz measured cycle, and a 10 ns evaluate for the droops.
     - row_search at ss_n40C_1v62 with 30 samples, and at ff_085C_1v98 and sf_085C_1v98.
     - Covered.
   * - 5
     - At the fast corner the controller's clock-to-output is about clk_phase's eval and wl_en fall time, so back-to-back writes can swing the bitlines while the last wordline is high.
     - medium
     - The controller flow holds its core-facing outputs to a minimum clock-to-output of clk_phase's fast fall time plus 100 ps. Until the flow exists, the d_cosim output delay is the kit's fast-corner dfrtp_1 clock-to-output.
     - macro_write_search writes complementary data to adjacent rows back to back (rows 8 and 9) at every corner. ctrl_flow's fast hold slack.
     - Covered. flow/cam_ctrl.sdc holds the core-facing outputs to 0.398 ns at least (eval's fall of 0.298 ns at ff_085C_1v98 in row_search plus 100 ps). The routed controller's shortest clock-to-output is 0.591 ns at the fast library, with hold slack 0.101 ns there, and that delay now sits in the d_cosim bridge (572 ps with the bridge's own ramps).
   * - 6
     - The skewed corners were named for the wrong devices and temperature. In this kit fs holds the slow nFET, and the kit's nFET is slower hot than cold at 1.62 V.
     - medium
     - Corners fs_085C_1v62 and sf_085C_1v98, and a cell_write bench.
     - cell_write at fs_085C_1v62 and ss_n40C_1v62, held by the project row write_min_wordline_pulse. The crossings outside CI are open.
     - Covered in CI. The crossing runs are open (crossings).
   * - 7
     - A one-edge reset lets a search from before it come out as a hit for a word not written since reset.
     - medium
     - Reset clears every pipeline register, the masked match vector and the sen pipe among them.
     - The controller smoke test runs write, search, a one-cycle reset, then expects hit = 0 for two cycles. The planted logic fault is open.
     - Covered by the smoke test and by ctrl_bench, where 19 one-cycle resets right after a hit must read hit = 0 afterwards. ctrl_reset also checks that reset clears hit, addr, sen and wen (project row controller_reset_clears).
   * - 8
     - If the .ic misses the storage nodes, unwritten cells start metastable and never match, so zero false hits proves nothing about the valid mask.
     - medium
     - cam_pair names its four storage nodes q0, qb0, q1 and qb1. macro_write_search prints how many unwritten-word searches saw their unmasked latch bit high.
     - The project row unwritten_raw_matches and a goal that holds it equal to unwritten_searches.
     - Covered. ctrl_bench also requires each of its 399 searches of an unwritten word's content to see the unmasked match bit high and still miss. The planted fault drop_valid_mask gives 287 failures in ctrl_bench.
   * - 9
     - At the fast corners the true droop is a few millivolts and coupling lifts the node above its precharged level, so start minus end comes out negative.
     - medium
     - Each droop is the greatest minus the least of the node over the stretched evaluate, and the bench lists both droops in as_printed.
     - row_search at ff_085C_1v98 and sf_085C_1v98.
     - Covered, and the figure is never negative. On the extracted row the lift above vdd is most of the figure. With the narrow matchline rail, the pair node line beside the ground rail, the matchline capacitor and the slower pair precharge edge, the whole run of commit 5780265 gave 88.4 mV on the pair node and 87.3 mV on the matchline at sf_085C_1v98, the worse corner.
   * - 10
     - The CPU budget left out the reruns and under-costed the macro runs.
     - high
     - Macro benches set minutes = 60, and the first macro run at ss_n40C_1v62 and the first whole run are timed before run lengths are fixed.
     - doc/runtime.rst records both.
     - Covered.
   * - 11
     - Waiting for precharge off before eval rises made clock-to-eval about 1 ns.
     - medium
     - Precharge off and eval leave the same node x in clk_phase, and eval passes five inverters to precharge's three, with the searchline driver's two stages behind it.
     - row_search prints the falling-edge gaps and each stage's time, held by the project row precharge_off_before_searchline.
     - Covered.
   * - 12
     - Every row that must hold on the extracted row sits in a configuration of kind models, which judges the schematic. A drawn row with a DRC error or enough extra capacitance to raise the delay past 3.5 ns would still pass.
     - high
     - ml_row is drawn and has its own configuration of kind analog (DRC, LVS, extraction and the ml_row_alone delay row). signoff/rufous_match.toml lists ml_row with its layout and parasitics = "c", so every bench that uses the row simulates the extracted netlist.
     - signoff/ml_row.toml, and the four rows bound to the extracted row in signoff/rufous_match.toml.
     - Covered. search_delay, matchline_sense_margin and both droop rows are met on the extracted row in the whole run of commit 5780265.
   * - 13
     - A model that takes only discharge and keeper rates can give hits and delays but no energy, so it cannot carry the long random-search energy record.
     - medium
     - The model takes energy per event (matchline, pair node, searchline and fixed clocking) from the block runs, and a long random-search run on the model is compared with macro_random_search.
     - The model's energy record against macro_random_search.
     - Covered by model_agreement at every corner: the model's parameters come from block runs of the extracted row and clk_phase in the same run, and its 10,000-search energy record is held within 10% of search_power by a goal.
   * - 14
     - The extracted ml_row is flat, so a storage node xr0.xp0.q0 becomes xr0.xp0_q0. signoff rewrites a deck's paths only where they start at an instance of the listed cell in the deck itself, and ngspice ignores an .ic on a missing node without a word, so the 512 storage .ic of the macro benches and row_search's inner probes would miss the rows inside cam_core. The replica's far cell, with no .ic, could sit metastable.
     - high
     - The stimulus generator writes the storage .ic of every row inside the drawn core in the flat core's form (xdut.xcore.xr0_xp0_q0), and row_search instantiates its rows in the deck, where signoff rewrites the paths itself. The replica's far cell starts by .ic in every bench that holds it.
     - A unit test reads every storage node and inner probe that the generated stimulus and the core decks name and finds it in the flat extraction of cam_core. The goal unwritten_masked_by_valid holds unwritten_raw_matches equal to unwritten_searches in macro_write_search on the extracted row. row_search's matched row keeps its match output high.
     - Covered. In the whole run of commit fbfcf74 unwritten_raw_matches was 5 of 5 in macro_write_search on the extracted row at every corner (the four searches whose key is an unwritten word's content and the full-mask search), and row_search's matched row kept its output high.
   * - 15
     - signoff builds ml_row's LVS schematic from the cell's own file and the other listed cells, so the ideal wire capacitors of cam_pair and ml_sense made LVS fail, and deleting them stripped the estimates from the benches that use a tile alone.
     - high
     - cam_pair and ml_sense hold devices only and stay listed as schematic cells. The match wire moved to cam_core, and the tile estimates, now set from the extracted tile, moved into cell_write and row_energy.
     - LVS of ml_row in signoff/ml_row.toml. cell_write and row_energy carry their own wire capacitors.
     - Covered. ml_row matches its schematic in LVS (205 devices, 72 ports).
   * - 16
     - row_energy split the row's energy with device probes, which the extracted netlist renumbers.
     - medium
     - row_energy builds its common-match-line row in the bench from cam_pair and ml_sense, as it builds its NOR row, so its stretch figures stay on the schematic. The extracted row's energy is measured by block supply in macro_random_search.
     - row_energy on the schematic, macro_random_search by block on the extracted row.
     - Covered. row_energy gives an energy ratio of 0.579 on the schematic at tt_027C_1v80.
   * - 17
     - On the first run's own times the locked work alone was about 240 CPU minutes, beyond what a 2-core CI machine finishes in 120 minutes.
     - high
     - row_search keeps the measured row, the matched row and the replica as transistors and reduces the other rows to their loads on each shared line. bypass, shorter runs and a 50 ps step where the figures allow, and JOBS from the core count and memory.
     - doc/runtime.rst gives the CPU time of every bench and of the whole run.
     - Covered. doc/runtime.rst gives the figures of this revision's whole run.
   * - 18
     - The energy lever put the precharge lines on second metal, where a horizontal pre_pair_n would short the eight vertical searchlines and bitlines of every pair tile.
     - medium
     - The precharge lines stay on first metal at minimum width, and second metal carries only the vertical searchlines and bitlines.
     - LVS of ml_row, and the extracted capacitance per line in doc/layout.rst.
     - Covered. pre_pair_n extracts at 0.169 fF per um, above the 0.11 fF per um that the clk_phase energy target assumed, because a minimum-width first-metal line alone is about 0.085 fF per um and the eight crossing second-metal lines add about 0.02 more.
   * - 19
     - The sense tile carries pre_ml_n, lat and lat_n as second-metal spines joined by abutment. Stacked on row 15, the replica row would share the array's lat, close its own latch on its discharged output, reopen lat at the next falling edge and from then on return a stale all-match vector.
     - high
     - A spacer between row 15 and the replica cuts every abutted line but the two precharge lines, and the replica's lat and lat_n are tied to vdd and vss as in cam_core.spice.
     - LVS of the drawn cam_core against cam_core.spice, and macro_write_search on the extracted core at every corner.
     - Covered. layout/cam_core.tcl bridges no column line, lat or lat_n across the spacer, only pre_ml_n, and ties the replica's lat and lat_n on lines above it. cam_core matches cam_core.spice in LVS (4,005 devices and 89 ports in the whole run of commit 2971f23), the planted fault replica_lat_on_spine, which bridges lat into the replica, fails LVS, and macro_write_search on the flat extraction gave 0 false hits and 0 misses at every corner in the same run, with unwritten_raw_matches 5 of 5.
   * - 20
     - Masked searches in the search power window lower power_mw by about 0.06 mW, so the model's unmasked record would fail its goal, or a design drawing over 1 mW on random searches could pass.
     - high
     - search_power and the model's energy record stay on unmasked random searches. Idle and masked power are printed apart, and the masked cases go into macro_write_search.
     - macro_random_search holds mask = 0 and se = 1 through its search window and prints idle_power_mw over its idle cycles. The model prints idle, masked-search and write energy apart from model_power_mw.
     - Covered. See the results table in the README for the figures of the last run.
   * - 21
     - A block row taken from the first delay budget fails at once, because the clock edge to eval stage measures 0.52 ns at ss_n40C_1v62 against 0.45 ns and the latch stage 0.94 ns against 0.5 ns.
     - high
     - Each block row of the drawn periphery takes its limit from the measured stage table plus a stated margin. sl_driver is timed from eval.
     - The block rows of the drawn periphery at every corner of its configuration.
     - Covered. signoff/core.toml holds clock_to_eval (the stage table's 0.52 ns plus 30%), searchline_rise_delay (0.23 ns plus 30%, from eval), and wordline_rise_delay and write_far_cell_delay, whose stages the table lacks, at the drawn driver's figure at ss plus 30%, at every corner of its file. See doc/layout.rst for the figures.
   * - 22
     - The drawn row's pre_pair_n port is at its far-pair end, so a pair precharge spine beside the sense tiles leaves every row's pair precharge open.
     - medium
     - pre_pair_n runs up the wordline-driver side with rsl, and the falling-edge gap is checked again on the longer spine.
     - LVS of the drawn core, and the row precharge_off_before_searchline at ss, ff and sf.
     - Covered. pre_pair_n and rsl run up the wordline-driver column's free strip, and each facing pair of rows takes pre_pair_n from the spine at its far-pair end. cam_core matches in LVS. row_search takes its pre_pair_n load from the core's extraction (199.6 fF), and precharge_off_before_searchline was 0.095 ns at ff_085C_1v98 in the whole run of commit 2971f23, 0.109 ns at sf and 0.211 ns at ss.
   * - 23
     - Masked searches and idle cycles in macro_random_search, five whole-core runs and twenty leaf runs push the whole run to about 200 CPU minutes and 62 minutes of wall time.
     - medium
     - Masked and idle cases go into macro_write_search. macro_random_search gains only a few idle cycles. The locked limits list the random-search rows first, so that the longest runs start first.
     - doc/runtime.rst records the whole run's CPU and wall time.
     - Covered for the recording, and the budget is missed. The masked and idle cases went into macro_write_search and the core's own bench, which runs at tt, ss and ff only. The whole run of commit 94a6ed9 took 45.9 minutes and 226.6 CPU minutes (154.7 at the probe's reference speed), against 60 and 180. See doc/runtime.rst.
   * - 24
     - A gating row on the model's power at 0.95 mW fails from its first run, because the model reads 4 to 5% above the transistors and the planned levers save only 0.65 pJ at tt.
     - high
     - The model's power at every corner is a stretch row that gates nothing. The transistors at ff_085C_1v98 are held to 1.0 mW in a make target whose result is recorded.
     - model_agreement's power at every corner, and the ff make target's result in doc/energy.rst.
     - Covered. The model's power is a stretch row, and ``make power-corners`` runs the transistors at all five corners (doc/energy.rst, Search power at every corner). 1.0 mW at ff_085C_1v98 stays a goal, missed at 1.145 mW, and stands in signoff/pending.
   * - 25
     - Dropping the matchline gate capacitor fails matchline_droop, and a lighter, faster pair precharge line lifts the pair node.
     - high
     - The capacitor stays. A shared pair precharge line gets a driver scaled down with its load.
     - row_search at ff_085C_1v98 and sf_085C_1v98 with each lever in and out, recorded.
     - Closed without a run. The capacitor stays, and the lever list was dropped (finding 34), so no lever was built or run.
   * - 26
     - The ternary configuration does not fit the run budget or the memory rule: its whole-macro runs hold about 5.5 GB and take about 28 CPU minutes each.
     - high
     - CI runs the ternary row-level rows and one write-then-search at tt. The other corners and the search power are a recorded make target, and JOBS is set for each configuration from its measured peak memory.
     - One ternary macro_write_search at ss timed with /usr/bin/time -v, and a whole run of both configurations on 2 cores in doc/runtime.rst.
     - Open. It belongs to the ternary variant, which is not built yet.
   * - 27
     - The ternary replica keeps its power-up state, and with both cells of bit 15 at 0 it never senses, so lat never opens.
     - high
     - In the replica only, bit 15's X data gate is tied to vdd and its Y data gate to vss.
     - row_search of the ternary core with the replica started at X = Y = 0 and at X = Y = 1, and LVS of the ties.
     - Open. It belongs to the ternary variant, which is not built yet.
   * - 28
     - The shortest clock low time was taken at the sense latch, but the controller captures match at the same rising edge, so a row that resolves between the two is registered as its old value.
     - medium
     - The shortest clock low time runs from the falling edge to match at the controller's input, plus the controller's match setup from OpenSTA, with 30% margin on each phase.
     - row_search with a shortened evaluate read at the controller-side buffer, and macro_write_search at ss at the shortest clock low time.
     - Covered. ``make clock-timing`` runs outside CI (doc/clock_timing.rst, its steps run on 2026-12-25 on commit 5893794). The row-level figure of 2.921 ns at ss_n40C_1v62 failed on the whole macro (8 false hits and 13 misses, commit 6392774), because the flat core's matched rows reach the controller about 0.23 ns later than row_search's, so the search phase is taken from the whole macro's own match waveforms: 3.153 ns at ss, 36.9% margin at 100 MHz. macro_write_search at ss with a low phase of 3.154 ns at the clk pin gave 0 false hits and 0 misses. The shortest high phase at ss was 4.244 ns, 15.1% margin, because clk_phase's pair recovery delay held the matchline precharge about 0.98 ns after the discharge gates had fallen. Commit 5893794 gives that delay minimum channels, and the high phase is 3.425 ns, 31.5% margin; the row discharge_gate_low_before_matchline_precharge holds the order that the shorter delay keeps.
   * - 29
     - row_search stepped its keys 0.4 ns after the rising edge, before eval had fallen at ss, so SLB of bit 15 pulsed to about 1.3 V while precharge was off and pulled the missed row's pair node to about 0.3 V. The macro moves its keys only after the controller's clock-to-output.
     - low
     - row_search, and both transistor decks of model_agreement (model_search's keys, model_phase's sen, wen, wsel and masked keys), step 0.6557 ns after each rising clock source edge, the routed controller's shortest clock-to-output, as the macro does.
     - row_search at ss_n40C_1v62: in the precharge phase after the first evaluate SLB of bit 15 stays below 2 mV and the missed row's far pair node above 1.6 V (0.30 V before the repair), and every figure moved by under 1 ps or 1 mV.
     - Covered. model_agreement's decks followed in this revision, and its delay error moved from 0.251 to 0.240% at tt_027C_1v80 and from 0.360 to 0.354% at ss_n40C_1v62 (runs of 2026-12-25 on a working tree based on commit 6392774). Two unit tests hold both decks' step times.
   * - 30
     - scripts/signoff_all.sh started every configuration beside the main one with -j 1 on the assumption that each such run holds about 0.5 GB, while JOBS gave the main configuration five runs of 3.58 GB. core_write_search simulates the flat core and holds as much as a macro run, so with a ternary macro run beside them the machine would pass 24 GB.
     - high
     - One memory rule for everything that runs at once. scripts/signoff_all.sh states each side configuration's measured peak, subtracts the peaks before it divides what is left by 3.6 GB a main run, and refuses a side configuration whose peak it does not know.
     - ``/usr/bin/time -v`` of ``signoff run -j 1 signoff/core.toml`` and of core_write_search, and a whole run with no run killed.
     - Covered. signoff/core.toml peaks at 3,573 MB (core_write_search on the flat core) and signoff/ml_row.toml at 463 MB, so a 24 GB machine gives the main configuration four runs beside them instead of five. In the 2-core run of commit 2ccc53e (doc/runtime.rst, Whole run on 2 cores) the largest run held 3.59 GB and no run was killed for memory.
   * - 31
     - On 2 cores the binary run alone comes near CI's 120 minutes at a slow probe, and with two main slots and three side configurations at once a whole-macro run gets under half a core and can pass its own time limit.
     - high
     - On fewer than 4 cores the side configurations run after the main one. The core's own bench keeps its cases in four cycles instead of five. Each change that adds runs records a timed 2-core run.
     - A timed 2-core run on a clean clone (``taskset -c 0,1``, JOBS=2) in doc/runtime.rst, with the probe beside it.
     - Covered. A clean clone of commit 2ccc53e under ``taskset -c 0,1`` with JOBS=2 ended SIGNOFF PASS for all three configurations in 61 min 58 s and 117.8 CPU minutes after a probe of 54.1 s, about 99.5 minutes at the slowest probe recorded (86.8 s), inside CI's 120 minutes (doc/runtime.rst, Whole run on 2 cores).
   * - 32
     - The ternary whole circuit would be shown at tt only, while the specification's check has the whole circuit do its job at typical, slow and fast corners.
     - medium
     - The ternary configuration runs a short write-then-search at tt_027C_1v80, ss_n40C_1v62 and ff_085C_1v98, and the other corners and its search power go into a recorded make target.
     - The ternary write-then-search rows at three corners.
     - Open. It belongs to the ternary variant, which is not built yet.
   * - 33
     - row_energy counted the common row's matchline, pair nodes and pair inverters, but not pre_pair_n, which clk_phase charges in every search and which only the common row needs, so the whole-row comparison with the NOR row favoured the common row.
     - medium
     - row_energy adds the common row's share of pre_pair_n (its wire and gates through a zero-volt source, and its part of clk_phase's pair precharge stage) and prints each row's whole energy and their ratio. A sweep of 0 to 8 mismatched pairs outside CI says what each figure counts and times both rows' sense.
     - row_energy's whole-row rows at tt_027C_1v80, and row_energy_sweep at tt_027C_1v80 and ss_n40C_1v62 (doc/row_energy.rst).
     - Covered. The common row takes 333.2 fJ a random search against the NOR row's 135.8 fJ (2.45 times, whole run of commit 4e6a309), and more at every count of mismatched pairs, even none (71.2 against 2.7 fJ). With one mismatched bit it trips its sense 0.565 ns after the searchline at ss_n40C_1v62, against 0.874 ns for the NOR row (row_energy_sweep on commit 9f685e9).
   * - 34
     - The power levers would save about 0.07 pJ, not 0.3 to 0.6: the extracted spines are heavier than clk_phase's estimates, the pair precharge driver cannot shrink without closing the falling-edge gap, and the pair node's poly run carries the droop fix.
     - medium
     - The lever list is dropped. Transistor power is recorded at every corner, and 1.0 mW at ff_085C_1v98 and sf_085C_1v98 stays a goal with its analysis.
     - macro_random_search at all five corners from ``make power-corners``, recorded in doc/energy.rst.
     - Covered. macro_random_search on the flat core gave 0.900 mW at tt_027C_1v80, 0.709 at ss_n40C_1v62, 1.143 at ff_085C_1v98, 0.749 at fs_085C_1v62 and 1.103 at sf_085C_1v98, with no wrong output (runs of 2026-12-25 on commit 5893794, doc/energy.rst). 1.0 mW at ff and sf stays a goal, missed, and stands in signoff/pending.
   * - 35
     - Ternary droops taken on wire estimates that are capacitors to ground would pass where the drawn tile would not, because the droops are coupling lift from the searchlines.
     - medium
     - The ternary tile's estimates split each line into a ground part and a coupling part to each searchline that crosses it, and the method must first give the binary tile's extracted droops within 15%.
     - row_search of the binary row on coupling estimates against the extracted droops, and the ternary droop rows at ff and sf.
     - Open. It belongs to the ternary variant, which is not built yet.
   * - 36
     - The matchline droop figure came from row 14, not the edge row 0, which eval's rise lifts past 100 mV.
     - low
     - The datasheet and README name the row.
     - Flat-core run at ff_085C_1v98.
     - Documented. No CI row measures row 0.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must fail the item named beside it. The figures with the patch come from the whole run of commit 2971f23, where every fault but the first drawing of weak_pair_precharge_driver failed its item, and from the run of commit 94a6ed9 for that fault.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - With the patch
   * - ml_row_missing_contact
     - one pair's discharge drain drawn without its contact to the matchline
     - LVS of ml_row
     - LVS mismatch
   * - wide_matchline_rail
     - the pair tile's matchline rail drawn 0.26 um wide
     - matchline_droop
     - 102.5 to 102.8 mV at ff_085C_1v98 and sf_085C_1v98
   * - weak_pair_precharge_driver
     - clk_phase's pair precharge driver drawn and entered at 1 um and 2 um, the size of the stage before it
     - precharge_off_before_searchline
     - -0.70, -0.36 and -0.44 ns at ss_n40C_1v62, ff_085C_1v98 and sf_085C_1v98
   * - wl_driver_missing_via
     - the wordline driver's enable gate drawn without its via up to the wl_en spine
     - LVS of wl_driver (signoff/core.toml)
     - LVS mismatch, wl_en lacks one gate of each kind
   * - replica_lat_on_spine
     - the spacer bridges lat into the replica row, whose lat is tied to the row supply
     - LVS of cam_core (signoff/core.toml)
     - LVS mismatch, vdd_row takes lat's 16 gates of each kind
   * - drop_valid_mask
     - cam_ctrl registers the match vector without the valid mask
     - ctrl_bench
     - 363 failures
   * - unmasked_k0
     - cam_ctrl takes k0 from the key alone, without the search mask, so a masked bit whose key bit is 0 still drives SLB
     - ctrl_bench
     - 288 failures

The earlier planted driver fault drew clk_phase's pair precharge driver at its fastest size and was caught by pair_node_droop. Once the pair node was shielded, that fault gave only 88.6 mV, and it was replaced (doc/failures.rst, "Droop margins of the assembled core"). The record below is of that earlier fault. clk_phase is one of the blocks that the model takes its parameters from, so the fast driver also moved a figure of the model. model_agreement at tt_027C_1v80 gave a model energy of 9.07 pJ a search (0.907 mW) with the patch, against 8.82 pJ (0.882 mW) without it in the whole run of commit 0360acd, because the larger driver's own charge enters the fixed clocking energy of every cycle. The model's delay did not move (1.467 ns both ways), because the pair precharge edge is not on the search path. The model figures with the patch come from `signoff sim` of model_agreement at tt_027C_1v80 on a patched copy of the tree that became commit 803a0ea, when clk_phase was a schematic.
