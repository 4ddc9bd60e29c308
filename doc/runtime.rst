Run times
=========

A whole-macro run is about 4,500 transistors with the kit's BSIM4 models, and ngspice holds about 3.58 GB for it, because the kit's nfet_01v8 and pfet_01v8 subcircuits carry their binned models inside, so every device gets its own copy. Every bench runs on one thread. ``make signoff`` runs scripts/signoff_all.sh, which runs signoff/rufous_match.toml with as many runs at once as the cores and the memory allow, and every other configuration (signoff/core.toml and signoff/ml_row.toml) with ``-j 1``.

One memory rule covers everything that runs at once. The script keeps 4 GB back for signoff, the post scripts and the system, and states the measured peak of each side configuration: 3,573 MB for signoff/core.toml, whose core_write_search simulates the flat core (``/usr/bin/time -v`` of ``signoff run -j 1 signoff/core.toml`` on 2026-12-25, 5 min 43 s of wall time and 6.0 CPU minutes), and 463 MB for signoff/ml_row.toml (ml_row_alone at ss_n40C_1v62). On 4 cores or more the side configurations run beside the main one, and their peaks come off the available memory before it is divided by 3.6 GB a main run, which gives four main runs on an idle 24 GB machine. On fewer than 4 cores the side configurations wait for the main one, which then gets every core, two on a 2-core machine. A side configuration without a measured peak stops the script. ``make test JOBS=N`` can lower the main configuration's runs, never raise them above the rule.

The whole run's budget was 110 CPU minutes at a speed probe time of 54 s and 30 minutes of wall time on this 8-core machine, with the drawn periphery it was 170 CPU minutes and 55 minutes of wall time, and with the drawn core it is 180 CPU minutes and 60 minutes of wall time. The machines' speed drifts by up to 45% from one hour to the next, so every whole run below is given beside the speed probe, ``signoff sim -j 1 signoff/rufous_match.toml row_search --corner ss_n40C_1v62 --samples 0`` timed alone on the machine right before the run, and CPU minutes compare between runs as a ratio to it. Note that the probe's deck skips quiet devices from commit 147d2d9 on, which made it 2% faster at ss in the comparison below.

Whole run of commit 4e6a309
---------------------------

``.ci/run`` on a clean clone of commit 4e6a309 with an empty HOME, CI=true and shared/ beside it, on this 8-core machine on 2026-12-25 from 04:40 to 05:10, took 30 min 1 s and 118.6 CPU minutes (116.2 min user, 2.4 min system, as ``/usr/bin/time -v`` reported for the whole command). It ended SIGNOFF PASS for signoff/rufous_match.toml, signoff/core.toml and signoff/ml_row.toml, with exit code 0 and every planted fault caught. scripts/signoff_all.sh gave the main configuration 4 runs at once beside the two side configurations, and the largest run held 3.59 GB. The speed probe took 55.0 s alone right before the run. At the probe's 54 s the run comes to 116.5 CPU minutes and 29.5 minutes of wall time, inside the budget of 180 CPU minutes and 60 minutes, against 154.7 CPU minutes for the whole run of commit 94a6ed9. Its main configuration's spec stage took 26 min 40 s. Commit 4e6a309 differs from the 2-core run's commit 2ccc53e in clk_phase's pair recovery delay, one more row_search row, the row_energy probes that follow clk_phase's extraction and the Makefile's outside-CI targets, none of which adds a run.

Three commits after it share code only: the post scripts' read-and-print step in benches/clock_timing.py, the controller's loading step of flow/ctrl_sta.tcl and flow/ctrl_timing.tcl, and the tests' stepped waveforms. ``.ci/run`` on a clean clone of the last of them, commit 6396886, in the same way from 05:20 to 05:51, took 31 min 20 s and 126.9 CPU minutes (124.4 min user, 2.6 min system) after a probe of 61.5 s, 111.5 CPU minutes and 27.5 minutes at the probe's 54 s. It ended SIGNOFF PASS for all three configurations with exit code 0, the largest run held 3.59 GB, and every row of signoff/rufous_match.toml printed the same value as in the run of commit 4e6a309.

Whole run on 2 cores
--------------------

``.ci/run`` on a clean clone of commit 2ccc53e with an empty HOME, CI=true and shared/ beside it, pinned to two cores (``JOBS=2 taskset -c 0,1 /usr/bin/time -v bash .ci/run``), on 2026-12-25 from 02:29 to 03:31, took 61 min 58 s and 117.8 CPU minutes (115.5 min user, 2.3 min system, as ``/usr/bin/time -v`` reported for the whole command). It ended SIGNOFF PASS for signoff/rufous_match.toml, signoff/core.toml and signoff/ml_row.toml, with exit code 0 and every planted fault caught. The largest run held 3.59 GB, and no run was killed for memory. The speed probe took 54.1 s alone right before the run and 49.6 s right after it.

