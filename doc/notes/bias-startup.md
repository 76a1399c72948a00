# Bias: start-up overshoot

Three failures were met in the startup bench, each showing as an int1 current overshoot of 1.5 to
2.2 times its final value and a long tail.

- One diode per starving line drove both the replica and the line's decoupling cap. While the line
  cap slewed, the replica's starving device was off and its sink pulled vgpr to 0.17 V, so the int1
  PMOS halves came up at full starving current. Fix: the replicas have their own diodes and the lines
  their own (2 uA more).
- A strong start-up device (0.3 um/0.5 um) pulled vp 130 mV below its final value. vp carries about
  5 pF of mirror gates and the reference needed over 2 us to recover. Fix: 0.3 um/2 um.
- At ff_hot with the supply ramp, leakage held the reference in a weak state with enough current to
  pull the start-up flag low, and it crept up over 3 us. Fix: a single 0.15 um/20 um pull-up (about
  0.3 uA), so the flag stays high until the reference carries about a third of its current.
