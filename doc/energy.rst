Search energy
=============

The search power limit is 1.0 mW at 100 MHz and tt_027C_1v80, which is 10 pJ a search, with the controller and its buffers on vddl excluded. The core supply is split by block in macro_random_search, and row_energy splits one row further by device, so each line of the energy budget can be set against a measured figure.

Measured against the budget
---------------------------

The macro figures come from macro_random_search at tt_027C_1v80 in the whole run of commit 4e6a309, on the flat extraction of the drawn core (16 writes, then 24 seeded unmasked searches, one in four a stored word, energy over the search cycles). The row figures come from row_energy at tt_027C_1v80 in the same run, on one row built from cam_pair and ml_sense with the drawn tile's extracted wire capacitance, and are multiplied by sixteen rows. The first whole run's figures (commit 18a556b, schematic with estimated wires, sense latch transparent from the falling edge) stand beside them.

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
     - 1.27
     - row_energy ml_energy_cml_fj (79.3 fJ) x 16
   * - pair nodes
     - 2.0
     - 1.97
     - 2.22
     - row_energy pair_energy_fj (138.9 fJ) x 16
   * - pair inverter outputs and discharge gates
     - 0.6
     - 0.60
     - 0.78
     - row_energy pair_inverter_energy_fj (49.0 fJ) x 16
   * - replica row
     - 0.3
     - none
     - 0.19
     - a copy of row_search with the replica on its own supply, not committed, at commit 9dccfc5 and not repeated since
   * - latch outputs, sense inverters, keepers, short-circuit current in the rows
     - 0.5
     - 1.24
     - 0.12
     - vdd_row less the four lines above
   * - all of the rows and the replica (vdd_row)
     - 4.7
     - 5.08
     - 4.58
     - macro_random_search energy_row_pj
   * - searchlines and their drivers (vdd_sl)
     - 2.1
     - 2.23
     - 1.97
     - macro_random_search energy_sl_pj
   * - clk_phase: both precharge lines, clock buffer, eval, lat and lat_n (vdd_clk)
     - 1.8
     - 2.24
     - 2.38
     - macro_random_search energy_clk_pj
   * - write and wordline drivers, idle in a search (vdd_wr, vdd_wl)
     - 0.06
     - 0.06
     - 0.06
     - macro_random_search energy_wr_pj and energy_wl_pj
   * - total
     - 8.66
     - 9.61
     - 9.00
     - macro_random_search energy_pj, that is 0.900 mW

The total meets the 1.0 mW limit with 10.0% margin and misses the budget's 8.66 pJ by 0.34 pJ. Three lines are over their targets: the pair nodes, the pair inverters and clk_phase. The pair nodes and inverters carry the drawn tile's wire, including the pair node's poly run under the ground rail that shields it from the searchlines (The drawn core, below). clk_phase drives the extracted spines, which are heavier than the estimates it was sized for. The target assumed about 0.11 fF per um on the precharge lines, and the drawn pre_pair_n extracts at 0.169 fF per um, close to the floor of a minimum-width first-metal line under eight crossing second-metal lines (Drawn matchline row, Extracted capacitance). The remainder of the rows is 0.12 pJ against 1.24 pJ in the first run, because the replica-timed latch opens a mismatched row's latch only after its matchline has fallen. It is the difference of two benches, so it holds the replica's older figure too.

The searchline drivers draw 1.97 pJ. sl_driver does not invert the key, because the controller delivers k1 and k0 on its own supply. The controller's outputs leave the d_cosim view 0.6557 ns after the clock, the routed controller's shortest clock-to-output, after eval has fallen at every driver, so no key change glitches a searchline at the end of a search. macro_random_search steps at up to 400 ps with the truncation error in control, which moved every block's energy by less than 1% (doc/runtime.rst).

The drawn core
--------------

The flat extraction of the drawn core draws 9.04 pJ a search (0.904 mW) in the whole run of commit 2971f23, and the same in the run of commit 94a6ed9, with both droops below 80 mV (73.7 mV on the pair node at sf, 78.8 mV on the matchline at ff). With the pair recovery delay of commit 5893794, whose minimum channels load pre_pair_n less, it draws 9.00 pJ (0.900 mW) in the whole run of commit 4e6a309, 0.03 pJ less in clk_phase and 0.01 pJ less in the rows, with droops of 73.9 mV on the pair node at sf and 78.8 mV on the matchline at ff.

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

The middle column is one ``signoff sim -j 1`` of macro_random_search at tt on the first drawing of the core, with rows flipped in pairs and the row as it was drawn before. The rows rose by 0.12 pJ there, mostly from the grounded line between facing matchlines, which adds 1.2 to 2.1 fF to each matchline. pre_pair_n fell from the estimated 228.6 fF to 199.6 fF, because facing pair precharge lines share their field. The row's pair node was then moved under the ground rail on poly to shield it from the searchlines, which took the pair-node droop from 90.7 to 73.7 mV at sf but added 0.18 fF to each pair node, and the rows rose by another 0.10 pJ. Three arrangements of the row gaps were extracted before the pairs were flipped (doc/failures.rst, "Rows that do not abut"), and each put more on pre_pair_n or on the matchlines than the flipped pairs do. Power and the droops trade here.

Search power at every corner
----------------------------