The main configuration ran with two runs at once on the two cores, and its spec stage took 53 min 16 s. signoff/core.toml and signoff/ml_row.toml started only after it had ended, as the memory rule has them do on fewer than 4 cores, and took about 6 minutes together. At the slowest probe that this page records, 86.8 s, the same run would take about 61 min 58 s x 86.8 / 54.1 = 99.5 minutes, inside CI's 120 minutes. At the probe's 54 s it comes to 117.6 CPU minutes, against 127.6 for the 2-core run of commit e1b4566 that the design review records (112.0 CPU minutes at a probe of 47.4 s) and 154.7 for the 8-core run of commit 94a6ed9, so the shortened core bench and running the side configurations after the main one did not make the run grow.

Whole runs of commits 2971f23 and 94a6ed9
-----------------------------------------

``.ci/run`` on a clean clone of commit 2971f23 with an empty HOME, CI=true and shared/ beside it, on 2026-12-24 at 18:39, took 50 min 27 s and 238.2 CPU minutes (234.7 min user, 3.5 min system, as ``/usr/bin/time -v`` reported for the whole command). The largest run held 3.59 GB. The speed probe took 86.8 s alone right before the run, and its deck now takes its spines from the core's extraction. signoff/core.toml and signoff/ml_row.toml passed, and signoff/rufous_match.toml met all 30 of its rows and its goals but failed its faults check: the planted weak pair precharge driver, then drawn at 0.42 um and 0.84 um, left row_search at ss without a value instead of failing it (doc/failures.rst, "Droop margins of the assembled core"). Commit 94a6ed9 redraws that fault at 1 um and 2 um and changes nothing else that any bench simulates. Its own whole run, on a clean clone in the same way at 19:50, took 45 min 53 s and 226.6 CPU minutes (223.2 min user, 3.4 min system) after a probe of 79.1 s, and ended SIGNOFF PASS for all three configurations with exit code 0 and every planted fault caught. Every figure of its report equals that of the run of 2971f23. At the probe's 54 s it comes to 154.7 CPU minutes and 31.3 minutes of wall time, so it misses the CPU budget by 47 minutes (26%) at the machine's speed and meets the wall time. The table gives the run of 2971f23.

The budget of that revision was 60 minutes of wall time and 180 CPU minutes on this 8-core machine. The wall time is met. The CPU time is missed by 58 minutes (32%) at the machine's speed during the run. At the probe's reference time of 54 s it comes to 238.2 x 54 / 86.8 = 148.2 CPU minutes, against 128.3 for the run of a63386b, so the drawn core costs about 16% in run time. Most of it is in the macro benches, which now simulate the flat core with every inter-block coupling capacitor, and in the core's own bench at three corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
     - Sum
   * - macro_write_search (tt, ss, ff, fs, sf), 33 cycles
     - 5
     - 14.8 to 18.0 min
     - 80.7 min
   * - macro_random_search (tt), 46 cycles
     - 1
     - 45.5 min
     - 45.5 min
   * - row_search (ss, ff, sf, and 30 samples at ss)
     - 33
     - 1.2 to 1.6 min
     - 45.0 min
   * - core_write_search (tt, ss, ff), signoff/core.toml
     - 3
     - 2.9 to 7.1 min
     - 16.9 min
   * - row_energy (tt)
     - 1
     - 4.6 min
     - 4.6 min
   * - cell_write (fs, ss, and 30 samples at fs)
     - 32
     -
     - 4.8 min
   * - cell_hold (100 samples at ss, 85 C)
     - 100
     -
     - 2.6 min
   * - the four block benches of signoff/core.toml at five corners
     - 20
     -
     - 7.5 min
   * - ml_row_alone at five corners, signoff/ml_row.toml
     - 5
     -
     - 5.9 min

model_agreement's runs were not read from the run folders. The times a run are from the run folders' file times, from the deck being written to its last log being written, with seven simulations sharing the eight cores in the first half of the run, so they are longer than the same deck alone: macro_random_search took 36.0 minutes alone at tt while this revision was drawn (``/usr/bin/time``, with two other runs beside it for part of the time).

Two levers were tried on the core's own bench, timed at tt on the flat core while the core was drawn, and both were kept. With ngspice's default solver a run took 25 min 51 s, and with KLU (``options = "klu"`` in signoff/core.toml) 3 min 1 s, with identical figures. A step limit of 20, 100, 200 and 400 ps gave a miss delay of 1.643, 1.687, 1.688 and 1.713 ns with the same counts, and the deck keeps 200 ps. No lever on the macro benches, row_search or model_agreement was tried in this revision, so the CPU budget stays missed with this run's figure as its best.

Whole run of commit a63386b
---------------------------

``.ci/run`` on a clean clone of commit a63386b with an empty HOME, CI=true and shared/ beside it, on 2026-12-24 at 14:48, took 37 min 32 s and 179.4 CPU minutes (176.5 min user, 2.9 min system, as ``/usr/bin/time -v`` reported for the whole command). It ended SIGNOFF PASS for signoff/rufous_match.toml, signoff/core.toml and signoff/ml_row.toml, with exit code 0 and JOBS at 5. The largest run held 3.58 GB. The speed probe took 75.5 s alone right before the run and 79.4 s right after it. Note that the probe's deck now simulates the drawn drivers and clk_phase from their extractions, so it is not quite the deck of the runs below, which used their schematics.

