# Simulation: whole-modulator runs stalled as phi1 rose

With VREFP tied to the supply, the whole-modulator runs at reltol 1e-3 still stopped on 'Timestep too
small ... timestep = 2.5e-21: cause unrecorded', 2.7 to 3.9 ns after a CLK rise: at ss_cold at 9.40 us
(-0.5 FS) and 32.4 us (+0.5 FS), at ff_hot at 27.76 us (0 FS), at tt at 5.10 us (-0.5 FS, trapezoidal
retry). The trapezoidal retry stopped the same way, earlier.

What the logs show: the stop is deterministic (the -0.5 FS run at ss_cold stopped at 9.3989 us again
when run to 9.7 us). Every node saved up to 0.5 ns before it was quiet except the clock generator's
phi2-to-phi1 gap delay (its rppd-and-MIM node at 0.46 V and rising), so the step that failed is the one
where phi1 rises; v, the DAC switches and the logic's outputs did not change in that cycle. 2.5e-21 s
is ngspice's smallest step (1e-11 of the 2 ns maximum) divided by 8; 'cause unrecorded' means that no
node failed the voltage test, so a device's own current test failed at every step size. Which device
was not traced.

Tried: d_cosim delay 0 (in place of 1 ns) made Icarus report time reversals ('XSPICE time is behind
vtime') and still stopped; a 1 ps input bridge delay, a 1 ns time step and no comparator input to the
logic each passed the point, which only shows that any change moves the trajectory.

Fix, as far as it goes: reltol 1e-4 in the whole-modulator deck, as in the block benches. The three
runs that had stopped (ss_cold -0.5 and +0.5 FS, ff_hot 0 FS) passed their stopping points, about 70 us
of simulated time with no stop. A run takes about twice as long.

What did not help: 'set xtrtol=7' (ngspice lowers the truncation-error factor from 7 to 1 for any XSPICE
device; keeping 7 halved the time points and matched the trtol-1 states within 0.1 mV over 9.7 us) made
the stops far more frequent: at tt, 5 of 9 first runs stopped within 14 us and all 6 of their retries
stopped too, each about 3.3 ns after a CLK rise.
itl4=100 left every stop where it was, so it is not Newton's iteration limit. Ideal resistors in place
of the clock generator's rppd moved the first stop (3.15 us to 4.32 us) but did not remove it, so it is
not the resistor model alone.

The command benches run a stopped deck again at reltol 3e-5, then also with trapezoidal integration,
and print that they did. The cause is still open; a run can still stop three times and fail.

## Later runs: where the stop comes from, and a faster setting

Run by hand at tt on the current circuits (decks and logs under the run folders, not committed):
- With `set xtrtol=7` and reltol 1e-3 a whole-modulator run takes about a third of the time, but all
  three dc inputs stopped within 17 us, each 3.4 to 3.7 ns after a CLK rise. One stop (0 FS, 3.34378 us)
  repeats exactly when the deck is rerun, in 75 s. The accepted steps just before it grew to 0.4 to
  0.5 ns while the phi2-to-phi1 gap node crossed its receiver's threshold; the next step, where the
  whole phi1 chain switches, failed at every size.
- The same stop, with every rppd replaced by an ideal resistor: two of three runs still stopped; with
  the logic's XSPICE bridges and co-simulation replaced by fixed sources: one of three still stopped.
  So neither the resistor model nor the co-simulation alone is the cause.
- 'cause unrecorded' is what ngspice prints when a node goes to NaN (its convergence test returns
  without naming a node); with `set ngdebug` the first plain operating-point iteration of this
  netlist already reports NaN nodes, with or without the bridges. Which device gives the NaN was not
  found; one sg13_lv_nmos and one sg13_lv_pmos gave finite currents at every dc bias tried on a grid
  of drain, gate and bulk voltages from -200 to +200 V (a grid out to +-1e8 V gave no operating point).
- chgtol 1e-15 with reltol 1e-3 (trtol left at 1, as ngspice sets it for XSPICE devices): two runs
  (0 and -0.5 FS) ran the whole 38.6 us with no stop, in about 35 minutes each with eight runs side by
  side; means +0.00000 and -0.50048 FS, 98.0 uW. gmin 1e-10, or reltol 3e-4, each with xtrtol 7, still
  stopped.

Fix: the whole-modulator deck runs at reltol 1e-3 with chgtol 1e-15; a stopped run is run again at
reltol 1e-4, then with trapezoidal integration. The cause of the NaN is still open.
