Verification
============

What CI simulates, and what it costs. ``make check`` (run by ``.ci/run``) runs ``signoff run`` on
``signoff/watdsm.toml``, and signoff runs each bench once for each corner, ``at`` value and sample
that its rows name; rows that name the same bench, corner, value and sample share one run. The rows
are the locked ones in ``signoff/watdsm.limits.toml``; the corners are tt, ss_cold and ff_hot.

CPU time is user plus system time of the whole command, one thread (every deck sets
``num_threads=1``). Each run is one process, so CI spreads the runs over its cores. A bench's
``minutes`` in ``signoff/watdsm.toml`` is about three times its slowest measured run (at least 2), so
that a stalled run fails its row instead of using up CI's 120 minutes.

.. list-table::
   :header-rows: 1
   :widths: 10 28 10 34 10

   * - Bench
     - Runs in CI
     - CPU-minutes a run (slowest)
     - Run that measured it
     - CPU-minutes
   * - gain
     - inv_gain: 3 corners = 3
     - 0.33
     - ``make bench BENCH=gain CORNER=ff_hot`` on commit 1dc77e1 with the gain deck of 7c08d2f
     - 1.0
   * - settle
     - settle: 3 corners = 3
     - 1.8
     - ``make bench BENCH=settle CORNER=ss_cold`` on commit 121dada with the settle deck of 7c08d2f
     - 5.4
   * - stab1
     - int1_stability, int1_cm_stability and the project's int1_cm_leak share: 3 corners = 3
     - 1.7
     - ``signoff sim signoff/watdsm.toml stab1 --corner ss_cold`` on the circuits of commit bc5057e
       (101 s)
     - 5.1
   * - stab2
     - int2_stability, int2_cm_stability and the project's int2_cm_leak share: 3 corners = 3
     - 1.7
     - ``signoff sim signoff/watdsm.toml stab2 --corner ss_cold`` on the circuits of commit bc5057e
       (99 s)
     - 5.1
   * - startup
     - bias_startup: 3 corners = 3
     - 1.1
     - ``signoff sim signoff/watdsm.toml startup --corner ff_hot`` on the circuits of commit bc5057e
       (68 s)
     - 3.4
   * - trim
     - trim: 3 corners = 3
     - 0.14
     - ``make bench BENCH=trim CORNER=ff_hot`` on the circuits of commit bc5057e (8.4 s)
     - 0.4
   * - dcmean
     - dc_mean, dc_mean_tt, power and model_agreement share 3 inputs x 3 corners = 9; dc_mean_mismatch
       6 samples at tt, 0 FS = 6; in all 15
     - 10.0
     - ``signoff sim signoff/watdsm.toml dcmean --corner ss_cold --at dc_fs=0.0`` on commit 3bd1582
       (597 s); tt runs took 535 to 584 s (``doc/notes/sim-dcmean-cpu.md``)
     - 150
   * - clkgen, comparator, ctrl
     - no row: 0 (``make bench`` only)
     - 
     - 
     - 0
   * - total
     - 33 runs
     - 
     - 
     - about 170

The plan's budget for CI is 185 CPU-minutes in all (the architecture's table of budgets, design
review R14 and R19): it also holds the model, the rtl bench and the flow, and the planted faults,
which are not built yet and add runs when they come (``signoff/pending``). It gives a block bench
at most 1.5 CPU-minutes a run: settle (1.8), stab1 and stab2 (1.7) are above it, and a
whole-modulator run at 10 CPU-minutes is above the plan's 6 (``doc/notes/sim-dcmean-cpu.md``). A
whole-modulator run that ngspice stops is run again (``benches/spice.py``), which adds up to one more
run's time.

The clean-clone sign-off run of commit d261e83 (``.ci/run``, empty HOME, 8 cores) took 1464 s of
wall time, 24 minutes, with one whole-modulator run stopped and run again
(``doc/notes/sim-phi1-breakpoints.md``). At about 170 CPU-minutes a 2-core machine would take about
90 minutes.

Notes on the measured runs:

- A first gain run at ss_cold, made while int1 and its ac deck were being changed, found no
  operating point and spent 2.2 CPU-minutes on the search before it failed; run again on the
  changed deck it passed in 0.21 CPU-minutes.
- Every transient sets its maximum step on purpose; gain and trim have none (ac and operating points
  only). See ``doc/notes/sim-bench-tmax.md`` and ``doc/notes/sim-phi1-breakpoints.md``.
