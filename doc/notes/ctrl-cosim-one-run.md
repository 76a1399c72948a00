# ctrl: one Icarus co-simulation per ngspice process

Two ctrl logic instances in one deck stopped with "This VVP simulation has already run and can not
be reused", and a deck with one instance that ran `tran`, `reset` and `tran` again printed the same
message and then hung until it was killed after 120 s. Both were run with ideal sources around the
d_cosim instance, at tt.

Cause: the Icarus run-time (libvvp) holds a single simulation per process, and it cannot be
restarted once it has run.

Fix: a deck that includes ctrl holds exactly one instance and runs one transient. Benches that need
several transients with the logic in place (three inputs side by side, a trim search, alterparam
sweeps) run one ngspice process per transient.
