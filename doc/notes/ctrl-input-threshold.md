# ctrl: double clocking from the input bridge's unknown band

With the input adc_bridge at in_low = 0.45 V and in_high = 0.75 V, the ctrl bench at tt printed
rst_release_cycles = 17 and ready_cycles = 16 instead of 34 and 32, while dout_ok still passed.

Cause: between the two thresholds the bridge outputs an unknown. Each CLK rise therefore reaches the
logic as 0 to X and then X to 1, and Verilog counts both as rising edges, so every register was
clocked twice a cycle. dout_ok missed it because sampling v twice in the same half-cycle gives the
same bit.

Fix: in_low = in_high = 0.6 V, a single threshold with no unknown band. It lies between 45 % and
53 % of the supply from 1.14 to 1.32 V. The counts in the ctrl bench catch a return of the band.
