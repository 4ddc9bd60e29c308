rufous-match datasheet
======================

rufous-match is a 16-word by 16-bit binary content-addressable memory macro on SKY130. You present a 16-bit key on every cycle of a 100 MHz clock, and two cycles later the macro returns a hit flag, the 4-bit address of the lowest valid word that equals the key, and the 16-bit vector of every valid word that does. A cycle with the write enable high writes one word instead, and a cycle with neither search enable nor write enable is idle. A global search mask makes chosen key bits compare equal in every word.

Each matchline uses the common match line scheme. Two bit cells share one dynamic pair node, which is pulled low through the pair's four XOR compare stacks, and an inverter on that node drives one discharge nFET on the matchline. A matchline therefore carries eight drains instead of sixteen, and a search moves much less matchline charge than in a NOR row.

Block diagram
-------------

.. code-block:: text

      key mask se wdata waddr we rst_n     hit addr match_out
                    |                                 ^
      clk ---+--> cam_ctrl (sky130_fd_sc_hd)  <-- match[15:0]
             |      | k1 k0 sen wdata_q wen wsel[15:0]         |
             |      v                                           |
             +--> clk_phase --pre_pair_n pre_ml_n eval lat     |
                    |          wl_en blpre_n                    |
           sl_driver x16 --SL/SLB--+                            |
           wr_driver x16 --BL/BLB--+                            |
           wl_driver x16 --WL------+                            |
                                   v                            |
                ml_row x16 = cam_pair x8 + ml_sense ---match----+
                ml_row (replica) --> clk_phase (opens lat)

The core (cam_core) holds sixteen rows, a seventeenth replica row that times the sense latches, the column and row drivers and clk_phase. The controller (cam_ctrl) registers the inputs, applies the search mask to the key, decodes the wordline, holds one valid flag a word, masks the latched match vector with the valid flags and encodes the lowest hit.

.. image:: ml_row.png

The picture shows one drawn matchline row: eight pair tiles and the sense tile at its right end (doc/layout.rst).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - clock, 100 MHz; high is precharge, low is evaluate or write
   * - rst_n
     - in
     - active-low reset, asynchronous
   * - key[15:0]
     - in
     - search key, registered at the rising edge
   * - mask[15:0]
     - in
     - global search mask, registered with the key; a 1 makes that bit compare equal in every word
   * - se
     - in
     - search enable, registered with the key; a cycle with se and we both low is idle
   * - wdata[15:0], waddr[3:0], we
     - in
     - write data, address and enable, registered at the rising edge; we high writes whatever se is
   * - hit, addr[3:0]
     - out
     - hit flag and lowest matching valid address
   * - match_out[15:0]
     - out
     - every valid word that matched, registered with hit and addr
   * - vdd
     - supply
     - core supply, 1.62 to 1.98 V
   * - vddl
     - supply
     - controller supply
   * - vss
     - supply
     - ground

Timing
------

A key presented before rising edge n is registered at n and searched while the clock is low. The sense latches hold the result from rising edge n+1, where the controller also registers it with the valid mask, and hit and addr change after rising edge n+2. A new search can start on every cycle.

A write presented before edge n writes its word while the clock is low and sets the word's valid flag at edge n+1, so a search presented before edge n+1 already sees the new word. The output slot of a write or idle cycle reads hit = 0, addr = 0 and match_out = 0.

Reset clears every valid flag, the pipeline registers, the searchline inputs, hit, addr and match_out. The cells keep whatever they held, but a word not written since reset never hits, because its valid flag is low. If two valid words equal the key, addr gives the lower address.

The controller's outputs to the core must not move before the core's evaluate phase has ended. The routed controller's shortest clock-to-output is 0.656 ns at the fast library, against the 0.398 ns that the core needs at ff_085C_1v98 (the controller flow, below).

Each clock phase has a shortest length, set by the slowest path inside it. The figures are at the macro's clk pin, from the steps of ``make clock-timing`` run on 2026-12-25 on commit 5893794 (doc/clock_timing.rst, which also gives the setup, hold and clock-to-output times of every port at the controller's slow, typical and fast libraries).

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - ss_n40C_1v62
     - tt_027C_1v80
     - ff_085C_1v98
   * - shortest clock low, search: falling edge to match at the controller, plus its setup
     - 3.153
     - 1.831
     - 1.281
   * - shortest clock low, write: wordline rise, far-cell write, wordline fall
     - 1.838
     - 1.198
     - 0.918
   * - shortest clock high: every pair node, matchline and the replica back within 5% of vdd
     - 3.425
     - 2.232
     - 1.695
   * - shortest cycle at a 50% duty cycle
     - 6.849
     - 4.464
     - 3.391
   * - highest clock rate at a 50% duty cycle
     - 146.0 MHz
     - 224.0 MHz
     - 294.9 MHz
   * - margin at 100 MHz, low and high phase
     - 36.9%, 31.5%
     - 63.4%, 55.4%
     - 74.4%, 66.1%

