# Kit: wide single-finger PMOS carries too little current

A 24u/0.5u sg13_lv_pmos with ng=1 carried 6.6 uA at a bias where an 8u/0.5u device carried 8.1 uA
(tt, 27 C). With ng=3 the same 24 um gave 24.4 uA. A first inverter stack built with the single
finger could not reach its 8 uA and its replica's diode node ran to -3.4 V in the operating point.

Cause: the model misbehaves for single fingers wider than about 16 um (16u still scaled correctly).

Fix: every finger in the project is 10 um or less; wider devices use ng.
