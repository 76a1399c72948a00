Design review
=============

The plan was reviewed before any circuit was drawn by reviewers who saw only the specification and
the plan. They worked concrete cases through it step by step and reported the faults below (R1 to R12),
and the plan was fixed. A second reading of the plan and the specification found R13;
R14 comes from the record of CI's first runs of the whole circuit. The fixes for both were read once
more against the specification and the revised plan, which found R15 to R19. R20 to R29 come from a reading of the first landed circuit and its CI run (below), R30 to R38 from a
reading of the model, the circuits and the drawn core after the specification was signed off, and R39
from a slow supply ramp of the whole macro run outside the project's benches. Each row names the test
or run that now covers it; where that test is still to come, the row says so and the item is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A shared-gate cascoded starved inverter leaves about +-0.05 V of output range a side at
       ff_hot 1.32 V, while x1 and x2 need up to +-0.16 V at 1.32 V.
     - Blocks dc_mean at ff_hot and the model's SNDR.
     - Each input gate is coupled from the virtual ground by its own MIM capacitor and biased from the
       replica by a switched capacitor refreshed every cycle (``inv``).
     - ``gain`` prints the gain at +-0.20 V output (``inv_gain_hi_db``) at every corner; the crossing
       run at ff_hot_lv (ff, 1.14 V, 85 C) read 53.06 dB there (``doc/crossings.rst``).
   * - R2
     - Saturated starving devices give Gm of about 1/ro (3 to 16 uS against 60 uS); a full step would
       take 0.4 to 1.9 us.
     - Blocks settle.
     - The starving devices are sized to saturate at about 3 Iq, so at Iq they sit near the edge of
       triode and Gm_DC is about gm/1.6.
     - ``settle`` at every corner.
   * - R3
     - With saturated starving devices the current mismatch gives about 20 mV of differential offset
       against 24 mV (0.02 FS).
     - Blocks dc_mean_mismatch.
     - As R2; the input-referred offset is set by the input devices and the floating-gate caps.
     - ``dcmean`` with six mismatch seeds at tt (dc_mean_mismatch).
   * - R4
     - The signs of the paths were unstated; one crossed pair makes the states grow without bound.
     - Blocks every row if wired wrong.
     - Signs are fixed in the plan and in the top level: v = +1 puts VREFP on the p-side Cs1, x1, x2
       and the input reach the summer uncrossed.
     - ``settle`` prints ``sign_ok`` (u = +0.5 FS, v = -1, x1 rises); dc_mean_tt.
   * - R5
     - An input common mode of VDD/2 +- 0.1 V or a VREFP below VDD moves common-mode charge onto Ci
       every cycle.
     - Blocks the input range of the port table.
     - In phi1 the two Cs1 bottom plates are shorted to each other only; int2's top plates are
       shorted to each other in phi2.
     - The crossing runs at ss_cold with input common mode +-0.1 V and with VREFP = 1.0 V, dcmean at 0
       and +0.5 FS, met the dc_mean row (``doc/crossings.rst``).
   * - R6
     - The integrating window is 83 ns, not 90 ns, and the largest step in use is 1.7 FS, not 1 FS.
     - Costs settling margin.
     - Non-overlap 1.5 to 3 ns and delay 1 to 2 ns in ``clkgen``; the settle row is judged on the
       1.7 FS step, with the 1 FS step printed beside it.
     - ``settle`` (``t_settle_ns``, ``t_settle_1fs_ns``); ``benches/clkgen.sp`` prints the clock
       timing.
   * - R7
     - A common-mode loop updated once a cycle on top of the integrating Ci is second order and too
       slow for the 24-cycle rows.
     - Blocks int1_cm_stability and int2_cm_stability.
     - Superseded by R13 and R16: the common-mode feedback integrates, and Ccm drains the virtual
       grounds.
     - ``stab1`` and ``stab2`` print ``cm_settle_cycles``, ``kc`` and ``kq``.
   * - R8
     - A plain MSB-first search keeps the largest code below target, leaving up to a whole step, and
       the code range was not centred on the spread.
     - Costs trim margin.
     - The search keeps the nearer of codes c and c+1; I = Iref (22 + code)/30 spans -27 % to +23 %
       about the middle code, which covers the measured -12 % to +16 % untrimmed spread.
     - ``trim`` at every corner.
   * - R9
     - ``dsm_ctrl`` had no power-on reset: with EN high through the supply ramp the counter is unknown,
       and with CLK stopped and EN low nothing forces DOUT low.
     - Blocks logic_bench and the EN promise.
     - Asynchronous reset rst_n = EN AND bias_ok, released through a two-flop synchroniser. The
       integrator reset is also forced by EN low in transistors, so it holds before the logic has run.
     - ``benches/ctrl.sp`` (EN low mid-run, CLK stopped) and the rtl bench (logic_bench), whose Icarus
       reset test found that with EN and bias_ok high from t = 0 no reset edge comes at all; dsm_ctrl
       now restarts its sequence from a power-up signature (``doc/notes/logic-power-up-without-reset.md``).
   * - R10
     - VCM from a 1 uA divider moves by tens of mV when Cs1 is reset to it, and a decoupling cap big
       enough to stop that settles too slowly for READY.
     - Blocks READY.
     - Cs1 never touches VCM (R5). VCM is a 2 x 30 kOhm divider with 5 pF (20 uA): the 600 kOhm of the
       plan was pulled 3.4 mV low by the switched loads, on the edge of the common-mode rows.
     - ``startup`` prints ``vcm_settle_us``; every dcmean run starts from EN rising at t = 0.
   * - R11
     - The summer attenuates y about 30 times, so a 10 mV comparator offset pushes x2 past int2's range
       at k2 = 16.
     - Costs SNDR margin.
     - k2 = 20 (Cs2/Ci2 = 0.4, Ca2 = 16.1 Cb3); comparator offset sigma <= 5 mV.
     - ``benches/comparator.sp``; a 12-seed estimate outside CI gave 3.4 mV sigma. The model bench
       takes the comparator's offset as 0 at a corner, which has no mismatch (``signoff/pending``,
       model-comparator).
   * - R12
     - About 350 devices over 192 cycles is about 5 minutes a run, and the plan's CI came to about
       200 CPU-minutes.
     - Costs CI time.
     - Superseded by R14 and R19.
     - ``doc/verification.rst``; CI wall time, printed by ``.ci/run``.
   * - R13
     - With the Cs1 bottom plates shorted in phi1 and the gates on floating batteries, nothing sets the
       common-mode charge on Ci: a loop that moves the trip point leaves 100 mV of common-mode charge
       on both Ci1 at 100/(1 + K) mV, and switch injection and leakage walk the output common mode to a
       rail. A bench that steps the output nodes passes, because the inverters restore them.
     - Blocks int1_cm_stability and int2_cm_stability and, in use, every row.
     - Ccm a side (60 fF in int1, 20 fF in int2), charged to VCM in phi1 and put on its virtual ground in
       phi2, with the integrating feedback of R16. A first fix, a cross-coupled charge bridge, worked
       at tt (``doc/notes/int1-cm-charge-trapped.md``) and was replaced by the plan's two paths
       (``doc/notes/int1-cm-integrating-paths.md``).
     - ``stab1`` and ``stab2`` start from 100 mV of common-mode charge put on both Ci through the
       virtual grounds, and print ``cm_leak_mv`` with 10 nA (int1) and 1 nA (int2) drawn from each
       virtual ground for the whole run: the project's rows int1_cm_leak and int2_cm_leak (at most
       20 mV).
   * - R14
     - CI time: the first three CI runs of the whole circuit ran past CI's 120 minutes. ngspice caps
       its step at the print step unless TMAX is given, and a whole-modulator run took about 35
       minutes.
     - Blocks every landing.
     - Every transient sets TMAX; dcmean runs once for each input and sample, so signoff spreads the
       runs over the cores; every bench's ``minutes`` is about three times its slowest run. The
       whole-modulator deck runs in about 9 CPU-minutes at tt, not the plan's 6
       (``doc/notes/sim-phi1-breakpoints.md``, ``doc/notes/sim-dcmean-cpu.md``).
     - ``doc/verification.rst``; CI wall time, printed by ``.ci/run``.
   * - R15
     - A proportional CMFB makes Ccm remove (Ccm/Ci) G/(1 + G) of the error a cycle, so 45 mV takes
       34 cycles to reach 5 mV.
     - Blocks int1_cm_stability.
     - The CMFB integrates (R16); kc >= 0.5 and kq/kc <= 0.16.
     - ``stab1`` and ``stab2`` print ``cm_settle_cycles``, ``kc`` and ``kq`` at every corner.
   * - R16
     - With Ccm holding the virtual ground at VCM, a proportional CMFB must keep an output error to hold
       the trip shift (8.3 mV for int1 at 3 fC a cycle, 52 mV for int2 at 10 nA).
     - Blocks int1_cm_stability, int2_cm_stability and cm_leak_mv.
     - An integrating SC CMFB onto a hold capacitor. The plan put the hold node on part of the NMOS
       starving devices; that gave the trip point only about 10 mV of range, so the hold node is the
       reference of the inverters' floating-gate refresh instead, and each trip point follows it over
       its full range (``doc/notes/int1-cm-integrating-paths.md``).
     - ``stab1``, ``stab2`` (``cm_settle_cycles``, ``cm_leak_mv``).
   * - R17
     - Ccm charged to VCM adds Ccm times the trip difference to each cycle's charge: at Ccm = Cs1 the
       input-referred offset doubles.
     - Costs dc_mean_mismatch margin.
     - Ccm only drains, at 0.2 Cs (60 fF and 20 fF); the int1 pair's trip sigma is budgeted at 5 mV.
     - dc_mean_mismatch (six samples at tt).
   * - R18
     - Ccm on the virtual ground in phi2 lowers int1's feedback factor; with Ccm = Cs1 and 0.1 pF of
       parasitics 0.1 % takes 95 ns.
     - Blocks settle at the Gm floor.
     - Ccm1 = 60 fF, in the settle bench's circuit with the estimated wire and plate loads.
     - ``settle`` at every corner.
   * - R19
     - The CPU table left out the block runs and the model that each dcmean run needs for agree_fs,
       and undercounted the logic's bench and flow: about 185 CPU-minutes in all.
     - Costs CI time.
     - The table of what CI simulates is kept in ``doc/verification.rst``; the model and the logic's
       bench and flow are in that table.
     - ``doc/verification.rst``; CI wall time, printed by ``.ci/run``.

