Row energy against a NOR row
============================

A common match line row takes the compare discharge off its matchline. Each pair of bits pulls its own dynamic pair node low through four compare stacks, and an inverter on that node drives one discharge nFET, so the matchline carries eight drains instead of the 32 compare stacks of a NOR row. The pair nodes, their inverters and the pair precharge line pre_pair_n are the price of that, and only the common row needs them.

row_energy sets one common row against one NOR row in a single testbench. The NOR row has sixteen 10T cells with the same 6T cell, the same compare devices (stored-data nFET on top), the same ml_sense and the same wire capacitance per um. Both rows are built from the schematic tiles with the drawn tile's extracted wire, and they share the extracted searchline, write and wordline drivers and clk_phase, with the other fourteen rows and the replica row as loads. Both hold the same word and see the same keys.

What each figure counts
-----------------------

Every figure is the energy that a part takes from vdd in one search, over a window from late in one precharge to late in the next, so that it holds the evaluate and the precharge that restores it.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it counts
   * - ml_energy_cml_fj, ml_energy_nor_fj
     - the matchline precharge pFET and the keeper of the row's ml_sense
   * - pair_energy_fj
     - the eight pair precharge pFETs of the common row
   * - pair_inverter_energy_fj
     - the pFETs of the eight pair inverters, which charge the discharge gates
   * - pre_pair_row_fj
     - the charge into the common row's own pre_pair_n wire and its eight precharge gates, through a zero-volt source
   * - pre_pair_line_fj
     - the same for the whole line of seventeen rows, through a zero-volt source at clk_phase's pin
   * - pre_pair_stage_fj
     - the supply charge of clk_phase's pair precharge stage (its NAND, taper and driver pFETs in the extraction)
   * - pre_pair_share_fj
     - the stage's energy times the row's part of the line's charge, pre_pair_row_fj over pre_pair_line_fj
   * - whole_energy_cml_fj
     - matchline, pair nodes, pair inverters and the share of pre_pair_n
   * - whole_energy_nor_fj
     - the NOR row's matchline, which is all that the NOR row switches
   * - energy_ratio, whole_energy_ratio
     - the common row's figure over the NOR row's, for the matchline alone and for the whole row

clk_phase has one supply pin, so its stages cannot be split by supply. The stage's supply charge is therefore taken from the currents of its own pFETs in the extracted clk_phase, and each row gets the part of it that its wire and gates take from the line. The driver's own load (its drain junctions, the pair recovery delay gate, the wire inside clk_phase and the taper stages) is shared in the same proportion.

Neither row's figure counts the searchlines, whose compare gates are the same in both rows, nor the sense inverter, latch and match output, which are the same ml_sense in both rows.

Random searches
---------------

These come from row_energy at tt_027C_1v80 (16 seeded random searches, one stored word) in the whole run of commit 4e6a309 on 2026-12-25. The row's figures moved by at most 0.2 fJ against the run on commit 6392774, and the pair precharge stage's own draw fell by 8.2 fJ, because the pair recovery delay in clk_phase now has minimum channels and loads pre_pair_n less.

.. list-table::
   :header-rows: 1

   * - Part
     - Common row (fJ)
     - NOR row (fJ)
   * - matchline
     - 79.3
     - 135.8
   * - pair nodes
     - 138.9
     - none
   * - pair inverters and discharge gates
     - 49.0
     - none
   * - pre_pair_n wire and gates of the row
     - 55.6
     - none
   * - share of the pair precharge stage beyond the row's wire and gates
     - 10.5
     - none
   * - whole row
     - 333.2
     - 135.8

The matchline ratio is 0.584, inside the specification's stretch limit of 0.8. The whole-row ratio is 2.45. The pair precharge stage drew 1083.4 fJ a search, of which 911.1 fJ went into the line of seventeen rows, and the measured row took 55.6 fJ of that (6.1%), so its share of the stage is 66.1 fJ.

Against mismatched pairs
------------------------

row_energy_sweep runs the same rows through single searches with 0, 1, 2, 4 and 8 mismatched pairs. Each mismatched pair has one mismatched bit, the high bit of the pair, and the pairs farthest from the sense mismatch first, so the NOR row has exactly as many mismatched cells as the common row has mismatched pairs. The figures come from row_energy_sweep at tt_027C_1v80 in ``make row-energy-sweep`` on commit 9f685e9, run on 2026-12-25 (``signoff sim -j 1 scripts/row_energy.toml row_energy_sweep --corner tt_027C_1v80 --samples 0``).

.. list-table::
   :header-rows: 1

   * - Mismatched pairs
     - 0
     - 1
     - 2
     - 4
     - 8
   * - common row, matchline (fJ)
     - 1.6
     - 77.5
     - 77.6
     - 78.5
     - 80.0
   * - common row, pair nodes (fJ)
     - 5.7
     - 28.2
     - 51.0
     - 96.8
     - 188.4
   * - common row, pair inverters (fJ)
     - 0.0
     - 8.4
     - 16.7
     - 33.5
     - 67.2
   * - common row, share of pre_pair_n (fJ)
     - 63.9
     - 64.7
     - 64.5
     - 65.5
     - 67.0
   * - common row, whole (fJ)
     - 71.2
     - 178.7
     - 209.8
     - 274.3
     - 402.7
   * - NOR row, whole (fJ)
     - 2.7
     - 137.6
     - 136.3
     - 136.0
     - 136.7

