Verification
============

What CI simulates, and what it costs. ``make check`` (run by ``.ci/run``) runs ``signoff run`` on
``signoff/int1.toml`` and then on ``signoff/watdsm.toml``, and signoff runs each bench once for each
corner, ``at`` value and sample that its rows name. Rows that name the same bench, corner, value and
sample share one run. The rows are the locked ones in ``signoff/watdsm.limits.toml`` and
``signoff/int1.limits.toml`` and the project's own in ``signoff/watdsm.toml``; the corners are tt,
ss_cold and ff_hot. A planted fault reruns its row at every corner on a patched copy.

int1 is simulated from its extraction in every bench that instantiates it. One deck uses its
schematic parts as well: the phase-margin deck ``int1_ac`` of ``stab1``, which the model bench also
runs for int1's phi2 crossover, breaks each inverter's loop, which the flat extraction leaves no place
to do (``signoff/pending``, int1-pm-view). The trim and model benches find the inverters' stack devices
in the extraction by their nets. The rtl and flow benches have no corner and run once.

CPU time is user plus system time of the whole command, one thread (every deck sets
``num_threads=1``). Each run is one process, so CI spreads the runs over its cores. A bench's
``minutes`` in ``signoff/watdsm.toml`` is about three times its slowest measured run (at least 2), so
that a stalled run fails its row instead of using up CI's 120 minutes. CPU time moves by about 10 %
with the load on the machine.

.. list-table::
   :header-rows: 1
   :widths: 10 30 10 36 10

   * - Bench
     - Runs in CI
     - CPU-minutes a run (slowest)
     - Run that measured it
     - CPU-minutes
   * - int1: drc, lvs, pex
     - once, and the layout fault (lvs) once
     - 0.1
     - the clean-clone run of commit f62a99d: the check times it printed (drc 6 s, lvs 2 s, pex 2 s, the fault 2 s)
     - 0.2
   * - gain (int1 and watdsm)
     - inv_gain in both configurations: 3 corners x 2 = 6
     - 0.2
     - the clean-clone run of commit f62a99d (10 to 13 s a run)
     - 1.2
   * - settle
     - settle: 3 corners; settle_ss_high_supply: 1
     - 1.8
     - the clean-clone run of commit f62a99d (94 to 107 s a run)
     - 6.7
   * - stab1
     - int1_stability, int1_cm_stability and int1_cm_leak share: 3 corners
     - 1.9
     - the clean-clone run of commit f62a99d (109 to 114 s a run)
     - 5.6
   * - stab2
     - int2_stability, int2_cm_stability and int2_cm_leak share: 3 corners; int2_cm_stability_ss_hot:
       1; the fault int2_cmfb_swapped: 3
     - 2.1
     - the clean-clone run of commit f62a99d (107 to 126 s a run, with int2's gain deck)
     - 13.3
   * - startup
     - bias_startup, vcm_buffer_stability and vcm_settle share: 3 corners
     - 3.7
     - the clean-clone run of commit f62a99d (215 to 220 s a run)
     - 10.8
   * - trim
     - trim: 3 corners
     - 0.12
     - the clean-clone run of commit f62a99d (6 to 7 s a run)
     - 0.3
   * - model
     - model_sqnr_ideal, model_sndr and the two stretch rows share: 3 corners; the fault summer_a1_cap: 3
     - 1.9
     - the clean-clone run of commit f62a99d (81 to 116 s a run)
     - 9.5
   * - rtl
     - logic_bench: 1; the fault dsm_ctrl_one_flop_sync: 1
     - 0.02
     - the clean-clone run of commit f62a99d (about 1 s a run)
     - 0.03
   * - flow
     - logic_setup, logic_hold and logic_route share: 1
     - 0.8
     - the clean-clone run of commit f62a99d (47 s)
     - 0.8
   * - dcmean
     - dc_mean, dc_mean_tt, power, power_budget and model_agreement share 3 inputs x 3 corners = 9;
       dc_mean_mismatch 6 samples at tt, 0 FS = 6; in all 15
     - 10.8
     - the clean-clone run of commit f62a99d: ``cpu_s`` of each run, the whole command with its trim search and the agreement's op and
       ac runs, 602 to 648 s for the thirteen runs that finished on their first try, 824 s for
       ss_cold at -0.5 FS with one retry and 1344 s for mismatch sample 4 with two, 171.4 CPU-minutes
       in all
     - 171
   * - clkgen, comparator, ctrl, trimsweep
     - no row: 0 (``make bench`` and ``make trim-sweep`` only)
     -
     -
     - 0
   * - total
     - 50 bench runs with the faults' reruns, and int1's checks
     -
     -
     - about 220

Only dcmean prints its CPU time. For every other bench the figure is the span of the file times in
the run's folder under ``build/signoff`` in that run, in which each run had one thread and at most
8 runs shared the 8 cores; for the dcmean runs that span came within 3 s of ``cpu_s``.
The earlier figures of this table came from the crossings, run beside other runs, and were higher
(about 241 CPU-minutes in all).

A whole-modulator run that ngspice stops is run again with another truncation-error factor, then
with reltol 1e-4 (``benches/spice.py``), which adds up to two more runs' time. In the clean-clone runs
of commits afeda99 and f62a99d the same two of the fifteen did so: ss_cold at -0.5 FS once, and
mismatch sample 4 twice, where klu found no operating point on the first two tries and the third took
22 to 24 CPU-minutes (``doc/notes/sim-dcmean-op-klu-sample.md``). The dcmean row above includes them.

The plan's CPU table holds about 200 CPU-minutes for the whole specification, with a
whole-modulator run at 9 CPU-minutes at most, all included. The table above comes to about 220
CPU-minutes, over that total: the whole-modulator runs took 10.0 to 10.8 CPU-minutes a first try,
and the two that were run again about 15 more between them. A 2-core machine would need about 112
minutes for it if the runs packed evenly (half the CPU time, with the tests and int1's drawing),
within CI's 120 by a small margin; on 8 cores it fits.
Both are listed in ``signoff/pending`` (dcmean-cpu, ci-cpu).

The clean-clone run of commit f62a99d (``.ci/run``, empty HOME, 8 cores, nothing else running) took
2567 s of wall time, 42.8 minutes, over the 30 aimed at and the 35 to 40 allowed for. Mismatch
sample 4's third try finished 12 minutes after the other spec runs, and the faults ran after it. signoff's own check times were 2302 s for watdsm's spec rows and
227 s for its three faults. It ended with SIGNOFF PASS for both configurations. The clean-clone run of
commit afeda99 took 2737 s, with four crossing runs beside it for its first ten minutes, and those of
commits df86bca and c5c1c76 took 1772 s and 2199 s.
