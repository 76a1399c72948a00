# Simulation: whole-modulator runs stopped where phi1 rises

With trapezoidal integration, reltol 1e-3, rshunt 1e12, the clock as a PWL with breakpoints inside its
edges and TMAX 2 ns (the setting that known facts about this kit and ngspice gave for a smaller proxy
of this loop), every whole-modulator run at tt and 0 FS stopped on 'Timestep too small ... cause
unrecorded', whatever the truncation-error factor: at 4.32 us with xtrtol 1 (the value ngspice sets
when XSPICE devices are present; the stop repeats exactly), at 27.95 us with xtrtol 3 and at 21.70 us
with xtrtol 7. Each stop came 3.72 to 3.78 ns after a CLK rise, which is where phi1 rises at tt.
'cause unrecorded' is printed when a device's own convergence test fails, not a node's (ngspice's
NIconvTest clears the trouble node in that case).

Between the breakpoints of the CLK edge and phi1's edge, 3.7 ns later, the step grows to a few tenths
of a nanosecond, and the phi1 edge, which closes most of the switches at once, comes in on such a step.
An independent source in the bench that puts breakpoints every 0.5 ns from 2.5 to 8 ns after each CLK
rise (it drives only its own resistor) keeps the step short there and restarts the integration at first
order. Runs by hand at tt and 0 FS on the circuits of commit 121dada, one thread each, four to eight runs
side by side:

| setting | result | CPU |
|---|---|---|
| xtrtol 7, TMAX 2 ns, no extra breakpoints | stopped at 21.70 us | 296 s to the stop |
| xtrtol 3, TMAX 2 ns, no extra breakpoints | stopped at 27.95 us | 566 s to the stop |
| xtrtol 7, TMAX 2 ns, breakpoints every 0.25 ns 2 to 7 ns after both CLK edges | 38.6 us, mean 0.00000 FS | 869 s |
| xtrtol 3, as above | 38.6 us, mean +0.00048 FS | 996 s |
| xtrtol 7, TMAX 4 ns, breakpoints every 0.5 ns 2.5 to 6.5 ns after CLK rises | 38.6 us, mean 0.00000 FS | 592 s |

The whole-modulator deck uses the last setting, with the breakpoints carried to 8 ns so that the later
phi1 edge at ss_cold is covered. abstol 1e-10 and vntol 1e-5 were also tried (10 us runs): neither
changed the Newton iterations, about four a time point.

Check against a fine step, by hand at tt on the circuits of commit 3bd1582 with a DC input of +0.3 FS
(not one of the rows' inputs, so that the mean is not a short repeating pattern): the deck's setting gave
a triangular-weighted mean of +0.30000 FS (565 CPU-s); the same deck with TMAX 0.2 ns and xtrtol left at
ngspice's 1 gave +0.30000 FS (1812 CPU-s), with the same 128 bits. The plan asks for agreement within
0.002 FS.

The breakpoints did not remove every stop. Two mismatch samples at tt stopped the same way 0.98 ns into
a CLK falling edge, where the comparator fires: sample 5 at 13.99 us in a `make mismatch` run on commit
1dc77e1, and sample 6 at 13.60 us in the clean-clone sign-off run of commit d261e83; none of the 14
other runs of that sign-off stopped. benches/spice.py now runs a stopped whole-modulator deck again with
xtrtol 5, which costs one more run and not the slower reltol 1e-4 retry (sample 5's retry at reltol
1e-4 had used 20 CPU-minutes when it was stopped by hand, unfinished). Sample 6's retry finished with
a mean of +0.00192 FS. Which device fails its convergence test there is still open.
