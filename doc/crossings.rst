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
The runs were made on 2026-12-25 at commit 5893794, on the netlists that scripts/crossings.toml configures.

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
     - 59.782 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - matchline_droop
     - 65.07 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - precharge_off_before_searchline
     - 0.13529 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - searchline_low_before_pair_precharge
     - 0.43539 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_recovered_before_matchline_precharge
     - 0.35805 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - discharge_gate_low_before_matchline_precharge
     - 0.15708 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - latch_closed_before_eval_falls
     - 0.1602 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - missed_row_output_excursion
     - 0.13171 %
     - at most 10
     - met on the schematic
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_node_lift
     - 59.51 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - pair_node_fall
     - 0.27174 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - matchline_lift
     - 64.818 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98 vdd=1.62
     - matchline_fall
     - 0.25144 mV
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
     - 1.3374 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_node_droop
     - 66.04 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_droop
     - 84.185 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - precharge_off_before_searchline
     - 0.093646 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - searchline_low_before_pair_precharge
     - 0.37153 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_recovered_before_matchline_precharge
     - 0.29156 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - discharge_gate_low_before_matchline_precharge
     - 0.13429 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ff_085C_1v98_rc_high
     - latch_closed_before_eval_falls
     - 0.11955 ns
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
     - 65.809 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - pair_node_fall
     - 0.23094 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_lift
     - 83.97 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ff_085C_1v98_rc_high
     - matchline_fall
     - 0.21512 mV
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
     - 61.237 mV
     - at most 100
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - matchline_droop
     - 60.895 mV
     - at most 100
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - precharge_off_before_searchline
     - 0.18023 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - searchline_low_before_pair_precharge
     - 0.50087 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_recovered_before_matchline_precharge
     - 0.44183 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - discharge_gate_low_before_matchline_precharge
     - 0.17211 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - latch_closed_before_eval_falls
     - 0.21861 ns
     - at least 0
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - missed_row_output_excursion
     - 0.10927 %
     - at most 10
     - met on the schematic
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_node_lift
     - 60.769 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - pair_node_fall
     - 0.46828 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - matchline_lift
     - 60.61 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - fs_085C_1v62 temp=-40.0
     - matchline_fall
     - 0.28533 mV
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
     - 1.429 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_node_droop
     - 74.754 mV
     - at most 100
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - matchline_droop
     - 73.555 mV
     - at most 100
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - precharge_off_before_searchline
     - 0.10437 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - searchline_low_before_pair_precharge
     - 0.3634 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_recovered_before_matchline_precharge
     - 0.31047 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - discharge_gate_low_before_matchline_precharge
     - 0.099752 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - latch_closed_before_eval_falls
     - 0.14094 ns
     - at least 0
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - missed_row_output_excursion
     - 0.093573 %
     - at most 10
     - met on the schematic
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_node_lift
     - 74.316 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - pair_node_fall
     - 0.43826 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - matchline_lift
     - 73.184 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - sf_085C_1v98 temp=-40.0
     - matchline_fall
     - 0.37105 mV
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
     - 1.6481 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_node_droop
     - 73.497 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - matchline_droop
     - 71.922 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - precharge_off_before_searchline
     - 0.13443 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - searchline_low_before_pair_precharge
     - 0.415 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_recovered_before_matchline_precharge
     - 0.35855 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - discharge_gate_low_before_matchline_precharge
     - 0.11517 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - latch_closed_before_eval_falls
     - 0.18437 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - missed_row_output_excursion
     - 0.10327 %
     - at most 10
     - met on the schematic
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_node_lift
     - 72.945 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - pair_node_fall
     - 0.55109 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - matchline_lift
     - 71.54 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62 vdd=1.98
     - matchline_fall
     - 0.3825 mV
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
     - 2.4523 ns
     - at most 3.5
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_droop
     - 60.408 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_droop
     - 55.84 mV
     - at most 100
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - precharge_off_before_searchline
     - 0.2148 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - searchline_low_before_pair_precharge
     - 0.56903 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_recovered_before_matchline_precharge
     - 0.52165 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - discharge_gate_low_before_matchline_precharge
     - 0.16022 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - latch_closed_before_eval_falls
     - 0.27387 ns
     - at least 0
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - missed_row_output_excursion
     - 0.094926 %
     - at most 10
     - met on the schematic
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_lift
     - 59.825 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - pair_node_fall
     - 0.58256 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_lift
     - 55.425 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - matchline_fall
     - 0.41525 mV
     - no limit
     - measured on the schematic (stretch)
   * - row_search
     - ss_n40C_1v62_rc_low
     - crossing_matchline_difference
     - 1621.8 mV
     - at least 300
     - met on the schematic

96 rows in 18 runs, 0 not met.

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
     - 1.215
