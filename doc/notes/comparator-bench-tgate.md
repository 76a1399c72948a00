# comparator bench: the summer stand-in did not settle at ss_cold

The bench charges each 0.6 pF input node through 1 kOhm and a transmission gate, then leaves it
floating. With a 1u/2u gate the ss_cold run decided on -0.92 mV where +1 mV was applied, and
every check failed.

At ss_cold (1.14 V, -40 C) a gate at mid-supply sees only 0.57 V of gate drive on either device,
which is near threshold: from the partial settling the gate was about 60 kOhm, so 0.6 pF did not
settle in the 90 ns tracking window. The gate was widened to 4u/8u and now settles (1.003 mV
measured at ss_cold). The same weakness applies to any switch on a mid-supply node, such as the
summer reset to VCM.