The search sets the low phase at every corner and the precharge sets the high phase. The search figures at ss and tt come from whole-macro runs, where the matched rows reach the controller later than in the row bench, and the ff figure from the row bench alone. macro_write_search at ss_n40C_1v62 with a clock low time of 3.154 ns at the clk pin gave 0 false hits and 0 misses. At ss both phases keep more than the 30% margin that every phase must keep at 100 MHz: 36.9% low and 31.5% high. Most of the high phase is the order that clk_phase enforces: it turns the matchline precharge on 2.18 ns after the rising edge, after eval, the searchlines, the pair precharge and the pair recovery delay, and the matchlines take 1.24 ns more. Keep the clock high for at least 3.43 ns and low for at least 3.16 ns at the slow corner. The margins are for nominal corners, and no mismatch sample was run for them.

Search modes
------------

Each cycle is one of three kinds, set by se and we at the rising edge that registers it.

.. list-table::
   :header-rows: 1

   * - we
     - se
     - Cycle
     - Output slot two cycles later
   * - 0
     - 1
     - search of key under mask
     - hit, addr and match_out of the search
   * - 1
     - either
     - write of wdata at waddr
     - hit = 0, addr = 0, match_out = 0
   * - 0
     - 0
     - idle
     - hit = 0, addr = 0, match_out = 0

In an idle cycle the controller holds the core's search and write enables low, so both precharge lines stay on, no searchline rises and no row evaluates. The key registers keep their value, so the searchline drivers' inputs do not toggle either. Only the clock buffer, clk_phase's clock stages, the controller's clock tree and leakage draw power, and you should hold se low whenever your pipeline has no key to look up.

The controller turns key and mask into the two searchline inputs of each bit, k1 = key AND NOT mask and k0 = NOT key AND NOT mask. A masked bit drives neither of its searchlines, so neither compare stack of that bit conducts and the bit matches whatever each word holds. Note that mask = 0xFFFF therefore makes every valid word match, so hit and addr give the lowest valid address, and a masked bit also saves its searchline energy.

match_out lets you put tiles side by side for keys wider than 16 bits. AND the match_out vectors of the tiles that hold the parts of one key, and encode the lowest set bit. For more than 16 words, stack tiles and combine their hit and addr.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - core supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - clock
     - 100 MHz, 50% duty cycle

The sign-off corners are tt_027C_1v80, ss_n40C_1v62, ff_085C_1v98, fs_085C_1v62 (slow nFET, fast pFET) and sf_085C_1v98 (fast nFET, slow pFET).

Results
-------

The figures come from the whole sign-off run of commit 4e6a309 (``.ci/run`` on a clean clone, 2026-12-25), the same table as the README's. The From column says what each figure simulates: the extracted row (row_search holds three measured rows and the replica as the extracted ml_row, with the drivers and clk_phase extracted too and the spines of the drawn core as loads), the macro with the flat extraction of the drawn core, or the schematic pair tile driven by the extracted drivers.

.. list-table::
   :header-rows: 1

   * - Figure
     - From
     - Limit
     - Worst
     - Where
   * - Evaluate clock edge to sense-latch output, one mismatched bit
     - extracted row and drivers
     - at most 3.5 ns
     - 2.592 ns
     - ss_n40C_1v62
   * - Matched minus one-bit-mismatched matchline at the latch-closing edge, worst of 30 samples
     - extracted row and drivers
     - at least 300 mV
     - 1622.1 mV
     - ss_n40C_1v62
   * - Matched pair node droop over a 10 ns evaluate
     - extracted row and drivers
     - at most 100 mV
     - 73.9 mV
     - sf_085C_1v98
   * - Matched matchline droop over a 10 ns evaluate
     - extracted row and drivers
     - at most 100 mV
     - 78.8 mV
     - ff_085C_1v98, row 14 in row_search
   * - Cell hold static noise margin, worst of 100 samples
     - schematic
     - at least 250 mV
     - 596.8 mV
     - ss_n40C_1v62 at 85 C
   * - Write-then-search pattern with masked, full-mask and idle slots: false hits and misses
     - macro, flat extracted core
     - 0
     - 0
     - every corner
   * - Random searches: wrong hit, address or match vector
     - macro, flat extracted core
     - 0
     - 0
     - tt_027C_1v80
   * - Average core supply power, unmasked random searches at 100 MHz
     - macro, flat extracted core
     - at most 1.0 mW
     - 0.900 mW
     - tt_027C_1v80
   * - Average core supply power, idle cycles at 100 MHz
     - macro, flat extracted core
     - at most 0.05 mW
     - 0.0052 mW
     - tt_027C_1v80
   * - Matchline energy against a NOR row (stretch)
     - schematic
     - at most 0.8
     - 0.584
     - tt_027C_1v80
   * - Shortest wordline pulse that writes, worst of 30 samples
     - schematic
     - at most 2.5 ns
     - 0.507 ns
     - fs_085C_1v62

