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
     - 2.5
     - ``python3 crossings/run.py settle:ss_cold_hv`` on commit 490ac8e (152 s, beside three
       other runs)
     - 10
   * - stab1
     - int1_stability, int1_cm_stability and int1_cm_leak share: 3 corners
     - 1.9
     - ``signoff sim signoff/watdsm.toml stab1 --corner ss_cold --samples 0`` on commit 7949086 (114 s)
     - 5.7
   * - stab2
     - int2_stability, int2_cm_stability and int2_cm_leak share: 3 corners; int2_cm_stability_ss_hot:
       1; the fault int2_cmfb_swapped: 3
     - 2.5
     - ``python3 crossings/run.py stab2:ss_hot_lv`` on commit 591a1a3 (146 s, beside three other
       runs)
     - 17.5
   * - startup
     - bias_startup: 3 corners
     - 1.5
     - ``signoff sim signoff/watdsm.toml startup --corner ff_hot --samples 0`` on commit 7949086 (90 s)
     - 4.5
   * - trim
     - trim: 3 corners
     - 0.15
     - ``make crossings`` on commit 51e50f2 (6 to 8 s a run at the crossings)
     - 0.5
   * - model
     - model_sqnr_ideal, model_sndr and the two stretch rows share: 3 corners; the fault summer_a1_cap: 3
     - 0.4
     - ``signoff sim signoff/watdsm.toml model --corner ff_hot --samples 0`` on commit 4fc803c (24.1 s,
       beside seven other runs)
     - 2.4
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
     - dc_mean, dc_mean_tt, power and model_agreement share 3 inputs x 3 corners = 9; dc_mean_mismatch
       6 samples at tt, 0 FS = 6; in all 15
     - 11.5
     - the clean-clone run of commit c5c1c76: ``cpu_s`` of each run, the whole command with its trim
       search and the agreement's op and ac runs, 593 to 692 s for the twelve runs that finished on
       their first try, 177 CPU-minutes in all with the three retries (the run of commit df86bca:
       462 to 489 s, 132 in all)
     - 177
   * - clkgen, comparator, ctrl, trimsweep
     - no row: 0 (``make bench`` and ``make trim-sweep`` only)
     -
     -
     - 0
   * - total
     - 53 bench runs, int1's checks and the faults
     -
     -
     - about 220

A whole-modulator run that ngspice stops is run again with another truncation-error factor
(``benches/spice.py``), which adds up to one more run's time. In the clean-clone run of commit
df86bca three of the fifteen did so (tt at -0.5 FS and mismatch samples 1 and 5, the same three as
in the run of commit 7949086, since a run's trajectory is fixed by its deck), and the dcmean row above
includes them (``doc/notes/sim-nan-retry.md``).

The plan's CPU table holds about 200 CPU-minutes for the whole specification, with a
whole-modulator run at 9 CPU-minutes at most, all included. In the clean-clone run of commit df86bca
each whole-modulator run took at most 8.1 CPU-minutes on its first try, and the table comes to about
175 CPU-minutes with the three retries, inside the plan's total. CPU time moves with the state of the
machine: the clean-clone run of commit c5c1c76, with the same deck and the same figures, took 9.9 to
11.5 CPU-minutes a first try and 177 CPU-minutes for the fifteen runs with their three retries, so
the table came to about 220, over the plan's total (``signoff/pending``, dcmean-cpu). The same command
beside other work took up to 9.4 CPU-minutes at ss_cold (``doc/notes/sim-dcmean-step-tries.md``) and
10.7 at tt (``make dc-transfer``, five runs side by side). A 2-core machine would need about 90 to
115 minutes, close to CI's 120 at the upper end.

The clean-clone run of commit df86bca (``.ci/run``, empty HOME, 8 cores) took 1772 s of wall time,
29.5 minutes, inside the 30 aimed at; signoff's own check times were 1520 s for watdsm's spec rows
and 217 s for its three faults. The clean-clone run of commit c5c1c76 took 2199 s, 36.7 minutes,
inside 45 and over the 30 aimed at. Both ended with SIGNOFF PASS for both configurations.
