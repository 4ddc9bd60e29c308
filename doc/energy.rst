Search energy
=============

The search power limit is 1.0 mW at 100 MHz and tt_027C_1v80, which is 10 pJ a search, with the controller and its buffers on vddl excluded. The core supply is split by block in macro_random_search, and row_energy splits one row further by device, so each line of the plan's energy budget can be set against a measured figure.

Measured against the budget
---------------------------

The macro figures come from ``signoff sim signoff/rufous_match.toml macro_random_search --corner tt_027C_1v80`` (schematic, 16 writes then 24 seeded searches, one in four a stored word, energy over the 24 search cycles). The row figures come from ``signoff sim signoff/rufous_match.toml row_energy --corner tt_027C_1v80`` (schematic, one row, 16 seeded random keys) and are multiplied by sixteen rows. The whole sign-off run of 2026-12-23 (``make test`` from ``.ci/run`` on a clean clone of commit 18a556b) gave the same macro and row figures to the digits shown.

.. list-table::
   :header-rows: 1

   * - Budget line
     - Budget (pJ)
     - Measured (pJ)
     - Where it is measured
   * - matchlines, 16 x 28 fF
     - 1.45
     - 1.27
     - row_energy ml_energy_cml_fj (79.3 fJ) x 16
   * - pair nodes, 96 x 5 fF
     - 1.56
     - 1.97
     - row_energy pair_energy_fj (123.3 fJ) x 16
   * - pair inverter outputs and discharge gates
     - 0.78
     - 0.60
     - row_energy pair_inverter_energy_fj (37.3 fJ) x 16
   * - latch outputs, sense inverters, keepers and short-circuit current in the rows
     - 0.60
     - 1.24
     - macro vdd_row less the three lines above
   * - all of the rows (vdd_row)
     - 4.39
     - 5.08
     - macro_random_search energy_row_pj
   * - searchlines and their drivers (vdd_sl)
     - 1.91
     - 2.23
     - macro_random_search energy_sl_pj
   * - both precharge lines, clock buffer, eval, lat and lat_n (vdd_clk)
     - 2.09
     - 2.24
     - macro_random_search energy_clk_pj
   * - write and wordline drivers, idle in a search (vdd_wr, vdd_wl)
     - 0
     - 0.06
     - macro_random_search energy_wr_pj and energy_wl_pj
   * - short-circuit current left by the staggered precharge
     - 0.30
     - in the lines above
     - not separable by supply
   * - total
     - 8.70
     - 9.61
     - macro_random_search energy_pj, that is 0.961 mW

The total meets the limit with 4% margin. It is above the plan's 0.9 mW mark, at which the plan names its levers in order: open lat from a replica row with a forced far-pair mismatch, which removes the latch glitch; run the precharge lines on second metal at minimum width; shrink the compare and pair devices toward minimum. None of them has been applied yet. The rows' own remainder (latch outputs, sense and keeper, 1.24 pJ against 0.6 pJ) is the largest overrun, which points at the first lever. The pair nodes take 0.4 pJ more than budgeted because each discharged pair also empties the middle node of its conducting compare stack.

Matchline energy against a NOR row
----------------------------------

In row_energy the common match line row takes 79.3 fJ of matchline energy per search, against 135.7 fJ for a row of sixteen 10T NOR cells with the same 6T cell, compare devices, ml_sense and searchlines. The ratio is 0.584, inside the stretch limit of 0.8. The NOR row's matchline carries 32 compare drains, the common row's eight discharge drains. The pair-node energy of 123.3 fJ is reported beside it, because the common row moves that charge off the matchline rather than removing it.