The budget of this revision is 55 minutes of wall time and 170 CPU minutes on this 8-core machine. The wall time is met. The CPU time is 9.4 minutes (5.5%) over it at the machine's speed during the run, and at the probe's reference time of 54 s it comes to 179.4 x 54 / 75.5 = 128.3 CPU minutes and 26.8 minutes of wall time. The earlier target of 110 CPU minutes at 54 s stays missed, as recorded with its attempts below. The run of fbfcf74 came to 127.6 CPU minutes at 54 s, so drawing the periphery cost under 1% in run time, even though every bench now simulates the extracted drivers and clk_phase.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
     - Sum
   * - macro_write_search (tt, ss, ff, fs, sf), 33 cycles
     - 5
     - 10.1 to 12.3 min
     - 55.4 min
   * - row_search (ss, ff, sf, and 30 samples at ss)
     - 33
     - 1.3 to 1.7 min
     - 47.8 min
   * - macro_random_search (tt), 46 cycles
     - 1
     - 27.3 min
     - 27.3 min
   * - model_agreement (five corners)
     - 5
     - 3.7 to 4.2 min
     - 19.6 min
   * - row_energy (tt)
     - 1
     - 4.5 min
     - 4.5 min
   * - cell_write (fs, ss, and 30 samples at fs)
     - 32
     - 
     - 4.2 min
   * - cell_hold (100 samples at ss, 85 C)
     - 100
     - 
     - 2.0 min
   * - the four planted faults of signoff/rufous_match.toml
     - 
     - 
     - 2.9 min of wall time
   * - signoff/core.toml, beside the rest (DRC, LVS, extraction, four block rows at five corners, one fault)
     - 
     - 
     - 4.3 min of wall time
   * - signoff/ml_row.toml, beside the rest
     - 
     - 
     - 3.9 min of wall time

The times a run are from the run folders' file times. signoff/core.toml and signoff/ml_row.toml ran with ``-j 1`` beside the five runs of the main configuration, so seven simulations shared the eight cores in their first minutes.

Whole run of commit fbfcf74
---------------------------

``.ci/run`` on a clean clone of commit fbfcf74 with an empty HOME, CI=true and shared/ beside it, on 2026-12-24, took 41 min 19 s and 192.8 CPU minutes (190.0 min user, 2.8 min system, as ``/usr/bin/time -v`` reported for the whole command). It ended SIGNOFF PASS for signoff/rufous_match.toml and signoff/ml_row.toml, with exit code 0 and JOBS at 5. The speed probe took 81.6 s alone right before it (66 s at 07:30 the same morning). At the probe's 54 s the run comes to 192.8 x 54 / 81.6 = 127.6 CPU minutes and 27.3 minutes of wall time. The whole run of 673ef54 took 174.9 CPU minutes at 54 s, so this revision saves 27%.

Both targets are missed. The CPU time misses 110 minutes by 17.6 minutes (16%) at the probe's speed, and the wall time misses 30 minutes by 11 min 19 s on this machine at its speed that day. At the probe's 54 s the wall time would be 27.3 minutes, inside its target. The attempts are listed below with their figures, and the best figure is this run's. macro_random_search, with its 46 cycles at trtol 1, is the longest run (30.2 min) and the end of the critical path: signoff started it first, and in the last minutes of the spec stage only the tail of the model_agreement runs was left, with cores idle.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
     - Sum
   * - macro_write_search (tt, ss, ff, fs, sf), 33 cycles
     - 5
     - 11.5 to 13.1 min
     - 61.2 min
   * - row_search (ss, ff, sf, and 30 samples at ss)
     - 33
     - 1.1 to 1.9 min
     - 50.8 min
   * - macro_random_search (tt), 46 cycles
     - 1
     - 30.2 min
     - 30.2 min
   * - model_agreement (five corners)
     - 5
     - 4.6 min
     - 22.9 min
   * - row_energy (tt)
     - 1
     - 5.0 min
     - 5.0 min
   * - cell_write (fs, ss, and 30 samples at fs)
     - 32
     - 
     - 4.7 min
   * - ctrl_flow, ctrl_bench, ctrl_reset
     - 3
     - 
     - 4.5 min
   * - cell_hold (100 samples at ss, 85 C)
     - 100
     - 
     - 2.7 min
   * - the four planted faults of signoff/rufous_match.toml
     - 
     - 
     - 3.0 min of wall time
   * - signoff/ml_row.toml, beside the rest
     - 
     - 
     - about 4 min of wall time

Each time is read from the file times of the run's folder, from its deck being written to its last log being written. Every bench ran about 1.5 times as long as in the run of 575ffcd, small ones too (cell_hold 2.7 min against 1.2), which is the machine's speed. model_agreement ran beside the row_search samples, and inside a run it starts several ngspice runs at once.

What changed in commit fbfcf74
------------------------------

