Run times
=========

A whole-macro run is about 4,300 transistors with the kit's BSIM4 models. ngspice holds about 3.5 GB for it, because the kit's nfet_01v8 and pfet_01v8 subcircuits carry their binned models inside, so every device gets its own copy. The sign-off target therefore runs at most five simulations at once (``JOBS`` in the Makefile) on a 24 GB machine. Every bench runs on one thread with a 20 ps time step.

Single benches
--------------

Each figure is the wall time of one ``signoff sim -j 1`` run on this 8-core machine, with four to six other ngspice runs going on beside it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Wall time
   * - macro_write_search (35 cycles)
     - tt_027C_1v80
     - 33 min 20 s
   * - macro_write_search
     - ss_n40C_1v62
     - 32 min 39 s
   * - macro_write_search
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

WHOLE_RUN
