# Model: the gate batteries' refresh noise left out

What failed: the model of commit 4d31450 had no noise from the refresh of int1's floating gate
batteries. Its SNDR at tt was 85.19 dB, the largest of 13 single-seed readings.

Cause: each gate's coupling capacitor shares charge every cycle with a refresh capacitor that samples
the replica's bias. Both samplings leave kT/C on the gate, and the four batteries of the two
inverters are independent, so nothing in the pseudo-differential loop cancels them. At low
frequency each battery carries kT (2 / Cr + 1 / (Cc + Cg)) a cycle, three to four times the kT/Cr
of the refresh capacitor alone. The inverters' own white and 1/f noise also missed the factor
((Cs1 + Ccm1) / Cs1)^2 = 1.44 that the offset already had.

Fix: the model adds the batteries' error, filtered by the charge sharing, to int1's input through
((Cs1 + Ccm1) / Cs1), from the capacitors and the input devices' gm at the corner, and puts the
factor on the inverters' noise. At tt (`make model-corners`, commit 65a0b5c) the refresh noise is
-92.6 dBFS^2 in band against -94.5 dBFS^2 for the kT/C of Cs1 and Ccm1, and the six-seed peak SNDR is
83.1 dB at -1 dBFS.
