Search energy
=============

The search power limit is 1.0 mW at 100 MHz and tt_027C_1v80, which is 10 pJ a search, with the controller and its buffers on vddl excluded. The core supply is split by block in macro_random_search, and row_energy splits one row further by device, so each line of the energy budget can be set against a measured figure.

Measured against the budget
---------------------------

The macro figures come from macro_random_search at tt_027C_1v80 in the whole run of commit 5780265, with every row and the replica simulated from the extracted ml_row (16 writes, then 24 seeded searches, one in four a stored word, energy over the search cycles, 50 ps step). The row figures come from row_energy at tt_027C_1v80 in the same run, on one row built from cam_pair and ml_sense with the drawn tile's extracted wire capacitance, and are multiplied by sixteen rows. The first whole run's figures (commit 18a556b, schematic with estimated wires, sense latch transparent from the falling edge) stand beside them.

.. list-table::
   :header-rows: 1

   * - Budget line
     - Target (pJ)
     - First run (pJ)
     - Now (pJ)
     - Where it is measured
   * - matchlines
     - 1.3
     - 1.27
     - 1.26
     - row_energy ml_energy_cml_fj (78.9 fJ) x 16
   * - pair nodes
     - 2.0
     - 1.97
     - 2.17
     - row_energy pair_energy_fj (135.4 fJ) x 16
   * - pair inverter outputs and discharge gates
     - 0.6
     - 0.60
     - 0.78
     - row_energy pair_inverter_energy_fj (48.8 fJ) x 16
   * - replica row
     - 0.3
     - none
     - 0.19
     - a copy of row_search with the replica on its own supply, not committed, at commit 9dccfc5 and not repeated since
   * - latch outputs, sense inverters, keepers, short-circuit current in the rows
     - 0.5
     - 1.24
     - 0.33
     - vdd_row less the four lines above, with the matchline capacitor's share
   * - all of the rows and the replica (vdd_row)
     - 4.7
     - 5.08
     - 4.73
     - macro_random_search energy_row_pj
   * - searchlines and their drivers (vdd_sl)
     - 2.1
     - 2.23
     - 2.19
     - macro_random_search energy_sl_pj
   * - clk_phase: both precharge lines, clock buffer, eval, lat and lat_n (vdd_clk)
     - 1.8
     - 2.24
     - 2.20
     - macro_random_search energy_clk_pj
   * - write and wordline drivers, idle in a search (vdd_wr, vdd_wl)
     - 0.06
     - 0.06
     - 0.06
     - macro_random_search energy_wr_pj and energy_wl_pj
   * - total
     - 8.66
     - 9.61
     - 9.17
     - macro_random_search energy_pj, that is 0.917 mW

The whole run of commit 0360acd, with the routed controller's 572 ps output delay in the d_cosim view, gave 8.46 pJ (0.846 mW): rows with the replica 4.36 pJ, searchlines 1.84, clk_phase 2.20, write and wordline drivers 0.06. The key no longer changes before eval has fallen, so the searchline glitches at the end of each search are gone, and the total meets the 0.90 mW target. In the run of commit 5780265, in the table above, the total met the 1.0 mW limit with 8% margin and missed the 0.90 mW target by 1.9%. It was 0.907 mW before the droop fix of the drawn row (Design failures, Droop rows missed on the extracted row): the 4 fF matchline capacitor in each of the seventeen rows and the longer pair node line cost about 0.2 pJ, and the narrower matchline rail, the 0.5 um matchline precharge pFETs and the smaller pair precharge taper gave some of it back. The replica-timed latch removed most of the rows' remainder (1.24 pJ to 0.25 pJ), because a mismatched row's latch now opens only after its matchline has fallen. clk_phase is the line above its target. The target assumed about 0.11 fF per um on the precharge lines, and the drawn pre_pair_n extracts at 0.169 fF per um, close to the floor of a minimum-width first-metal line under eight crossing second-metal lines (Drawn matchline row, Extracted capacitance). Its latch drivers also carry more spine than estimated (1.41 fF a row on lat against 1 fF). The pre_pair_n taper now ends in 10 um and 5 um devices instead of 16 and 8, for the pair node droop, which leaves 53 ps of falling-edge gap at ff_085C_1v98.

Two effects make the figure pessimistic. The controller's outputs leave the d_cosim bridge 188 ps after the clock, before eval has fallen at every driver, so a key change can glitch a searchline at the end of a search. A copy of row_search with one 8-bit key change showed about 0.7 pJ of searchline energy and 0.8 pJ in three rows from it. The controller flow's output hold constraint removes this once the routed controller's delay replaces the bridge's. macro_random_search also steps at 50 ps, which moved every block's energy by less than 0.6% against a 20 ps run (doc/runtime.rst).

Matchline energy against a NOR row
----------------------------------

In row_energy the common match line row takes 78.9 fJ of matchline energy per search, against 136.3 fJ for a row of sixteen 10T NOR cells with the same 6T cell, compare devices, ml_sense and searchlines, and the same wire capacitance per um. The ratio is 0.579, inside the stretch limit of 0.8. Both rows carry the same ml_sense, with its matchline capacitor. The NOR row's matchline carries 32 compare drains, the common row's eight discharge drains. The pair-node energy of 135.4 fJ is reported beside it, because the common row moves that charge off the matchline rather than removing it.