The droop figures are almost all coupling lift. Each is the greatest minus the least of the matched node over the stretched evaluate, and row_search also splits it at the precharged level, the node's value at the falling edge. At sf_085C_1v98 the pair node rises 73.5 mV above its precharged level as the searchlines rise and falls 0.4 mV below it, and the matchline rises 78.2 mV and falls 0.3 mV. A matched node therefore never falls more than half a millivolt below its precharged level in the evaluate, far from its sense trip. By this definition row 0's matchline, at the array's edge beside eval, fails the 100 mV limit in the flat core at ff_085C_1v98, because eval's rise lifts it further above vdd. Like every row, it does not fall below its precharged level.

Energy
------

The core supply is split by block in macro_random_search at tt_027C_1v80 (16 writes, then 24 seeded unmasked searches, one in four a stored word, then idle cycles):

.. image:: energy_by_block.png

.. list-table::
   :header-rows: 1

   * - Block
     - Energy per search (pJ)
   * - rows and the replica row
     - 4.58
   * - searchline drivers
     - 1.97
   * - clk_phase (precharge lines, clock buffer, eval, latch enables)
     - 2.38
   * - write and wordline drivers, idle in a search
     - 0.06
   * - total
     - 9.00, that is 0.900 mW at 100 MHz

The plot and the table come from the whole run of commit 4e6a309, on the flat extraction of the drawn core. doc/energy.rst sets each line against the energy budget.

The other kinds of cycle cost far less. An idle cycle takes 0.052 pJ on the transistors (0.0052 mW at 100 MHz), almost all of it in the clock stages of clk_phase. The real-number model, with every energy taken from the block runs at the same corner, gives these at tt_027C_1v80:

.. list-table::
   :header-rows: 1

   * - Cycle
     - Model energy (pJ)
     - Transistors (pJ)
   * - unmasked random search, 10,000 seeded searches
     - 9.22
     - 9.00
   * - search with bits 0 to 7 masked, 2,000 seeded searches
     - 6.78
     -
   * - write
     - 2.55
     -
   * - idle
     - 0.062
     - 0.052

A masked bit drives neither of its searchlines, so it saves its searchline energy and the discharge of every pair that it would have mismatched. The power at any search rate follows from the search and idle energies. The plot gives it for 0 to 100% of cycles searching (unmasked random searches, the rest idle) at every corner from the model's committed parameters, with the transistor figures at tt_027C_1v80 beside the model's line. There the model reads 2.7% above the transistors on searches and 18% above on idle cycles, where the absolute difference is 1.0 uW (transistor figures from the whole run of commit 4e6a309).

.. image:: power_vs_search_rate.png

Note that the specification sets search power at the typical corner only. On the transistors, from ``make power-corners`` on commit 5893794 (doc/power_corners.rst), the macro draws:

.. list-table::
   :header-rows: 1

   * - Corner
     - Search power (mW)
     - Idle power (mW)
     - Model (mW)
   * - tt_027C_1v80
     - 0.900
     - 0.0052
     - 0.925
   * - ss_n40C_1v62
     - 0.709
     - 0.0040
     - 0.731
   * - ff_085C_1v98
     - 1.143
     - 0.0267
     - 1.173
   * - fs_085C_1v62
     - 0.749
     - 0.0112
     - 0.769
   * - sf_085C_1v98
     - 1.103
     - 0.0071
     - 1.134

Search energy grows with the square of the supply, 1.21 times from 1.80 to 1.98 V, and leakage at 85 C adds to it, so the macro draws more than 1.0 mW at ff_085C_1v98 and sf_085C_1v98. 1.0 mW there is a goal that this design misses. doc/energy.rst gives each block at every corner and the analysis.

The whole row against a NOR row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The matchline energy ratio of 0.584 counts the matchline only, and the whole row costs more. In row_energy at tt_027C_1v80 (the whole run of commit 4e6a309) a random search takes 333.2 fJ on a common match line row, counting its matchline, pair nodes, pair inverters and its share of pre_pair_n with the driver in clk_phase, against 135.8 fJ on a NOR row of the same cells, 2.45 times as much. In exchange, one mismatched bit trips the common row's sense 0.565 ns after its searchline at ss_n40C_1v62, against 0.874 ns for the NOR row (row_energy_sweep on commit 9f685e9).

