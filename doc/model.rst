Behavioural model
=================

The model in ``watdsm/model.py`` runs the modulator's loop one sample at a time, in units of full
scale (FS, VREFP - VSS as a differential peak). Both integrators delay, and the input is fed forward
to the comparator::

    d[n]    = u[n] + offset1 + r[n] - v[n]
    x1[n+1] = p1 x1[n] + (1 - eps(d[n])) d[n] + e1[n]
    x2[n+1] = p2 x2[n] + x1[n] + e2[n]
    y[n]    = a1 x1[n] + a2 x2[n] + u[n]
    v[n]    = sign(y[n] + offset + noise[n])

r[n] is the refresh noise of int1's gate batteries and eps the share of a step left unsettled, both
described below. Each state is clipped at its output range after the update. The loop starts from
reset (x1 = x2 = 0). The noise sequences e1, e2, r and the comparator's noise are Gaussian and drawn
from one seeded generator, so a run repeats exactly.

Loop quantities
---------------

Each pole follows from the inverter's DC gain A (linear, from the gain in dB) and the charge that
reaches the virtual ground in the integrating phase::

    p = 1 - ((Cs + Ccm) / Ci) / A

The first integrator leaves the share eps(d) of its step d unsettled at the end of the integrating
phase. Up to a step of s = linear1_fs it settles linearly and eps is settle1. A larger step first
slews for (|d| - s) / SR, where s is the slew rate SR times the settling time constant, and then
settles linearly from s::

    eps(d) = settle1                              for |d| <= s
    eps(d) = settle1 (s / |d|) exp(|d| / s - 1)   above, at most 1

The error is lost with the charge left on Cs1, so it acts as a gain error that grows with the step.

The sampled noise of an integrator, referred to its input as a differential voltage each cycle, is
the kT/C of Cs and Ccm (two phases and two sides) and the two inverters' noise at the virtual ground::

    sigma^2 = 4 k T (Cs + Ccm) / Cs^2 + 2 S (pi/2) beta f_u ((Cs + Ccm) / Cs)^2

S is an inverter's input-referred white density from .noise (V^2/Hz), beta the feedback factor of the
integrating phase and f_u the inverter's unity-gain frequency, so beta f_u (pi/2) is the noise
bandwidth of the closed loop. The inverters' noise sits at the virtual ground, which both Cs and Ccm
see, so it reaches the input multiplied by (Cs + Ccm) / Cs, as the offset does. e1 is sigma1 / FS plus
the first integrator's 1/f noise, whose density is 2 K1 ((Cs1 + Ccm1) / Cs1)^2 / f in V^2/Hz at the
input (K1 from .noise for each of the two inverters), divided by FS^2. The 1/f part is added without
sampling, and nothing in the loop cancels it. offset1 is the first
integrator's input-referred offset in FS. e2 is sigma2 / (int2_scale FS), where int2_scale is
the voltage on int2's input for one FS of x1, divided by FS. With the states scaled by k1 = Ci1/Cs1,
int1's output carries x1 FS / k1, so int2_scale is Cs1/Ci1 (0.125 for the planned capacitors). The
default of 1.0 is the unscaled loop. The comparator's offset and noise are referred to y in FS.

Refresh noise of the gate batteries
-----------------------------------

Each gate of an int1 inverter is biased by a floating battery, its coupling capacitor Cc. Once a
cycle the gate, holding Cc and its own gate capacitance Cg, shares charge with a refresh capacitor Cr
that has sampled the replica's bias against vcf. Both samplings leave kT/C noise on the gate. With
a = (Cc + Cg) / (Cc + Cg + Cr), the share of its error that the gate keeps a cycle, the battery's
error follows::

    b[n+1] = a b[n] + (1 - a) w[n] + q[n]
    var w = k T / Cr
    var q = k T Cr / ((Cc + Cg) (Cc + Cg + Cr))

w is the refresh capacitor's sample and q the charge left on the gate when the sharing switches
open. The error's total variance is k T / (Cc + Cg), and at low frequency its density is that of a
white sequence of k T (2 / Cr + 1 / (Cc + Cg)) a cycle. An inverter's trip point moves by
gm_n b_n + gm_p b_p over its transconductance from the input, gm_n Ccn / (Ccn + Cgn) +
gm_p Ccp / (Ccp + Cgp). The four batteries of the two inverters are independent, so neither the
pseudo-differential pair nor any double sampling removes them. The difference of the two trip
points enters as r[n] beside the offset, multiplied by (Cs1 + Ccm1) / Cs1 and divided by FS. In the
band its power in FS^2 is::

    2 ((Cs1 + Ccm1) / Cs1)^2 sum over n, p of w_s^2 k T (2 / Cr_s + 1 / (Cc_s + Cg_s)) / FS^2 / osr