- The macro benches drive the controller's inputs through their 1 kOhm sources straight into the d_cosim input bridge, without the 55 sky130_fd_sc_hd__buf_2 cells between them. hit, addr and match_out leave the output bridge as the macro's pins, each loaded by a 12 fF MIM capacitor that stands for a chip's input, in place of 21 buffers in the controller's view and 21 load buffers in the bench. That is 582 transistors fewer, and a run holds 3.56 GB instead of 3.94 GB.
- macro_write_search takes 33 cycles instead of 38. Each unwritten row now holds the key of a search that the pattern makes anyway: rows 3, 7 and 12 copy the word of the written row just above them, so a row that slipped past its valid flag would take the address, and row 15 holds the one-bit near miss, so there it would turn a miss into a hit. Reset is released 4 ns before the first rising edge, so that edge registers the first write. Every case of the pattern stays, and unwritten_searches is 5 as before. The number of searches checked fell from 21 to 17, because the four searches of unwritten contents are now among the others. macro_random_search takes 46 cycles instead of 47, with the same release of reset and its 24 searches and six idle cycles.
- macro_random_search lets the truncation error set its step up to 400 ps, and macro_write_search does the same at the default trtol of 7, by the comparison below.
- row_search skips devices whose terminals have not moved (``.option bypass=1``).
- ``make signoff`` runs signoff/ml_row.toml beside signoff/rufous_match.toml instead of before it.

Two levers of the plan were tried and dropped. Fewer idle cycles in macro_random_search move idle_power by more than 1%, because the idle periods after the searches still settle (0.00489, 0.00464, 0.00454 and 0.00448 mW in turn in one run), so its six idle cycles stay. A 40 ps step limit in row_search moved the delay by 18 ps.

Attempts at the run budget
--------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was tried
     - Result
   * - 1
     - the bench changes, step limits and bypass above, in the whole run of fbfcf74
     - kept; 192.8 CPU minutes and 41 min 19 s at a probe of 81.6 s, 127.6 CPU minutes at 54 s
   * - 2
     - a truncation-error tolerance above 1 in macro_random_search (trtol 2, 3 and 7 with step limits of 50 to 200 ps)
     - dropped; 19.5 to 16.7 min against 22.3 min, but the row energy or the idle power moved by 1.0 to 2.2%
   * - 3
     - Gear integration, and a relative tolerance of 2e-3, in macro_random_search with the 400 ps limit
     - dropped; Gear took 32.8 min and moved idle_power by 2.3% and the write driver energy by 6.4%, reltol 2e-3 took 20.2 min and moved the row energy by 1.1%

The rest of the budget would have to come from row_search and model_agreement, which together took 74 minutes of this run and whose settings were not tried beyond bypass in row_search.

make demo
---------

``make demo`` on a fresh clone of commit fbfcf74 with an empty HOME took 12 min 06 s from start to end (11.8 CPU minutes), with two other ngspice runs beside it on this machine, against 21 minutes for a fresh clone of 673ef54. The whole-macro run in it took about 12 minutes of that.

Settings of the whole-macro runs
--------------------------------

A setting was kept only where every figure of the bench stayed where it was: the function figures exactly, power and energy within 1%, delays within 5 ps and voltages within 2 mV. Each run below is one ``signoff sim -j 1 CONFIG BENCH --corner CORNER --samples 0`` on this machine, on copies of the decks of commit 147d2d9 under build/, with four to seven other ngspice runs beside it, so the CPU times compare only roughly. CPU time is the user and system time of the whole command, read with ``/usr/bin/time``. "Limit" is the .tran's largest step, and trtol is the truncation-error tolerance: ngspice forces it to 1 in a circuit with XSPICE devices, and ``set xtrtol=N`` in the deck's control section sets it back.

macro_random_search at tt_027C_1v80 (power_mw is search_power, idle_power_mw is idle_power):

