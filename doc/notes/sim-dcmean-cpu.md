# Simulation: a whole-modulator run takes about 10 CPU-minutes, not 6

The plan budgets a whole-modulator transient (EN rising at t = 0, 38.6 us, about 200 clock cycles) at
6 CPU-minutes at its slowest corner. With the deck's setting (trapezoidal integration, xtrtol 7, TMAX
4 ns, rshunt 1e12, breakpoints inside the clock's edges and where phi1 rises,
doc/notes/sim-phi1-breakpoints.md) the runs on the circuits of commit 3bd1582 took, one thread each,
six to eight runs side by side:

| run | input | CPU (whole command, with its trim search) |
|---|---|---|
| hand run of the dcmean deck, tt | -0.5 FS | 535 s |
| hand run of the dcmean deck, tt | +0.5 FS | 540 s |
| hand run of the dcmean deck, tt | 0 FS | 584 s |
| `signoff sim ... dcmean --corner ss_cold --at dc_fs=0.0` | 0 FS | 597 s |
| `signoff sim ... dcmean --corner ff_hot --at dc_fs=0.0` | 0 FS | 568 s |

What it takes: the circuit has about 456 PSP transistors and 55 MIM capacitors, and ngspice's own
count (`rusage all`, 10 us at tt) was about 200 time points a clock cycle and about four Newton
iterations a time point, 88 % of the time in loading the devices. The operating point at EN low (most
nodes behind open switches or unpowered) takes about 20 s of gmin and source stepping and a
pseudo-transient. A run would come to 6 minutes with about a third fewer transistors or fewer Newton
iterations; abstol 1e-10 and vntol 1e-5 did not lower the iterations. Looser step control stopped the
runs (doc/notes/sim-phi1-breakpoints.md).

CI runs 15 such runs (doc/verification.rst), about 150 CPU-minutes of the plan's 185.

Later: the deck solves with klu (sim-dcmean-klu.md). With the extracted int1 a run at ss_cold and
0 FS took 696 CPU-s (`signoff sim signoff/watdsm.toml dcmean --corner ss_cold --at dc_fs=0.0
--samples 0` on commit 591a1a3, run beside three others); doc/verification.rst has
the present table.
