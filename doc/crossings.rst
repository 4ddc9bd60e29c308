Corner crossings
================

The sign-off corners pair slow transistors with low supply and fast ones with high supply. Each
block's shortest testbench is also run once, outside CI, where the specification's ranges cross:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Set apart from the corner
   * - slow and cold at high supply
     - ss_n40C_1v62
     - vdd = 1.98 V
   * - fast and hot at low supply
     - ff_085C_1v98
     - vdd = 1.62 V
   * - slow nFET, cold
     - fs_085C_1v62
     - temp = -40 C
   * - fast nFET, cold
     - sf_085C_1v98
     - temp = -40 C
   * - slow transistors, low passives
     - ss_n40C_1v62_rc_low
     - res and cap low
   * - fast transistors, high passives
     - ff_085C_1v98_rc_high
     - res and cap high

``signoff sim`` can set vdd, temp or a parameter with ``--at``, but the kit's passive corner only
through a corner of the configuration. The two passive corners are therefore defined in
scripts/crossings.toml, which also holds the nominal hold margin and matchline difference at 250 mV
and 300 mV, because CI holds those two figures under mismatch only.

The macro holds no kit resistor or capacitor, so a passive corner reaches it only through its wire.
Every run extracts the drawn blocks at the kit's nominal capacitance, so before the runs
scripts/crossing_wire.py writes the netlists of the row, the drivers and clk_phase for each corner.
At a passive crossing every capacitor of a block's extraction is multiplied by that block's spread,
the ratio of its whole capacitance in Magic's low-capacitance (lrlc) or high-capacitance (hrhc)
extraction style of the kit to its nominal one. At every other corner the netlist is Magic's
extraction unchanged, so the other crossings simulate what CI simulates. The factors are in the
table below the results.

The wire loads that the testbenches hold themselves are scaled by the whole core's spread, 0.866 and
1.231, which the two passive corners set as the decks' wire_scale parameter. In row_search these are
the other thirteen rows, the spines and the match wires, taken from the drawn core's extraction, and
in cell_write the bitline and wordline segments. cell_hold simulates the schematic pair tile, which
holds no wire and no kit passive, so its passive crossings repeat the figures of their corners.

row_search holds its rows 13 to 15 and the replica as the extracted row. Its droop rows are met at
every crossing. Most of each droop figure is the lift of the matched node above vdd by coupling
(Design failures, Droop rows missed on the extracted row). The pair node's is largest with the fast
nFET cold, and the matchline's at the high-capacitance passive crossing, because the searchlines'
coupling into the matchline grows with the wire while the devices' own capacitance does not.

You rerun every crossing with ``make crossings``, which runs one ``signoff sim -j 1 --samples 0`` a
bench and crossing, two at once, row_search last. Every run is nominal (no mismatch sample).

Results
-------

