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

## What was tried in the deck

The deck cannot change how ngspice retries, so more breakpoints were tried to keep the first try short
where such events happen. After a breakpoint ngspice restarts with a tenth of the gap as its step and
first order integration. Hand runs of dcmean's command, schematic, one thread each:

| deck | runs | stops |
|---|---|---|
| commit 42a1195, phi1 breakpoints only | tt mismatch sample 6, 0 FS | 1, at 13.5952 us (above) |
| commit 1555460, as 42a1195 with the board's VREFP feed | tt, ss_cold (twice), ff_hot at 0 FS | none |
| breakpoints every 0.5 ns from 1 to 6.5 ns after each CLK fall as well, TMAX 10 ns, klu | tt mismatch sample 6, 0 FS | 1, at 5.5877 us, 1.2 ns after a CLK fall |
| commit 70701dd: breakpoints 0.75 to 1.5 ns after each CLK fall (where the comparator decides), TMAX 10 ns, klu | tt, ss_cold, ff_hot at +0.3 and at 0 FS; tt mismatch samples 1 to 6 at 0 FS | 1 of 12, ss_cold at 0 FS, at 31.5682 us, 5.3 ns after a CLK fall (phi2 turning on) |
| commit 741bddd: as 70701dd, and every 0.5 ns from 2.5 to 8 ns after each CLK fall (where phi2 turns on) | ss_cold at 0 and +0.3 FS | 1 of 2, ss_cold at +0.3 FS, at 1.3172 us in the reset phase |
| commit cce9a40: as 741bddd with TMAX 4 ns | tt, ss_cold, ff_hot at +0.3 FS; tt at 0 FS; tt mismatch sample 6 | 1 of 6, ss_cold at 0 FS, at 10.0805 us, 1.95 ns after a CLK fall |
| commit 5ba5041: phi1 breakpoints only, klu | tt, ss_cold, ff_hot at +0.3 FS; ss_cold at 0 FS | none |

Each stop had the same signature (a step of 5e-21 or 1.25e-20 s, 'cause unrecorded'). The
breakpoints moved the stops to other events and other runs without making them rarer, and the
fullest set cost 10 to 20 % more CPU time (sim-dcmean-klu.md). The run that stopped at 1.3172 us did so
in a quiet stretch of the reset phase, after its steps had grown to 4.4 ns under the 10 ns cap, with
the supply current alternating by 13 uA from one point to the next (trapezoidal integration's
ringing). The first runs on commits 70701dd and 741bddd used copies of their decks with the same
numbers.

So the deck keeps the phi1 breakpoints alone, and the bench's retry with another truncation-error
factor stays: a retry changes the trajectory from the first nanoseconds, and the two retries that ran
to their end here finished. The mend belongs in ngspice: a retried step of an OSDI device should start from a
prediction or from the last accepted point, not from the failed iterate.
