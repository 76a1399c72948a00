Crossings
=========

The specification's three corners move everything together: tt, ss_cold (ss, 1.14 V, -40 C, slow
resistors and capacitors) and ff_hot (ff, 1.32 V, 85 C, fast resistors and capacitors). Its ranges
(1.14 to 1.32 V and -40 to 85 C), with the PDK's process and passive corners, also allow the
combinations in between, and a block that depends on two of these moving together can fail there.
Before the corners count as closed, each block's shortest bench is run once at these crossings,
outside CI. This page lists the crossings, how they are run, and every figure they gave on the
schematic.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 8 10 42

   * - Name
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
     - What it tries
   * - ss_cold_hv
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - Slow and cold at the high supply: the slowest devices with the most gate drive, and the
       operating point of nodes that connect only through off switches.
   * - ff_hot_lv
     - ff
     - 1.14 V
     - 85 C
     - bcs
     - Fast and hot at the low supply: the least supply headroom for the inverters' stacks, with the
       largest leakage.
   * - ss_hot_lv
     - ss
     - 1.14 V
     - 85 C
     - wcs
     - Slow and hot at the low supply: the lowest mobility and drive together.
   * - ff_cold_hv
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - Fast and cold at the high supply: the highest currents and the fastest edges.
   * - ss_cold_fast_passives
     - ss
     - 1.14 V
     - -40 C
     - bcs
     - Slow transistors against fast resistors and capacitors: RC delays of the clock generator short
       while the switches and inverters are slow.
   * - ff_hot_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - Fast transistors against slow resistors and capacitors: RC delays long and capacitor loads
       large while the transistors are fast.
   * - ss_cold_input_cm_high
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - Input common mode at VDD/2 + 0.1 V.
   * - ss_cold_input_cm_low
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - Input common mode at VDD/2 - 0.1 V.
   * - ss_cold_vrefp_low
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - VREFP at 1.0 V, below VDD, so full scale is 1.0 V.

The last three check that neither the input common mode nor a VREFP below VDD moves common-mode
charge onto the first integrator (design review, R5): in phi1 the two Cs1 bottom plates are shorted
to each other only. They are whole-modulator runs, and the dcmean bench takes the two settings from
the corner parameters ``vicm_offset`` (volts from VDD/2) and ``vrefp`` (volts).

Running them
------------

``crossings/crossings.toml`` includes ``signoff/watdsm.toml`` and adds the nine corners. It lies
outside ``signoff/``, so CI's sign-off run never sees it, and the locked rows judge each figure as
they do at the three corners. ``make crossings`` runs every bench of ``CROSSING_BENCHES`` at every
crossing of ``CROSSINGS``, then dcmean at 0 and +0.5 FS at the crossings of ``DCMEAN_CROSSINGS``
and ``R5_CROSSINGS``, three runs at a time under ``nice``. Each run is

``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/BENCH.CROSSING``

with ``--at dc_fs=VALUE`` for dcmean. The run's transcript goes to ``build/crossings/*.txt`` and its
CPU time (user plus system, all processes of the run) to ``build/crossings/cpu.csv``.
``python3 crossings/table.py`` prints the tables below from those files. Each of these variables
can be set on the command line to run a part, for example ``make crossings CROSSINGS=`` for the
whole-modulator runs alone.

The whole-modulator runs were made at the two crossings that the block benches showed to be the
hardest: ss_hot_lv, where a row is missed and the gain and settling are the worst of the crossings,
and ss_cold_hv, where two benches found no operating point.

With ``--corner``, signoff applies each row at the crossing in place of its own corners. The table
leaves out dc_mean_tt, which repeats dc_mean, and prints power for information, since the
specification bounds it at tt alone. model_agreement is not measured because the model is not built
yet, as at every corner in CI, and it is the reason each dcmean run exits with a failure.

Results
-------

All figures are from the schematic. Rows of the specification are quoted as signoff sim judged them.
clkgen, comparator and settle's sign check have no row: their figures are compared with the block
targets in the architecture (watdsm: architecture and budgets, Blocks), which are non-overlap 1.5 to
3 ns and delay 1 to 2 ns for clkgen and a decision within 3 ns for 1 mV for the comparator. The ctrl
bench counts its own failed checks (reset release, READY delay, bitstream, EN low, edges within
1 ns), and must count none. The gain bench's figure at +-0.20 V output (inv_gain_hi_db) has no row
and is printed. CPU-s is the whole run, trim search included.

Block benches
~~~~~~~~~~~~~

