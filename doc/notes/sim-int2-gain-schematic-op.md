# Simulation: int2's gain deck found no operating point with int1's schematic

`make power-schematic` on commit dfe8342 (dcmean at tt, every block on its schematic) ended with
exit 1 in all three runs. Each transient finished and printed its bits; the bench then stopped in the
model's int2 gain deck with 'Transient op failed, timestep too small'. Of its three ac runs, those at
xo = 0 and +0.2 V converged; at xo = -0.2 V gmin stepping, source stepping and the pseudo-transient
all failed, with every bias node at NaN. The deck, run again by hand, took 90 CPU-s to fail.

Cause: the deck had no `rshunt`, so the nodes that connect only through open switches and
capacitors had no DC path, the failure already met at the slow and cold crossings
(`sim-crossing-operating-point.md`). With the drawn int1 the deck converged in CI; with int1's
schematic it did not.

Checked by hand on a copy of the failing deck at tt, 0 FS (ngspice run directly, one thread): with
only `rshunt=1e12` added, all three ac runs and the op converged in 12 CPU-s, with inv2_gain_db
56.9639 dB against 56.9643 dB from the deck without it (its ac at xo = 0 had converged), and
inv2_iq_ua 1.6424 against 1.6421 uA.

Fix: `benches/int2_gain.sp` sets `.option rshunt=1e12`, as cm, settle, startup and dcmean do.
