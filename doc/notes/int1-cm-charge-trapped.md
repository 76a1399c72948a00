# int1: common-mode charge on Ci could not leave

With the Cs1 bottom plates shorted only to each other in phi1, the virtual grounds exchange no
common-mode charge with anything. The proportional loop on the starving devices moves only the trip
point, so a common-mode error on Ci stays. Run: the cm bench at tt on a copy of int1 without the
charge bridge (outside the project, trim code 8). After a 100 mV common-mode step on both Ci the
output common mode read 86 mV after the first phase, then crept up to 95 mV over 40 cycles (injection
adds to it); cm_settle_cycles = 999.

Fix: a cross-coupled charge bridge (four 0.3 pF caps, 60 fF in int2), connected in phi1 from each
output to both virtual grounds and shorted to VCM in phi2. With it the same bench gives 12 cycles for
int1 and 5 for int2 at tt, and the bench now puts the 100 mV on the caps, not on the outputs.
