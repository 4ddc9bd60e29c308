Clock timing
============

The macro precharges while clk is high and searches or writes while it is low. At 100 MHz with a 50% duty cycle each phase is 5 ns long. Each phase has a shortest length below which a search or a write goes wrong, and this page gives it at ss_n40C_1v62, tt_027C_1v80 and ff_085C_1v98, with the shortest cycle that follows and the setup, hold and clock-to-output times of the ports. Every time is taken at the macro's clk pin, at half supply.

Clock phases
------------

Five paths set the two phases:

.. list-table::
   :header-rows: 1

   * - Phase
     - Path
     - How it is measured
   * - low, search
     - falling clk edge to match at the controller's input, then the controller's setup time on match
     - row_search's circuit at its own clock (bench clock_timing_row), later of the row that misses by one bit at its far pair (match falls) and the row that matches (match rises when the replica opens the latches), on the match wire with the controller's input buffer as load, and the latest change of any match input over every search of macro_write_search on the flat core where that run exists; setup from OpenSTA at the controller library of the corner
   * - low, write
     - falling clk edge to wl_en, far wordline rise and far-cell write, then the wordline's fall
     - clk to wl_en from clock_timing_write, wl_en to the far cell's later storage node from wr_driver_alone (its figure includes the wordline's rise), and wl_en to the far wordline's fall from wl_driver_alone
   * - high, precharge
     - rising clk edge until every discharged pair node and matchline and the replica's sense output are within 5% of vdd
     - clock_timing_row, after each of the first two searches, worst of the two
   * - high, bitlines
     - rising clk edge until the bitline that a write pulled low is within 5% of vdd
     - clock_timing_write, with every column written and no cell holding its bitline up
   * - high, controller
     - rising clk edge to the last core-facing output of the controller (k1, k0, sen, wdata_q, wen, wsel)
     - OpenSTA at the controller library of the corner

The controller registers match at the same rising edge that closes the sense latches, so a row must reach the controller, not only its latch, before the clock rises. The replica's sense output counts in the high phase because clk_phase opens the latches whenever it is low while clk is low. In a run of a copy of row_search's deck at ss_n40C_1v62 with the clock source high for 3.67 ns, about 3.72 ns at the pin (run of 2026-12-25, working tree based on commit 6392774, with the pair recovery delay of 0.5 um channels), the replica output was still low at the falling edge, so the latches opened 0.55 ns after it instead of 2.49 ns and the missing row's output rose to 104% of vdd before its row sensed. The write's low phase adds the wordline's fall to the rest, although the wordline falls after the rising edge, so that figure is on the safe side.

The controller library of each corner is sky130_fd_sc_hd ss_n40C_1v60 at ss_n40C_1v62 and ff_n40C_1v95 at ff_085C_1v98, the two libraries that the controller flow repairs at, and the kit's typical library tt_025C_1v80 at tt_027C_1v80.

The figures below were made on 2026-12-25 by the steps of ``make clock-timing`` on a clean clone of commit 5893794 (``signoff sim -j 1 scripts/timing.toml BENCH --corner CORNER --samples 0`` for clock_timing_row, clock_timing_write, wr_driver_alone and wl_driver_alone, ``bash flow/ctrl_flow.sh`` with flow/ctrl_timing.tcl at the three libraries, and the whole-macro runs at ss with clock_low = 3.21 ns and at tt in the last section, the first of them on commit 25fbf88, which changes only the Makefile), and summed by ``python3 benches/clock_timing.py table``. All times are in ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v62
     - tt_027C_1v80
     - ff_085C_1v98
   * - falling edge to match, one-bit miss
     - 2.592
     - 1.648
     - 1.228
   * - falling edge to match, matched row
     - 2.776
     - 1.757
     - 1.314
   * - falling edge to match, whole macro
     - 3.008
     - 1.847
     - not run
   * - controller setup on match
     - 0.145
     - -0.015
     - -0.032
   * - shortest low phase, search on the row
     - 2.921
     - 1.742
     - 1.281
   * - shortest low phase, search on the whole macro
     - 3.153
     - 1.831
     - not run
   * - falling edge to wl_en
     - 0.592
     - 0.408
     - 0.335
   * - wl_en to far cell written
     - 0.760
     - 0.458
     - 0.336
   * - wl_en to far wordline fall
     - 0.485
     - 0.333
     - 0.247
   * - shortest low phase, write
     - 1.838
     - 1.198
     - 0.918
   * - shortest high phase, precharge
     - 3.425
     - 2.232
     - 1.695
   * - shortest high phase, bitlines
     - 2.778
     - 1.873
     - 1.446
   * - shortest high phase, controller outputs
     - 2.400
     - 1.176
     - 0.786
   * - **shortest low phase**
     - **3.153**
     - **1.831**
     - **1.281**
   * - **shortest high phase**
     - **3.425**
     - **2.232**
     - **1.695**
   * - shortest cycle, low plus high
     - 6.578
     - 4.063
     - 2.977
   * - shortest cycle at a 50% duty cycle
     - 6.849
     - 4.464
     - 3.391
   * - highest clock rate at a 50% duty cycle
     - 146.0 MHz
     - 224.0 MHz
     - 294.9 MHz
   * - margin of the low phase at 100 MHz
     - 36.9%
     - 63.4%
     - 74.4%
   * - margin of the high phase at 100 MHz
     - 31.5%
     - 55.4%
     - 66.1%