.. image:: row_energy_sweep.png

As an estimate, not a run, the same array with NOR rows would draw about 5.6 pJ a search (0.56 mW at 100 MHz) at tt_027C_1v80. It is made by dividing the rows' 4.58 pJ from the whole run of commit 4e6a309, plus the 1.08 pJ of the pair precharge stage from row_energy, by the whole-row ratio, with every other block unchanged. Subtracting the difference row by row gives 5.82 pJ instead. The savings of 13 to 60% in the cited paper (section 4, Fig. 8 and Table 1) are for a static evaluation node, not this circuit's pair node, which is dynamic and precharged in every cycle. doc/row_energy.rst gives the sweep and what each figure counts.

Margins
-------

At the slow corner the row search takes 2.592 ns from the falling clock edge to the latch output. The waveform, from a nominal run of row_search at ss_n40C_1v62 on 2026-12-25 on commit 5893794, shows the edge order: precharge off before the far searchline rises, the missed row's pair node and matchline falling, the replica opening lat, and the latch closing before eval falls.

.. image:: row_search_ss.png

The matchline difference at the latch-closing edge stays near 1.62 V in each of the 30 mismatch samples at ss_n40C_1v62:

.. image:: ml_diff_samples.png

The hold butterfly of the worst of the 100 hold samples at ss, 1.62 V and 85 C:

.. image:: hold_butterfly.png

Area
----

.. list-table::
   :header-rows: 1

   * - View
     - Size
     - Area (um2)
   * - cam_core, drawn, as its LEF gives it
     - 122.70 um by 119.00 um
     - 14,602 (cam_core.area_um2 14,601), 57.0 a bit
   * - ml_row, drawn
     - 81.4 um by 5.5 um
     - 451.4 (ml_row.area_um2), 17 in the core
   * - sixteen searchline drivers, drawn
     - 72 um by 4.38 um
     - 315 (16 x sl_driver.area_um2 of 19.7)
   * - sixteen write drivers, drawn
     - 72 um by 3.96 um
     - 285 (16 x 17.8)
   * - sixteen wordline drivers, drawn
     - 4.13 um by 5.5 um each
     - 363 (16 x 22.7)
   * - clk_phase, drawn
     - 32.47 um by 16.30 um
     - 535.1 (clk_phase.area_um2)
   * - controller cells, routed (sky130_fd_sc_hd)
     -
     - 6,619 of cells at 64% utilisation

The drawn blocks sum to 9,172 um2, so the core is 1.6 times their sum. Rows are flipped in pairs with a gap of 0.18 um between facing pair precharge lines and 1.04 um, holding a grounded line, between facing matchlines, so a row takes 6.07 um of height against its own 5.5 um. About 3,300 um2 of the core is empty area above clk_phase, which is wider than the sense tiles and their straps. doc/layout.rst gives the floorplan, the pins and the extracted spines.

Controller flow
---------------

``bash flow/ctrl_flow.sh`` runs the kit's stock OpenROAD flow on cam_ctrl at 100 MHz into build/flow/, repaired at sky130_fd_sc_hd ss_n40C_1v60 and ff_n40C_1v95 (the kit has no 1.98 V library), and times the routed design with OpenSTA one corner at a time with a 5% early and late derate. The core-facing outputs must be stable by the falling edge and must not move sooner than 0.398 ns after the rising edge, which is clk_phase's eval fall at ff_085C_1v98 (0.298 ns in row_search) plus 100 ps. The shortest routed clock-to-output at the fast corner sets the d_cosim output delay of the controller in cells/cam_ctrl.spice. A run takes about 3 minutes on one core.

Simulating the macro
--------------------

For a chip-level simulation you compile the real-number model with the controller and your own testbench in Icarus (model/README.md). It has the macro's logic ports, se, mask and match_out among them, and its parameters for each of the five corners are committed in tests/cases/model_params/CORNER, so you need no ngspice to use it. Across the five corners it agrees with the extracted row on the one-mismatch search delay within 0.63% in the whole run of commit 4e6a309.

``make demo`` runs the whole macro at tt_027C_1v80 in ngspice, with the controller in Icarus through d_cosim: a reset, 12 writes, an idle cycle, a one-bit miss, a search that hits through its mask, a masked search that misses, a full-mask search, a search for every written word and a rewrite. Every unwritten word's content is the key of one of these searches. It reports the controller's clock edges while the simulation runs, and then prints each output slot's expected and seen hit, address and match_out. It took 12 minutes on a fresh clone of commit fbfcf74, with two other ngspice runs beside it.