.. list-table::
   :header-rows: 1

   * - Deck and setting
     - power_mw
     - idle_power_mw
     - energy_row_pj
     - energy_sl_pj
     - energy_clk_pj
     - energy_wr_pj
     - energy_wl_pj
     - CPU
   * - buffered bench of 673ef54, 50 ps, trtol 1
     - 0.84426
     - 0.0046671
     - 4.3706
     - 1.8126
     - 2.2026
     - 0.055103
     - 0.0016599
     - 35.6 min
   * - this revision's bench, 50 ps, trtol 1 (reference)
     - 0.84350
     - 0.0046767
     - 4.3632
     - 1.8130
     - 2.2021
     - 0.055096
     - 0.0016621
     - 37.8 min
   * - 100 ps, trtol 1
     - 0.84362 (+0.01%)
     - 0.0046742 (-0.05%)
     - 4.3641
     - 1.8129
     - 2.2025
     - 0.055097
     - 0.0016619
     - 30.7 min
   * - 200 ps, trtol 1
     - 0.84331 (-0.02%)
     - 0.0046648 (-0.25%)
     - 4.3608
     - 1.8135
     - 2.2021
     - 0.055149
     - 0.0016610
     - 26.5 min
   * - 400 ps, trtol 1 (kept)
     - 0.84326 (-0.03%)
     - 0.0046411 (-0.76%)
     - 4.3605 (-0.06%)
     - 1.8129 (-0.01%)
     - 2.2023 (+0.01%)
     - 0.055164 (+0.12%)
     - 0.0016636 (+0.09%)
     - 22.3 min
   * - 1000 ps, trtol 1
     - 0.84376 (+0.03%)
     - 0.0046210 (-1.19%)
     - 4.3654
     - 1.8132
     - 2.2023
     - 0.055144
     - 0.0016701 (+0.48%)
     - 21.7 min
   * - 50 ps, trtol 7
     - 0.84582 (+0.28%)
     - 0.0047093 (+0.70%)
     - 4.3729
     - 1.8213
     - 2.2077
     - 0.054692
     - 0.0016901 (+1.7%)
     - 26.2 min
   * - 100 ps, trtol 7
     - 0.84630 (+0.33%)
     - 0.0046056 (-1.52%)
     - 4.3925 (+0.67%)
     - 1.8087
     - 2.2049
     - 0.055185
     - 0.0016911 (+1.7%)
     - 21.1 min
   * - 200 ps, trtol 2
     - 0.84940 (+0.70%)
     - 0.0046879 (+0.24%)
     - 4.4193 (+1.3%)
     - 1.8147
     - 2.2031
     - 0.055190
     - 0.0016788
     - 19.5 min
   * - 200 ps, trtol 3
     - 0.84836 (+0.58%)
     - 0.0045739 (-2.2%)
     - 4.4068 (+1.0%)
     - 1.8167
     - 2.2035
     - 0.054947
     - 0.0016660
     - 20.2 min
   * - 200 ps, trtol 7
     - 0.85149 (+0.95%)
     - 0.0046383 (-0.82%)
     - 4.4387 (+1.7%)
     - 1.8094
     - 2.2095
     - 0.055569
     - 0.0016964 (+2.1%)
     - 16.7 min

Every run gave 0 errors in its 24 searches. The bench without the input and output buffers moves no figure by more than 0.2%, because those buffers sit on the bench's own supply. A larger step limit alone keeps the energies, while any trtol above 1 moves the row energy or the idle power by more than 1%, so macro_random_search keeps trtol at 1 and takes the 400 ps limit. At 1000 ps the idle power moves by 1.2%. Note that the idle power is the smallest figure of the run, about 0.19 pJ over its four periods, and the first to move.

macro_write_search, whose figures are counts, at tt_027C_1v80 and then at every corner with the kept setting:

.. list-table::
   :header-rows: 1

   * - Setting and corner
     - false_hits, misses, errors
     - unwritten_raw_matches of unwritten_searches
     - CPU
   * - 50 ps, trtol 1 (reference), tt
     - 0, 0, 0
     - 5 of 5
     - 26.2 min
   * - 200 ps, trtol 1, tt
     - 0, 0, 0
     - 5 of 5
     - 18.2 min
   * - 100 ps, trtol 7, tt
     - 0, 0, 0
     - 5 of 5
     - 12.8 min
   * - 200 ps, trtol 7, tt
     - 0, 0, 0
     - 5 of 5
     - 11.5 min
   * - 400 ps, trtol 7 (kept), tt
     - 0, 0, 0
     - 5 of 5
     - 9.6 min
   * - 400 ps, trtol 7 (kept), ss_n40C_1v62
     - 0, 0, 0
     - 5 of 5
     - 9.5 min
   * - 400 ps, trtol 7 (kept), ff_085C_1v98
     - 0, 0, 0
     - 5 of 5
     - 9.4 min
   * - 400 ps, trtol 7 (kept), fs_085C_1v62
     - 0, 0, 0
     - 5 of 5
     - 8.5 min
   * - 400 ps, trtol 7 (kept), sf_085C_1v98
     - 0, 0, 0
     - 5 of 5
     - 10.1 min

The buffered bench of 673ef54 took 29.9 min at tt for its 38 cycles. The five runs with the kept setting ran together. macro_write_search judges function only, so it takes the loose trtol as well. The controller's outputs are its one timing hazard there, since the adc_bridge switches at the first time point past its threshold: with the kept setting hit and match_out crossed half supply 681 ps after the bench clock at tt and 651 ps at ff, against 669 to 676 ps with the 50 ps limit and the bridge's written 655.5 ps (doc/failures.rst, "Bridge lag of one time step").

row_search, with ``.option bypass=1`` against the full evaluation, on this revision's keys:

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_ns
     - ml_diff_mv
     - pair_droop_mv
     - ml_droop_mv
     - CPU, full
     - CPU, bypass
   * - ss_n40C_1v62
     - 2.2623, 2.2623
     - 1622.2, 1622.8
     - 71.974, 71.959
     - 65.484, 65.054
     - 88.0 s
     - 86.0 s
   * - ff_085C_1v98
     - 1.0851, 1.0851
     - 1981.6, 1981.3
     - 79.721, 79.701
     - 86.647, 87.180
     - 95.8 s
     - 87.7 s
   * - sf_085C_1v98
     - 1.2809, 1.2807
     - 1981.8, 1981.7
     - 88.374, 88.200
     - 87.275, 86.355
     - 96.3 s
     - 97.5 s

