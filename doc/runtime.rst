Run times
=========

A whole-macro run is about 4,300 transistors with the kit's BSIM4 models. ngspice holds about 3.5 GB for it, because the kit's nfet_01v8 and pfet_01v8 subcircuits carry their binned models inside, so every device gets its own copy. The sign-off target therefore runs at most five simulations at once (``JOBS`` in the Makefile) on a 24 GB machine. Every bench runs on one thread. The row benches and macro_random_search step at 20 ps; macro_write_search steps at up to 50 ps, since it judges function only.

Single benches
--------------

Each figure is the wall time of one ``signoff sim -j 1`` run on this 8-core machine, with four to six other ngspice runs going on beside it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Wall time
   * - macro_write_search (35 cycles), 20 ps step
     - tt_027C_1v80
     - 33 min 20 s
   * - macro_write_search, 20 ps step
     - ss_n40C_1v62
     - 32 min 39 s
   * - macro_write_search, 20 ps step
     - ff_085C_1v98
     - 34 min 32 s
   * - macro_random_search (44 cycles)
     - tt_027C_1v80
     - 41 min 56 s
   * - row_search (sixteen rows, 38 ns)
     - tt_027C_1v80
     - about 3 min

The same row_search run with a 5 ps time step took 9 min 23 s, and its figures differed from the 20 ps run by 0.6% at most.

Whole run
---------

The whole sign-off run, ``.ci/run`` on a clean clone of commit 18a556b with an empty HOME on 2026-12-23, took 51 min 51 s from start to end, on this 8-core, 24 GB machine with nothing else running. ``signoff run -j 5`` ran every bench at every corner it names, and its spec stage reports 3105 s of the 3111 s; set-up, the unit tests and the controller smoke test took the few seconds left.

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

The macro_random_search run starts only when a slot of the five frees up, so it ends the run. CI's limit is 120 minutes.
