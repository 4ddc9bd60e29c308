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
or capacitor. Its wires are estimated capacitors now and extracted capacitance once the row is
drawn, and neither follows the kit's passive corner, so the two passive crossings simulate the same
netlist as ss_n40C_1v62 and ff_085C_1v98. A crossing of wire capacitance against the transistors
would need the wire loads scaled apart from the process, which no bench does yet.

You rerun every crossing with ``make crossings``, which runs one ``signoff sim -j 1 --samples 0`` a
bench and crossing, two at once, row_search last. Every run is nominal (no mismatch sample).

Results
-------

This section is written by scripts/crossings.py from each run's spec/values.csv and spec/table.md.
The runs were made at commit c1e0c48, whose circuits and row_search testbench are those of 165a250, on the netlists that signoff/rufous_match.toml configures.
row_search: These runs were made on the circuit before the replica-timed latch, with the sense latch transparent from the falling edge, and must be rerun once the replica row is in.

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
     - 0.23343 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - ff_085C_1v98_rc_high
     - write_min_wordline_pulse
     - 0.17296 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - fs_085C_1v62 temp=-40.0
     - write_min_wordline_pulse
     - 0.29278 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - sf_085C_1v98 temp=-40.0
     - write_min_wordline_pulse
     - 0.15846 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - ss_n40C_1v62 vdd=1.98
     - write_min_wordline_pulse
     - 0.20967 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - ss_n40C_1v62_rc_low
     - write_min_wordline_pulse
     - 0.32068 ns
     - at most 2.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - search_delay
     - 0.98071 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_node_droop
     - 45.356 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - matchline_droop
     - 29.654 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - precharge_off_before_searchline
     - 0.11016 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - searchline_low_before_pair_precharge
     - 0.30026 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_recovered_before_matchline_precharge
     - 0.72684 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - latch_closed_before_eval_falls
     - 0.21787 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - crossing_matchline_difference
     - 1618.7 mV
     - at least 300
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - search_delay
     - 0.73671 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_node_droop
     - 54.628 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_droop
     - 36.968 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - precharge_off_before_searchline
     - 0.083011 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - searchline_low_before_pair_precharge
     - 0.23407 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_recovered_before_matchline_precharge
     - 0.51446 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - latch_closed_before_eval_falls
     - 0.17012 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - crossing_matchline_difference
     - 1978.5 mV
     - at least 300
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - search_delay
     - 1.213 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_node_droop
     - 44.243 mV
     - at most 100
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - matchline_droop
     - 25.397 mV
     - at most 100
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - precharge_off_before_searchline
     - 0.14558 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - searchline_low_before_pair_precharge
     - 0.33039 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_recovered_before_matchline_precharge
     - 0.78019 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - latch_closed_before_eval_falls
     - 0.27022 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - crossing_matchline_difference
     - 1619 mV
     - at least 300
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - search_delay
     - 0.82499 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_node_droop
     - 52.716 mV
     - at most 100
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - matchline_droop
     - 29.887 mV
     - at most 100
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - precharge_off_before_searchline
     - 0.093953 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - searchline_low_before_pair_precharge
     - 0.2455 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_recovered_before_matchline_precharge
     - 0.51828 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - latch_closed_before_eval_falls
     - 0.19498 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - crossing_matchline_difference
     - 1978.1 mV
     - at least 300
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - search_delay
     - 0.97643 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_node_droop
     - 52.404 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - matchline_droop
     - 30.313 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - precharge_off_before_searchline
     - 0.11466 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - searchline_low_before_pair_precharge
     - 0.27319 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_recovered_before_matchline_precharge
     - 0.56846 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - latch_closed_before_eval_falls
     - 0.22898 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - crossing_matchline_difference
     - 1978.3 mV
     - at least 300
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - search_delay
     - 1.5151 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_droop
     - 39.916 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_droop
     - 22.161 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - precharge_off_before_searchline
     - 0.17831 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - searchline_low_before_pair_precharge
     - 0.3963 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_recovered_before_matchline_precharge
     - 0.95113 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - latch_closed_before_eval_falls
     - 0.3487 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - crossing_matchline_difference
     - 1619 mV
     - at least 300
     - met on the schematic

60 rows in 18 runs, 0 not met.
