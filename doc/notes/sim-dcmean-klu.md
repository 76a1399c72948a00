# Simulation: where a whole-modulator run spends its time points

A whole-modulator run on the deck of commit 1555460 (trapezoidal integration, xtrtol 7, TMAX 4 ns,
breakpoints every 0.5 ns from 2.5 to 8 ns after each CLK rise) took about 213 time points a clock cycle
at tt. Counted from the accepted points of a run at 0 FS, a cycle holds:

| stretch of the cycle, from the CLK rise | points |
|---|---|
| CLK rise, 0 to 1 ns (four breakpoints) | 18 |
| 1 to 2.5 ns | 15 |
| phi1 breakpoints, 2.5 to 8 ns | 65 |
| CLK fall and the comparator, 97.7 to 98.7 ns | 20 |
| phi2 turn-on, 98.7 to 110 ns | 40 |
| the rest, where only the integrators leak | 47 |

The last row is set by TMAX alone, one point each 4 ns. The shortest step of the run was 0.2 ps, far
above ngspice's smallest step (4e-20 s), so no two breakpoints of the repeating PWL sources fell closer
together than that. The ten steps under 1 ps each ended a step that had stopped just short of a phi1
breakpoint. A breakpoint grid costs about four points an interval whatever its spacing, because
ngspice restarts after each breakpoint with a tenth of the gap and doubles the step from there.

## What was tried

- `.options klu`: the same count of points in 12 to 21 % less CPU time than the default solver. It
  changes the rounding, so single bits can differ from a run with the default solver; the means
  below do not.
- TMAX 10 ns: the stretches where only the integrators leak take 26 points a cycle in place of 47. A
  run at ss_cold stopped with it in the reset phase (sim-nan-retry.md).
- Breakpoints where the comparator decides (0.75 to 1.5 ns after each CLK fall, about 17 points a
  cycle) and where phi2 turns on (every 0.5 ns from 2.5 to 8 ns after each CLK fall, about 65 points),
  against the stops of sim-nan-retry.md. They moved the stops without making them rarer, and with
  both phase grids a run held about 295 points a cycle at ss_cold.

## The deck now, and its cost

The deck of commit 5ba5041 is the old one with klu: phi1 breakpoints alone, TMAX 4 ns, 212 to 225
points a cycle. Runs of dcmean's whole command (trim search included), schematic, one thread each,
three side by side with other work on the machine:

| deck | corner, input | CPU |
|---|---|---|
| commit 1555460 (before) | tt, 0 FS | 515 s |
| commit 1555460 | ss_cold, 0 FS | 536 s, 542 s |
| commit 1555460 | ff_hot, 0 FS | 545 s |
| commit 70701dd (comparator breakpoints, TMAX 10 ns, klu) | tt, ss_cold, ff_hot at 0 FS | 407 s, 856 s (one stop and its retry), 479 s |
| commit 70701dd | tt, ss_cold, ff_hot at +0.3 FS | 452 s, 501 s, 440 s |
| commit cce9a40 (all three breakpoint sets, klu) | tt, ss_cold, ff_hot at +0.3 FS | 616 s, 658 s, 664 s |
| commit 5ba5041 (now) | tt, ss_cold, ff_hot at +0.3 FS | 488 s, 645 s, 516 s |
| commit 5ba5041 | ss_cold, 0 FS | 534 s |

CPU time moves by about 10 % with the load on the machine, and it depends on the input: at ss_cold the
deck of commit 5ba5041 took 534 s at 0 FS and 645 s (10.7 minutes) at +0.3 FS. So the slowest run is
still over the specification's 9 minutes. The first four runs on commit 70701dd used a copy of its
deck with the same numbers.

What it takes to reach 9 minutes: the deck of commit 70701dd was 12 to 21 % faster than the old one,
mostly from klu and the 10 ns cap, but the same cap on commit 741bddd let trapezoidal ringing build up
in a quiet stretch, and that run stopped there. The stops themselves cost a whole run each (sim-nan-
retry.md), so a longer cap only pays once a retried step in ngspice no longer starts from a failed
iterate. The phi1 grid alone holds about 65 points a cycle, a third of the run; it can shrink only where
each corner's phi1 edge falls, which the deck does not know.

## Check against a 0.2 ns step

At +0.3 FS, where the bitstream is not a short repeating pattern, the decks and the same deck with
TMAX 0.2 ns and xtrtol left at ngspice's 1 (deck of commit 1555460 with those two changes) gave the same
mean at each corner:

| corner | commit 5ba5041 | commit cce9a40 | commit 70701dd | TMAX 0.2 ns |
|---|---|---|---|---|
| tt | +0.30000 FS, 103.94 uW | +0.30000 FS, 103.80 uW | +0.30000 FS, 104.00 uW | +0.30000 FS, 103.54 uW, 1748 CPU-s |
| ss_cold | +0.30000 FS, 80.44 uW | +0.30000 FS, 80.40 uW | +0.30000 FS, 80.49 uW | +0.30000 FS, 80.43 uW, 1647 CPU-s |
| ff_hot | +0.30000 FS, 140.87 uW | +0.30000 FS, 140.64 uW | +0.30000 FS, 140.81 uW | +0.30000 FS, 140.10 uW, 1739 CPU-s |

At tt the 128 bits of commit 70701dd's run and of the 0.2 ns run were the same. The power differs by up
to 0.5 %, from the coarser integration of the supply current.
