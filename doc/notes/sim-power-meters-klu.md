# Simulation: no operating point with the supply meters and klu

The first run of the power bench (`make power-breakdown`, tt, 0 FS, circuits of commit 4d31450 with
the bias diodes at 0.5 uA) stopped before its first time point: gmin stepping, source stepping and the
10 us pseudo-transient all failed ('singular matrix' at the summer's output sn), and the retries with
xtrtol 5 and reltol 1e-4 stopped the same way. The deck is dcmean's with each block's vdd pin fed
through a 0 V source of its own.

The same deck without the meters found its operating point, and so did the metered deck without
`.options klu` (both tried by hand on that run's files, 30 ns of transient each). klu's pivoting on
the eight extra branch equations, with rshunt's 1 pS as the only path at the powered-down summer's
floating plates, is the likely cause; it was not looked into further.

Fix: the power bench drops klu from its copy of the deck and says so; dcmean keeps it. The bench's
total is compared with dcmean's p_uw at the same input and corner.
