# Model: int1's settling read on the feed-through plateau

What failed: the model bench on commit 4d31450 (`make bench BENCH=model CORNER=ss_cold`) took int1's
phi2 crossover from the stab1 deck's reading, 177.8 MHz at -0.2 dB and 149.8 degrees, and from it a
linear settling residual of 2e-43. At tt it read 56.2 MHz and 103.2 degrees (residual 3e-14). The
settle bench meanwhile needs 58 to 79 ns of the 88 ns integrating phase for 0.1 %, so the model
carried no settling error at all.

Cause: the stab1 deck breaks each inverter loop with a voltage source. Above the crossover its loop
gain is the capacitive feed-through across the break, a plateau near 0 dB. At ss_cold the active
gain flattens into that plateau before it reaches 0 dB. A sweep of the same circuit in phi2 read a
slope of -19.4 dB/decade at the tt crossing and -6 to -7.5 dB/decade at the ss_cold one. The stab1
deck's own fallback (the least |T| within 1 dB of 0 dB) suits its margin check but is no crossover.
Linear settling from a crossover also leaves out the phase's kick and int1's slewing.

Fix: the model takes a crossover only where the loop gain falls through 0 dB at -10 dB/decade or
steeper, and prints none at ss_cold. The settling residual now comes from a short transient of the
1 FS step from a displaced output (benches/int1_step.sp), with slewing as a residual that grows with
the step. The noise bandwidth is the larger of the active crossover and the step's tail.

The first short step deck let the displaced output settle for a normal phase only, and read the
harder step in 70.4 ns at ss_cold against 79.3 ns in the settle bench (scratch runs on the model
bench's ss_cold netlist, commit 4d31450's circuits). Holding that phase 300 ns longer, as the settle
bench does, gives 76.8 ns at 64 CPU-seconds. Five reset cycles instead of two gave 77.0 ns at
107 CPU-seconds, so the deck keeps two. With the tail's 10.5 ns time constant, the 2.5 ns left
leave the model's residual at ss_cold about 20 % low.
