Design failures
===============

Each failure met while building the macro, with its cause and the fix that now stands.

Operating point held at every storage node
------------------------------------------

The first row_search run spent about 100 s in its operating point and 5 s in a 0.2 ns transient. The cause is ngspice's handling of 512 .ic nodes in the operating point: the same deck without them solved its operating point in under 5 s. The benches now start the transient from the .ic values with uic. The first half cycle is precharge, so every node that no .ic sets is driven to its level before the first evaluate.

Start-up glitch taken as a clock edge
-------------------------------------

With uic the clock buffer's output starts at 0 V and rises in the first picoseconds, so the row_search figures took that as the first falling edge and measured the margin in the wrong cycle (0 mV). The figures now look for clock edges after the first nanosecond.

Precharge still on as the searchline rose
-----------------------------------------

With eval three inverters behind the node that also starts precharge off, pre_pair_n crossed half supply only 60 ps before the far searchline at tt. The pair pFETs are only off near the top of that edge. eval now passes five inverters, so the searchline rises 0.18 ns after pre_pair_n at ss_n40C_1v62, the slowest corner.

Time step of 5 ps
-----------------

A 5 ps time step made one row_search run take 9 minutes at tt. At 20 ps every figure stayed within 0.6% of the 5 ps run and the run took 3 minutes, so the benches use 20 ps. At 50 ps the delay moved by 3%.

Controller port wider than 32 bits
----------------------------------

The d_cosim Icarus shim hung on a 33-bit port, because it keeps each port's value in one 32-bit word. cam_ctrl_cosim therefore has two input vectors and two output vectors, a 32-bit data word and a 23-bit control word in each direction, where the plan asked for one of each. Icarus keeps their order.

Bridge lag of one time step
---------------------------

adc_bridge switches at the first time point past its threshold, so the controller's clock-to-output grows by up to one time step (201 ps at a 20 ps step, 190.5 ps at 5 ps). This only ever adds delay, which can hide up to one time step of hold problem. Both macro benches now let the truncation error set the step, up to 400 ps. Near a clock edge the step stays short, and in the runs that chose that setting hit and match_out crossed half supply 651 to 681 ps after the bench clock did (669 to 676 ps with a 50 ps limit), against the bridge's written 655.5 ps. A hold problem smaller than about 30 ps would therefore not show in the macro benches. ctrl_flow's fast hold slack covers that edge.

Output bridge of 87 ports
-------------------------

With se, mask and match_out the controller's d_cosim view drives 87 outputs, and one dac_bridge carried all of them. Both macro benches then stopped before the transient with "realloc: can't allocate -2147483648 bytes" or a segmentation fault. A small deck with no project cells showed the cause: ngspice 45 fails on any XSPICE instance with 80 or more %vd groups, because a buffer that doubles while the line is parsed overflows. The old view had 55 groups on its longest line. The outputs are now split across two bridges of one model (48 and 39 ports), and the macro benches run at every corner.

XSPICE instance read as a diode
-------------------------------

An XSPICE instance named d0 was read as a diode. Every XSPICE instance name now starts with A.

Unknown test on a concatenation
-------------------------------

Icarus 13's $isunknown returned 1 on {4'b0101, 1'b0}, which is fully known. The smoke test assigns the concatenation to a vector first.

Lost exit code
--------------

The smoke test's exit code was lost when vvp was piped into tee. The runner now writes the status to a file and fails unless it is 0 and the last summary line reports no failure.

Half supply in a control-block measure
--------------------------------------

{vdd/2} in a .control measure is read as a vector expression, and it only resolved while the vdd node happened to be saved. cell_write now saves v(vdd) and computes half supply from it.

Time step too small in the pulse search
---------------------------------------

One wordline pulse width of cell_write's bisection (0.1875 ns) ended in "timestep too small" at the stop time, which voided the run. The step is now capped at 20 ps.

Comparisons and max in the control language
-------------------------------------------

In ngspice's control language `let x = a < b` treats `<` as a redirection, and `max(a, b)` builds a complex number. cell_write compares inside `if` and picks the later crossing with an explicit `if`.

Wordline load
-------------

The wordline carries 32 access gates (sixteen cells of two access devices each), not 16. wl_driver is sized for 32 and cell_write loads the wordline with 32.

Sign-off run near CI's time limit
---------------------------------

With a 20 ps step every macro_write_search run took about 33 minutes, and the five corners and the random search need two rounds of the five simulations that fit in memory at once. The first whole run was on course for about 105 minutes, against CI's 120. macro_write_search judges function only, so it now steps at most 50 ps. macro_random_search keeps 20 ps, because it integrates the supply charge for search_power.

