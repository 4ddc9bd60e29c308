Run times
=========

A whole-macro run is about 4,500 transistors with the kit's BSIM4 models. ngspice holds about 3.9 GB for it, because the kit's nfet_01v8 and pfet_01v8 subcircuits carry their binned models inside, so every device gets its own copy. Every bench runs on one thread. The sign-off target runs ``signoff run -j $(JOBS)``, where ``JOBS`` is the smaller of the core count and the available memory less 4 GB divided by 3.6 GB, and at least 1. make works it out each time it starts, so you get 5 on this 8-core, 24 GB machine when it is idle, and 2 on a 2-core CI machine. The 4 GB are held back for signoff, the post scripts and the system, and keep a 24 GB machine at five core-level runs at once. You can still set it on the command line (``make test JOBS=3``).

The budget of the whole run is 160 CPU minutes and 50 minutes of wall time on this 8-core, 24 GB machine, with the search modes included. A whole-macro run now holds 3.94 GB, above the 3.6 GB that JOBS allows for, and five of them at once left 4.4 GB available in the run below.

Whole run of this revision
--------------------------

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

Whole run of the final commit
-----------------------------

``.ci/run`` on a clean clone of commit f21b635, which holds reset for one cycle, under the same conditions, took 47 min 50 s and 213.6 CPU minutes (211.0 min user, 2.6 min system). It ended SIGNOFF PASS for both configurations with exit code 0, and every figure of the results table was within 0.1% of the run of 575ffcd (search_power 0.8443 mW, idle_power 0.0047 mW). The wall time is inside its 50-minute budget and the CPU time misses the 160-minute budget by 54 minutes.

The work did not grow. Every bench took 35 to 45% longer than in the run of 575ffcd, the small ones as much as the macro runs (cell_hold 1.8 min against 1.2, row_search 36.8 min against 25.4, macro_write_search 22.4 to 25.0 min a corner against about 18.6, macro_random_search 29.8 min against 22.3), although each macro run simulated one cycle fewer. The machine had slowed. The same row_search deck at ss_n40C_1v62 took 41 s at the start of the session, beside another run, and 57 s after this run, alone on the machine. On the speed of the run of 575ffcd, this commit would take about 157 CPU minutes. The CPU budget therefore holds only on a machine at that speed, and you should read both figures against the row_search check above before comparing runs.

Time step and bypass
--------------------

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
