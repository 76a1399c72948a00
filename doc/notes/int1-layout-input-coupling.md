# int1 layout: the input step reached the integrator through the layout

The settle bench (benches/settle.sp) steps each input by 0.35 of the supply (0.42 V at tt) at 1.3 us, in
phi2, while the sampling switches are open, and judges the last time that x1 leaves 0.1 % of its step
(0.24 to 0.26 mV) before 1.47 us. On the extraction of commit 2097e76 it read 242 ns at ss_cold and 241
ns at tt (53.6 ns at ss_cold on the schematic): x1 left the band at the input step, not in its own
settling. Runs on the extraction here are `signoff sim CONFIG settle --corner C --samples 0` with a
configuration kept outside the project that includes signoff/watdsm.toml and gives int1 its layout
(`[[cell]]`, name "int1", layout "build/gds/{cell}.gds"); signoff/watdsm.toml alone simulates int1's
schematic.

Cause, in three parts, each found by a hand run of the settle deck from a `signoff sim` run folder with
x1 written out around 1.3 us:

- The inputs ran along the channel from the cell's left and right edges, beside vgpr, vcm and the
  n inverter's gate (inp-vgpr 7.4 fF, inp-vcm 7.4 fF, inn-xin_gn 1.16 fF).
- With the inputs taken straight down from their switches to the cell's lower edge (commit 993941a),
  the step still moved x1 by -0.31 mV for good: inp's line ran 1.5 um from the bottom-plate switch's
  bp line over the whole channel (inp-bp 1.0 fF, and bp is on the virtual ground in phi2). Putting
  the switch's input pin on its far side (commit e9e07bc) took inp-bp to 0.03 fF.
- x1 then still jumped 1.67 mV for about 5 ns at the step (tt): the input line and the top plate's
  line crossed the channel side by side (inp-tp 5.6 fF), so the step kicked tp, and tp kicked the
  virtual ground through cs1 before the dac switch pulled tp back. With those two capacitors deleted
  from the netlist by hand the deck read 59.8 ns at tt.

Fix: each input crosses the channel on metal5, which leaves the switch's own pins and pads (about 2 fF
of inp-tp), and under the strip a tail of each top plate runs beside the other side's input, which steps
the other way: the p tail (metal3 over the inn line) and the n tail (over the inp line, one row lower).
The first crossing was on metal4 (commit 375a884, tails balanced to 0.01 fF): there it passed close over
the tracks of qp, bp and outp (0.13, 0.06 and 0.04 fF from inp), x1 still jumped 0.2 mV and settle read
222.9 ns at tt. On metal5 (commit 58ed03a) those fell to 0.05, 0.04 and 0.03 fF and settle read 60.0 ns
at tt, 73.8 ns at ss_cold and 56.2 ns at ff_hot, but the 1 FS step of the same deck (t_settle_1fs_ns,
step at 1.8 us) read 225 ns at ff_hot after a later change of the channel (commit 31d4624): its 0.17 mV
band is narrower. Hand runs of that ff_hot deck with the cross couplings (inn-tp, inp-tn) changed in the
netlist gave the least error after the steps with them 0.13 to 0.4 fF above the direct ones (0.21 mV
after the 1.7 FS step at +0.13 fF, 0.30 mV at -0.13 fF), most likely as they then also take back what
the crossings put on qp, bp and vg. The tails are now 15.9 and 20.8 um long, 0.26 and 0.25 fF above
(commit 1267153), and settle reads 58.3 ns at tt, 72.5 ns at ss_cold and 54.3 ns at ff_hot (the 1 FS
step 55.7, 79.5 and 52.5 ns).