Made by ``make crossings`` on commit 51e50f2, with the circuits and benches of c29aaab, from 02:56 to
03:11 UTC on 2026-12-24. During the run ``crossings/crossings.toml`` gained the three R5 corners
(commit 1e73e13) and dcmean gained its two inputs (d6e922d), neither of which these benches use. The
ctrl runs were made later by ``make crossings CROSSING_BENCHES=ctrl DCMEAN_CROSSINGS= R5_CROSSINGS=``
on commit 58f91fd, with the same circuits.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Limit
     - Met
     - CPU-s
   * - gain
     - ss_cold_hv
     - inv_gain 59.4582 dB
     - at least 34
     - met
     - 15
   * - gain
     - ss_cold_hv
     - inv_gain_hi_db 59.02 dB
     - none
     - printed
     - 15
   * - settle
     - ss_cold_hv
     - settle: settle failed: settle_tight_trap: ngspice stopped on 'timestep too small'
     - 
     - not measured
     - 33
   * - settle
     - ss_cold_hv
     - sign_ok: no value
     - target 1
     - not measured
     - 33
   * - stab1
     - ss_cold_hv
     - int1_stability 102.698 deg
     - at least 45
     - met
     - 98
   * - stab1
     - ss_cold_hv
     - int1_cm_stability 7 cycles
     - at least 0, at most 24
     - met
     - 98
   * - stab1
     - ss_cold_hv
     - int1_cm_leak 1.59844 mV
     - at least 0, at most 20
     - met
     - 98
   * - stab2
     - ss_cold_hv
     - int2_stability 147.735 deg
     - at least 45
     - met
     - 98
   * - stab2
     - ss_cold_hv
     - int2_cm_stability 8 cycles
     - at least 0, at most 24
     - met
     - 98
   * - stab2
     - ss_cold_hv
     - int2_cm_leak 2.57385 mV
     - at least 0, at most 20
     - met
     - 98
   * - startup
     - ss_cold_hv
     - bias_startup 2.321711 us
     - at least 0, at most 5
     - met
     - 80
   * - trim
     - ss_cold_hv
     - trim 0.726 %
     - at least 0, at most 8
     - met
     - 8
   * - clkgen
     - ss_cold_hv
     - ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 5 more
     - 
     - not measured
     - 5
   * - clkgen
     - ss_cold_hv
     - nonoverlap12_ns: no value
     - target 1.5 to 3 ns
     - not measured
     - 5
   * - clkgen
     - ss_cold_hv
     - nonoverlap21_ns: no value
     - target 1.5 to 3 ns
     - not measured
     - 5
   * - clkgen
     - ss_cold_hv
     - delay1_ns: no value
     - target 1 to 2 ns
     - not measured
     - 5
   * - clkgen
     - ss_cold_hv
     - delay2_ns: no value
     - target 1 to 2 ns
     - not measured
     - 5
   * - comparator
     - ss_cold_hv
     - t_decide_ns 0.5637 ns
     - target 0 to 3 ns
     - met
     - 55
   * - comparator
     - ss_cold_hv
     - sign_ok 1
     - target 1
     - met
     - 55
   * - comparator
     - ss_cold_hv
     - dac_ok 1
     - target 1
     - met
     - 55
   * - ctrl
     - ss_cold_hv
     - checks_failed 0
     - target 0
     - met
     - 6
   * - gain
     - ff_hot_lv
     - inv_gain 54.4868 dB
     - at least 34
     - met
     - 12
   * - gain
     - ff_hot_lv
     - inv_gain_hi_db 53.06 dB
     - none
     - printed
     - 12
   * - settle
     - ff_hot_lv
     - settle 42.643 ns
     - at least 0, at most 90
     - met
     - 75
   * - settle
     - ff_hot_lv
     - sign_ok 1
     - target 1
     - met
     - 75
   * - stab1
     - ff_hot_lv
     - int1_stability 99.2455 deg
     - at least 45
     - met
     - 74
   * - stab1
     - ff_hot_lv
     - int1_cm_stability 10 cycles
     - at least 0, at most 24
     - met
     - 74
   * - stab1
     - ff_hot_lv
     - int1_cm_leak 0.503817 mV
     - at least 0, at most 20
     - met
     - 74
   * - stab2
     - ff_hot_lv
     - int2_stability 124.802 deg
     - at least 45
     - met
     - 82
   * - stab2
     - ff_hot_lv
     - int2_cm_stability 10 cycles
     - at least 0, at most 24
     - met
     - 82
   * - stab2
     - ff_hot_lv
     - int2_cm_leak 1.93482 mV
     - at least 0, at most 20
     - met
     - 82
   * - startup
     - ff_hot_lv
     - bias_startup 3.027996 us
     - at least 0, at most 5
     - met
     - 63
   * - trim
     - ff_hot_lv
     - trim 0.958 %
     - at least 0, at most 8
     - met
     - 8
   * - clkgen
     - ff_hot_lv
     - nonoverlap12_ns 1.733 ns
     - target 1.5 to 3 ns
     - met
     - 50
   * - clkgen
     - ff_hot_lv
     - nonoverlap21_ns 1.76 ns
     - target 1.5 to 3 ns
     - met
     - 50
   * - clkgen
     - ff_hot_lv
     - delay1_ns 1.168 ns
     - target 1 to 2 ns
     - met
     - 50
   * - clkgen
     - ff_hot_lv
     - delay2_ns 1.172 ns
     - target 1 to 2 ns
     - met
     - 50
   * - comparator
     - ff_hot_lv
     - t_decide_ns 0.5001 ns
     - target 0 to 3 ns
     - met
     - 54
   * - comparator
     - ff_hot_lv
     - sign_ok 1
     - target 1
     - met
     - 54
   * - comparator
     - ff_hot_lv
     - dac_ok 1
     - target 1
     - met
     - 54
   * - ctrl
     - ff_hot_lv
     - checks_failed 0
     - target 0
     - met
     - 6
   * - gain
     - ss_hot_lv
     - inv_gain 53.8095 dB
     - at least 34
     - met
     - 15
   * - gain
     - ss_hot_lv
     - inv_gain_hi_db 51.18 dB
     - none
     - printed
     - 15
   * - settle
     - ss_hot_lv
     - settle 53.276 ns
     - at least 0, at most 90
     - met
     - 72
   * - settle
     - ss_hot_lv
     - sign_ok 1
     - target 1
     - met
     - 72
   * - stab1
     - ss_hot_lv
     - int1_stability 104.627 deg
     - at least 45
     - met
     - 78
   * - stab1
     - ss_hot_lv
     - int1_cm_stability 13 cycles
     - at least 0, at most 24
     - met
     - 78
   * - stab1
     - ss_hot_lv
     - int1_cm_leak 4.92527 mV
     - at least 0, at most 20
     - met
     - 78
   * - stab2
     - ss_hot_lv
     - int2_stability 148.285 deg
     - at least 45
     - met
     - 74
   * - stab2
     - ss_hot_lv
     - int2_cm_stability 52 cycles
     - at least 0, at most 24
     - missed
     - 74
   * - stab2
     - ss_hot_lv
     - int2_cm_leak 7.24867 mV
     - at least 0, at most 20
     - met
     - 74
   * - startup
     - ss_hot_lv
     - bias_startup 2.762342 us
     - at least 0, at most 5
     - met
     - 55
   * - trim
     - ss_hot_lv
     - trim 0.726 %
     - at least 0, at most 8
     - met
     - 6
   * - clkgen
     - ss_hot_lv
     - nonoverlap12_ns 2.616 ns
     - target 1.5 to 3 ns
     - met
     - 45
   * - clkgen
     - ss_hot_lv
     - nonoverlap21_ns 2.66 ns
     - target 1.5 to 3 ns
     - met
     - 45
   * - clkgen
     - ss_hot_lv
     - delay1_ns 1.778 ns
     - target 1 to 2 ns
     - met
     - 45
   * - clkgen
     - ss_hot_lv
     - delay2_ns 1.786 ns
     - target 1 to 2 ns
     - met
     - 45
   * - comparator
     - ss_hot_lv
     - t_decide_ns 0.839 ns
     - target 0 to 3 ns
     - met
     - 51
   * - comparator
     - ss_hot_lv
     - sign_ok 1
     - target 1
     - met
     - 51
   * - comparator
     - ss_hot_lv
     - dac_ok 1
     - target 1
     - met
     - 51
   * - ctrl
     - ss_hot_lv
     - checks_failed 0
     - target 0
     - met
     - 6
   * - gain
     - ff_cold_hv
     - inv_gain 60.0267 dB
     - at least 34
     - met
     - 13
   * - gain
     - ff_cold_hv
     - inv_gain_hi_db 59.51 dB
     - none
     - printed
     - 13
   * - settle
     - ff_cold_hv
     - settle 43.293 ns
     - at least 0, at most 90
     - met
     - 80
   * - settle
     - ff_cold_hv
     - sign_ok 1
     - target 1
     - met
     - 80
   * - stab1
     - ff_cold_hv
     - int1_stability 98.4146 deg
     - at least 45
     - met
     - 81
   * - stab1
     - ff_cold_hv
     - int1_cm_stability 7 cycles
     - at least 0, at most 24
     - met
     - 81
   * - stab1
     - ff_cold_hv
     - int1_cm_leak 2.51574 mV
     - at least 0, at most 20
     - met
     - 81
   * - stab2
     - ff_cold_hv
     - int2_stability 122.908 deg
     - at least 45
     - met
     - 82
   * - stab2
     - ff_cold_hv
     - int2_cm_stability 7 cycles
     - at least 0, at most 24
     - met
     - 82
   * - stab2
     - ff_cold_hv
     - int2_cm_leak 1.76168 mV
     - at least 0, at most 20
     - met
     - 82
   * - startup
     - ff_cold_hv
     - bias_startup 1.972975 us
     - at least 0, at most 5
     - met
     - 66
   * - trim
     - ff_cold_hv
     - trim 0.958 %
     - at least 0, at most 8
     - met
     - 7
   * - clkgen
     - ff_cold_hv
     - nonoverlap12_ns 1.623 ns
     - target 1.5 to 3 ns
     - met
     - 51
   * - clkgen
     - ff_cold_hv
     - nonoverlap21_ns 1.643 ns
     - target 1.5 to 3 ns
     - met
     - 51
   * - clkgen
     - ff_cold_hv
     - delay1_ns 1.074 ns
     - target 1 to 2 ns
     - met
     - 51
   * - clkgen
     - ff_cold_hv
     - delay2_ns 1.078 ns
     - target 1 to 2 ns
     - met
     - 51
   * - comparator
     - ff_cold_hv
     - t_decide_ns 0.3553 ns
     - target 0 to 3 ns
     - met
     - 59
   * - comparator
     - ff_cold_hv
     - sign_ok 1
     - target 1
     - met
     - 59
   * - comparator
     - ff_cold_hv
     - dac_ok 1
     - target 1
     - met
     - 59
   * - ctrl
     - ff_cold_hv
     - checks_failed 0
     - target 0
     - met
     - 7
   * - gain
     - ss_cold_fast_passives
     - inv_gain 57.9931 dB
     - at least 34
     - met
     - 14
   * - gain
     - ss_cold_fast_passives
     - inv_gain_hi_db 57.42 dB
     - none
     - printed
     - 14
   * - settle
     - ss_cold_fast_passives
     - settle 50.333 ns
     - at least 0, at most 90
     - met
     - 97
   * - settle
     - ss_cold_fast_passives
     - sign_ok 1
     - target 1
     - met
     - 97
   * - stab1
     - ss_cold_fast_passives
     - int1_stability 114.829 deg
     - at least 45
     - met
     - 94
   * - stab1
     - ss_cold_fast_passives
     - int1_cm_stability 7 cycles
     - at least 0, at most 24
     - met
     - 94
   * - stab1
     - ss_cold_fast_passives
     - int1_cm_leak 3.16544 mV
     - at least 0, at most 20
     - met
     - 94
   * - stab2
     - ss_cold_fast_passives
     - int2_stability 165.473 deg
     - at least 45
     - met
     - 87
   * - stab2
     - ss_cold_fast_passives
     - int2_cm_stability 14 cycles
     - at least 0, at most 24
     - met
     - 87
   * - stab2
     - ss_cold_fast_passives
     - int2_cm_leak 4.312 mV
     - at least 0, at most 20
     - met
     - 87
   * - startup
     - ss_cold_fast_passives
     - bias_startup 1.814518 us
     - at least 0, at most 5
     - met
     - 70
   * - trim
     - ss_cold_fast_passives
     - trim 0.664 %
     - at least 0, at most 8
     - met
     - 7
   * - clkgen
     - ss_cold_fast_passives
     - ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 5 more
     - 
     - not measured
     - 5
   * - clkgen
     - ss_cold_fast_passives
     - nonoverlap12_ns: no value
     - target 1.5 to 3 ns
     - not measured
     - 5
   * - clkgen
     - ss_cold_fast_passives
     - nonoverlap21_ns: no value
     - target 1.5 to 3 ns
     - not measured
     - 5
   * - clkgen
     - ss_cold_fast_passives
     - delay1_ns: no value
     - target 1 to 2 ns
     - not measured
     - 5
   * - clkgen
     - ss_cold_fast_passives
     - delay2_ns: no value
     - target 1 to 2 ns
     - not measured
     - 5
   * - comparator
     - ss_cold_fast_passives
     - t_decide_ns 0.8787 ns
     - target 0 to 3 ns
     - met
     - 60
   * - comparator
     - ss_cold_fast_passives
     - sign_ok 1
     - target 1
     - met
     - 60
   * - comparator
     - ss_cold_fast_passives
     - dac_ok 1
     - target 1
     - met
     - 60
   * - ctrl
     - ss_cold_fast_passives
     - checks_failed 0
     - target 0
     - met
     - 6
   * - gain
     - ff_hot_slow_passives
     - inv_gain 56.0351 dB
     - at least 34
     - met
     - 12
   * - gain
     - ff_hot_slow_passives
     - inv_gain_hi_db 55.28 dB
     - none
     - printed
     - 12
   * - settle
     - ff_hot_slow_passives
     - settle 50.634 ns
     - at least 0, at most 90
     - met
     - 96
   * - settle
     - ff_hot_slow_passives
     - sign_ok 1
     - target 1
     - met
     - 96
   * - stab1
     - ff_hot_slow_passives
     - int1_stability 97.9704 deg
     - at least 45
     - met
     - 105
   * - stab1
     - ff_hot_slow_passives
     - int1_cm_stability 9 cycles
     - at least 0, at most 24
     - met
     - 105
   * - stab1
     - ff_hot_slow_passives
     - int1_cm_leak 2.25018 mV
     - at least 0, at most 20
     - met
     - 105
   * - stab2
     - ff_hot_slow_passives
     - int2_stability 117.536 deg
     - at least 45
     - met
     - 96
   * - stab2
     - ff_hot_slow_passives
     - int2_cm_stability 11 cycles
     - at least 0, at most 24
     - met
     - 96
   * - stab2
     - ff_hot_slow_passives
     - int2_cm_leak 2.30567 mV
     - at least 0, at most 20
     - met
     - 96
   * - startup
     - ff_hot_slow_passives
     - bias_startup 3.035999 us
     - at least 0, at most 5
     - met
     - 74
   * - trim
     - ff_hot_slow_passives
     - trim 1.371 %
     - at least 0, at most 8
     - met
     - 6
   * - clkgen
     - ff_hot_slow_passives
     - nonoverlap12_ns 2.253 ns
     - target 1.5 to 3 ns
     - met
     - 52
   * - clkgen
     - ff_hot_slow_passives
     - nonoverlap21_ns 2.275 ns
     - target 1.5 to 3 ns
     - met
     - 52
   * - clkgen
     - ff_hot_slow_passives
     - delay1_ns 1.534 ns
     - target 1 to 2 ns
     - met
     - 52
   * - clkgen
     - ff_hot_slow_passives
     - delay2_ns 1.537 ns
     - target 1 to 2 ns
     - met
     - 52
   * - comparator
     - ff_hot_slow_passives
     - t_decide_ns 0.3906 ns
     - target 0 to 3 ns
     - met
     - 59
   * - comparator
     - ff_hot_slow_passives
     - sign_ok 1
     - target 1
     - met
     - 59
   * - comparator
     - ff_hot_slow_passives
     - dac_ok 1
     - target 1
     - met
     - 59
   * - ctrl
     - ff_hot_slow_passives
     - checks_failed 0
     - target 0
     - met
     - 7