The search sets the low phase at every corner, and the precharge sets the high phase. At ss_n40C_1v62 the high phase keeps 31.5% of its 5 ns at 100 MHz and the low phase 36.9%, both above the 30% margin that every phase must keep there. Most of the precharge is the order that clk_phase enforces: the matchline precharge comes on 2.18 ns after the rising edge at ss, after eval, the searchlines, the pair precharge and the pair recovery delay, and the matchlines and the replica's sense output take 1.24 ns more. Before commit 5893794 the pair recovery delay had 0.5 um channels, the matchline precharge came on at 3.00 ns and the high phase needed 4.244 ns at ss, 15.1% margin (doc/failures.rst, "Clock high phase set by the pair recovery delay"). Keep the clock high for at least 3.43 ns and low for at least 3.16 ns at the slow corner. A 50% duty cycle at 100 MHz gives each 5 ns.

The whole macro is slower than row_search's circuit to the controller's input, by 0.23 ns at ss_n40C_1v62 and 0.09 ns at tt_027C_1v80 for the matched row, whose output rises when the replica opens the latches. row_search holds three real rows with the other thirteen as loads taken from the core's extraction, and macro_write_search simulates the flat core with a time step of up to 400 ps. Which of the two accounts for the difference was not found. The whole-macro figure sets the search phase where it was measured. At ff_085C_1v98 only the row was run, and a difference of the same size would leave that corner's low phase above 70% margin.

Note that the margins and the highest clock rate follow from the nominal corners only. No mismatch sample was run for them.

Shortest phases on the row
~~~~~~~~~~~~~~~~~~~~~~~~~~

