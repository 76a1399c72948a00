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

## What the deck does about it

The deck cannot change how ngspice retries, so it keeps the first try short where such events happen.
Its breakpoint source puts a breakpoint every 0.5 ns from 2.5 to 8 ns after each CLK edge, where a
phase turns on, and at 0.75, 0.875, 1.0, 1.125, 1.25, 1.375 and 1.5 ns after each CLK fall, where the
comparator decides. After a breakpoint ngspice restarts with a tenth of the gap as its step and first
order integration, so the events are met in steps of tens of picoseconds.

This lowers the odds of a stop; it does not rule one out, because any first try that diverges still
ends the same way. The bench's retry stays. Hand runs of dcmean's command, schematic, one thread each:

| deck | runs | stops |
|---|---|---|
| commit 42a1195 | tt mismatch sample 6, 0 FS | 1, at 13.5952 us (above) |
| breakpoints every 0.5 ns from 1 to 6.5 ns after each CLK fall as well, TMAX 10 ns, klu | tt mismatch sample 6, 0 FS | 1, at 5.5877 us, 1.2 ns after a CLK fall |
| commit 70701dd (comparator breakpoints only on the fall side) | tt, ss_cold, ff_hot at +0.3 FS; tt, ss_cold, ff_hot at 0 FS; tt mismatch samples 1 to 6 at 0 FS | 1 of 12, ss_cold at 0 FS, at 31.5682 us, 5.3 ns after a CLK fall (phi2 turning on) |
| commit 741bddd (both sides, TMAX 10 ns) | ss_cold at 0 FS; ss_cold at +0.3 FS | 1 of 2, ss_cold at +0.3 FS, at 1.3172 us in the reset phase |
| commit cce9a40 (both sides, TMAX 4 ns) | listed in sim-dcmean-klu.md | see there |

The run that stopped at 5.5877 us had no breakpoint between 1.0 and 1.5 ns after the fall, where the
comparator decided. The run that stopped at 1.3172 us did so in a quiet stretch of the reset phase,
after its steps had grown to 4.4 ns under the 10 ns cap, with the supply current alternating by 13 uA
from one point to the next (trapezoidal integration's ringing) and CLK's node by 10 nV; the deck went
back to a 4 ns cap. The first run at ss_cold and 0 FS on commit 741bddd used a copy of the deck with
the same numbers.