where w_s is gm_s over the inverter's transconductance. ``Params.refresh1_fs2`` returns it and
``Params.ktc1_fs2`` the kT/C of Cs1 and Ccm1 for comparison. The term is off when ktc is false or
when gmn1 and gmp1 are both 0, their default. int2's batteries are left out: their noise is shaped by
the first integrator.

Parameters
----------

``Params`` holds every parameter in SI units. The defaults are the ideal loop with the planned
capacitors and kT/C noise on. Every field must be a finite number, except that the gains, the
swings and linear1_fs may be infinite. Capacitors (other than Ccm and Cg), full scale, fs, int2_scale
and linear1_fs must be positive, gm and Cg must not be negative, settle1 must lie in 0 to 1 (1
excluded), and each pole must lie in 0 to 1. Anything else raises ``ModelError``.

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
     - share of a linearly settled int1 step left at the end of the integrating phase
   * - linear1_fs
     - FS
     - inf
     - largest step of u - v that int1 settles without slewing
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
   * - gmn1, gmp1
     - S
     - 0
     - transconductance of an int1 inverter's NMOS and PMOS input device
   * - ccn1, ccp1
     - F
     - 100f, 300f
     - coupling capacitors of the NMOS and PMOS gates
   * - cgn1, cgp1
     - F
     - 15f, 59f
     - gate capacitance of the NMOS and PMOS input devices
   * - crn1, crp1
     - F
     - 200f, 600f
     - refresh capacitors of the NMOS and PMOS gates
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
   * - ``mean_sndr(params, level_dbfs, points, seeds)``
     - SNDR at one level, the mean of the dB readings over the seeds
   * - ``level_sndr(params, levels, points, seeds)``
     - the seed-mean SNDR at each level
   * - ``peak_sndr(params, levels, points, seeds)``
     - highest seed-mean SNDR and its level
   * - ``peak_of(levels, results)``, ``usable_top(levels, results, margin)``
     - the peak and the top of the usable range from SNDR readings
   * - ``dynamic_range(params, levels, points, seeds)``
     - dynamic range in dB, over the seeds
   * - ``active_crossover(frequency, loop_db, slope)``
     - the loop gain's first 0 dB crossing with an active slope, or None
   * - ``step_settling(time, x1, start, t_integrate, step_fs, slewed)``
     - int1's settling on a transient step, and settle1 and linear1_fs from it
   * - ``dc_mean(params, u_dc, skip, count, seed)``
     - triangular-weighted mean of ``count`` bits after ``skip`` cycles of a DC input from reset