Whole modulator
~~~~~~~~~~~~~~~

Made by ``make crossings CROSSINGS=`` on commit 8babae7, from 03:11 to 03:53 UTC on 2026-12-24. Two
runs were stopped by ngspice ('timestep too small', 5e-21 s, cause unrecorded) and completed on the
bench's own retries: ss_cold_hv at 0 FS stopped at 7.74 us and completed with xtrtol 5, and
ss_hot_lv at 0 FS stopped at 7.93 us and at 23.56 us and completed at reltol 1e-4, in 1627 CPU-s, 27
of the bench's 30 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Limit
     - Met
     - CPU-s
   * - dcmean
     - ss_cold_hv, 0.0 FS
     - dc_mean 0.00048 FS
     - at least 0, at most 0.02
     - met
     - 743
   * - dcmean
     - ss_cold_hv, 0.0 FS
     - power 104.71 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 743
   * - dcmean
     - ss_cold_hv, 0.0 FS
     - model_agreement: no agree_fs printed
     - 
     - not measured
     - 743
   * - dcmean
     - ss_cold_hv, 0.5 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 542
   * - dcmean
     - ss_cold_hv, 0.5 FS
     - power 104.38 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 542
   * - dcmean
     - ss_cold_hv, 0.5 FS
     - model_agreement: no agree_fs printed
     - 
     - not measured
     - 542
   * - dcmean
     - ss_hot_lv, 0.0 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 1627
   * - dcmean
     - ss_hot_lv, 0.0 FS
     - power 101.48 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 1627
   * - dcmean
     - ss_hot_lv, 0.0 FS
     - model_agreement: no agree_fs printed
     - 
     - not measured
     - 1627
   * - dcmean
     - ss_hot_lv, 0.5 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 494
   * - dcmean
     - ss_hot_lv, 0.5 FS
     - power 101.21 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 494
   * - dcmean
     - ss_hot_lv, 0.5 FS
     - model_agreement: no agree_fs printed
     - 
     - not measured
     - 494
   * - dcmean
     - ss_cold_input_cm_high, 0.0 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 529
   * - dcmean
     - ss_cold_input_cm_high, 0.0 FS
     - power 80.49 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 529
   * - dcmean
     - ss_cold_input_cm_high, 0.0 FS
     - model_agreement: no agree_fs printed
     - 
     - not measured
     - 529
   * - dcmean
     - ss_cold_input_cm_high, 0.5 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 524
   * - dcmean
     - ss_cold_input_cm_high, 0.5 FS
     - power 80.08 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 524
   * - dcmean
     - ss_cold_input_cm_high, 0.5 FS
     - model_agreement: no agree_fs printed
     - 
     - not measured
     - 524
   * - dcmean
     - ss_cold_input_cm_low, 0.0 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 548
   * - dcmean
     - ss_cold_input_cm_low, 0.0 FS
     - power 80.59 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 548
   * - dcmean
     - ss_cold_input_cm_low, 0.0 FS
     - model_agreement: no agree_fs printed
     - 
     - not measured
     - 548
   * - dcmean
     - ss_cold_input_cm_low, 0.5 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 562
   * - dcmean
     - ss_cold_input_cm_low, 0.5 FS
     - power 80.19 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 562
   * - dcmean
     - ss_cold_input_cm_low, 0.5 FS
     - model_agreement: no agree_fs printed
     - 
     - not measured
     - 562
   * - dcmean
     - ss_cold_vrefp_low, 0.0 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 570
   * - dcmean
     - ss_cold_vrefp_low, 0.0 FS
     - power 80.19 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 570
   * - dcmean
     - ss_cold_vrefp_low, 0.0 FS
     - model_agreement: no agree_fs printed
     - 
     - not measured
     - 570
   * - dcmean
     - ss_cold_vrefp_low, 0.5 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 582
   * - dcmean
     - ss_cold_vrefp_low, 0.5 FS
     - power 79.86 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 582
   * - dcmean
     - ss_cold_vrefp_low, 0.5 FS
     - model_agreement: no agree_fs printed
     - 
     - not measured
     - 582

