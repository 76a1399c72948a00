# Simulation: no operating point for settle and clkgen at slow and cold crossings

Three block runs at the crossings gave no figure because ngspice found no operating point:
settle at ss_cold_hv (ss, 1.32 V, -40 C, passives wcs), and clkgen at ss_cold_hv and at
ss_cold_fast_passives (ss, 1.14 V, -40 C, passives bcs). Both benches ran at the other four
crossings; at ss_cold (1.14 V, passives wcs) settle runs in CI and clkgen has run by `make bench`.

What the logs show: gmin stepping and source stepping both fail, and the pseudo-transient that
follows ends in 'Transient op failed, timestep too small' with every internal node at NaN. The
transient then stops at its first time point (settle names node xbias.enb). The rppd model of the
clock generator's delay resistors prints 'V(i1,c) voltage is greater than specified by vmax' during
the gmin steps, a sign of the wild Newton iterates. settle's two retries (reltol 3e-5, then
trapezoidal integration) fail the same way, since the operating point comes before either setting
matters. The clkgen failure repeats exactly when the deck is run again. Even at the crossings where
clkgen does converge, its gmin stepping fails and only source stepping succeeds, except at
ff_cold_hv.

Cause, as far as the logs and the checks below go: the one already met in the whole-modulator deck
at ss_cold. Nodes that connect only through off transistors and capacitors have no DC path, and at
-40 C with slow devices Newton's method finds none for them. The decks that do converge at these crossings (cm for stab1 and stab2, dcmean) set
`.option rshunt=1e12`; settle and clkgen do not.

Checked by hand on copies of the failing decks in a scratch folder, with only `rshunt=1e12` added
to the deck's `.option` line (schematic, ngspice run directly, one thread):

| Deck | Crossing | Operating point | Figures |
|---|---|---|---|
| clkgen | ss_cold_hv | source stepping completed | non-overlap 2.40 and 2.43 ns, delay 1.61 and 1.62 ns |
| clkgen | ss_cold_fast_passives | source stepping completed | non-overlap 2.02 and 2.07 ns, delay 1.38 and 1.39 ns |
| settle | ss_cold_hv | pseudo-transient finished | t_settle_ns 50.7 ns (1 FS step 45.6 ns), sign_ok 1 |

These copies are not the project's benches, and their figures are not entered as the rows' results.

Fix: settle and clkgen set `.option rshunt=1e12`. After it, settle read 60.81 ns at ss_cold_hv and clkgen
met its targets at both crossings (doc/crossings.rst, runs after the mends).

Runs: `make crossings` on commit 51e50f2, build/crossings/settle.ss_cold_hv,
build/crossings/clkgen.ss_cold_hv and build/crossings/clkgen.ss_cold_fast_passives.