The signal is bins fin_bin - 2 to fin_bin + 2. The noise is every other bin from 3 up to
points / (2 osr), so bins 0 to 2 (DC and its window leakage) count as neither. The test sine sits on
the odd bin nearest 1 kHz (bin 13 of 2^16 points, 1.016 kHz), so it is coherent and its low
harmonics fall in the band. A tone near a third of the band was tried first and is not used, because
the ideal loop puts a tone at the band edge that then reads as the third harmonic (see the note on
the model's test tone).

Single readings scatter by about 1 dB between neighbouring levels near the peak, so the SNDR at a
level is the mean of the dB readings of six seeds (0 to 5, ``SEEDS``) and the peak is taken on those
means. ``peak_sndr`` runs 2^16 points at -12, -9, -6, -5, -4, -3.5, -3, -2.5, -2, -1.5, -1, -0.5 and
0 dBFS. ``dynamic_range`` runs 2^16 points at -80, -70, -60, -50 and -40 dBFS and returns the mean of
SNDR minus level. That is where a line of unit slope fitted to SNDR against level crosses 0 dB,
read as dB below 0 dBFS. At these levels the in-band noise does not depend on the input.

The usable input range runs from -DR up to ``usable_top``: the highest level reached from the peak
upward, level by level, whose seed-mean SNDR stays within 3 dB (``USABLE_MARGIN_DB``) of the peak.
Above it the loop begins to overload. A 2^16-point run takes about 0.2 CPU-seconds, so the peak and
the dynamic range of one parameter set take about 22 CPU-seconds over six seeds.

Crossover and settling readings
-------------------------------

``active_crossover`` takes the first downward 0 dB crossing of a loop gain whose slope, over the
sweep points on either side, is at least as steep as -10 dB/decade. A loop broken with a voltage
source shows the capacitive feed-through above its crossover as a plateau near 0 dB, and a crossing
on that plateau is refused (None).

``step_settling`` reads a step of x1 from the start of the integrating phase to the end of a long
phase, whose last tenth gives the final value. The 0.1 % and 1 % crossings give the settling time
and the tail's time constant tau. The residual at the end of the integrating phase is extrapolated
from the 0.1 % crossing along the tail, since smaller errors sit at the transient's tolerance. The
phase begins with a kick away from the final value (kick times the step), from which the linear part
settles, so the step slews once its size exceeds linear1_fs = step_fs SR tau / kick, SR being the
steepest slope toward the final value on this step or on a larger one. settle1 is then chosen so
that eps(step_fs) equals the residual read.

Model bench
-----------

The model bench (``benches/model.py``) measures the loop's parameters at the corner and prints the
figures below. The capacitors come from the caps bench, with the refresh capacitors added at their
drawn sizes. The inverter's gm, gate capacitance, noise and reset current come from .noise at the
reset operating point. int1's loop gain in phi2 comes from the stab1 deck's circuit, and its settling
from a short transient (``benches/int1_step.sp``): two cycles in reset, the 1.7 FS step from reset,
then the 1 FS step from that displaced output with its phase held 300 ns longer, read at 0.5 ns
steps. The noise bandwidth is (pi/2) times the larger of the active crossover and 1 / (2 pi tau), so
that neither reading lowers the noise. int2's gain is int1's, since int2 has no gain reading of its
own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - sqnr_ideal_db
     - peak SQNR of the ideal loop (one seed: it draws no noise)
   * - sndr_peak_db, sndr_peak_level_dbfs
     - peak of the six-seed mean SNDR and its level
   * - usable_top_dbfs
     - top of the usable input range
   * - dr_db
     - dynamic range, over six seeds
   * - ktc_noise_dbfs2, refresh_noise_dbfs2
     - in-band power of the kT/C of Cs1 and Ccm1, and of the batteries' refresh
   * - int1_crossover_mhz, int1_pm_phi2_deg
     - active crossover in phi2 and the phase margin there; a comment instead where none is found
   * - noise_bandwidth_mhz
     - the closed loop's noise bandwidth used for the inverters' white noise
   * - step_fs, step_settle_ns, step_tau_ns, step_kick, step_slew_fs_per_ns
     - the short transient's step, its 0.1 % settling time, tail, kick and slew rate
   * - settle_residual_1fs, settle_residual_2fs
     - eps at steps of 1 and 2 FS

Results of ``make model-corners`` at commit 65a0b5c, on the circuits of commit 4d31450 (int1
extracted, the other blocks from their schematics), model. The CPU time is the user time of one
model bench run at each corner (``signoff sim``, at most two runs side by side):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - peak SNDR, six-seed mean (dB)
     - 83.1 at -1 dBFS
     - 83.4 at -2 dBFS
     - 82.4 at -1 dBFS
   * - dynamic range (dB)
     - 85.6
     - 86.4
     - 85.3
   * - usable input range (dBFS)
     - -85.6 to -1
     - -86.4 to -1
     - -85.3 to -1
   * - kT/C of Cs1 and Ccm1 in band (dBFS^2)
     - -94.5
     - -95.6
     - -94.1
   * - refresh noise in band (dBFS^2)
     - -92.6
     - -93.7
     - -92.1
   * - active crossover in phi2
     - 54.5 MHz, 103.2 degrees
     - none (plateau)
     - 57.1 MHz, 99.0 degrees
   * - noise bandwidth (MHz)
     - 85.6
     - 23.9
     - 89.7
   * - short step: 0.1 % time, tail (ns)
     - 54.3, 6.22
     - 76.8, 10.47
     - 50.9, 5.87
   * - residual at 1 FS and 2 FS steps
     - 4.4e-6, 8.0e-6
     - 3.4e-4, 4.4e-4
     - 1.8e-6, 3.0e-6
   * - model bench CPU time (s)
     - 100
     - 108
     - 92

At -0.5 dBFS the loop overloads at every corner (67 to 72 dB). At ss_cold the short deck reads the
harder step 2.5 ns sooner than the settle bench (76.8 against 79.3 ns), which leaves the residual
there about 20 % low.

Long runs
---------

``make long-runs`` runs the spectrum at each set's peak level and SNDR against input level from -80
to 0 dBFS, for the sets in ``PARAMS`` (built-in ``ideal`` and ``budget``, or files of ``param_``
lines). It writes ``doc/model_spectrum.png``, ``doc/model_sndr_levels.png`` and the record
``doc/model_long_runs.txt``. ``make spectrum`` and ``make sndr-levels`` write one plot each and print
their figures. SNDR at each level is the mean over the six seeds, as in the model bench, and the
record gives each set's usable range. A set whose file cannot be read or parsed is recorded as
failed and the target fails. Inverter noise taken from a file is labelled as an estimate from .noise.

The budget set holds the blocks at their limits and the noise budget of "watdsm: architecture and
budgets" (section Budgets): gains of 34 dB,
settle1 = 0.1 %, swings of 0.40 V differential (2.67 FS for x1 and 6.67 FS for x2 at 1.2 V), a
comparator offset of 5 mV at the summing node (0.129 FS at y, since the summer divides y by 31), and
inverter noise equal to the kT/C of Cs in each integrator, with the closed-loop bandwidth that settles
to 0.1 % in 70 ns. It has no slewing and no refresh noise (gmn1 and gmp1 are 0).

Results of ``make long-runs PARAMS="ideal budget"`` at commit 9b43417, model, one seed a level (before
the seed means):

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
