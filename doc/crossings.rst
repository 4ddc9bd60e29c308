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
and 300 mV, because CI holds those two figures under mismatch only. The macro holds no kit resistor
or capacitor. The row's, drivers' and clk_phase's wires are their extracted capacitance and the
spines are loads taken from the drawn core's extraction, and none of them follows the kit's passive corner, so the two passive crossings simulate the
same netlist as ss_n40C_1v62 and ff_085C_1v98. A crossing of wire capacitance against the
transistors would need the wire loads scaled apart from the process, which no bench does yet.

row_search holds its rows 13 to 15 and the replica as the extracted row, with the spines of the
drawn core. Its droop rows are met at every crossing. Most of each droop figure is the lift of the matched node above vdd by coupling
(doc/failures.rst, Droop rows missed on the extracted row), and the pair node's is largest with the
fast nFET cold.

You rerun every crossing with ``make crossings``, which runs one ``signoff sim -j 1 --samples 0`` a
bench and crossing, two at once, row_search last. Every run is nominal (no mismatch sample).

Results
-------

This section is written by scripts/crossings.py from each run's spec/values.csv and spec/table.md.
The runs were made at commit b60b2e1 on the netlists that signoff/rufous_match.toml configures.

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
     - 0.19665 ns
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
     - 0.37821 ns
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
     - 1.2284 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_node_droop
     - 69.498 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_droop
     - 78.812 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - precharge_off_before_searchline
     - 0.095489 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - searchline_low_before_pair_precharge
     - 0.33453 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_recovered_before_matchline_precharge
     - 0.68923 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - latch_closed_before_eval_falls
     - 0.12748 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - missed_row_output_excursion
     - 0.13646 %
     - at most 10
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_node_lift
     - 69.206 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_node_fall
     - 0.29172 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_lift
     - 78.598 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_fall
     - 0.21351 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - crossing_matchline_difference
     - 1981.3 mV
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
     - 2.5924 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_droop
     - 59.147 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_droop
     - 58.62 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - precharge_off_before_searchline
     - 0.21087 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - searchline_low_before_pair_precharge
     - 0.61038 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_recovered_before_matchline_precharge
     - 1.3694 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - latch_closed_before_eval_falls
     - 0.26643 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - missed_row_output_excursion
     - 0.096446 %
     - at most 10
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_lift
     - 58.715 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_fall
     - 0.43244 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_lift
     - 58.27 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_fall
     - 0.35095 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - crossing_matchline_difference
     - 1622.5 mV
     - at least 300
     - met on the schematic

90 rows in 18 runs, 0 not met.