Each pair of CPU times at ss and ff ran side by side, so those compare; the sf runs did not. Every gap and stage figure moved by under 0.6 ps. A 40 ps step limit with bypass moved the delay by 18 ps at ss and was dropped.

Whole run of commit 575ffcd
---------------------------

``.ci/run`` on a clean clone of commit 575ffcd with an empty HOME and shared/ beside it, on 2026-12-24, took 38 min 01 s from start to end and 160.1 CPU minutes (158.1 min user, 2.0 min system, as ``/usr/bin/time -v`` reported for the whole command). It ended SIGNOFF PASS for signoff/ml_row.toml and signoff/rufous_match.toml, with exit code 0 and JOBS at 5. The wall time is inside its budget. The CPU time missed the 160-minute budget by 0.1 minute, so the next commit holds reset for one cycle instead of two in both macro benches, which removes one simulated cycle from each of the six whole-macro runs (about 3 CPU minutes). Its whole run is recorded in the next section.

The time of each bench below is the sum over its runs of the time from the run's deck being written to its last log being written, read from the file times of that run's folders. With five runs on eight cores this is close to each run's CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
     - Sum
   * - macro_write_search (tt, ss, ff, fs, sf), 39 cycles
     - 5
     - about 18.6 min
     - 92.9 min
   * - row_search (ss, ff, sf, and 30 samples at ss)
     - 33
     - 30 s to 60 s
     - 25.4 min
   * - macro_random_search (tt), 48 cycles
     - 1
     - 22.3 min
     - 22.3 min
   * - model_agreement (five corners)
     - 5
     - 97 s to 109 s
     - 8.4 min
   * - ctrl_flow, ctrl_bench, ctrl_reset
     - 3
     - 
     - about 3 min
   * - cell_write (fs, ss, and 30 samples at fs)
     - 32
     - 3 s to 5 s
     - 1.9 min
   * - row_energy (tt)
     - 1
     - 1.5 min
     - 1.5 min
   * - cell_hold (100 samples at ss, 85 C)
     - 100
     - 0.6 s to 1.1 s
     - 1.2 min
   * - the four planted faults of signoff/rufous_match.toml
     - 
     - 
     - 3.3 min of wall time
   * - signoff/ml_row.toml (DRC, LVS, extraction, ml_row_alone at five corners, the layout fault)
     - 
     - 
     - under 0.5 min

The search modes cost about 15 CPU minutes against the whole run of commit 0360acd (144.5 CPU minutes). macro_write_search gained four cycles (an idle cycle and three masked searches) and the controller's match_out, k0, mask and se buffers, and went from 16.5 to 18.6 minutes a corner. macro_random_search gained four idle cycles and went from 20.0 to 22.3 minutes. Note that signoff starts the whole-macro runs first, since the locked limits list their rows first, so the fifth macro_write_search starts when the first whole-macro run ends and sets the wall time.

Whole run of commit f21b635
---------------------------

``.ci/run`` on a clean clone of commit f21b635, which holds reset for one cycle, under the same conditions, took 47 min 50 s and 213.6 CPU minutes (211.0 min user, 2.6 min system). It ended SIGNOFF PASS for both configurations with exit code 0, and every figure of the results table was within 0.1% of the run of 575ffcd (search_power 0.8443 mW, idle_power 0.0047 mW). The wall time is inside its 50-minute budget and the CPU time misses the 160-minute budget by 54 minutes.

The work did not grow. Every bench took 35 to 45% longer than in the run of 575ffcd, the small ones as much as the macro runs (cell_hold 1.8 min against 1.2, row_search 36.8 min against 25.4, macro_write_search 22.4 to 25.0 min a corner against about 18.6, macro_random_search 29.8 min against 22.3), although each macro run simulated one cycle fewer. The machine had slowed. The same row_search deck at ss_n40C_1v62 took 41 s at the start of the session, beside another run, and 57 s after this run, alone on the machine. On the speed of the run of 575ffcd, this commit would take about 157 CPU minutes. The CPU budget therefore holds only on a machine at that speed, and you should read both figures against the row_search check above before comparing runs.

Time step and bypass before this revision
-----------------------------------------

Every bench except row_search skips the evaluation of devices whose terminal voltages have not moved since the last iteration (``.option bypass=1`` in the deck), and stops 0.5 ns after the last moment that its measurement reads. row_search keeps its own settings until its reduced form is in. The steps are:

.. list-table::
   :header-rows: 1

   * - Bench
     - Step
     - Stop
   * - macro_write_search
     - at most 50 ps
     - 385.5 ns, the last output slot read at 385 ns
   * - macro_random_search
     - at most 50 ps
     - 475.5 ns, the last output slot read at 475 ns
   * - cell_write
     - at most 20 ps
     - 5 ns, 2.4 ns after the longest enable pulse of the bisection
   * - row_energy
     - 20 ps
     - 174.5 ns, the energy window ending at 174 ns
   * - row_search
     - 20 ps
     - 38 ns

macro_write_search judges function only, so it steps at 50 ps. macro_random_search stepped at 20 ps until the runs below showed that 50 ps moves no energy figure by 1%. Note that the adc_bridge lag of the controller outputs grows with the step (see the design failure "Bridge lag of one time step"), so a hold problem below 50 ps does not show in either macro bench.

