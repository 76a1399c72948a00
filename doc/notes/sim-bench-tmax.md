# Simulation: block-bench transients without a maximum step

Without a fourth argument, `tran TSTEP TSTOP` lets ngspice take internal steps of at most TSTEP (or
TSTOP/50 if that is smaller). So TSTEP set the cost and the accuracy of each block bench, not by
choice. Each transient of settle, startup, clkgen, comparator and ctrl now sets TMAX on purpose
(`tran TSTEP TSTOP 0 TMAX`), checked once at tt against a run with a smaller TMAX; the comment beside
each line gives the figures. gain and trim run no transient (ac and op only).

What the checks showed, on the circuits of commit 121dada at tt:

- settle: the 0.1 % settling time is read where the error crosses 0.1 % in the settling tail, between
  time points. It read 46.65 ns at TMAX 0.25 ns, 46.57 ns at 0.5 ns (the old implicit value), 46.19 ns
  at 1 ns and 44.22 ns at 2 ns. TMAX stays at 0.5 ns. The CPU time hardly depends on it (about 68 s
  at 2 ns, 96 s at 0.25 ns): most of it goes on the clock edges and the 10 us pseudo-transient of the
  operating point.
- startup, first transient (from zero): t_start_us read 2.0881 at the old 20 ns, 2.0747 at 10 ns,
  2.0500 at 5 ns, 2.0285 at 2.5 ns, 2.0235 at 1 ns and 2.0234 at 0.5 ns. The later of the two starts
  is the one from the supply ramp, and long steps delay it; vcm_settle_us and ok_delay_us moved the
  same way (by about 65 ns and 20 ns). TMAX is now 1 ns: the figure fell by about 65 ns (3 %) and the
  run costs about 30 s more.
- startup, second transient (clocked ripple): the implicit 0.5 ns cap cost most of the run. At 5 ns
  ripple_mv, vcm_ripple_mv and iq_clocked_ua read 1.0420 mV, 1.4863 mV and 8.1416 uA, against 1.0411,
  1.4832 and 8.1390 at 0.25 ns.

- clkgen: 20 ps stays (nonoverlap12_ns 2.0841 against 2.0846 at 10 ps; 100 ps moved the delays by
  3 to 5 ps and the power by 0.2 % for 20 s of CPU instead of 53 s).
- comparator: 10 ps stays (t_decide_ns 0.5684 against 0.5690 at 5 ps; 50 ps read 0.5593, and the
  50 uV decisions moved by 15 to 20 ps).
- ctrl: a quarter period (48.8 ns) stays, the grid its bitstream check reads; 10 ns changed only
  edge_max_ns (0.2197 against 0.2223 ns), a whole period changed nothing.

A failed `meas` in a block bench: spice.py (settle, gain, stab1, stab2) counts ngspice's 'Error:
measure ... out of interval' line as a failed simulation, so the bench exits 1 and prints no figure;
in the decks each time that a figure is computed from is set before its measure, so that the deck
by itself prints the failing sentinel (999, or sign_ok = 0). signoff voids a deck bench's run
(startup, clkgen, comparator, ctrl) when a measure that other lines use fails. Either way the row
fails.

settle's sign_ok (design review R4) was already read from the simulation (x1 at the end of the
integrating phase after v turns -1 against x1 before it). It now also needs the comparator to have
selected v = -1 in that phase (dacn high, dacp low at 2.12 us), so that a comparator that kept v = +1
cannot pass it. At tt, ss_cold and ff_hot it read 1; at tt x1 rose by 1.49 FS (u - v = 1.5 FS).
