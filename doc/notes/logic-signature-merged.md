# Logic: power-up signature merged by synthesis

A first version of the power-up signature, never committed, loaded a constant pattern and was reset
to its complement. The flow's synthesis (yosys in the stock flow) kept 13 flip-flops of the 19 in
the logic: the four bits that load a one are the same flip-flop (same clock, reset, reset value and
data), as are the four that load a zero, so it merged each group into one. The signature then
matched a random power-up state once in 4 times instead of once in 256.

Fix: each bit loads a different function of en and bias_ok (en, its complement, bias_ok, rst_n, en
OR bias_ok and so on). All of them are fixed while rst_n is high, so the pattern is the same, but no
two bits share their data, and none is a constant that could be tied off. Synthesis then keeps all
19 flip-flops (`yosys -p "read_verilog -sv rtl/dsm_ctrl.sv; synth -top dsm_ctrl; stat"`).
