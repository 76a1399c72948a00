# ctrl: integrator reset low at the operating point

In the co-simulated cell, int_rst came out low at the operating point and rose about 0.5 ns into the
transient, because the logic's outputs are not evaluated before the transient starts. A
whole-modulator operating point with the integrators out of reset has floating gates and no solution
(see inv-floating-gate-op).

Fix: the int_rst and int_rstb buffers take EN as a second input (a NOR and a NAND), so EN low resets
the integrators in transistors, at the operating point and at any time after, with or without CLK.
benches/ctrl.sp still gives 34 and 32 cycles and en_low_ok = 1 at tt.
