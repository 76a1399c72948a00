# Model: test tone at a third of the band

The model's SNDR was first read with the sine on the odd bin nearest a third of the band (bin 85 of
2^16 points, 6.6 kHz). The ideal loop then gave 83.8 dB at -9 dBFS as its peak and only 78.5 dB at
-3 dBFS, against the 87 to 88 dB expected there.

Cause: at -3 dBFS the ideal loop puts a tone at bin 255 (-87 dBFS), three times the input frequency and
one bin inside the band edge. The same loop measured with other bins gave 84 to 89 dB at its peak,
depending on where that tone fell.

Fix: the sine sits on the odd bin nearest 1 kHz (bin 13, 1.016 kHz), the customary audio test
frequency, so the low harmonics are all in the band and none sits at its edge. The ideal loop then
peaks at 87.6 dB at -3 dBFS.
