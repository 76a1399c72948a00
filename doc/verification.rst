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
     - 0.2
     - the check times printed by the clean-clone run of commit 7949086
     - 0.3
   * - gain (int1 and watdsm)
     - inv_gain in both configurations: 3 corners x 2 = 6
     - 0.2
     - ``make crossings CROSSING_BENCHES=gain ...`` on commit 4e1792c (8.9 to 10.6 s a run)
     - 1.2
   * - settle
     - settle: 3 corners; settle_ss_high_supply: 1
     - 2.7
     - ``python3 crossings/run.py settle:ff_hot_lv`` on commit ded46f3 (318 s for the crossing's two
       runs, the settle row and settle_ss_high_supply, beside four other runs)
     - 10.8
   * - stab1
     - int1_stability, int1_cm_stability and int1_cm_leak share: 3 corners
     - 2.6
     - ``python3 crossings/run.py stab1:ss_cold_hv`` on commit aaf91f2 (157 s, beside five other runs)
     - 7.8
   * - stab2
     - int2_stability, int2_cm_stability and int2_cm_leak share: 3 corners; int2_cm_stability_ss_hot:
       1; the fault int2_cmfb_swapped: 3
     - 2.7
     - ``python3 crossings/run.py stab2:ss_cold_hv`` on commit aaf91f2 (328 s for the crossing's two
       runs, with int2's gain deck, beside five other runs)
     - 19
   * - startup
     - bias_startup, vcm_buffer_stability and vcm_settle share: 3 corners
     - 5.4
     - ``python3 crossings/run.py startup:ss_cold_hv`` on commit aaf91f2 (323 s, beside five other
       runs); the bench now clocks its second copy with the summer and comparator and runs the VCM
       buffer's ac
     - 16
   * - trim
     - trim: 3 corners
     - 0.15
     - ``make crossings`` on commit 51e50f2 (6 to 8 s a run at the crossings)
     - 0.5
   * - model
     - model_sqnr_ideal, model_sndr and the two stretch rows share: 3 corners; the fault summer_a1_cap: 3
     - 1.8
     - ``make model-corners`` at commit 65a0b5c (92 to 108 s a corner, with the short settling step),
       and the int2 gain deck added since (a few seconds)
     - 10.8
   * - rtl
     - logic_bench: 1; the fault dsm_ctrl_one_flop_sync: 1
     - 0.03
     - ``signoff sim signoff/watdsm.toml rtl`` on commit a56b36e (2.0 s)
     - 0.1
   * - flow
     - logic_setup, logic_hold and logic_route share: 1
     - 0.9
     - ``make flow`` on commit a56b36e (55.5 s)
     - 0.9
   * - dcmean
     - dc_mean, dc_mean_tt, power, power_budget and model_agreement share 3 inputs x 3 corners = 9;
       dc_mean_mismatch 6 samples at tt, 0 FS = 6; in all 15
     - 10.9
     - the clean-clone run of commit afeda99: ``cpu_s`` of each run, the whole command with its trim
       search and the agreement's op and ac runs, 591 to 655 s for the thirteen runs that finished on
       their first try, 812 s for ss_cold at -0.5 FS with one retry and 1437 s for mismatch sample 4
       with two, 174 CPU-minutes in all
     - 174
   * - clkgen, comparator, ctrl, trimsweep
     - no row: 0 (``make bench`` and ``make trim-sweep`` only)
     -
     -
     - 0
   * - total
     - 50 bench runs with the faults' reruns, and int1's checks
     -
     -
     - about 241

A whole-modulator run that ngspice stops is run again with another truncation-error factor, then
with reltol 1e-4 (``benches/spice.py``), which adds up to two more runs' time. In the clean-clone run
of commit afeda99 two of the fifteen did so: ss_cold at -0.5 FS once, and mismatch sample 4 twice,
where klu found no operating point on the first two tries and the third took 24 CPU-minutes
(``doc/notes/sim-dcmean-op-klu-sample.md``). The dcmean row above includes them.

The plan's CPU table holds about 200 CPU-minutes for the whole specification, with a
whole-modulator run at 9 CPU-minutes at most, all included. The table above comes to about 241
CPU-minutes, over that total: the whole-modulator runs took 9.8 to 10.9 CPU-minutes a first try, and
the start-up bench (a clocked second copy with the summer and comparator, and the VCM buffer's ac),
stab2 (int2's gain deck) and the model bench (its settling step) grew with the new vcm and int2 blocks. A
2-core machine would need about 125 minutes for it, over CI's 120; on 8 cores it fits. Both are listed
in ``signoff/pending`` (dcmean-cpu, ci-cpu).

The clean-clone run of commit afeda99 (``.ci/run``, empty HOME, 8 cores) took 2737 s of wall time,
45.6 minutes, over the 30 aimed at and the 35 to 40 allowed for. For its first ten minutes four other
whole-modulator runs of the crossings shared the machine, and mismatch sample 4's third try, which
started 17 minutes in, finished last. signoff's own check times were 2385 s for watdsm's spec rows
and 306 s for its three faults. It ended with SIGNOFF PASS for both configurations. The clean-clone
runs of commits df86bca and c5c1c76 took 1772 s and 2199 s.
