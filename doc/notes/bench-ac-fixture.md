# ac benches: weak dc fixtures lost to switch leakage

The loop-gain benches give the floating nodes of an ac operating point dc paths. With 1 GOhm paths
the gates sat at the replica voltages instead of following the virtual ground, and the output went to
1.04 V; with 1 TOhm the operating point did not converge.

Cause: off transmission gates leak of the order of 100 pA, which is 0.1 V across 1 GOhm.

Fix: 10 MOhm paths. The gate paths go to a source that follows the virtual ground, so they carry no
ac; the bottom-plate paths load the network only below about 50 kHz, far under the loops'
crossovers. A second integrator held in reset as a load drew its imbalance from VCM, so in the ac
benches the integrator used as a load has its own VDD/2.