Generated device placed twice
-----------------------------

In batch, magic::gencell placed nothing when no box was set, and a second call with the same parameters failed with "Can't place a cell on an exact copy of itself". layout/ml_row.tcl now generates each device size once in a scratch cell, after setting the box, and places every device with getcell.

Stale cells read back
---------------------

load read the cam_pair.mag that the previous run had left in build/layout, so a second run drew over the old tile. The script now empties build/layout before it draws.

Partial overlap of generated devices
------------------------------------

The sense tile's precharge and keeper pFETs shared a drain contact at different widths, which Magic's DRC refuses as a partial overlap between subcells. Only devices of equal width share a diffusion contact now (the pair tile's compare stacks and access devices), and the keeper stands apart.

Generated well below the drawn well
-----------------------------------

Each generated pFET carries its own n-well 0.31 um beyond its diffusion. In the sense tile this reached below the drawn well and left a notch that failed the well spacing rules. The sense tile's well now starts 0.325 um lower.

Row outline past the tiles
--------------------------

The li under the matchline contacts reached 35 nm below the row and the match pull-up's generated well 0.11 um above it, so ml_row.area_um2 read 467.6 instead of 455.8. The contacts now use a horizontal li pad and the pull-up sits lower.

Pair precharge line over the supply risers
------------------------------------------

Between the p devices and the supply rail, the pair precharge line crossed seven li supply risers in every tile and reached 13.8 fF on the row. It now runs along the tile's top edge with the supply rail 0.41 um below it, at 12.2 fF. Most of the rest is the line's own area and fringe capacitance to the well under it.

Sign-off run over its CPU budget
--------------------------------

The first whole run took about 240 CPU minutes against a budget of 150, and a 2-core CI machine would have needed over two hours for it. Most of it went to the whole-macro benches and to row_search's 33 runs. The macro, cell and row energy benches now skip unchanged devices (``.option bypass=1``) and stop 0.5 ns after the last moment they read, and macro_random_search steps at 50 ps, which halved its CPU time and moved every block's energy by under 0.6%. Its controller outputs can now lag by up to 50 ps more than the bridge's written delay, as in macro_write_search. JOBS in the Makefile follows the core count and the available memory. doc/runtime.rst has the figures before and after.

Latch transparent through the whole evaluate
--------------------------------------------

In the first whole run the sense latches opened at the falling clock edge, so every row passed its still-precharged matchline and each missing row's match output rose to the rail for about 1 ns in every search. That cost most of the rows' 1.24 pJ remainder. The latches now open from a replica row (xrep in cam_core), whose far pair is forced to mismatch, and clk_phase takes lat as the AND of clock low and the replica's sensed output. In macro_random_search at tt_027C_1v80 the rows and the replica together take 4.28 pJ a search, against 5.08 pJ for the rows alone before.

Latch closing close behind eval
-------------------------------

The first replica-timed lat_n was pulled up by a 1.5 um pFET into about 45 fF, and lat followed through a 1.5 um nFET. The latches then closed only 45 ps before eval fell at tt_027C_1v80. The pull-up is now 3 um and the lat nFET 2 um, which gives 0.17 ns at tt and 0.13 ns at ff_085C_1v98.

Load rows on the wrong rail
---------------------------

In the reduced row_search, the nFET loads that stand in for thirteen rows' pass and feedback gates on lat and lat_n first had source and drain on ground. They took the full channel charge, although in a missing row those nodes sit at vdd during evaluate, so lat closed 11 ps later than in the whole-core bench (gap_latch_eval_ns 0.158 against 0.169 ns at tt). Those loads now sit at vdd, and every figure agrees within 1%.

Keeper slip that no figure sees
-------------------------------

A keeper drawn at minimum length (0.42/0.15 um instead of 0.42/1 um) was tried as the planted circuit fault. row_search at ss_n40C_1v62 gave a delay of 2.035 ns against 2.038 ns without it, and every other row that run judges stayed met, so row_search does not see the keeper's length at ss. The planted fault is a pair precharge pFET drawn at ten times its width instead.

Probes of the extracted row not found
-------------------------------------

The first row_search run on the extracted row failed in its post script with "the waveform xr14.xp7.pn was not written". signoff had rewritten the deck's probes to the flat names of the extracted netlist (xr14.xp7_pn), and the data file carried those names. row_search.py now looks a waveform up by its schematic path and then by the extracted form, and a unit test runs the figures on data with the extracted names.

Droop rows missed on the extracted row
--------------------------------------

On the extracted row the matched pair node and matchline rose above vdd as the precharge lines turned off and the searchlines rose, by 114 to 143 mV at ff_085C_1v98 and sf_085C_1v98, against 34 to 54 mV on the schematic. Neither node fell below its precharged level by more than a few millivolts. pair_node_droop and matchline_droop take the greatest minus the least of the node over the stretched evaluate, which counts this lift, so both rows missed (the whole run of commit b123653).

Cause. row_search's ff deck was rerun outside sign-off with chosen coupling capacitors of the extracted row moved to ground (each half to ground on its own net, so no net lost capacitance). Moving every searchline coupling took the matchline from 141.8 to 50.3 mV and the pair node from 114.5 to 68.1 mV. Moving the eight matchline to pair node couplings took them to 130.4 and 108.8 mV, and the pair precharge line's coupling to the pair nodes took the pair node to 102.8 mV. Most of the lift came from the 32 searchlines that cross the matchline rail (0.08 fF each, half of them rising in a search) and from the two searchlines that cross each pair node line (0.09 fF each). The rest is the channel charge that the precharge pFETs leave on the nodes as they turn off.

Fix, each step measured the same way at ff_085C_1v98 (pair node, matchline):

.. list-table::
   :header-rows: 1

   * - Step
     - mV
   * - drawn row of commit b123653
     - 114.5, 141.8
   * - matchline rail and pair node line at the minimum width of 0.14 um
     - 107.8, 115.4
   * - pair precharge driver at 10 um and 5 um instead of 16 and 8, so the pair pFETs are still on through more of the searchline rise (the falling-edge gap at ff is 0.05 ns instead of 0.085)
     - 86.7, 113.0
   * - pair node line moved from the stack row to 0.21 um below the ground rail, with first-metal risers to the stack drains
     - 78.6, 112.4
   * - matchline precharge pFET at 0.5 um instead of 1 um
     - 78.9, 101.7
   * - a 1 um by 0.5 um nFET gate capacitor on the matchline in the sense tile
     - 79.9, 86.4

A slower pair precharge driver at 8 and 4 um gave 72.6 mV but only 0.023 ns of falling-edge gap, and at 6 and 3 um the gap went negative, so 10 and 5 um were kept. Holding the matchline precharge on until 0.24 ns after the searchline rise took the matchline to 51 mV on the row of the first step, but the matchline pFET would then fight the discharge nFETs of every missing row; that current was not measured, and the change was not kept. With all the steps in, `signoff sim row_search` at ff_085C_1v98 and sf_085C_1v98 gave 79.9 and 88.5 mV on the pair node and 86.4 and 87.0 mV on the matchline. The capacitor and the longer pair node line cost energy: macro_random_search at tt_027C_1v80 gave 0.917 mW against 0.907 mW before.

Circuit fault planted in a schematic that no row bench simulates
----------------------------------------------------------------

The planted slip of a pair precharge pFET at 4.2 um was a patch to cells/cam_pair.spice. It failed pair_node_droop on the schematic row (129 mV at ff_085C_1v98), but once ml_row came from its layout, row_search simulated the drawn row, which the patch does not reach. The fault was taken out. The planted circuit fault is now a slip drawn in layout/ml_row.tcl: the pair tile's matchline rail at 0.26 um, as it was before the fix above. LVS still matches, and row_search on the extracted row gave matchline_droop 110.6 mV at ff_085C_1v98 and 111.4 mV at sf_085C_1v98 with it (`signoff run --only faults`, before the commit that added it).

clk_phase drawn first at 0.77 ns from the clock to eval
-------------------------------------------------------

The first drawing of clk_phase was DRC clean and matched its schematic, but its bench gave 0.767 ns from the falling clock edge to eval at the far searchline driver at ss_n40C_1v62, against 0.49 ns for the schematic in the same bench and 0.52 ns in the stage table. pre_pair_n rose together with eval instead of about 0.1 ns after it.

Cause. The stages of the eval chain are near the minimum size (0.42 um nFETs), and each output carried about 2 fF of wire, as much as its gate load. The wire came from a tall channel between the n and p rows, which made long gate poly and drain straps, and from the x net, which ran across both rows (8.9 fF).

Fix. The layout was redrawn with every device size kept. The diffusions moved next to the gap between the rows, each eval stage faces the next one's input across one gap, and the x NAND sits beside the first eval stage with the pa and ma NANDs straight below it. x fell to 3.6 fF, e1 to e3 to about 0.7 fF each, and the block's wire from 104 to 85 fF. The bench gave 0.616 ns at ss with the schematic searchline drivers, and 0.631 ns with their extractions (run of commit a63386b), under the clock_to_eval limit of 0.68 ns. Most of what remains above the schematic is in the clock buffer and the x NAND (about 45 ps), where n1 and x still cross the full gap between the rows.

Fault planted in a schematic once its block is drawn
----------------------------------------------------

The planted fast pair precharge driver was a patch to cells/clk_phase.spice. Once clk_phase is simulated from its layout, that patch no longer reaches any bench. The fault now patches layout/clk_phase.tcl and the schematic together (sixteen fingers of 1 um and 2 um for the final stage, 16 um and 32 um in all), so that the block still matches and its extraction carries the fast driver into pair_node_droop.

Rows that do not abut
---------------------

The drawn row does not abut itself. Stacked without flipping, its pair precharge line comes within 0.08 um of the next row's matchline, and flipped in pairs with no gap the first metal, li and mcon around the pair precharge pads and the sense tile's supply contacts come 0.11 um apart. The first core drawing stacked the rows without flipping at a pitch of 6.0 um, with a grounded line in the middle of each gap. The extraction put 3.7 fF more on each matchline and 284 fF on pre_pair_n, against 12.2 fF a row alone, because the grounded line sat 0.2 um from both neighbours. The core now flips rows in pairs with a 0.18 um gap between facing pair precharge lines, which is the smallest that clears the li of the sense tile's supply contacts, and a 1.04 um gap with a grounded line between facing matchlines. pre_pair_n fell to 199.6 fF, and a matchline carries 1.2 to 2.1 fF more than the row alone.

Key inputs swapped at the core's pins
-------------------------------------

The first core drawing labelled k1 on the track at 3.30 um from the bit column's edge and k0 at 4.10 um, the reverse of sl_driver's pins. LVS failed with 512 compare stacks wired differently, one for each stack of the sixteen rows. The labels now follow sl_driver.

Block cells renamed by the core script
--------------------------------------

The first core script found the blocks' Magic cells through Magic's search path. Magic took a generated device cell that two blocks share as a name conflict, renamed one copy, and the script's final write saved the renamed cells into the blocks' own folders. The next run of the core script read those folders, found 32 DRC errors and 224 devices fewer than the schematic. The core script now reads each block's GDS with duplicates skipped, since a generated device of one size is drawn alike in every block, and writes every cell into the core's own folder.

Replica cells that the extraction leaves unnamed
------------------------------------------------

In the first extraction of the core the replica's storage nodes had no names (net_25_81_110_985 and so on), and ngspice stopped on the first storage .ic of the replica with ".ic syntax error". Every tie of a replica cell was symmetric, its bitlines both on the supply, its wordline low and both searchlines alike, so LVS could not tell a cell's true node from its complement, and signoff names only the nets it matched one to one. The far cell's complement bitline is now tied low, which also makes the cell power up holding a 1, and the stimulus sets only that cell of the replica.

Droop margins of the assembled core
-----------------------------------

With the benches' spines taken from the core's extraction, row_search at sf_085C_1v98 gave a pair-node droop of 90.7 mV, up from 88.1 mV, and 85.5 mV on the matchline at ff_085C_1v98. The core's pre_pair_n carries 199.6 fF of wire instead of the 228.6 fF of the estimated spine, so its rising edge is faster and couples more charge through the pair precharge pFETs onto the pair nodes. Both figures met the specification's 100 mV but missed the aim of 80 mV set for the drawn core.

Cause. Reading the extracted row's coupling capacitors, and running row_search at ff with groups of them removed, showed where the lift comes from. The searchlines gave 53 of the matchline's 85 mV, through the key-gate contacts that face the matchline rail and where they cross it. They also gave about 25 of the pair node's 81 mV, mostly where the pair node's first-metal line crossed under the searchline columns. pre_ml_n's wire beside the matchline strap in the sense tile gave 6.8 mV, and most of the rest is the precharge devices' own gate charge.

Fix. The pair node now runs under the ground rail on poly, which the rail shields from the searchlines, and the sense tile's matchline strap no longer runs beside the precharge gate, with two grounded plates over it. At the same sizes and spines, row_search gave 69.5 mV on the pair node and 78.8 mV on the matchline at ff, 73.7 and 78.4 mV at sf, and 2.592 ns of delay at ss. The key-gate contacts beside the matchline rail sit in the row's edge band, which the core's spacing depends on, and were left alone. Raising them 0.1 um would save about 4.5 mV. The poly run adds about 1.2 kOhm to each half of the pair node, which the capacitance-only extraction leaves out. In a scratch run with resistance extracted the delay at ss rose by 9.5 ps.

The planted fault that drew clk_phase's pair precharge driver at its fastest size gave 88.6 mV of pair-node droop on the redrawn row, so pair_node_droop no longer caught it. The fault is now the opposite slip, the driver's final stage drawn at the size of the stage before it (1 um and 2 um). pre_pair_n then rises after the far searchline, and row_search gave precharge_off_before_searchline at -0.70 ns at ss, -0.36 ns at ff and -0.44 ns at sf (`signoff sim` on a patched copy). A first version drew the stage at 0.42 um and 0.84 um. At ss its pre_pair_n never rose through half supply within the cycle, so row_search gave no value there, and signoff counts a run without a value as an error, not as a caught fault.

Shortest search phase taken from the row alone
----------------------------------------------

The shortest clock low time for a search was first taken from row_search's circuit, where a matched row's output reaches the controller's input 2.776 ns after the falling edge at ss_n40C_1v62, so with the controller's 0.145 ns setup the search phase came to 2.921 ns. macro_write_search at ss_n40C_1v62 with that low phase gave 8 false hits and 13 misses in 17 searches, most of them the result of the search before.

Cause. On the flat core the matched rows' outputs arrive later, 2.990 ns after the falling edge against 2.776 ns in row_search, so the controller registered them 0.08 to 0.11 ns too late. row_search holds three real rows and takes the other thirteen as loads from the core's extraction, while macro_write_search simulates the whole flat core with a step of up to 400 ps. Which of the two differences accounts for the 0.21 ns was not found.

Fix. The search phase is taken from the whole macro's latest match change wherever a whole-macro run exists (3.135 ns at ss_n40C_1v62). macro_write_search with a low phase of 3.123 ns at the clk pin gave 0 false hits and 0 misses (doc/clock_timing.rst).

Power runs killed for memory
----------------------------

The first ``make power-corners`` ran macro_random_search at four corners at once, and a fifth core-level run (core_write_search) and four row-level runs were started beside them. The machine's 24 GB ran out and the kernel killed the run at sf_085C_1v98 (exit code -9 in its run.log).

Cause. Every core-level run holds about 3.6 GB and a row-level run 1.0 to 1.3 GB, so the nine runs needed about 23 GB before signoff, the post scripts and the system.

Fix. The run at sf_085C_1v98 was repeated with three core-level runs beside it. scripts/signoff_all.sh now counts the measured peak of every configuration that runs beside the main one before it sets the main one's runs at once.

Clock high phase set by the pair recovery delay
-----------------------------------------------

The first clock timing table gave a shortest clock high time of 4.244 ns at ss_n40C_1v62, which keeps 15.1% of the 5 ns phase at 100 MHz against the 30% margin that every phase must keep at ss.

Cause. The high phase ends when the last discharged matchline and the replica's sense output are back within 5% of vdd. In the nominal row_search at ss_n40C_1v62 of commit 2ccc53e the missed row's far discharge gate fell below half supply 2.02 ns after the rising edge, while pre_ml_n fell only at 3.00 ns: clk_phase's pair recovery delay, three inverters with 0.5 um channels, held the matchline precharge 1.37 ns after pre_pair_n, about 0.98 ns longer than the pairs needed. The matchlines then took 1.15 ns to come within 5% of vdd, and the replica's sense output 0.09 ns more.

Fix. The three delay stages take minimum channels (0.15 um), and the stages after them keep their places in the layout, so no pin of clk_phase moves. pre_ml_n now falls 0.55 ns after pre_pair_n at ss and 0.16 ns after the missed row's discharge gate falls, and the high phase at ss is 3.424 ns, 31.5% margin (clock_timing_row at ss_n40C_1v62 on commit 5893794). One stage of 0.3 um and three stages of 0.15, 0.2, 0.25 and 0.3 um were tried on row_search's deck at ss with the delay's channels edited in the extracted clk_phase: 3.451, 3.442, 3.566, 3.669 and 3.775 ns, so only the shortest channels meet 30%. The rest of the high phase is the matchline precharge pFET in ml_sense against the matchline and its gate capacitor, which was not changed. A new row, discharge_gate_low_before_matchline_precharge, holds the discharge gate below half supply before pre_ml_n falls at ss_n40C_1v62, ff_085C_1v98 and sf_085C_1v98, since the delay is now only a little longer than the pairs' recovery (0.13 to 0.20 ns spare at the five corners on the edited deck).