A copy of row_search's deck, with the high phase before its measured search and that search's low phase set to 3.425 ns and 2.921 ns at the clk pin, was run at ss_n40C_1v62 (run of 2026-12-25 on the run folder of ``signoff sim`` of row_search on commit 5893794, with only the clock source's edges moved). It gave the same search as at the bench's own clock: 2.591 ns to the one-bit miss, the latches opening 2.487 ns after the falling edge, 1628 mV between the matched and the missing matchline as the latches closed, the matched row's output latched high, a missing row's output no higher than 0.10% of vdd, every row's latched output right, and every recovering node back within 5% of vdd 3.424 ns after the rising edge. The same check on commit 6392774 had set the high phase to 4.244 ns.

Shortest search phase on the whole macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

macro_write_search takes its clock's low time from the parameter clock_low (5 ns unless set). A shorter value moves the falling edge later and leaves every rising edge where it is, so the output slots, which macro.py reads in the middle of the high phase, are unchanged. The bench's clock buffer makes the low phase at the macro's clk pin 0.06 ns shorter than clock_low at ss. The first run below was made on 2026-12-25 on a working tree based on commit 6392774, the others on the same day on commit 5893794 (25fbf88 for clock_low = 3.21 ns), each with ``signoff sim -j 1 ... --samples 0``:

.. list-table::
   :header-rows: 1

   * - Corner
     - clock_low
     - Commit
     - Low phase at clk
     - False hits
     - Misses
     - Unwritten raw matches
     - Latest match change after the falling edge
   * - ss_n40C_1v62
     - 2.921 ns
     - 6392774
     - 2.864 ns
     - 8
     - 13
     - 0 of 5
     - 2.972 ns
   * - ss_n40C_1v62
     - 3.18 ns
     - 5893794
     - 3.123 ns
     - 0
     - 0
     - 0 of 5
     - 3.004 ns
   * - ss_n40C_1v62
     - 3.21 ns
     - 25fbf88
     - 3.154 ns
     - 0
     - 0
     - 0 of 5
     - 3.008 ns
   * - tt_027C_1v80
     - 5 ns (unset)
     - 5893794
     - 4.972 ns
     - 0
     - 0
     - 5 of 5
     - 1.847 ns

The first run set the low phase to the row's search figure. The matched rows reached the controller 0.08 to 0.11 ns after the rising edge, so the controller registered stale match vectors, and 16 of the 17 search slots came out wrong, most of them with the result of the search before. The run with clock_low = 3.21 ns sets the low phase at the pin to the whole macro's search figure, 3.153 ns, which that run's own latest match change gives with the controller's setup, and every output slot was right. So was every slot at 3.123 ns, 0.03 ns shorter, where the controller's digital view registered match without a setup check. The latest match change moves by a few ps with the low phase, so the table takes it from the run at the shortest figure. The unwritten raw matches read 0 at both shortened clocks because macro.py reads the raw latch output 0.2 ns before the clock source's rising edge, and at these low phases a matched row's output rises after that moment, so that count says nothing at a shortened clock. The run at tt with clock_low unset gave 0 false hits and 0 misses, as in every whole run. In the runs on commit 6392774 a whole-macro run at ss held 3.58 GB and took 9.5 minutes.

Port timing
-----------

Setup and hold are given at the macro's clk pin, from the routed controller of ``bash flow/ctrl_flow.sh`` with its extracted parasitics. flow/ctrl_timing.tcl sets every port delay of the controller's constraints to 0 at the clk pin, keeps their 5% early and late derate, the buf_2 driving cell on every input and the 5 fF load on every output, and reports the worst bit of each bus. A negative hold time means that the input may change that long before the edge. rst_n is asynchronous, so its figures are the recovery and removal times of its release. match is the core's input to the controller and is given for the search phase above.

.. list-table::
   :header-rows: 1

   * - Input
     - Setup, ss_n40C_1v60
     - Setup, tt_025C_1v80
     - Setup, ff_n40C_1v95
     - Hold, ss_n40C_1v60
     - Hold, tt_025C_1v80
     - Hold, ff_n40C_1v95
   * - key
     - 0.391
     - 0.122
     - 0.046
     - 0.443
     - 0.222
     - 0.169
   * - mask
     - 0.391
     - 0.123
     - 0.051
     - 0.461
     - 0.230
     - 0.174
   * - se
     - 1.855
     - 0.794
     - 0.485
     - -0.141
     - -0.083
     - -0.031
   * - wdata
     - 0.609
     - 0.140
     - 0.028
     - 0.439
     - 0.215
     - 0.166
   * - waddr
     - 1.266
     - 0.479
     - 0.256
     - 0.126
     - 0.094
     - 0.082
   * - we
     - 2.426
     - 1.057
     - 0.659
     - 0.308
     - 0.147
     - 0.113
   * - rst_n
     - 2.247
     - 1.047
     - 0.714
     - 0.484
     - 0.123
     - 0.060
   * - match (from the core)
     - 0.145
     - -0.015
     - -0.032
     - 0.465
     - 0.230
     - 0.177

.. list-table::
   :header-rows: 1

   * - Output
     - Longest clock-to-output, ss_n40C_1v60
     - tt_025C_1v80
     - ff_n40C_1v95
     - Shortest clock-to-output, ss_n40C_1v60
     - tt_025C_1v80
     - ff_n40C_1v95
   * - hit
     - 2.299
     - 1.119
     - 0.746
     - 2.020
     - 0.980
     - 0.656
   * - addr
     - 2.303
     - 1.119
     - 0.746
     - 1.948
     - 0.946
     - 0.632
   * - match_out
     - 2.301
     - 1.117
     - 0.744
     - 1.950
     - 0.947
     - 0.632
   * - k1, k0, sen, wdata_q, wen, wsel (to the core)
     - 2.400
     - 1.176
     - 0.786
     - 2.018
     - 0.980
     - 0.656

For a setup and hold window that holds at every corner, take the larger figure across the three libraries: the slow library's for setup and, for every input but se, the slow library's for hold too. The figures are from the run of ``bash flow/ctrl_flow.sh`` on 2026-12-25 on a working tree based on commit 6392774, whose routed slack figures equal those of the whole run of commit 94a6ed9. The flow's rerun in ``make clock-timing``'s steps on commit 5893794 gave the same setup and hold figures at all three libraries, to the digits of the tables. The typical library's rows come from the same script run on the same routed result.

Running it
----------

``make clock-timing`` reruns everything on this page outside CI: the controller flow with its port tables at the slow, fast and typical libraries, clock_timing_row, clock_timing_write, wr_driver_alone and wl_driver_alone at the three corners, and macro_write_search at ss_n40C_1v62 with clock_low at 3.21 ns and at tt_027C_1v80 with the default clock, one after the other. The row-level runs take about 10 minutes on one core, the controller flow about 2 minutes, and each whole-macro run 10 to 30 minutes and about 3.6 GB. Its last step, ``python3 benches/clock_timing.py table``, reads every run's printed figures, the three port tables and the match waveforms of each whole-macro run, prints the table above and names any phase that keeps less than 30% at 100 MHz. ``benches/clock_timing.py macro`` prints the latest match change of one whole-macro run from its folder (SIGNOFF_DIR and SIGNOFF_VDD set).
