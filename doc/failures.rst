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

adc_bridge switches at the first time point past its threshold, so the controller's clock-to-output grows by up to one time step (201 ps at a 20 ps step, 190.5 ps at 5 ps). This only ever adds delay, which can hide up to one time step of hold problem. macro_random_search keeps the step at 20 ps. macro_write_search now steps at up to 50 ps (see the note on its run time below), so its controller outputs can lag by up to 50 ps more than the bridge's written delay; a hold problem smaller than that would not show in that bench.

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

On the extracted row the matched pair node and matchline rise above vdd as the precharge lines turn off and the searchlines rise, by 114 to 143 mV at ff_085C_1v98 and sf_085C_1v98, against 34 to 54 mV on the schematic. Neither node falls below its precharged level by more than a few millivolts. The drawn matchline has 6.3 fF to ground, against 14.4 fF of estimated wire, and couples to its eight pair nodes (0.34 fF each) and to the searchlines that cross it, so the same edges move it further. pair_node_droop and matchline_droop take the greatest minus the least of the node over the stretched evaluate, which counts this lift, so both rows miss. They stand in signoff/pending with these figures. No fix has been tried yet.

Circuit fault planted in a schematic that no row bench simulates
----------------------------------------------------------------

The planted slip of a pair precharge pFET at 4.2 um was a patch to cells/cam_pair.spice. It failed pair_node_droop on the schematic row (129 mV at ff_085C_1v98), but once ml_row came from its layout, row_search simulated the drawn row, which the patch does not reach. The fault was taken out, and a slip drawn in layout/ml_row.tcl and cam_pair together is listed as open.