Levers against the default
--------------------------

A lever was kept only where every figure that the bench prints stayed within the bench's measurement tolerance:

.. list-table::
   :header-rows: 1

   * - Bench
     - Tolerance
   * - macro_write_search, macro_random_search
     - counts exact; energy and power within 1%
   * - cell_write
     - 3 ps, one step of the ten-step bisection of a 3 ns pulse
   * - cell_hold
     - 1 mV, the step of the butterfly sweep
   * - row_energy
     - 1%

Each run is one ``signoff sim -j 1 CONFIG BENCH --corner CORNER --samples 0`` on this machine with up to four other ngspice runs beside it. The default runs used the decks of commit 165a250, which are those of the whole run at 18a556b. The lever runs used copies of those decks with the lever added, under build/, which are the kept decks of commits e1cb618 and 8986f30 apart from their comments. CPU time is the user and system time of the whole command (ngspice, netlist set-up and post script), read with ``/usr/bin/time -v``.

macro_random_search at tt_027C_1v80:

.. list-table::
   :header-rows: 1

   * - Figure
     - Default (20 ps, 451 ns)
     - Bypass, 445.5 ns, 20 ps
     - Bypass, 445.5 ns, 50 ps (kept)
   * - errors, false_hits, misses
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - searches
     - 24
     - 24
     - 24
   * - energy_row_pj
     - 5.0838
     - 5.0853 (+0.03%)
     - 5.0746 (-0.18%)
   * - energy_sl_pj
     - 2.2275
     - 2.2283 (+0.04%)
     - 2.2157 (-0.53%)
   * - energy_wr_pj
     - 0.061984
     - 0.062085 (+0.16%)
     - 0.062084 (+0.16%)
   * - energy_wl_pj
     - 0.0016102
     - 0.00161 (-0.01%)
     - 0.0016144 (+0.26%)
   * - energy_clk_pj
     - 2.2399
     - 2.2398 (-0.00%)
     - 2.2393 (-0.03%)
   * - energy_pj
     - 9.6148
     - 9.617 (+0.02%)
     - 9.5933 (-0.22%)
   * - power_mw (search_power, at most 1.0)
     - 0.96148
     - 0.9617
     - 0.95933
   * - CPU time
     - 22 min 23 s
     - 18 min 23 s
     - 11 min 18 s

The default run reproduces the whole run's 0.96148 mW exactly. The 50 ps step reads the power 0.22% low, which leaves search_power with 4.1% of margin.

macro_write_search, where every figure is a count:

.. list-table::
   :header-rows: 1

   * - Corner
     - Figures, default
     - Figures, bypass and 355.5 ns (kept)
     - CPU, default
     - CPU, kept
   * - tt_027C_1v80
     - 0 false hits, 0 misses, 0 errors, 18 searches, 4 of 4 unwritten
     - the same
     - 12 min 04 s
     - 8 min 50 s
   * - ss_n40C_1v62
     - 0, 0, 0, 18, 4 of 4 (whole run)
     - the same
     - about 13 min (whole run, wall time)
     - 9 min 10 s
   * - ff_085C_1v98
     - 0, 0, 0, 18, 4 of 4 (whole run)
     - the same
     - not rerun
     - 9 min 29 s
   * - fs_085C_1v62
     - 0, 0, 0, 18, 4 of 4 (whole run)
     - the same
     - not rerun
     - 8 min 57 s
   * - sf_085C_1v98
     - 0, 0, 0, 18, 4 of 4 (whole run)
     - the same
     - not rerun
     - 9 min 56 s

The default counts at ss, ff, fs and sf are those of the whole run at 18a556b, which met both function rows and the unwritten-word goal at every corner. The number of searches checked follows from the plan and the stop time alone, and the shorter stop still checks all 18.

The cell benches and row_energy:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Default
     - Bypass only
     - Shorter stop only
     - Both (kept)
   * - cell_write, fs_085C_1v62
     - flip_ns
     - 0.19379
     - 0.19372
     - 0.19379
     - 0.19372
   * - cell_write, fs_085C_1v62
     - min_wl_pulse_ns
     - 0.341
     - 0.34107
     - 0.341
     - 0.34107
   * - cell_write, fs_085C_1v62
     - CPU time
     - 5.6 s
     - 5.0 s
     - 4.8 s
     - 4.6 s
   * - cell_write, ss_n40C_1v62
     - flip_ns
     - 0.17291
     - 0.17274
     - 0.17291
     - 0.17274
   * - cell_write, ss_n40C_1v62
     - min_wl_pulse_ns
     - 0.32039
     - 0.32068
     - 0.32039
     - 0.32068
   * - cell_write, ss_n40C_1v62
     - CPU time
     - 5.5 s
     - 5.2 s
     - 4.9 s
     - 4.5 s
   * - cell_write, fs_085C_1v62, 30 samples
     - worst min_wl_pulse_ns (sample 11)
     - 0.43283
     - not run
     - not run
     - 0.43292
   * - cell_write, fs_085C_1v62, 30 samples
     - CPU time
     - 2 min 11 s
     - not run
     - not run
     - 1 min 45 s, with the nominal run
   * - cell_hold, ss_n40C_1v62 at 85 C
     - hold_snm_mv
     - 680.8
     - 680.8
     - no stop time in a sweep
     - 680.8
   * - cell_hold, ss_n40C_1v62 at 85 C
     - CPU time
     - 1.8 s
     - 1.6 s
     -
     - 1.6 s
   * - row_energy, tt_027C_1v80
     - ml_energy_cml_fj, ml_energy_nor_fj
     - 79.253, 135.69
     - not run
     - not run
     - 79.243 (-0.01%), 135.87 (+0.13%)
   * - row_energy, tt_027C_1v80
     - energy_ratio (at most 0.8)
     - 0.58406
     - not run
     - not run
     - 0.58322 (-0.14%)
   * - row_energy, tt_027C_1v80
     - pair_energy_fj, pair_inverter_energy_fj
     - 123.32, 37.255
     - not run
     - not run
     - 123.37 (+0.04%), 37.252 (-0.01%)
   * - row_energy, tt_027C_1v80
     - CPU time
     - 1 min 11 s
     - not run
     - not run
     - 1 min 00 s