The dcmean bench judges the DC mean of the bitstream over 128 cycles, from 32 cycles after the
integrators are released. It prints neither integrator's common mode, so the R5 runs show that the
modulator keeps its function with the input common mode 0.1 V off VDD/2 and with VREFP at 1.0 V over
that time. A slower common-mode drift would not show in them.

Misses
------

.. list-table::
   :header-rows: 1
   :widths: 12 22 36 30

   * - Bench
     - Crossing
     - Figure
     - Note
   * - stab2
     - ss_hot_lv
     - int2_cm_stability 52 cycles, against at most 24
     - ``doc/notes/int2-cm-hot-low-supply.md``
   * - settle
     - ss_cold_hv
     - not measured: no operating point, and both retries failed the same way
     - ``doc/notes/sim-crossing-operating-point.md``
   * - clkgen
     - ss_cold_hv, ss_cold_fast_passives
     - not measured: no operating point
     - ``doc/notes/sim-crossing-operating-point.md``

Every other row and target was met at every crossing where it was run. The closest was
int1_cm_stability at ss_hot_lv: 13 cycles, with the output common mode 4.93 mV from VDD/2 at cycle
24, inside the 5 mV band by 0.07 mV. No row bounds kc, the share of the output common-mode error that
the feedback removes each cycle, and the architecture aims at 0.5 or more. It is below that for int1
at ff_hot_lv (0.40), ss_hot_lv (0.42) and ff_hot_slow_passives (0.32), and for int2 at ss_cold_hv
(0.41), ff_hot_lv (0.48), ss_hot_lv (0.42), ss_cold_fast_passives (0.11) and ff_hot_slow_passives
(0.38).

Runs after the mends
--------------------

Each miss above was mended and its bench run again at its crossing, on the circuits of commit
591a1a3 with the ``rshunt`` lines of the next commit, int1 from its extraction (drawn, revised
layout), by ``python3 crossings/run.py BENCH:CROSSING ...`` (the runs of ``make crossings``).

- settle and clkgen now set ``.option rshunt=1e12``, as the dcmean and cm decks do, so the nodes behind
  open switches have a DC value (``doc/notes/sim-crossing-operating-point.md``). The settle case is
  kept as the project's row settle_ss_high_supply in ``signoff/watdsm.toml``.
