# int1 layout: devices on the axis too far from a tie

The first DRC of layout/int1.py reported LU.a at five places and LU.b at three (at most 20 um from
P+ active in the n-well to a well tie, and from N+ active to a substrate tie). The places it listed
were all on the axis: the transconductor, the reset switches of the sense and hold nodes, and the short
between the sampling caps' bottom plates.

Cause: the ties were drawn only in the slots of each half, the nearest about 27 um from the axis.

Fix: a well tie and a substrate tie 5.5 um to each side of the axis. DRC then passed.
