Design review
=============

The plan was reviewed before any circuit was drawn by reviewers who saw only the specification and
the plan. They worked concrete cases through it by hand and reported the faults below (R1 to R12),
and the plan was fixed. A second reading of the plan and the specification, also by hand, found case
C1. Each row names the test or run that now covers it; where that test is still to come, the row says
so and the item is listed in ``signoff/pending``.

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
     - ``gain`` prints the gain at +-0.20 V output (``inv_gain_hi_db``) at every corner. The crossing
       run (fast, hot, 1.14 V) is still to come.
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
     - ``offset`` with six mismatch seeds (dc_mean_mismatch).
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
     - The crossing run at ss_cold with input common mode +-0.1 V and VREFP = 1.0 V is still to come.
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
     - Proportional control onto a quarter of the NMOS starving devices. Case C1 shows that this alone
       cannot remove common-mode charge; the charge bridge of C1 now does the integrating.
     - ``stab1`` and ``stab2`` print ``cm_settle_cycles`` and ``cm_loop_gain``.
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
     - ``benches/ctrl.sp`` (EN low mid-run, CLK stopped). The logic's own reset test in Icarus is still
       to come (logic_bench).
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
     - ``benches/comparator.sp``; a 12-seed estimate outside CI gave 3.4 mV sigma. The model bench,
       which takes the comparator's offset, is still to come.
   * - R12
     - About 350 devices over 192 cycles is about 5 minutes a run, and the plan's CI came to about
       200 CPU-minutes.
     - Costs CI time.
     - Planted circuit faults go on block-bench rows; dcmean runs its three transients side by side.
       The circuit has about 470 PSP devices; a whole-modulator run at reltol 1e-3 with chgtol 1e-15
       (no run at it has stopped yet: two by hand and the 15 of one sign-off run,
       ``doc/notes/sim-dcmean-stall.md``) took about
       35 minutes with eight runs side by side, against about 50 at reltol 1e-4. With dcmean at three
       corners and six mismatch samples (15 such runs), CI takes over an hour, well over the 30
       minutes aimed at.
     - CI wall time, printed by ``.ci/run``.
   * - C1
     - With the Cs1 bottom plates shorted in phi1, nothing but the trip point can move the virtual
       grounds' common-mode charge, so the proportional loop of R7 only scales a common-mode error on
       Ci by 1/(1 + K); switch charge injection and leakage accumulate on Ci.
     - Blocks int1_cm_stability and int2_cm_stability.
     - A cross-coupled charge bridge in each integrator: four caps Cq, connected in phi1 from each
       output to both virtual grounds and shorted to VCM in phi2, remove 2 Cq (out_cm - vg_cm) from
       each virtual ground every cycle and no differential charge (Cq = 0.3 pF in int1, 60 fF in int2).
       Its kT/C adds about Cq/Cs1 to int1's sampled noise.
     - ``stab1`` and ``stab2`` step the charge on all four Ci by 100 mV of common mode at the virtual
       grounds, not at the outputs.
