Behavioural model
=================

The model in ``watdsm/model.py`` runs the modulator's loop one sample at a time, in units of full
scale (FS, VREFP - VSS as a differential peak). Both integrators delay, and the input is fed forward
to the comparator::

    x1[n+1] = p1 x1[n] + g1 (u[n] + offset1 - v[n]) + e1[n]
    x2[n+1] = p2 x2[n] + x1[n] + e2[n]
    y[n]    = a1 x1[n] + a2 x2[n] + u[n]
    v[n]    = sign(y[n] + offset + noise[n])

Each state is clipped at its output range after the update. The loop starts from reset
(x1 = x2 = 0). The noise sequences e1, e2 and the comparator's noise are Gaussian and drawn from one
seeded generator, so a run repeats exactly.

Loop quantities
---------------

Each pole follows from the inverter's DC gain A (linear, from the gain in dB) and the charge that
reaches the virtual ground in the integrating phase::

    p = 1 - ((Cs + Ccm) / Ci) / A

The first integrator's step reaches g1 = 1 - settle1 of its final value, where settle1 is the share
of the step left at the end of the integrating phase.

The sampled noise of an integrator, referred to its input as a differential voltage each cycle, is
the kT/C of Cs and Ccm (two phases and two sides) and the two inverters' noise at the virtual ground::

    sigma^2 = 4 k T (Cs + Ccm) / Cs^2 + 2 S (pi/2) beta f_u

S is an inverter's input-referred white density from .noise (V^2/Hz), beta the feedback factor of the
integrating phase and f_u the inverter's unity-gain frequency, so beta f_u (pi/2) is the noise
bandwidth of the closed loop. e1 is sigma1 / FS plus the first integrator's 1/f noise, whose
density is 2 K1 / f in V^2/Hz at the input (K1 from .noise for each of the two inverters), divided
by FS^2. The 1/f part is added without sampling, and nothing in the loop cancels it. offset1 is the first
integrator's input-referred offset in FS. e2 is sigma2 / (int2_scale FS), where int2_scale is
the voltage on int2's input for one FS of x1, divided by FS. With the states scaled by k1 = Ci1/Cs1,
int1's output carries x1 FS / k1, so int2_scale is Cs1/Ci1 (0.125 for the planned capacitors). The
default of 1.0 is the unscaled loop. The comparator's offset and noise are referred to y in FS.

Parameters
----------

``Params`` holds every parameter in SI units. The defaults are the ideal loop with the planned
capacitors and kT/C noise on. Every field must be a finite number, except that the gains and the
swings may be infinite. Capacitors, full scale, fs and int2_scale must be positive, settle1 must lie
in 0 to 1 (1 excluded), and each pole must lie in 0 to 1. Anything else raises ``ModelError``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Field
     - Unit
     - Default
     - Meaning
   * - fs, osr
     - Hz, 1
     - 5.12e6, 128
     - sample rate and oversampling ratio; the band is fs / (2 osr)
   * - a1, a2
     - 1
     - 1.7370, 0.8074
     - feed-forward coefficients of x1 and x2
   * - full_scale
     - V
     - 1.2
     - FS
   * - temp
     - C
     - 27
     - temperature of the kT/C noise
   * - gain1_db, gain2_db
     - dB
     - inf
     - inverter DC gain of each integrator
   * - cs1, ci1, ccm1
     - F
     - 0.3p, 2.4p, 60f
     - int1's sampling, integrating and common-mode drain capacitors, a side
   * - cs2, ci2, ccm2
     - F
     - 0.1p, 0.25p, 20f
     - the same for int2
   * - settle1
     - 1
     - 0
     - share of int1's step left at the end of the integrating phase
   * - swing1_fs, swing2_fs
     - FS
     - inf
     - clipping level of x1 and x2
   * - inv1_density, inv2_density
     - V^2/Hz
     - 0
     - inverter input-referred white noise density from .noise
   * - inv1_flicker
     - V^2
     - 0
     - K1 of the first integrator's inverter, input-referred 1/f density K1 / f from .noise
   * - inv1_ugb, inv2_ugb
     - Hz
     - 0
     - inverter unity-gain frequency
   * - beta1, beta2
     - 1
     - 0
     - feedback factor of the integrating phase
   * - offset1_fs
     - FS
     - 0
     - input-referred offset of the first integrator, added to the input
   * - int2_scale
     - 1
     - 1.0
     - volts on int2's input per FS of x1, divided by FS
   * - comp_offset_fs, comp_noise_fs
     - FS
     - 0
     - comparator offset and rms noise, referred to y
   * - ktc
     - bool
     - true
     - include kT/C noise; false leaves it out