This section is written by scripts/crossings.py from each run's spec/values.csv and spec/table.md.
The runs were made on 2026-12-25 at commit c1e8ef5, on the netlists that scripts/crossings.toml configures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Row
     - Value
     - Limit
     - Result
   * - cell_hold
     - ff_085C_1v98 vdd=1.62
     - crossing_hold_snm
     - 615.8 mV
     - at least 250
     - met
   * - cell_hold
     - ff_085C_1v98_rc_high
     - crossing_hold_snm
     - 685.4 mV
     - at least 250
     - met
   * - cell_hold
     - fs_085C_1v62 temp=-40.0
     - crossing_hold_snm
     - 692.5 mV
     - at least 250
     - met
   * - cell_hold
     - sf_085C_1v98 temp=-40.0
     - crossing_hold_snm
     - 704 mV
     - at least 250
     - met
   * - cell_hold
     - ss_n40C_1v62 vdd=1.98
     - crossing_hold_snm
     - 835 mV
     - at least 250
     - met
   * - cell_hold
     - ss_n40C_1v62_rc_low
     - crossing_hold_snm
     - 713.7 mV
     - at least 250
     - met
   * - cell_write
     - ff_085C_1v98 vdd=1.62
     - write_min_wordline_pulse
     - 0.26498 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - ff_085C_1v98_rc_high
     - write_min_wordline_pulse
     - 0.21344 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - fs_085C_1v62 temp=-40.0
     - write_min_wordline_pulse
     - 0.34235 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - sf_085C_1v98 temp=-40.0
     - write_min_wordline_pulse
     - 0.17877 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - ss_n40C_1v62 vdd=1.98
     - write_min_wordline_pulse
     - 0.24333 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - ss_n40C_1v62_rc_low
     - write_min_wordline_pulse
     - 0.35885 ns
     - at most 2.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - search_delay
     - 1.652 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_node_droop
     - 59.577 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - matchline_droop
     - 64.955 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - precharge_off_before_searchline
     - 0.13391 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - searchline_low_before_pair_precharge
     - 0.43609 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_recovered_before_matchline_precharge
     - 0.99758 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - latch_closed_before_eval_falls
     - 0.16019 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - missed_row_output_excursion
     - 0.13173 %
     - at most 10
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_node_lift
     - 59.328 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_node_fall
     - 0.24925 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - matchline_lift
     - 64.704 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - matchline_fall
     - 0.25042 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - crossing_matchline_difference
     - 1621.9 mV
     - at least 300
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - search_delay
     - 1.3375 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_node_droop
     - 65.772 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_droop
     - 84.051 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - precharge_off_before_searchline
     - 0.092442 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - searchline_low_before_pair_precharge
     - 0.37227 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_recovered_before_matchline_precharge
     - 0.73948 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - latch_closed_before_eval_falls
     - 0.1196 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - missed_row_output_excursion
     - 0.14811 %
     - at most 10
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_node_lift
     - 65.544 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_node_fall
     - 0.22785 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_lift
     - 83.833 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_fall
     - 0.21781 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - crossing_matchline_difference
     - 1981.9 mV
     - at least 300
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - search_delay
     - 2.0268 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_node_droop
     - 61.115 mV
     - at most 100
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - matchline_droop
     - 60.947 mV
     - at most 100
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - precharge_off_before_searchline
     - 0.17881 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - searchline_low_before_pair_precharge
     - 0.50165 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_recovered_before_matchline_precharge
     - 1.1139 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - latch_closed_before_eval_falls
     - 0.21862 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - missed_row_output_excursion
     - 0.10932 %
     - at most 10
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_node_lift
     - 60.675 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_node_fall
     - 0.43925 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - matchline_lift
     - 60.642 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - matchline_fall
     - 0.30463 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - crossing_matchline_difference
     - 1621.6 mV
     - at least 300
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - search_delay
     - 1.4291 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_node_droop
     - 74.587 mV
     - at most 100
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - matchline_droop
     - 73.18 mV
     - at most 100
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - precharge_off_before_searchline
     - 0.10293 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - searchline_low_before_pair_precharge
     - 0.36394 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_recovered_before_matchline_precharge
     - 0.71936 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - latch_closed_before_eval_falls
     - 0.14087 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - missed_row_output_excursion
     - 0.093316 %
     - at most 10
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_node_lift
     - 74.147 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_node_fall
     - 0.44036 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - matchline_lift
     - 72.812 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - matchline_fall
     - 0.36733 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - crossing_matchline_difference
     - 1981.3 mV
     - at least 300
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - search_delay
     - 1.648 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_node_droop
     - 73.297 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - matchline_droop
     - 71.832 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - precharge_off_before_searchline
     - 0.13297 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - searchline_low_before_pair_precharge
     - 0.41569 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_recovered_before_matchline_precharge
     - 0.78945 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - latch_closed_before_eval_falls
     - 0.1844 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - missed_row_output_excursion
     - 0.10293 %
     - at most 10
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_node_lift
     - 72.765 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_node_fall
     - 0.53234 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - matchline_lift
     - 71.449 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - matchline_fall
     - 0.3832 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - crossing_matchline_difference
     - 1981.2 mV
     - at least 300
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - search_delay
     - 2.4521 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_droop
     - 60.263 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_droop
     - 56.109 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - precharge_off_before_searchline
     - 0.21286 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - searchline_low_before_pair_precharge
     - 0.56975 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_recovered_before_matchline_precharge
     - 1.308 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - latch_closed_before_eval_falls
     - 0.2738 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - missed_row_output_excursion
     - 0.094949 %
     - at most 10
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_lift
     - 59.681 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_fall
     - 0.58258 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_lift
     - 55.677 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_fall
     - 0.43238 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - crossing_matchline_difference
     - 1621.7 mV
     - at least 300
     - met on the schematic

90 rows in 18 runs, 0 not met.

Wire capacitance of the passive crossings
-----------------------------------------

At each passive crossing every capacitor of a block's extraction was multiplied by the block's factor,
its whole capacitance in the Magic style named in the heading over that in the nominal style.

.. list-table::
   :header-rows: 1

   * - Block
     - ss_n40C_1v62_rc_low, ngspice(lrlc)
     - ff_085C_1v98_rc_high, ngspice(hrhc)
   * - ml_row
     - 0.866
     - 1.232
   * - sl_driver
     - 0.876
     - 1.231
   * - wr_driver
     - 0.891
     - 1.228
   * - wl_driver
     - 0.864
     - 1.212
   * - clk_phase
     - 0.879
     - 1.216
