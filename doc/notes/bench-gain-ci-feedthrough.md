# Bench: the broken-loop gain read 2.5 dB high at 100 Hz

The gain bench broke each inverter's loop with a voltage source between the virtual ground and the
inverter's input, and read v(out)/v(in) at 100 Hz. At that frequency Ci1 (2.4 pF, 0.66 GOhm) is not
small against the 10 MOhm dc path on the input, so the broken side of the loop swings by the whole
test signal and Ci1 feeds that current into the output. The ratio then holds the feedthrough as well
as the inverter's gain.

The same deck on the circuits of commit c29aaab at tt read 56.30 dB at 100 Hz, 55.46 dB at 1 Hz and
53.85 dB at 0.01 Hz, where the feedthrough is gone (hand runs of the deck with only the frequency
changed).

Fix: the gain is read with the loops closed (benches/int1_gain.sp). A current is driven into each
virtual ground and the bench reads v(out)/v(vgp), the inverter's own transfer with its real output
load, since the virtual ground is the inverter's input. It reads 53.85 dB at tt at 0.01, 1 and
100 Hz alike, and it needs no break inside int1, so it runs on the flat extracted netlist too. The
phase-margin deck (benches/int1_ac.sp) keeps its break and no longer prints a gain.