- int2's sampling capacitors had no common-mode reference, and its CMFB transconductor an offset of
  3 to 4 mV at ss. Cs2's bottom plates now go to VCM in phi1 and the transconductor's pair is cascoded
  (``doc/notes/int2-cm-sampling-caps.md``). The case is kept as the project's row
  int2_cm_stability_ss_hot.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Limit or target
     - Met
   * - settle
     - ss_cold_hv
     - t_settle_ns 60.81 ns (1 FS step 56.50 ns), sign_ok 1
     - at most 90 ns
     - yes
   * - clkgen
     - ss_cold_hv
     - non-overlap 2.40 and 2.43 ns, delay 1.61 and 1.62 ns
     - non-overlap 1.5 to 3 ns, delay 1 to 2 ns
     - yes
   * - clkgen
     - ss_cold_fast_passives
     - non-overlap 2.02 and 2.07 ns, delay 1.38 and 1.39 ns
     - non-overlap 1.5 to 3 ns, delay 1 to 2 ns
     - yes
   * - stab2
     - ss_hot_lv
     - int2_cm_stability 12 cycles, pm 127.3 deg, cm_leak 2.84 mV, kc 0.43, kq 0.072
     - at most 24 cycles, at least 45 deg, at most 20 mV
     - yes
   * - stab1
     - ss_hot_lv
     - int1_cm_stability 21 cycles, pm 110.7 deg, cm_leak 4.83 mV, kc 0.33, kq 0.019 (extracted int1;
       commit d757f4f, before the cm deck's phases gained their source resistance)
     - at most 24 cycles, at least 45 deg, at most 20 mV
     - yes

The gain figures in the block-bench table above come from the gain bench as it then was, which
broke each inverter's loop and read about 2.5 dB high (``doc/notes/bench-gain-ci-feedthrough.md``).
The present bench, which reads the gain with the loops closed, gave these on the extracted int1, by
``make crossings CROSSING_BENCHES=gain DCMEAN_CROSSINGS= R5_CROSSINGS=`` on commit 4e1792c:

.. list-table::
   :header-rows: 1

   * - Crossing
     - inv_gain_db
     - inv_gain_hi_db (+-0.20 V output)
   * - ss_cold_hv
     - 56.32
     - 56.01
   * - ff_hot_lv
     - 52.40
     - 51.24
   * - ss_hot_lv
     - 51.82
     - 49.66
   * - ff_cold_hv
     - 56.66
     - 56.31
   * - ss_cold_fast_passives
     - 55.20
     - 54.78
   * - ff_hot_slow_passives
     - 53.59
     - 53.02

Not run
-------

- dcmean at -0.5 FS, and dcmean at the four crossings other than ss_hot_lv and ss_cold_hv.
- Mismatch samples: every run used ``--samples 0``.
- The extracted layout in the first tables: int1 was drawn after them, so those figures are from the
  schematic; the runs after the mends use the extracted int1.
- The other benches at the crossings after the mends: only the benches that missed, stab1 at
  ss_hot_lv and the gain bench were run again.

Crossings of the lower-power blocks
-----------------------------------

The bias's line and starving diodes, the clock generator's output stages, the vcm block (the summer's
node vcms, then the buffered main VCM), int2's own quarter-size inverter and the control logic's input
thresholds changed after the runs above. Every bench that instantiates one of them was run again at
the six crossings, outside CI, with ``python3 crossings/run.py BENCH:CROSSING ...`` (the runs of
``make crossings``), int1 from its extraction. Figures are on the schematic of the other blocks.

First set
~~~~~~~~~

clkgen and ctrl on the circuits of commit 9886029, and gain, settle, trim, stab1, stab2 and startup on
commit ded46f3, whose main VCM was a 10 uA divider. That set missed int1_cm_stability at ss_hot_lv
(28 cycles, with the output common mode 5.38 mV from VDD/2), which the buffered VCM below mends. gain,
settle, trim, clkgen and ctrl were not run again on the buffered VCM.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Limit
     - Met
     - CPU-s
   * - gain
     - ss_cold_hv
     - inv_gain 56.0623 dB
     - at least 34
     - met
     - 16
   * - gain
     - ss_cold_hv
     - inv_gain_hi_db 55.75 dB
     - none
     - printed
     - 16
   * - settle
     - ss_cold_hv
     - settle 63.209 ns
     - at least 0, at most 90
     - met
     - 245
   * - settle
     - ss_cold_hv
     - settle_ss_high_supply 63.209 ns
     - at least 0, at most 90
     - met
     - 245
   * - settle
     - ss_cold_hv
     - sign_ok 1
     - target 1
     - met
     - 245
   * - stab1
     - ss_cold_hv
     - int1_stability 107.241 deg
     - at least 45
     - met
     - 122
   * - stab1
     - ss_cold_hv
     - int1_cm_stability 7 cycles
     - at least 0, at most 24
     - met
     - 122
   * - stab1
     - ss_cold_hv
     - int1_cm_leak 1.7588 mV
     - at least 0, at most 20
     - met
     - 122
   * - stab2
     - ss_cold_hv
     - int2_stability 105.502 deg
     - at least 45
     - met
     - 260
   * - stab2
     - ss_cold_hv
     - int2_cm_stability 11 cycles
     - at least 0, at most 24
     - met
     - 260
   * - stab2
     - ss_cold_hv
     - int2_cm_leak 2.23534 mV
     - at least 0, at most 20
     - met
     - 260
   * - stab2
     - ss_cold_hv
     - int2_cm_stability_ss_hot 12 cycles
     - at least 0, at most 24
     - met
     - 260
   * - startup
     - ss_cold_hv
     - bias_startup 2.733121 us
     - at least 0, at most 5
     - met
     - 213
   * - trim
     - ss_cold_hv
     - trim 0.738 %
     - at least 0, at most 8
     - met
     - 10
   * - clkgen
     - ss_cold_hv
     - nonoverlap12_ns 2.4 ns
     - target 1.5 to 3 ns
     - met
     - 60
   * - clkgen
     - ss_cold_hv
     - nonoverlap21_ns 2.448 ns
     - target 1.5 to 3 ns
     - met
     - 60
   * - clkgen
     - ss_cold_hv
     - delay1_ns 1.638 ns
     - target 1 to 2 ns
     - met
     - 60
   * - clkgen
     - ss_cold_hv
     - delay2_ns 1.561 ns
     - target 1 to 2 ns
     - met
     - 60
   * - ctrl
     - ss_cold_hv
     - checks_failed 0
     - target 0
     - met
     - 7
   * - gain
     - ff_hot_lv
     - inv_gain 52.4174 dB
     - at least 34
     - met
     - 15
   * - gain
     - ff_hot_lv
     - inv_gain_hi_db 51.29 dB
     - none
     - printed
     - 15
   * - settle
     - ff_hot_lv
     - settle 55.656 ns
     - at least 0, at most 90
     - met
     - 318
   * - settle
     - ff_hot_lv
     - settle_ss_high_supply 53.787 ns
     - at least 0, at most 90
     - met
     - 318
   * - settle
     - ff_hot_lv
     - sign_ok 1
     - target 1
     - met
     - 318
   * - stab1
     - ff_hot_lv
     - int1_stability 100.743 deg
     - at least 45
     - met
     - 116
   * - stab1
     - ff_hot_lv
     - int1_cm_stability 12 cycles
     - at least 0, at most 24
     - met
     - 116
   * - stab1
     - ff_hot_lv
     - int1_cm_leak 1.35978 mV
     - at least 0, at most 20
     - met
     - 116
   * - stab2
     - ff_hot_lv
     - int2_stability 98.0426 deg
     - at least 45
     - met
     - 264
   * - stab2
     - ff_hot_lv
     - int2_cm_stability 9 cycles
     - at least 0, at most 24
     - met
     - 264
   * - stab2
     - ff_hot_lv
     - int2_cm_leak 1.93937 mV
     - at least 0, at most 20
     - met
     - 264
   * - stab2
     - ff_hot_lv
     - int2_cm_stability_ss_hot 9 cycles
     - at least 0, at most 24
     - met
     - 264
   * - startup
     - ff_hot_lv
     - bias_startup 2.924947 us
     - at least 0, at most 5
     - met
     - 197
   * - trim
     - ff_hot_lv
     - trim 0.958 %
     - at least 0, at most 8
     - met
     - 10
   * - clkgen
     - ff_hot_lv
     - nonoverlap12_ns 1.728 ns
     - target 1.5 to 3 ns
     - met
     - 60
   * - clkgen
     - ff_hot_lv
     - nonoverlap21_ns 1.771 ns
     - target 1.5 to 3 ns
     - met
     - 60
   * - clkgen
     - ff_hot_lv
     - delay1_ns 1.176 ns
     - target 1 to 2 ns
     - met
     - 60
   * - clkgen
     - ff_hot_lv
     - delay2_ns 1.119 ns
     - target 1 to 2 ns
     - met
     - 60
   * - ctrl
     - ff_hot_lv
     - checks_failed 0
     - target 0
     - met
     - 6
   * - gain
     - ss_hot_lv
     - inv_gain 51.6301 dB
     - at least 34
     - met
     - 17
   * - gain
     - ss_hot_lv
     - inv_gain_hi_db 49.53 dB
     - none
     - printed
     - 17
   * - settle
     - ss_hot_lv
     - settle 64.782 ns
     - at least 0, at most 90
     - met
     - 239
   * - settle
     - ss_hot_lv
     - settle_ss_high_supply 60.41 ns
     - at least 0, at most 90
     - met
     - 239
   * - settle
     - ss_hot_lv
     - sign_ok 1
     - target 1
     - met
     - 239
   * - stab1
     - ss_hot_lv
     - int1_stability 110.751 deg
     - at least 45
     - met
     - 126
   * - stab1
     - ss_hot_lv
     - int1_cm_stability 28 cycles
     - at least 0, at most 24
     - missed
     - 126
   * - stab1
     - ss_hot_lv
     - int1_cm_leak 5.38256 mV
     - at least 0, at most 20
     - met
     - 126
   * - stab2
     - ss_hot_lv
     - int2_stability 107.972 deg
     - at least 45
     - met
     - 253
   * - stab2
     - ss_hot_lv
     - int2_cm_stability 12 cycles
     - at least 0, at most 24
     - met
     - 253
   * - stab2
     - ss_hot_lv
     - int2_cm_leak 1.8519 mV
     - at least 0, at most 20
     - met
     - 253
   * - stab2
     - ss_hot_lv
     - int2_cm_stability_ss_hot 12 cycles
     - at least 0, at most 24
     - met
     - 253
   * - startup
     - ss_hot_lv
     - bias_startup 2.971708 us
     - at least 0, at most 5
     - met
     - 230
   * - trim
     - ss_hot_lv
     - trim 0.738 %
     - at least 0, at most 8
     - met
     - 11
   * - clkgen
     - ss_hot_lv
     - nonoverlap12_ns 2.619 ns
     - target 1.5 to 3 ns
     - met
     - 59
   * - clkgen
     - ss_hot_lv
     - nonoverlap21_ns 2.692 ns
     - target 1.5 to 3 ns
     - met
     - 59
   * - clkgen
     - ss_hot_lv
     - delay1_ns 1.794 ns
     - target 1 to 2 ns
     - met
     - 59
   * - clkgen
     - ss_hot_lv
     - delay2_ns 1.682 ns
     - target 1 to 2 ns
     - met
     - 59
   * - ctrl
     - ss_hot_lv
     - checks_failed 0
     - target 0
     - met
     - 8
   * - gain
     - ff_cold_hv
     - inv_gain 56.7054 dB
     - at least 34
     - met
     - 16
   * - gain
     - ff_cold_hv
     - inv_gain_hi_db 56.35 dB
     - none
     - printed
     - 16
   * - settle
     - ff_cold_hv
     - settle 54.125 ns
     - at least 0, at most 90
     - met
     - 267
   * - settle
     - ff_cold_hv
     - settle_ss_high_supply 54.125 ns
     - at least 0, at most 90
     - met
     - 267
   * - settle
     - ff_cold_hv
     - sign_ok 1
     - target 1
     - met
     - 267
   * - stab1
     - ff_cold_hv
     - int1_stability 99.4168 deg
     - at least 45
     - met
     - 114
   * - stab1
     - ff_cold_hv
     - int1_cm_stability 11 cycles
     - at least 0, at most 24
     - met
     - 114
   * - stab1
     - ff_cold_hv
     - int1_cm_leak 2.9452 mV
     - at least 0, at most 20
     - met
     - 114
   * - stab2
     - ff_cold_hv
     - int2_stability 97.2854 deg
     - at least 45
     - met
     - 260
   * - stab2
     - ff_cold_hv
     - int2_cm_stability 12 cycles
     - at least 0, at most 24
     - met
     - 260
   * - stab2
     - ff_cold_hv
     - int2_cm_leak 1.4704 mV
     - at least 0, at most 20
     - met
     - 260
   * - stab2
     - ff_cold_hv
     - int2_cm_stability_ss_hot 9 cycles
     - at least 0, at most 24
     - met
     - 260
   * - startup
     - ff_cold_hv
     - bias_startup 2.166932 us
     - at least 0, at most 5
     - met
     - 223
   * - trim
     - ff_cold_hv
     - trim 0.958 %
     - at least 0, at most 8
     - met
     - 10
   * - clkgen
     - ff_cold_hv
     - nonoverlap12_ns 1.619 ns
     - target 1.5 to 3 ns
     - met
     - 57
   * - clkgen
     - ff_cold_hv
     - nonoverlap21_ns 1.649 ns
     - target 1.5 to 3 ns
     - met
     - 57
   * - clkgen
     - ff_cold_hv
     - delay1_ns 1.087 ns
     - target 1 to 2 ns
     - met
     - 57
   * - clkgen
     - ff_cold_hv
     - delay2_ns 1.047 ns
     - target 1 to 2 ns
     - met
     - 57
   * - ctrl
     - ff_cold_hv
     - checks_failed 0
     - target 0
     - met
     - 6
   * - gain
     - ss_cold_fast_passives
     - inv_gain 54.9614 dB
     - at least 34
     - met
     - 16
   * - gain
     - ss_cold_fast_passives
     - inv_gain_hi_db 54.54 dB
     - none
     - printed
     - 16
   * - settle
     - ss_cold_fast_passives
     - settle 72.282 ns
     - at least 0, at most 90
     - met
     - 239
   * - settle
     - ss_cold_fast_passives
     - settle_ss_high_supply 57.112 ns
     - at least 0, at most 90
     - met
     - 239
   * - settle
     - ss_cold_fast_passives
     - sign_ok 1
     - target 1
     - met
     - 239
   * - stab1
     - ss_cold_fast_passives
     - int1_stability 143.148 deg
     - at least 45
     - met
     - 116
   * - stab1
     - ss_cold_fast_passives
     - int1_cm_stability 14 cycles
     - at least 0, at most 24
     - met
     - 116
   * - stab1
     - ss_cold_fast_passives
     - int1_cm_leak 3.8061 mV
     - at least 0, at most 20
     - met
     - 116
   * - stab2
     - ss_cold_fast_passives
     - int2_stability 117.838 deg
     - at least 45
     - met
     - 281
   * - stab2
     - ss_cold_fast_passives
     - int2_cm_stability 11 cycles
     - at least 0, at most 24
     - met
     - 281
   * - stab2
     - ss_cold_fast_passives
     - int2_cm_leak 2.16738 mV
     - at least 0, at most 20
     - met
     - 281
   * - stab2
     - ss_cold_fast_passives
     - int2_cm_stability_ss_hot 11 cycles
     - at least 0, at most 24
     - met
     - 281
   * - startup
     - ss_cold_fast_passives
     - bias_startup 2.579136 us
     - at least 0, at most 5
     - met
     - 225
   * - trim
     - ss_cold_fast_passives
     - trim 0.652 %
     - at least 0, at most 8
     - met
     - 10
   * - clkgen
     - ss_cold_fast_passives
     - nonoverlap12_ns 2.02 ns
     - target 1.5 to 3 ns
     - met
     - 58
   * - clkgen
     - ss_cold_fast_passives
     - nonoverlap21_ns 2.083 ns
     - target 1.5 to 3 ns
     - met
     - 58
   * - clkgen
     - ss_cold_fast_passives
     - delay1_ns 1.384 ns
     - target 1 to 2 ns
     - met
     - 58
   * - clkgen
     - ss_cold_fast_passives
     - delay2_ns 1.3 ns
     - target 1 to 2 ns
     - met
     - 58
   * - ctrl
     - ss_cold_fast_passives
     - checks_failed 0
     - target 0
     - met
     - 10
   * - gain
     - ff_hot_slow_passives
     - inv_gain 53.5881 dB
     - at least 34
     - met
     - 14
   * - gain
     - ff_hot_slow_passives
     - inv_gain_hi_db 53.02 dB
     - none
     - printed
     - 14
   * - settle
     - ff_hot_slow_passives
     - settle 60.122 ns
     - at least 0, at most 90
     - met
     - 217
   * - settle
     - ff_hot_slow_passives
     - settle_ss_high_supply 60.122 ns
     - at least 0, at most 90
     - met
     - 217
   * - settle
     - ff_hot_slow_passives
     - sign_ok 1
     - target 1
     - met
     - 217
   * - stab1
     - ff_hot_slow_passives
     - int1_stability 98.8245 deg
     - at least 45
     - met
     - 129
   * - stab1
     - ff_hot_slow_passives
     - int1_cm_stability 10 cycles
     - at least 0, at most 24
     - met
     - 129
   * - stab1
     - ff_hot_slow_passives
     - int1_cm_leak 3.43333 mV
     - at least 0, at most 20
     - met
     - 129
   * - stab2
     - ff_hot_slow_passives
     - int2_stability 96.145 deg
     - at least 45
     - met
     - 253
   * - stab2
     - ff_hot_slow_passives
     - int2_cm_stability 9 cycles
     - at least 0, at most 24
     - met
     - 253
   * - stab2
     - ff_hot_slow_passives
     - int2_cm_leak 2.1222 mV
     - at least 0, at most 20
     - met
     - 253
   * - stab2
     - ff_hot_slow_passives
     - int2_cm_stability_ss_hot 8 cycles
     - at least 0, at most 24
     - met
     - 253
   * - startup
     - ff_hot_slow_passives
     - bias_startup 2.988896 us
     - at least 0, at most 5
     - met
     - 203
   * - trim
     - ff_hot_slow_passives
     - trim 1.37 %
     - at least 0, at most 8
     - met
     - 10
   * - clkgen
     - ff_hot_slow_passives
     - nonoverlap12_ns 2.253 ns
     - target 1.5 to 3 ns
     - met
     - 53
   * - clkgen
     - ff_hot_slow_passives
     - nonoverlap21_ns 2.291 ns
     - target 1.5 to 3 ns
     - met
     - 53
   * - clkgen
     - ff_hot_slow_passives
     - delay1_ns 1.559 ns
     - target 1 to 2 ns
     - met
     - 53
   * - clkgen
     - ff_hot_slow_passives
     - delay2_ns 1.462 ns
     - target 1 to 2 ns
     - met
     - 53
   * - ctrl
     - ff_hot_slow_passives
     - checks_failed 0
     - target 0
     - met
     - 6

Second set
~~~~~~~~~~

startup, stab1 and stab2 on the circuits of commit aaf91f2 (the buffered main VCM, with the project
rows vcm_buffer_stability and vcm_settle), and dcmean at ss_cold_hv on the same commit. dcmean at
ss_hot_lv first stopped short on aaf91f2: READY rose three cycles late there and the run held only 126
of the 128 bits, so dcmean's run was made 1.2 us longer (commit 33278d3) and both inputs were run
again on that commit. The start-up bench missed vcm_settle at ss_hot_lv (5.04 us)
and stopped on 'timestep too small' at ff_cold_hv. Both are listed in ``signoff/pending``
(vcm-settle-ss-hot, startup-ff-cold-stop).

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Limit
     - Met
     - CPU-s
   * - stab1
     - ss_cold_hv
     - int1_stability 107.241 deg
     - at least 45
     - met
     - 157
   * - stab1
     - ss_cold_hv
     - int1_cm_stability 11 cycles
     - at least 0, at most 24
     - met
     - 157
   * - stab1
     - ss_cold_hv
     - int1_cm_leak 1.0217 mV
     - at least 0, at most 20
     - met
     - 157
   * - stab2
     - ss_cold_hv
     - int2_stability 105.502 deg
     - at least 45
     - met
     - 328
   * - stab2
     - ss_cold_hv
     - int2_cm_stability 7 cycles
     - at least 0, at most 24
     - met
     - 328
   * - stab2
     - ss_cold_hv
     - int2_cm_leak 1.61506 mV
     - at least 0, at most 20
     - met
     - 328
   * - stab2
     - ss_cold_hv
     - int2_cm_stability_ss_hot 9 cycles
     - at least 0, at most 24
     - met
     - 328
   * - startup
     - ss_cold_hv
     - bias_startup 2.736825 us
     - at least 0, at most 5
     - met
     - 323
   * - startup
     - ss_cold_hv
     - vcm_buffer_stability 62.42263 deg
     - at least 45
     - met
     - 323
   * - startup
     - ss_cold_hv
     - vcm_settle 3.422072 us
     - at least 0, at most 5
     - met
     - 323
   * - stab1
     - ff_hot_lv
     - int1_stability 100.741 deg
     - at least 45
     - met
     - 144
   * - stab1
     - ff_hot_lv
     - int1_cm_stability 13 cycles
     - at least 0, at most 24
     - met
     - 144
   * - stab1
     - ff_hot_lv
     - int1_cm_leak 0.641083 mV
     - at least 0, at most 20
     - met
     - 144
   * - stab2
     - ff_hot_lv
     - int2_stability 98.0454 deg
     - at least 45
     - met
     - 282
   * - stab2
     - ff_hot_lv
     - int2_cm_stability 10 cycles
     - at least 0, at most 24
     - met
     - 282
   * - stab2
     - ff_hot_lv
     - int2_cm_leak 1.58509 mV
     - at least 0, at most 20
     - met
     - 282
   * - stab2
     - ff_hot_lv
     - int2_cm_stability_ss_hot 10 cycles
     - at least 0, at most 24
     - met
     - 282
   * - startup
     - ff_hot_lv
     - bias_startup 2.908639 us
     - at least 0, at most 5
     - met
     - 257
   * - startup
     - ff_hot_lv
     - vcm_buffer_stability 61.27304 deg
     - at least 45
     - met
     - 257
   * - startup
     - ff_hot_lv
     - vcm_settle 3.775508 us
     - at least 0, at most 5
     - met
     - 257
   * - stab1
     - ss_hot_lv
     - int1_stability 110.745 deg
     - at least 45
     - met
     - 126
   * - stab1
     - ss_hot_lv
     - int1_cm_stability 12 cycles
     - at least 0, at most 24
     - met
     - 126
   * - stab1
     - ss_hot_lv
     - int1_cm_leak 4.36537 mV
     - at least 0, at most 20
     - met
     - 126
   * - stab2
     - ss_hot_lv
     - int2_stability 107.979 deg
     - at least 45
     - met
     - 270
   * - stab2
     - ss_hot_lv
     - int2_cm_stability 9 cycles
     - at least 0, at most 24
     - met
     - 270
   * - stab2
     - ss_hot_lv
     - int2_cm_leak 0.601472 mV
     - at least 0, at most 20
     - met
     - 270
   * - stab2
     - ss_hot_lv
     - int2_cm_stability_ss_hot 9 cycles
     - at least 0, at most 24
     - met
     - 270
   * - startup
     - ss_hot_lv
     - bias_startup 2.971467 us
     - at least 0, at most 5
     - met
     - 246
   * - startup
     - ss_hot_lv
     - vcm_buffer_stability 59.32406 deg
     - at least 45
     - met
     - 246
   * - startup
     - ss_hot_lv
     - vcm_settle 5.038153 us
     - at least 0, at most 5
     - missed
     - 246
   * - stab1
     - ff_cold_hv
     - int1_stability 99.416 deg
     - at least 45
     - met
     - 124
   * - stab1
     - ff_cold_hv
     - int1_cm_stability 11 cycles
     - at least 0, at most 24
     - met
     - 124
   * - stab1
     - ff_cold_hv
     - int1_cm_leak 3.36963 mV
     - at least 0, at most 20
     - met
     - 124
   * - stab2
     - ff_cold_hv
     - int2_stability 97.2863 deg
     - at least 45
     - met
     - 294
   * - stab2
     - ff_cold_hv
     - int2_cm_stability 10 cycles
     - at least 0, at most 24
     - met
     - 294
   * - stab2
     - ff_cold_hv
     - int2_cm_leak 2.61839 mV
     - at least 0, at most 20
     - met
     - 294
   * - stab2
     - ff_cold_hv
     - int2_cm_stability_ss_hot 10 cycles
     - at least 0, at most 24
     - met
     - 294
   * - startup
     - ff_cold_hv
     - bias_startup: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.57037e-06, timestep = 5e-21: trouble with node "enb", tran simulation(s) aborted
     - 
     - not measured
     - 146
   * - startup
     - ff_cold_hv
     - vcm_buffer_stability: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.57037e-06, timestep = 5e-21: trouble with node "enb", tran simulation(s) aborted
     - 
     - not measured
     - 146
   * - startup
     - ff_cold_hv
     - vcm_settle: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.57037e-06, timestep = 5e-21: trouble with node "enb", tran simulation(s) aborted
     - 
     - not measured
     - 146
   * - stab1
     - ss_cold_fast_passives
     - int1_stability 143.152 deg
     - at least 45
     - met
     - 145
   * - stab1
     - ss_cold_fast_passives
     - int1_cm_stability 15 cycles
     - at least 0, at most 24
     - met
     - 145
   * - stab1
     - ss_cold_fast_passives
     - int1_cm_leak 2.88204 mV
     - at least 0, at most 20
     - met
     - 145
   * - stab2
     - ss_cold_fast_passives
     - int2_stability 117.835 deg
     - at least 45
     - met
     - 305
   * - stab2
     - ss_cold_fast_passives
     - int2_cm_stability 10 cycles
     - at least 0, at most 24
     - met
     - 305
   * - stab2
     - ss_cold_fast_passives
     - int2_cm_leak 1.85826 mV
     - at least 0, at most 20
     - met
     - 305
   * - stab2
     - ss_cold_fast_passives
     - int2_cm_stability_ss_hot 9 cycles
     - at least 0, at most 24
     - met
     - 305
   * - startup
     - ss_cold_fast_passives
     - bias_startup 2.591199 us
     - at least 0, at most 5
     - met
     - 287
   * - startup
     - ss_cold_fast_passives
     - vcm_buffer_stability 50.73774 deg
     - at least 45
     - met
     - 287
   * - startup
     - ss_cold_fast_passives
     - vcm_settle 3.661397 us
     - at least 0, at most 5
     - met
     - 287
   * - stab1
     - ff_hot_slow_passives
     - int1_stability 98.8229 deg
     - at least 45
     - met
     - 134
   * - stab1
     - ff_hot_slow_passives
     - int1_cm_stability 16 cycles
     - at least 0, at most 24
     - met
     - 134
   * - stab1
     - ff_hot_slow_passives
     - int1_cm_leak 2.95307 mV
     - at least 0, at most 20
     - met
     - 134
   * - stab2
     - ff_hot_slow_passives
     - int2_stability 96.1455 deg
     - at least 45
     - met
     - 262
   * - stab2
     - ff_hot_slow_passives
     - int2_cm_stability 11 cycles
     - at least 0, at most 24
     - met
     - 262
   * - stab2
     - ff_hot_slow_passives
     - int2_cm_leak 1.80418 mV
     - at least 0, at most 20
     - met
     - 262
   * - stab2
     - ff_hot_slow_passives
     - int2_cm_stability_ss_hot 11 cycles
     - at least 0, at most 24
     - met
     - 262
   * - startup
     - ff_hot_slow_passives
     - bias_startup 2.964861 us
     - at least 0, at most 5
     - met
     - 262
   * - startup
     - ff_hot_slow_passives
     - vcm_buffer_stability 64.98399 deg
     - at least 45
     - met
     - 262
   * - startup
     - ff_hot_slow_passives
     - vcm_settle 3.075405 us
     - at least 0, at most 5
     - met
     - 262
   * - dcmean
     - ss_cold_hv, 0.0 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 1149
   * - dcmean
     - ss_cold_hv, 0.0 FS
     - power 64.86 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 1149
   * - dcmean
     - ss_cold_hv, 0.0 FS
     - model_agreement 0 FS
     - at least 0, at most 0.01
     - met
     - 1149
   * - dcmean
     - ss_cold_hv, 0.0 FS
     - power_budget 64.86 uW
     - at least 0, at most 70
     - met
     - 1149
   * - dcmean
     - ss_cold_hv, 0.5 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 812
   * - dcmean
     - ss_cold_hv, 0.5 FS
     - power 64.32 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 812
   * - dcmean
     - ss_cold_hv, 0.5 FS
     - model_agreement 0 FS
     - at least 0, at most 0.01
     - met
     - 812
   * - dcmean
     - ss_cold_hv, 0.5 FS
     - power_budget 64.32 uW
     - at least 0, at most 70
     - met
     - 812
   * - dcmean
     - ss_hot_lv, 0.0 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 650
   * - dcmean
     - ss_hot_lv, 0.0 FS
     - power 65.94 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 650
   * - dcmean
     - ss_hot_lv, 0.0 FS
     - model_agreement 0 FS
     - at least 0, at most 0.01
     - met
     - 650
   * - dcmean
     - ss_hot_lv, 0.0 FS
     - power_budget 65.94 uW
     - at least 0, at most 70
     - met
     - 650
   * - dcmean
     - ss_hot_lv, 0.5 FS
     - dc_mean 0 FS
     - at least 0, at most 0.02
     - met
     - 640
   * - dcmean
     - ss_hot_lv, 0.5 FS
     - power 65.57 uW
     - at least 0, at most 170
     - met, bounded at tt only
     - 640
   * - dcmean
     - ss_hot_lv, 0.5 FS
     - model_agreement 0 FS
     - at least 0, at most 0.01
     - met
     - 640
   * - dcmean
     - ss_hot_lv, 0.5 FS
     - power_budget 65.57 uW
     - at least 0, at most 70
     - met
     - 640
