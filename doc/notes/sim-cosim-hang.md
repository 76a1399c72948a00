# Simulation: a whole-modulator run hung at the start of its transient

In two sign-off runs, the first of the six mismatch samples of the offset bench (tt, sample 1)
stopped using CPU about one second into its transient and never ended: ngspice's thread waited in
ivlng's cr_yield_to_sim and the Icarus thread in run_vvp, each on a condition variable (read with gdb).
The same deck run by hand, to 1 us, did not hang, so it is not the deck alone. The bench would have
waited for its time-out of hours.

Cause: not traced further than the two waiting threads. Both hung runs were in clean clones whose
path had capitals, where the co-simulation could not open dsm_ctrl.vvp at all
(bench-cosim-path-case.md); the hand run that did not hang was in a lowercase folder. That failed start
is the likely trigger.

Fix: the command benches watch each ngspice run's CPU time and kill a run that has used none for 300 s
while alive; a hung run goes on to the next retry, as a run stopped on 'timestep too small' does
(reltol 3e-5, then trapezoidal integration), and the bench prints that it did. The time-out stays as
the last resort.
