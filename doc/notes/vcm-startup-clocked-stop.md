# VCM: the start-up bench's clocked run stopped at tt

With the buffered VCM (commit cbef8df) the start-up bench's second transient, copy b clocked, stopped on
'Timestep too small; time = 5.93756e-06 ... trouble with node "enb"' at tt, twice at the same instant.
5.94 us is at a phi1 falling edge, 12.5 cycles after the clock starts. The first transient and its
figures were complete.

A scratch copy of that transient alone stopped at the same instant. With a maximum step of 4 ns instead
of 5 ns, or with `.options klu`, it ran through, and both ended with VCM at the same value (0.59676 V
at 6.3 us). The deck now sets 4 ns. Its comment keeps the accuracy check made at 5 ns.
