# int1 layout: the input step reached the integrator through the layout

The settle bench (benches/settle.sp) steps each input by 0.42 V at 1.3 us, in phi2, while the sampling
switches are open, and judges the last time that x1 leaves 0.1 % of its step (0.24 to 0.26 mV) before
1.47 us. On the extraction of commit 2097e76 it read 242 ns at ss_cold (`signoff sim` at ss_cold with
int1 extracted; 53.6 ns on the schematic, `--schematic`): x1 left the band at the input step, not in its
own settling.

Cause, in three parts, each found by a hand run of the settle deck from a `signoff sim` run folder with
x1 written out around 1.3 us:

- The inputs ran along the channel from the cell's left and right edges, beside vgpr, vcm and the
  n inverter's gate (inp-vgpr 7.4 fF, inp-vcm 7.4 fF, inn-xin_gn 1.16 fF).
- With the inputs taken straight down from their switches to the cell's lower edge (commit 993941a),
  the step still moved x1 by -0.31 mV for good: inp's line ran 1.5 um from the bottom-plate switch's
  bp line over the whole channel (inp-bp 0.95 fF, and bp is on the virtual ground in phi2). Putting
  the switch's input pin on its far side (commit e9e07bc) took inp-bp to 0.03 fF.
- x1 then still jumped 1.67 mV for about 5 ns at the step (tt): the input line and the top plate's
  line crossed the channel side by side (inp-tp 5.6 fF), so the step kicked tp, and tp kicked the
  virtual ground through cs1 before the dac switch pulled tp back. With those two capacitors deleted
  from the netlist by hand the deck read 59.8 ns at tt.

Fix: each input crosses the channel on metal5 (commit 58ed03a), which leaves the switch's own pins
and pads (about 2 fF of inp-tp), and under the strip a tail of each top plate runs beside the other
side's input, which steps the other way: the p tail (14.1 um of metal3 over the inn line) and the n tail
(18.7 um over the inp line, one row lower) make inn-tp equal to inp-tp within 0.01 fF on the
extraction (inp-tp 2.08 fF, inn-tp 2.08 fF). A hand run of the settle deck with that extraction at tt
read 60.0 ns, with x1 at most 0.19 mV from its final value after the step.