``make power-corners`` runs macro_random_search at all five corners outside CI, on the flat extraction of the drawn core, and scripts/power_corners.py writes the table into doc/power_corners.rst with the model's figure beside each corner. The runs below were made on 2026-12-25 from a clean clone of commit 5893794, which gave the pair recovery delay in clk_phase minimum channels (doc/failures.rst, "Clock high phase set by the pair recovery delay"). Its smaller gates take 0.02 to 0.03 pJ a search off clk_phase at every corner against the same runs on commit 6392774 (0.904, 0.712, 1.145, 0.751 and 1.107 mW).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rows and replica (pJ)
     - Searchline drivers (pJ)
     - clk_phase (pJ)
     - Write and wordline drivers (pJ)
     - Search power (mW)
     - Idle power (mW)
     - Model (mW)
   * - tt_027C_1v80
     - 4.580
     - 1.974
     - 2.383
     - 0.063
     - 0.900
     - 0.0052
     - 0.925
   * - ss_n40C_1v62
     - 3.627
     - 1.545
     - 1.867
     - 0.051
     - 0.709
     - 0.0040
     - 0.731
   * - ff_085C_1v98
     - 5.811
     - 2.515
     - 3.007
     - 0.100
     - 1.143
     - 0.0267
     - 1.173
   * - fs_085C_1v62
     - 3.854
     - 1.606
     - 1.973
     - 0.060
     - 0.749
     - 0.0112
     - 0.769
   * - sf_085C_1v98
     - 5.598
     - 2.443
     - 2.913
     - 0.072
     - 1.103
     - 0.0071
     - 1.134

Every search at every corner gave the right hit flag, address and match vector. The specification limits search power at tt_027C_1v80 only, where the macro draws 0.900 mW. At the fast corners it draws more, 1.143 mW at ff_085C_1v98 and 1.103 mW at sf_085C_1v98, and 1.0 mW there stays a goal that this design misses.

Search energy is the charge of the switched capacitance at the supply, so it scales with the square of the supply, 1.21 times from 1.80 V to 1.98 V. The measured ratios to tt are 1.270 at ff and 1.225 at sf. The rest is leakage and short-circuit current at 85 C, and at ff the faster edges of both device types. Idle power shows the leakage alone: 0.0267 mW at ff against 0.0052 mW at tt. At ff's ratio, 1.0 mW there would need about 7.9 pJ a search at tt, 1.1 pJ below the 9.00 pJ measured. The levers that were planned for it were costed on the drawn core at about 0.07 pJ together (Design review, finding 34), because the extracted spines are heavier than the loads clk_phase was sized for, the pair precharge driver cannot shrink without closing the falling-edge gap, and the pair node's poly run carries the droop fix. The lever list is dropped, and the goal stands in signoff/pending with this analysis.

The model reads 2.6 to 3.1% above the transistors at every corner, inside the goal of 0.9 to 1.1 times that the sign-off holds at tt_027C_1v80.

Idle, masked and write cycles
-----------------------------

search_power averages unmasked searches only, as the specification's row names random searches. The other cycles are measured apart. The figures come from the whole run of commit 94a6ed9 at tt_027C_1v80.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Energy (pJ)
     - Power at 100 MHz (mW)
     - From
   * - idle (se and we low)
     - 0.053
     - 0.0053
     - macro_random_search idle_power_mw, four idle periods after the searches, transistors
   * - idle (se and we low)
     - 0.062
     - 0.0062
     - model_agreement, the model's idle cycle from the block runs
   * - search with bits 0 to 7 masked
     - 6.82
     - 0.682
     - model_agreement, 2,000 seeded searches with mask 0x00FF
   * - write
     - 2.55
     - 0.255
     - model_agreement, the model's write cycle from the block runs

An idle cycle keeps both precharge lines on and eval low, so only the clock buffer and the clock stages of clk_phase switch, and the rest is leakage (42 fJ of 47 fJ was on vdd_clk in the run of commit 575ffcd). A masked bit drives neither searchline, which saves its searchline and driver energy and the discharge of every pair that the bit would have mismatched. Eight masked bits save 2.4 pJ against an unmasked random search in the model (9.25 pJ). doc/power_vs_search_rate.png gives the model's power at every corner for any share of cycles searching.

The whole row against a NOR row
-------------------------------

In row_energy at tt_027C_1v80 the common match line row takes 79.3 fJ of matchline energy per random search, against 135.8 fJ for a row of sixteen 10T NOR cells with the same 6T cell, compare devices, ml_sense and searchlines, and the same wire capacitance per um. The ratio is 0.584, inside the specification's stretch limit of 0.8. The matchline is not the whole row, though. The common row also charges its eight pair nodes (138.9 fJ), its pair inverters and discharge gates (49.0 fJ) and its share of pre_pair_n with the driver in clk_phase (66.1 fJ), so it takes 333.2 fJ a random search, 2.45 times the NOR row's. It draws more than the NOR row at every count of mismatched pairs, and in exchange one mismatched bit trips its sense 0.31 ns sooner at ss_n40C_1v62. doc/row_energy.rst gives the sweep, the delays, what each figure counts and an estimate of the array with NOR rows. The figures come from row_energy in the whole run of commit 4e6a309 and from row_energy_sweep in ``make row-energy-sweep`` on commit 9f685e9, both on 2026-12-25.
