# Simulation: three more tries at a cheaper whole-modulator deck

The plan holds a whole-modulator run to 9 CPU-minutes at its slowest corner, with the agreement's op
and ac runs inside it. On commit df3f5df, with the extracted int1, the whole dcmean command (trim
search, transient, the model's gain and capacitor runs) took 523 s at tt, 564 s at ss_cold and 527 s at
ff_hot at +0.3 FS (`signoff sim signoff/watdsm.toml dcmean -j 3 --corner tt,ss_cold,ff_hot --at
dc_fs=0.3 --samples 0`, six runs side by side), so the slowest is 9.4 CPU-minutes.

Hand runs of the transient alone, from the deck that `signoff sim ... dcmean --corner ss_cold --at
dc_fs=0.5 --samples 0` wrote on commit 4fc803c, five side by side:

| deck | CPU | bits against the deck as it is |
|---|---|---|
| as it is (TMAX 4 ns, phi1 breakpoints every 0.5 ns from 2.5 to 8 ns) | 517 s | |
| reltol 2e-3 | 425 s | 12 of 128 differ; a run of six ones, where the deck's longest is four |
| phi1 breakpoints every 1 ns | 497 s | the same 128 bits |
| TMAX 6 ns | 489 s | the same 128 bits |
| reltol 2e-3 and breakpoints every 1 ns | 407 s | 32 of 128 differ, with a run of 16 ones: a wrong trajectory |

reltol 2e-3 is the only large saving, and it bends the trajectory, so it was dropped. The two step
settings that kept the bits were then tried together (breakpoints every 1 ns and TMAX 6 ns) on all
three corners at +0.3 FS, beside the deck as it is: 514 s at ff_hot and 527 s at ss_cold (against 527 s
and 564 s), but the run at tt stopped twice on 'timestep too small' (sim-nan-retry.md) and was on its
third try when it was stopped. A saving of 2 to 7 % does not pay for one more stop in fifteen runs, so
the deck stays as it is, and the run stays over the plan's 9 minutes (signoff/pending, dcmean-cpu).
