Search energy
=============

The search power limit is 1.0 mW at 100 MHz and tt_027C_1v80, which is 10 pJ a search, with the controller and its buffers on vddl excluded. The core supply is split by block in macro_random_search, and row_energy splits one row further by device, so each line of the energy budget can be set against a measured figure.

Measured against the budget
---------------------------

The macro figures come from macro_random_search at tt_027C_1v80 in the whole run of commit 575ffcd, with every row and the replica simulated from the extracted ml_row (16 writes, then 24 seeded unmasked searches, one in four a stored word, energy over the search cycles, 50 ps step). The row figures come from row_energy at tt_027C_1v80 in the same run, on one row built from cam_pair and ml_sense with the drawn tile's extracted wire capacitance, and are multiplied by sixteen rows. The first whole run's figures (commit 18a556b, schematic with estimated wires, sense latch transparent from the falling edge) stand beside them.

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
     - about 0
     - vdd_row less the four lines above
   * - all of the rows and the replica (vdd_row)
     - 4.7
     - 5.08
     - 4.37
     - macro_random_search energy_row_pj
   * - searchlines and their drivers (vdd_sl)
     - 2.1
     - 2.23
     - 1.81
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
     - 8.44
     - macro_random_search energy_pj, that is 0.844 mW

The total meets the 1.0 mW limit with 16% margin and the 0.90 mW target. The four row lines of row_energy add up to 4.21 pJ and the replica to 0.19 pJ, which is 0.03 pJ more than the extracted rows draw in the macro. row_energy builds its row from the schematic tiles with the drawn tile's wire capacitance per line, so the remainder of the rows (latch outputs, sense inverters, keepers and short-circuit current) is below what the two benches can tell apart. The replica-timed latch removed most of that remainder (1.24 pJ in the first run), because a mismatched row's latch opens only after its matchline has fallen.

The searchline drivers draw 1.81 pJ, against 1.84 pJ in the whole run of commit 0360acd, because sl_driver no longer inverts the key. The controller delivers k1 and k0 on its own supply. clk_phase is the line above its target. The target assumed about 0.11 fF per um on the precharge lines, and the drawn pre_pair_n extracts at 0.169 fF per um, close to the floor of a minimum-width first-metal line under eight crossing second-metal lines (Drawn matchline row, Extracted capacitance). Its latch drivers also carry more spine than estimated (1.41 fF a row on lat against 1 fF).

macro_random_search steps at 50 ps, which moved every block's energy by less than 0.6% against a 20 ps run (doc/runtime.rst). The controller's outputs leave the d_cosim view 0.6557 ns after the clock, the routed controller's shortest clock-to-output, after eval has fallen at every driver, so no key change glitches a searchline at the end of a search.

The drawn core
--------------

The core's issue aimed at search power of at most 0.90 mW on the flat extraction of the drawn core, and at both droops of at most 80 mV. In the whole run of commit 2971f23 macro_random_search at tt_027C_1v80 gave 9.04 pJ a search (0.904 mW), so the power aim is missed by 0.004 mW while both droops meet theirs (73.7 mV on the pair node at sf, 78.8 mV on the matchline at ff).

.. list-table::
   :header-rows: 1

   * - Line (pJ a search)
     - Blocks joined by estimated spines (run of a63386b)
     - First core, rows flipped in pairs (alone at tt)
     - Core with the shielded pair node (run of 2971f23)
   * - rows with the replica
     - 4.37
     - 4.49
     - 4.59
   * - searchline drivers
     - 1.94
     - 1.99
     - 1.97
   * - clk_phase
     - 2.39
     - 2.42
     - 2.41
   * - write and wordline drivers
     - 0.06
     - 0.06
     - 0.06
   * - total, and power at 100 MHz
     - 8.77, 0.877 mW
     - 8.96, 0.896 mW
     - 9.04, 0.904 mW

The middle column is one ``signoff sim -j 1`` of macro_random_search at tt on the first drawing of the core, with rows flipped in pairs and the row as it was drawn before. The rows rose by 0.12 pJ there, mostly from the grounded line between facing matchlines, which adds 1.2 to 2.1 fF to each matchline. pre_pair_n fell from the estimated 228.6 fF to 199.6 fF, because facing pair precharge lines share their field. The row's pair node was then moved under the ground rail on poly to shield it from the searchlines, which took the pair-node droop from 90.7 to 73.7 mV at sf but added 0.18 fF to each pair node, and the rows rose by another 0.10 pJ. Three arrangements of the row gaps were extracted before the pairs were flipped (doc/failures.rst, "Rows that do not abut"), and each put more on pre_pair_n or on the matchlines than the flipped pairs do. Power and the droops trade here, so the power aim stays missed at 0.904 mW. The revision's levers for power at every corner (one shared pair precharge line for two rows with a scaled driver, and resized clk_phase tapers and searchline drivers) were not tried.

Idle, masked and write cycles
-----------------------------

search_power averages unmasked searches only, as the specification's row names random searches. The other cycles are measured apart.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Energy (pJ)
     - Power at 100 MHz (mW)
     - From
   * - idle (se and we low)
     - 0.047
     - 0.0047
     - macro_random_search idle_power_mw, four idle periods after the searches, transistors
   * - idle (se and we low)
     - 0.056
     - 0.0056
     - model_agreement, the model's idle cycle from the block runs
   * - search with bits 0 to 7 masked
     - 6.51
     - 0.651
     - model_agreement, 2,000 seeded searches with mask 0x00FF
   * - write
     - 2.27
     - 0.227
     - model_agreement, the model's write cycle from the block runs

An idle cycle keeps both precharge lines on and eval low, so only the clock buffer and the clock stages of clk_phase switch (about 42 fJ of the 47 fJ is on vdd_clk) and the rest is leakage. A masked bit drives neither searchline, which saves its searchline and driver energy and the discharge of every pair that the bit would have mismatched. Eight masked bits save 2.3 pJ against an unmasked random search in the model. doc/power_vs_search_rate.png gives the power at every corner for any share of cycles searching.

Matchline energy against a NOR row
----------------------------------

In row_energy the common match line row takes 78.9 fJ of matchline energy per search, against 136.3 fJ for a row of sixteen 10T NOR cells with the same 6T cell, compare devices, ml_sense and searchlines, and the same wire capacitance per um. The ratio is 0.579, inside the stretch limit of 0.8. Both rows carry the same ml_sense, with its matchline capacitor. The NOR row's matchline carries 32 compare drains, the common row's eight discharge drains. The pair-node energy of 135.4 fJ is reported beside it, because the common row moves that charge off the matchline rather than removing it.
