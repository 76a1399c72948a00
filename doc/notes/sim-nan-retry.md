# Simulation: whole-modulator runs stopped on a NaN that every retry started from

About one whole-modulator run in eight stopped on 'Timestep too small ... timestep = 5e-21: cause
unrecorded' and was run again by the bench. Mismatch sample 6 (seed 6) at 0 FS and tt stops the same
way every time. Run by hand on commit 42a1195 with the bench's deck (trim code 6), it stopped at
13.5952 us after about 150 CPU-s; the bench's retry (xtrtol 5) finished with a mean of +0.00192 FS and
94.01 uW, 745 CPU-s for the two runs together.

## Where the step collapses

The same deck with every node saved from 13.585 us stops at the same time point. The last accepted
point is 13595.157 ns, 0.94 ns after the CLK fall began. In the last accepted step (55 ps) phic rose
from 0.23 V to 1.02 V and the comparator's tail node fell from 0.57 V to 0.14 V, so the StrongARM latch
had just started to regenerate, while phi1 fell. The steps before it were 26, 46, 48 and 55 ps. The
next step, 63 ps up to the CLK edge's last breakpoint, failed, and so did each shorter try after it,
cut by 8 each time down to 5e-21 s.

After the stop, ngspice's `show` gives NaN for the terminal voltages and currents of every comparator
device: the whole solution vector is NaN. 'cause unrecorded' is what ngspice prints when its
convergence test meets a NaN, which it reports by node only with `set ngdebug`, and then only for the
first ten NaNs of the run (the operating point's first iteration uses them up).

The same deck with one more breakpoint, 2.8 ps after the last accepted point (from an independent
source on its own resistor), took the same time points with phic within 2e-11 V up to 13595.157 ns.
Its 2.8 ps step converged, and the run went on through the comparator's decision and past 13.6 us.

## Cause

ngspice's load routine for OSDI devices (PSP103 and R3_CMC here) evaluates each Newton iteration at
the previous iterate, and it does so in the first iteration of a retried step as well, where
ngspice's built-in devices start from a prediction made from the accepted points. The kit's models
have no limiting either. So when the first try of a step diverges to NaN, every shorter try starts
from that NaN and fails, whatever its size. A short first step would have converged, as the run with
the extra breakpoint shows.

The first try diverges where a step several times longer than a regenerative time constant lands on
the event. The latch's nodes hold a few femtofarads against about a millisiemens, so it regenerates in
about 10 ps, and the steps just before it fires are 50 to 60 ps because nothing moves until then. The
other stops on record came at the same kind of event: the phase turn-ons in clkgen, where a receiver
on a slow RC ramp snaps, and where phi1 closes most of the switches at once
(sim-phi1-breakpoints.md).
