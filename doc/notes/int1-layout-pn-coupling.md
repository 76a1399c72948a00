# int1 layout: coupling between the p and n integrating capacitors

The first array alternated ci1p and ci1n column by column (upper half p n p n p n, lower half the
reverse). Its extraction (`signoff extract signoff/int1.toml int1`, commit ac2ddd0) gave 38.7 fF between
vgp and vgn, 32.4 fF between outp and outn and 20.2 fF between the two sampling caps' top plates
(bp and bn).

Cause: plates of opposite sides side by side. The topmetal1 top plates are 1.72 um apart and the metal5
bottom plates 0.6 um apart, along five column edges in each half. Below the array the lanes of vgp and
vgn, and those of bp and bn, ran 2 um apart over most of the width, as did the lines of bp and bn
beside the array.

Fix: the upper half holds ci1p in columns 0, 3 and 4 (the lower half the reverse). Each capacitor's
centroid stays at the array's centre and the halves stay mirror images, but only three column edges
in each half face the other side. The lanes below the array now run vgp, bp, bn, vgn from the top, with
6 um between bp and bn, and the lines beside the array are 6 um apart. The extraction of commit 6c5e642
gives 21.0 fF between vgp and vgn, 19.1 fF between outp and outn and 14.5 fF between bp and bn, most of
it from plate edges inside the array. Each virtual ground also has 51.7 fF (vgp) and 50.7 fF (vgn) to
vss, about twice the 25 fF that the schematic assumed for it before it was drawn.