Third review: the first landing
-------------------------------

The first landed circuit was read as netlists, decks and waveforms, and its CI was run once on a
clean clone. The findings below were fixed or are listed in ``signoff/pending``. No requirement was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R20
     - The specification has the CMFB act through the starving current. Built that way, 100 mV of
       common-mode charge on Ci1 drove the starving gate to the rail while the trip point moved
       8.5 mV, and the output common mode stayed 93 mV high for 40 cycles.
     - The specification's text against its own common-mode rows.
     - The CMFB acts on vcf, the reference of the floating batteries. The README says plainly that
       this departs from the specification's words, and why, with the run
       (``doc/notes/int1-cm-integrating-paths.md``).
     - ``stab1`` and ``stab2`` (int1_cm_stability, int2_cm_stability) at every corner; README,
       "Departure from the specification".
   * - R21
     - Every bench tied VREFP to an ideal source, while the DAC draws about 0.36 pC a side each cycle
       in a pattern that follows the signal.
     - The DC and SNDR figures assumed a perfect reference.
     - dcmean, settle and cm feed VREFP through 10 Ohm with 100 nF at the pin, a reference buffer
       behind an isolation resistor with a ceramic capacitor beside the pin. dcmean prints
       ``vref_droop_mv``, the largest fall of the pin within a cycle: 0.0007 to 0.0016 mV, so the
       macro carries no decoupling capacitor of its own on VREFP. The package between board and pad
       is not modelled (``doc/notes/bench-vrefp-board-feed.md``).
     - ``dcmean`` at every corner (``vref_droop_mv`` printed).
   * - R22
     - Block benches drove the switch phases from ideal sources with no output resistance.
     - Small: injection and settling slightly optimistic.
     - The cm deck (``stab1``, ``stab2``) drives its phases through 285 Ohm, clkgen's largest
       measured output resistance (``benches/clkgen.sp`` prints ``rout_high_ohm`` and
       ``rout_low_ohm``), and the DAC selects through four times that. ``settle`` runs clkgen itself;
       the ac decks hold their phases static.
     - ``stab1``, ``stab2``, ``settle``.
   * - R23, R28
     - A whole-modulator run took about 10 CPU-minutes, and with the extracted int1, the model's part
       and the faults CI would outgrow a 2-core machine.
     - Costs CI time; can block a landing on a 2-core machine.
     - The whole-modulator deck solves with klu, which took 12 to 21 % off a run
       (``doc/notes/sim-dcmean-klu.md``). Longer step caps and more breakpoints were tried and stopped
       runs. The measured figures are in ``doc/verification.rst``.
     - ``doc/verification.rst``; CI wall time, printed by ``.ci/run``.
   * - R24
     - Whole-modulator runs stop on 'timestep too small' with a 5e-21 s step about one run in eight.
     - Costs a whole run's CPU each time; a stop with no retry left fails the row.
     - Found: the first try of a step lands on a regenerative event (the comparator's latch firing,
       a phase turn-on) with a step several times its time constant and diverges to NaN, and
       ngspice evaluates the OSDI devices of every shorter retry at that NaN iterate, so each retry
       fails. One breakpoint 2.8 ps earlier let the stopped run go on
       (``doc/notes/sim-nan-retry.md``). Breakpoints at the comparator and at phi2's turn-on moved the
       stops without making them rarer, so the cause, in the simulator's retry, is not mended; the
       bench's retry with another truncation-error factor stays, and the item is listed in
       ``signoff/pending``.
     - dcmean's runs in CI print each retry.
   * - R25
     - The CMFB removes less than half of the output error a cycle at ff_hot.
     - Costs margin on the common-mode rows.
     - Open in ``signoff/pending``. int2's mend for the slow, hot crossing
       (``doc/notes/int2-cm-sampling-caps.md``) made its kc a loop gain again (0.45 at ff_hot); int1's
       is 0.36 at ff_hot on the extraction. The locked rows are met.
     - ``stab1``, ``stab2`` (``kc`` printed).
   * - R26
     - A single 40 x 40 um Ci1 in the schematic would hold about 0.8 % less than its 16 drawn units,
       through the MIM model's perimeter term.
     - Small: schematic and extracted figures slightly apart.
     - ``circuits/int1_net.sp`` writes Cs1 and Ci1 as the 10 x 10 um units drawn (2 and 16 a side,
       no m=); LVS matches them unit for unit.
     - int1's LVS (``signoff/int1.toml``); the README's schematic and extracted figures.
   * - R27
     - Once int1 is simulated from its extraction, CI prints only the extracted power, while the
       specification asks for the schematic's too.
     - Blocks the power row's wording.
     - ``make power-schematic`` runs dcmean at tt with every block on its schematic; the README records
       it beside the extracted figure, each with its commit.
     - README, results.
   * - R29
     - .noise at the integrating phase reads the inverter at an operating point that rshunt and the
       switches' leakage set, not the loop.
     - The model's SNDR judged on a wrong noise figure.
     - The model bench takes each stack device's noise at the reset operating point, turns it back into
       a drain current through the output impedance and refers it to the input through the stack's
       transconductance; the model applies phi2's feedback factor and crossover as the noise bandwidth.
       The bench fails when the reset current is more than 25 % off 8 uA.
     - The model bench (model_sndr) at every corner.
   * - R30
     - The model had no noise from the floating batteries' refresh. Each inverter gate's coupling
       capacitor shares charge every cycle with a refresh capacitor that samples the replica's bias,
       so each side's trip point carries a sampled kT/C that the pseudo-differential pair does not
       cancel, estimated at -92.6 dBFS^2 in band at tt.
     - The model's SNDR about 2 dB optimistic.
     - A refresh-noise term in the model, from the coupling, refresh and gate capacitances and the
       inverter's gm at the corner (the caps deck and the model bench's own noise run), referred to the
       input through (Cs1 + Ccm1)/Cs1 (``doc/model.rst``).
     - The model bench at every corner prints refresh_noise_dbfs2 beside ktc_noise_dbfs2; model tests
       against a hand-computed case and the battery's total kT/(Cc + Cg).
   * - R31
     - The model's settling residual was computed from int1_ac's crossover, which at ss_cold is the
       capacitive feed-through plateau (178 MHz), so the residual was nil at every corner.
     - The specification's settling term met in name only.
     - A crossing counts only where the loop gain falls at -10 dB/decade or steeper. The residual
       comes from a short transient of the harder step inside the model bench (``benches/int1_step.sp``),
       with slewing as a step-dependent error. The short deck reads 77.5 ns at ss_cold against the
       settle bench's 80.5 ns for the same step (``.ci/run`` afeda99; ``signoff/pending``, model-settle).
     - The model bench at every corner; model tests on a made-up plateau and on made-up steps.
   * - R32
     - The inverters' white and 1/f noise entered the model without the factor ((Cs1 + Ccm1)/Cs1)^2
       that Ccm1 adds.
     - About 0.3 dB of noise missing.
     - The factor is applied to both terms.
     - A model test.
   * - R33
     - The peak SNDR was the largest of 13 single-seed readings.
     - The headline figure about 0.7 dB high.
     - The SNDR at each level is the mean over six seeds, the peak is taken on those means, and the
       usable input range is printed.
     - The model bench; model tests on the peak and the usable range.
   * - R34
     - The VCM divider drew 20.2 uA because the summer's top-plate reset dumped the comparator's
       kickback into VCM.
     - The plan's power budget missed by 10x on that block.
     - The summer's resets use vcms, a node of the vcm block's own (rhigh, 1 uA, 3 pF). The main VCM
       comes from a 0.5 uA rhigh divider through a two-stage Miller buffer (2.3 uA in all at tt), with
       a 20 uA boost divider in reset only; as a plain divider it could not go below 10 uA without
       missing int1_cm_stability (``doc/notes/vcm-summer-node.md``, ``doc/notes/vcm-buffer.md``). The
       vcm block draws 3.9 uW at tt against 24.3 uW before.
     - ``startup`` (bias_startup, vcm_settle, vcm_buffer_stability, the dividers' currents);
       ``stab1``; ``dcmean``; ``power_budget``; the crossings (``doc/crossings.rst``).
   * - R35
     - int2 used int1's whole inverter at 8 uA.
     - 14 uW above the budget.
     - int2 has its own inverter (``inv2``), a quarter of int1's by finger count in 2 um fingers, at
       1.64 uA at tt; its coupling, refresh and hold capacitors and the CMFB's tail scaled with it
       (``doc/notes/int2-finger-scaling.md``).
     - ``stab2`` at three corners and int2_cm_stability_ss_hot (pm_deg, cm_settle_cycles,
       cm_leak_mv, inv2_gain_db); ``dcmean``; the model takes inv2's gain and current.
   * - R36
     - The NMOS replica is a whole int1 half at 8 uA, since int1's NMOS devices are single 8 um
       fingers.
     - 9.6 uW above the budget.
     - Left for int1's redraw on 2 um fingers; int1 is not changed here.
     - Open.
   * - R37
     - dsm_ctrl's power from the flow was printed nowhere, and the d_cosim bridges switched at a fixed
       0.6 V at every supply.
     - The macro's power understated; logic thresholds off at 1.14 and 1.32 V.
     - The README and the datasheet print the macro's total as dcmean's power plus the flow's; the
       input bridges switch at vdd/2.
     - README and datasheet; the ctrl bench at its corners.
   * - R38
     - The settle row reported the easier of its bench's two steps.
     - The locked settling figure read on the easier case.
     - t_settle_ns is the larger of the step from reset and the 1 FS step from a displaced output;
       both are printed too.
     - The settle row at three corners and settle_ss_high_supply.
   * - R39
     - bias_ok does not watch VDD: with EN high through a slow supply ramp, READY rose below 1.14 V.
     - READY before VDD is in range.
     - The datasheet asks for EN low until VDD is in range.
     - None: documents only, no bench.
