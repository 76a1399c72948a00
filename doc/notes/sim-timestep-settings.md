# Simulation: looser timestep control broke the comparator

A whole-modulator run takes about 25 minutes (about 500 PSP devices, about 500 time points a cycle,
most of them within 8 ns of the two clock edges). Raising chgtol to 1e-12 cut the time points by
4, but after reset the first integrator stayed at zero: the StrongARM no longer regenerated, so no
DAC switch closed. chgtol 3e-14 with a 5 ns step failed the same way. Trapezoidal integration gave the
same states within 0.1 mV but only about 10 % less time.

Fix: the defaults for chgtol, gear integration, reltol 1e-3 and a 2 ns maximum step in the
whole-modulator deck; block benches keep reltol 1e-4.

Later the whole-modulator deck went to reltol 1e-4 as well, because reltol 1e-3 let it stop on
'timestep too small' (sim-dcmean-stall.md).
It is now at reltol 1e-3 again, with chgtol 1e-15 in place of the default (sim-dcmean-stall.md).
