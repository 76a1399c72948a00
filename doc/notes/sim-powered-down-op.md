# Simulation: powered-down operating point

Each whole-modulator run starts with EN low, so the operating point has every current off. With a
10 pF decoupling cap added at the VREFP pin it failed outright (all node voltages NaN, 'timestep too
small' at the first time point); without it it converged only by source stepping.

Cause: many nodes connect only through off transistors and capacitors.

Fix: .option rshunt=1e12 in the whole-modulator deck. 1 TOhm to ground is far below the leakage that
matters on a 40 us run (0.1 s time constant on a 0.1 pF node).
