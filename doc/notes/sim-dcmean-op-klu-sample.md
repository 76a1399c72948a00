# Simulation: a mismatch sample without an operating point under klu

In the clean-clone run of commit afeda99, dcmean's mismatch sample 4 (tt, 0 FS) stopped at its
operating point on the first try and again on the second (xtrtol 5): 'Transient op failed, timestep
too small', 'trouble with node vinp', within a second of the start. The third try, with reltol 1e-4,
found the operating point and finished, but that setting makes the whole run slow: 1437 CPU-s for the
three tries against 590 to 655 s for a first try. It started 17 minutes into CI and was the last run
of the spec check to finish, so it set most of that run's 2737 s of wall time.

The power bench met the same failure with klu on the nominal circuit (*Simulation: no operating point
with the supply meters and klu*), where the default solver found the operating point. The retry
sequence in `benches/spice.py` is built for stops in the transient and tries klu on every step.

Not mended here: a retry without klu for a failed operating point would cost seconds instead of a
slow third try. It is listed in `signoff/pending` (dcmean-stops).
