# Simulation: runs stalled when the DAC switches opened

Whole-modulator and block transients stopped on 'Timestep too small', always about 2 ns after a CLK
rise, when phi2d falls and the DAC switches open: dcmean at tt at 19.2, 23.9, 25.8 and 26.4 us
('cause unrecorded'), the cm bench at 2.05 us and the settle bench at 0.59 us ('trouble with node
vrefp'). The VREFP pin was fed through 10 ohm, later through 10 ohm with 10 pF and through 50 ohm with
100 pF; each failed somewhere. Slower ramps on the logic's output bridge, trapezoidal integration and
gmin 1e-11 each let one 20 us run pass the point where it had stopped, which showed only that the
failure moves with any change.

Cause, as far as the logs show: the node between the pin's source resistance and the two DAC PMOS
sources, which ngspice named twice. It was not traced further.

Fix: the benches tie VREFP to the supply source directly, as they do VDD. The bridge ramps stay at
0.5 ns, which the buffers restore.

With VREFP tied to the supply the dcmean runs still stopped now and then ('cause unrecorded', no node
named), at 2.37 us in one run at tt, again about 2 ns after a CLK rise. A 3 us copy of that run passed
with the logic's output delay at d_cosim's default 1 ns (in place of 0.25 ns), with reltol 2e-3, or
with trapezoidal integration. The whole-modulator deck now keeps the default delay, and the command
benches run a deck that ngspice stops on 'timestep too small' again with trapezoidal integration, then
with looser absolute tolerances, and print that they did. The stops that remained are in
sim-dcmean-stall.md. At ss_cold the whole modulator's operating point also failed
with the default pseudo-transient (100 ns steps); 10 ns steps (optran 1 1 1 10n 10u 0) found it.

Later: the benches that drive VREFP through a transient (dcmean, cm, settle) feed it through 10 ohm
with 100 nF at the pin, and no run with that feed stopped at the pin (bench-vrefp-board-feed.md). The
stops of this note were most likely the NaN retries of sim-nan-retry.md.
