# ctrl: reset missed at time zero in an Icarus testbench

A scratch Icarus testbench that declared `logic en = 0, bias_ok = 0` showed dout, ready and int_rst
unknown from time zero until the first CLK rise.

Cause: a declaration initialiser sets the variable without an event, so rst_n never sees a falling
edge and the edge-sensitive asynchronous reset does not act until a clock edge samples rst_n low.

Fix: none in the logic. A testbench drives en and bias_ok from an initial block, which makes X to 0
an event, and the outputs are then known at time zero without a clock. Inside ngspice, d_cosim
writes 0 to every input at the start, which gives the same event. A variant of the ctrl bench at tt
with EN low, CLK stopped and bias_ok rising at 2 us kept dout and ready below 0.1 uV and int_rst at
VDD from 2 ns to 5 us.
