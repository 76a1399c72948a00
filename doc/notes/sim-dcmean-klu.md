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

- `.options klu`: the same count of points in about a fifth less CPU time than the default solver.
  It changes the rounding, so single bits can differ from a run with the default solver; the means
  below do not.
- TMAX 10 ns: the stretches where only the integrators leak take 26 points a cycle in place of 47. A
  run at ss_cold stopped with it in the reset phase (sim-nan-retry.md), so the deck keeps 4 ns.
- Breakpoints where the comparator decides (0.75 to 1.5 ns after each CLK fall, about 17 points a
  cycle) and where phi2 turns on (every 0.5 ns from 2.5 to 8 ns after each CLK fall, about 65 points),
  against the stops of sim-nan-retry.md.

## The deck now, and its cost

The deck of commit cce9a40 has klu, TMAX 4 ns and all three breakpoint sets: about 276 points a cycle
at tt and 295 at ss_cold and ff_hot. It costs more than the deck it replaces, and more than the
specification's 9 CPU-minutes a run:

| run (dcmean's whole command, schematic, one thread) | corner, input | CPU |
|---|---|---|
| deck of commit 1555460 | tt, 0 FS | 515 s |
| deck of commit 1555460 | ss_cold, 0 FS | 536 s, 542 s |
| deck of commit 1555460 | ff_hot, 0 FS | 545 s |
| deck of commit 70701dd (comparator breakpoints, TMAX 10 ns, klu) | tt, 0 FS | 407 s |
| deck of commit 70701dd | ss_cold, 0 FS | 856 s with one stop and its retry |
| deck of commit 70701dd | ff_hot, 0 FS | 479 s |
| deck of commit 70701dd | tt, ss_cold, ff_hot at +0.3 FS | 452 s, 501 s, 440 s |
| deck of commit cce9a40 | tt, ss_cold, ff_hot at +0.3 FS | 616 s, 658 s, 664 s |

Runs made three side by side with other work on the machine move by about 10 % with its load, so
compare runs made at the same time (the 0 FS runs of each deck ran within the same half hour). The
first four runs on commit 70701dd used a copy of its deck with the same numbers.

What it takes to reach 9 minutes: the deck of commit 70701dd was 12 to 21 % faster than the old one, but
it stopped once in twelve runs where phi2 turns on, and the same 10 ns cap stopped once more in the
reset phase on commit 741bddd. Both phase turn-on grids together hold about 140 points a cycle at
ss_cold, nearly half of the run. A cheaper guard needs a first Newton try that cannot end in NaN, which
is ngspice's to give (a prediction, or a restart from the last accepted point, when it retries a step),
or breakpoints placed only where each corner's edges fall rather than over the 5.5 ns that covers all of
them.

## Check against a 0.2 ns step

At +0.3 FS, where the bitstream is not a short repeating pattern, the deck and the same deck with TMAX
0.2 ns and xtrtol left at ngspice's 1 (deck of commit 1555460 with those two changes) gave the same
mean at each corner:

| corner | deck of commit cce9a40 | deck of commit 70701dd | TMAX 0.2 ns |
|---|---|---|---|
| tt | +0.30000 FS, 103.80 uW | +0.30000 FS, 104.00 uW | +0.30000 FS, 103.54 uW, 1748 CPU-s |
| ss_cold | +0.30000 FS, 80.40 uW | +0.30000 FS, 80.49 uW | +0.30000 FS, 80.43 uW, 1647 CPU-s |
| ff_hot | +0.30000 FS, 140.64 uW | +0.30000 FS, 140.81 uW | +0.30000 FS, 140.10 uW, 1739 CPU-s |

At tt the 128 bits of the deck of commit 70701dd and of the 0.2 ns run were the same. The power differs
by up to 0.5 %, from the coarser integration of the supply current.