.. image:: row_energy_sweep.png

The plot is drawn by ``python3 benches/plot_row_energy.py`` from the data of the same run. A random key mismatches a pair with a probability of 3/4, six pairs on average, and the random-search figure of 333.2 fJ lies between the sweep's 274.3 fJ at four pairs and 402.7 fJ at eight.

Search delay
------------

The same deck times one mismatched bit, in the pair farthest from the sense, from its searchline to each row's sense trip. The searchline is one lumped node in this testbench, so its crossing of half supply stands for the rise at the far end. The trip is the sense inverter's output (mlb of ml_sense) crossing half supply. The figures come from row_energy_sweep at ss_n40C_1v62 and tt_027C_1v80 in the same ``make row-energy-sweep`` on commit 9f685e9 (``--corner ss_n40C_1v62`` in the command above).

.. list-table::
   :header-rows: 1

   * - Corner
     - Common row (ns)
     - NOR row (ns)
   * - ss_n40C_1v62
     - 0.565
     - 0.874
   * - tt_027C_1v80
     - 0.354
     - 0.517

This is the part of the search delay that the row sets. The macro's evaluate edge to sense-latch output, with the extracted row, is 2.592 ns at ss_n40C_1v62 in the whole run of commit 4e6a309, and the rest of it is clk_phase's eval stage, the searchline driver and its wire, and the latch.

Where the scheme saves, where it costs, and what it buys
--------------------------------------------------------

The scheme saves on the matchline. A search charges and dumps 79.3 fJ on the common row's matchline against 135.8 fJ on the NOR row's, because eight discharge drains load it instead of 32 compare stacks.

It costs more than it saves on the whole row. Every mismatched pair discharges its pair node and swings its inverter, about 23 fJ and 8 fJ a pair, and pre_pair_n and its driver cost about 65 fJ in every search, matched or not. The common row therefore draws more than the NOR row at every count of mismatched pairs: 71.2 fJ against 2.7 fJ with none, 178.7 fJ against 137.6 fJ with one, and 402.7 fJ against 136.7 fJ with eight. On random searches it draws 2.45 times the NOR row's energy.

What it buys is speed. The lighter matchline falls through one 0.64 um discharge nFET, and with one mismatched bit the common row trips its sense 0.31 ns sooner than the NOR row at ss_n40C_1v62 (0.565 ns against 0.874 ns), even though the pair node adds a step.

The scheme is described in "Low power content addressable memory using common match line scheme for high performance processors" (K. Muralidharan, S. Uma Maheswari, T. Balakumaran, 2024). Its savings of 13 to 60% (section 4, Fig. 8 and Table 1) are for an evaluation node built as the OR of two XORs in a pull-up and pull-down network. This macro's pair node is dynamic and precharged in every cycle with the matchline, as the specification names it, so those savings are not this circuit's.

The array with NOR rows
-----------------------

The following is an estimate, not a run. With NOR rows the macro would draw about 5.6 pJ a search (0.56 mW at 100 MHz) at tt_027C_1v80, against the 9.00 pJ (0.900 mW) that macro_random_search measured on the drawn core in the whole run of commit 4e6a309.

It is made from that run and the row_energy run above. The rows and the replica row draw 4.58 pJ of the 9.00 pJ, and the pair precharge stage, which only the common rows need, draws about 1.08 pJ more inside clk_phase (pre_pair_stage_fj). Those 5.66 pJ are divided by the whole-row ratio of 2.45, which gives 2.31 pJ, and the other 3.34 pJ (searchline drivers, the rest of clk_phase, write and wordline drivers) stay as they are, because a NOR cell puts the same compare gates on the searchlines. The estimate scales the replica row and the sense stages with the rows. Subtracting the difference row by row instead (sixteen times 197.4 fJ, and the 0.03 pJ of the stage that the sixteen shares leave) keeps them as they are and gives 5.82 pJ.

Running the testbenches
-----------------------

row_energy runs in CI at tt_027C_1v80. Its whole-row figures are project rows with no limit, and its simulated time and time points are those of the bench before the zero-volt sources were added. The sweep and the delay run outside CI from their own configuration, which includes the macro's:

.. code-block:: sh

   signoff sim -j 1 scripts/row_energy.toml row_energy_sweep --corner tt_027C_1v80 --samples 0 --out build/row_energy/tt
   signoff sim -j 1 scripts/row_energy.toml row_energy_sweep --corner ss_n40C_1v62 --samples 0 --out build/row_energy/ss
   python3 benches/plot_row_energy.py build/row_energy/tt/spec/row_energy_sweep/tt_027C_1v80/row_energy_sweep.data doc/row_energy_sweep.png

Each run takes about a minute of CPU time. Both decks include the same rows, drivers and loads, and a unit test holds the clk_phase devices that they probe to the extraction, so you must run ``make extract`` before the unit tests after any change to clk_phase's layout.