The cell_write mismatch runs used the fs_085C_1v62 row with 30 samples (``signoff sim -j 1 signoff/rufous_match.toml cell_write --corner fs_085C_1v62``). Its ten bisection steps stay, since a run costs about 3.4 s. row_energy's stop moved by only 0.5 ns, so its two levers were run together.

Whole run at 18a556b
--------------------

The whole sign-off run, ``.ci/run`` on a clean clone of commit 18a556b with an empty HOME on 2026-12-23, took 51 min 51 s from start to end, on this 8-core, 24 GB machine with nothing else running. ``signoff run -j 5`` ran every bench at every corner it names, and its spec stage reports 3105 s of the 3111 s. Set-up, the unit tests and the controller smoke test took the few seconds left.

Times of single benches inside that run, read from the file times of each run folder (run.sp written to post.log written):

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Wall time
   * - macro_write_search, 50 ps step, four other macro runs beside it
     - ss_n40C_1v62
     - 13 min 04 s
   * - macro_write_search, 50 ps step, four other macro runs beside it
     - tt_027C_1v80
     - 13 min 05 s
   * - macro_random_search, 20 ps step, alone for most of its run
     - tt_027C_1v80
     - 24 min 35 s

Earlier single runs with a 20 ps step took 32 to 35 minutes for macro_write_search at tt, ss and ff, and 41 min 56 s for macro_random_search, each with four to six other ngspice runs beside it. A row_search run with a 5 ps step took 9 min 23 s, and its figures differed from the 20 ps run by 0.6% at most.

CPU time of the whole run
-------------------------

The whole run of signoff/rufous_match.toml makes the runs below. Each CPU time is that of the kept deck from the runs above, on this machine. row_search is still the sixteen-row bench, and its time a run is that of its six crossing runs (see doc/crossings.rst), made by the rules of ``make crossings``. cell_hold's samples were not run here, so their time is that of its nominal run, which the cell_write samples support (3.4 s a sample against 4.5 s nominal).

The sum is 124 CPU minutes, within the budget of 150 with 26 minutes to spare. It does not hold the benches that are still to come (ml_row_alone, model_agreement, the controller's bench, reset test and flow, the planted faults and signoff/ml_row.toml), estimated at about 35 CPU minutes, nor the replica row. The reduction of row_search to three transistor rows and their loads, expected to take about 40 CPU minutes for its 33 runs, would bring the whole to about 105 minutes, or about 140 with the benches still to come.

No whole run was made with these decks. With ``JOBS`` at 6 on this machine, 124 CPU minutes spread over six runs at once take about 21 minutes, and no single run is longer than macro_random_search's 11 min 18 s. Runs slow down when five or more share the machine (macro_write_search took 13 minutes a corner in the whole run at 18a556b against 9 to 10 minutes here), so expect about 25 to 30 minutes, within the 35-minute target.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners and samples
     - Runs
     - CPU a run
     - CPU in all
   * - row_search
     - ss_n40C_1v62, ff_085C_1v98, sf_085C_1v98, and 30 samples at ss_n40C_1v62
     - 33
     - 1 min 46 s to 1 min 57 s
     - 61 min
   * - macro_write_search
     - tt, ss, ff, fs, sf
     - 5
     - 8 min 50 s to 9 min 56 s
     - 46.4 min
   * - macro_random_search
     - tt_027C_1v80
     - 1
     - 11 min 18 s
     - 11.3 min
   * - cell_hold
     - 100 samples at ss_n40C_1v62, 85 C
     - 100
     - 1.6 s, from the nominal run
     - 2.7 min
   * - cell_write
     - fs_085C_1v62, ss_n40C_1v62, and 30 samples at fs_085C_1v62
     - 32
     - 3.4 s
     - 1.8 min
   * - row_energy
     - tt_027C_1v80
     - 1
     - 1 min 00 s
     - 1.0 min
   * - Sum
     -
     - 172
     -
     - 124 min
