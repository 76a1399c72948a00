# int2: scaled inverter sat off VDD/2

int2 first used a 3/8-width copy of int1's inverter (3 uA) on int1's bias voltages. After a common-mode
step its output common mode stalled about 15 mV from VDD/2, and recovery from 100 mV took far more
than 24 cycles.

Cause: the narrower fingers have other threshold voltages (the bias block saw 20 mV for narrower
NMOS fingers), so at the replica's gate voltages the scaled inverter balances away from VCM, and the
common-mode loop settles on that trip point.

Fix: int2 uses int1's inverter (8 uA, about 10 uA more from VDD). Its bridge caps went from 30 to
60 fF. stab2 at tt: 5 cycles, ending 3.7 mV from VDD/2.

Later: with the integrating CMFB on vcf, int2 again has a quarter-size inverter, in 2 um fingers, and
the loop takes up the narrow fingers' shift by holding vcf about 21 mV below VCM (see "int2: the
quarter-size inverter and its common-mode loop").
