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
or capacitor. The row's wires are its extracted capacitance and the other blocks' are estimated
capacitors, and neither follows the kit's passive corner, so the two passive crossings simulate the
same netlist as ss_n40C_1v62 and ff_085C_1v98. A crossing of wire capacitance against the
transistors would need the wire loads scaled apart from the process, which no bench does yet.

row_search holds its rows 13 to 15 and the replica as the extracted row. Its droop rows are met at
every crossing. Most of each droop figure is the lift of the matched node above vdd by coupling
(doc/failures.rst, Droop rows missed on the extracted row), and the pair node's is largest with the
fast nFET cold.

You rerun every crossing with ``make crossings``, which runs one ``signoff sim -j 1 --samples 0`` a
bench and crossing, two at once, row_search last. Every run is nominal (no mismatch sample).

Results
-------

This section is written by scripts/crossings.py from each run's spec/values.csv and spec/table.md.
The runs were made at commit 09f45ce on the netlists that signoff/rufous_match.toml configures.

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
     - 0.25128 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - ff_085C_1v98_rc_high
     - write_min_wordline_pulse
     - 0.18796 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - fs_085C_1v62 temp=-40.0
     - write_min_wordline_pulse
     - 0.32494 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - sf_085C_1v98 temp=-40.0
     - write_min_wordline_pulse
     - 0.16466 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - ss_n40C_1v62 vdd=1.98
     - write_min_wordline_pulse
     - 0.22624 ns
     - at most 2.5
     - met on the schematic
   * - cell_write
     - ss_n40C_1v62_rc_low
     - write_min_wordline_pulse
     - 0.35345 ns
     - at most 2.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - search_delay
     - 1.4543 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_node_droop
     - 70.129 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - matchline_droop
     - 71.963 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - precharge_off_before_searchline
     - 0.076041 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - searchline_low_before_pair_precharge
     - 0.31773 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_recovered_before_matchline_precharge
     - 0.76185 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - latch_closed_before_eval_falls
     - 0.13453 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - missed_row_output_excursion
     - 0.1253 %
     - at most 10
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - crossing_matchline_difference
     - 1621.8 mV
     - at least 300
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - search_delay
     - 1.0851 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_node_droop
     - 79.733 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_droop
     - 86.645 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - precharge_off_before_searchline
     - 0.052724 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - searchline_low_before_pair_precharge
     - 0.25147 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_recovered_before_matchline_precharge
     - 0.53857 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - latch_closed_before_eval_falls
     - 0.11085 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - missed_row_output_excursion
     - 0.12869 %
     - at most 10
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - crossing_matchline_difference
     - 1981.6 mV
     - at least 300
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - search_delay
     - 1.7748 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_node_droop
     - 73.601 mV
     - at most 100
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - matchline_droop
     - 67.564 mV
     - at most 100
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - precharge_off_before_searchline
     - 0.1072 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - searchline_low_before_pair_precharge
     - 0.335 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_recovered_before_matchline_precharge
     - 0.80612 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - latch_closed_before_eval_falls
     - 0.17528 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - missed_row_output_excursion
     - 0.10677 %
     - at most 10
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - crossing_matchline_difference
     - 1621.8 mV
     - at least 300
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - search_delay
     - 1.2583 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_node_droop
     - 91.381 mV
     - at most 100
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - matchline_droop
     - 81.245 mV
     - at most 100
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - precharge_off_before_searchline
     - 0.054507 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - searchline_low_before_pair_precharge
     - 0.2486 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_recovered_before_matchline_precharge
     - 0.53729 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - latch_closed_before_eval_falls
     - 0.12286 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - missed_row_output_excursion
     - 0.097485 %
     - at most 10
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - crossing_matchline_difference
     - 1981.6 mV
     - at least 300
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - search_delay
     - 1.4542 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_node_droop
     - 88.785 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - matchline_droop
     - 79.983 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - precharge_off_before_searchline
     - 0.07709 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - searchline_low_before_pair_precharge
     - 0.28067 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_recovered_before_matchline_precharge
     - 0.59203 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - latch_closed_before_eval_falls
     - 0.15415 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - missed_row_output_excursion
     - 0.10576 %
     - at most 10
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - crossing_matchline_difference
     - 1981.6 mV
     - at least 300
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - search_delay
     - 2.2622 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_droop
     - 71.975 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_droop
     - 65.474 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - precharge_off_before_searchline
     - 0.11871 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - searchline_low_before_pair_precharge
     - 0.39917 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_recovered_before_matchline_precharge
     - 0.98484 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - latch_closed_before_eval_falls
     - 0.21633 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - missed_row_output_excursion
     - 0.096426 %
     - at most 10
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - crossing_matchline_difference
     - 1622.2 mV
     - at least 300
     - met on the schematic

66 rows in 18 runs, 0 not met.