``Params.lines()`` writes one line ``param_<field> = <value>`` a field, and ``Params.from_lines()``
reads them back. Every field must be present exactly once. Other lines are ignored, while an unknown
``param_`` name, a repeated one or a value that is not a number (ktc takes 1, 0, true or false) raises
``ModelError``.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Result
   * - ``simulate(u, params, seed)``
     - v, x1, x2 and y for each sample of u (FS)
   * - ``spectrum_sndr(v, params, fin_bin)``
     - SNDR in dB in the band, from a Hann-windowed record of v
   * - ``sndr(params, level_dbfs, points, seed)``
     - SNDR of a sine at that level (dB below a full-scale peak)
   * - ``peak_sndr(params, levels, points, seed)``
     - highest SNDR and its level
   * - ``dynamic_range(params, levels, points, seed)``
     - dynamic range in dB
   * - ``dc_mean(params, u_dc, skip, count, seed)``
     - triangular-weighted mean of ``count`` bits after ``skip`` cycles of a DC input from reset

The signal is bins fin_bin - 2 to fin_bin + 2. The noise is every other bin from 3 up to
points / (2 osr), so bins 0 to 2 (DC and its window leakage) count as neither. The test sine sits on
the odd bin nearest 1 kHz (bin 13 of 2^16 points, 1.016 kHz), so it is coherent and its low
harmonics fall in the band. A tone near a third of the band was tried first and is not used, because
the ideal loop puts a tone at the band edge that then reads as the third harmonic (see the note on
the model's test tone).

``peak_sndr`` runs 2^16 points at -12, -9, -6, -5, -4, -3.5, -3, -2.5, -2, -1.5, -1, -0.5 and
0 dBFS. ``dynamic_range`` runs 2^16 points at -80, -70, -60, -50 and -40 dBFS and returns the mean of
SNDR minus level. That is where a line of unit slope fitted to SNDR against level crosses 0 dB,
read as dB below 0 dBFS. At these levels the in-band noise does not depend on the input. A 2^16-point
run takes about 0.1 CPU-seconds, so ``peak_sndr`` and ``dynamic_range`` together take 1.3
CPU-seconds for one parameter set.

Long runs
---------

``make long-runs`` runs the spectrum at each set's peak level and SNDR against input level from -80
to 0 dBFS, for the sets in ``PARAMS`` (built-in ``ideal`` and ``budget``, or files of ``param_``
lines). It writes ``doc/model_spectrum.png``, ``doc/model_sndr_levels.png`` and the record
``doc/model_long_runs.txt``. ``make spectrum`` and ``make sndr-levels`` write one plot each and print
their figures. A set whose file cannot be read or parsed is recorded as failed and the target fails.
Inverter noise taken from a file is labelled as an estimate from .noise.

The budget set holds the blocks at their limits and the noise budget of "watdsm: architecture and
budgets" (section Budgets): gains of 34 dB,
settle1 = 0.1 %, swings of 0.40 V differential (2.67 FS for x1 and 6.67 FS for x2 at 1.2 V), a
comparator offset of 5 mV at the summing node (0.129 FS at y, since the summer divides y by 31), and
inverter noise equal to the kT/C of Cs in each integrator, with the closed-loop bandwidth that settles
to 0.1 % in 70 ns.

Results of ``make long-runs PARAMS="ideal budget"`` at commit 9b43417, model:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ideal
     - budget
   * - peak SNDR (dB)
     - 87.6 at -3 dBFS
     - 82.8 at -2.5 dBFS
   * - dynamic range (dB)
     - 89.8
     - 86.1
   * - x1 peak (FS) at -6, -3, -1 dBFS
     - 1.66, 1.66, 1.67
     - 1.65, 1.65, 1.65
   * - x2 peak (FS) at -6, -3, -1 dBFS
     - 2.71, 3.82, 7.91
     - 2.84, 3.93, 6.36
