# Logic: no reset when EN and bias_ok are high from power-up

The rtl testbench (commit 5e41533) has a power-up case that holds en and bias_ok high from time zero
with CLK running. On the logic of commit 413b56e, int_rst and ready stayed unknown for the whole
run, and the bench printed failures = 162852, all of them in that case.

Cause: rst_n never falls, so the asynchronous reset never acts. The synchroniser fills with ones and
releases, but the counter, int_rst and ready keep whatever they powered up with. In silicon that is
a random state, so READY can be high at once and the integrators may never be reset. In the macro
the bias holds bias_ok low until its current is up, which gives the reset edge, but the logic must
not depend on that.

Fix: an 8-bit power-up signature in dsm_ctrl. It is reset by rst_n to the complement of its pattern
and loads the pattern at every clk rise. While it does not match, each clk rise sets the
synchroniser to 01 instead of shifting it, so the synchroniser's output goes low and resets the
rest. After an ordinary reset this is what the synchroniser does anyway, so the release still comes
on the second clk rise. A random power-up state matches the pattern once in 256 times. The match is
tested for true, so an unknown signature in Icarus takes the restart branch as a wrong one does in
silicon. With the fix, `python3 benches/rtl.py` prints failures = 0, and the outputs are known from
the first clk rise on. Before the first clk rise they stay unknown, as they are random in silicon
until a clock edge or a reset.

The ctrl bench at tt, which co-simulates the logic in ngspice, still gives rst_release_cycles = 34,
ready_cycles = 32, dout_ok = 1 and en_low_ok = 1 with the new logic.
