# int2_ac: no 0 dB crossing at ss_cold in phi1

What failed: stab2 at ss_cold (commit 3bd1582) printed no pm_deg: `meas ac ... when magp=0` found no
crossing in phi1, so the bench failed on its sentinel.

Cause: the ac bench breaks each inverter loop with a voltage source between the virtual ground and the
inverter's input. Above a few hundred MHz that loop "gain" is the ratio of the impedances on the two
sides of the break (capacitive), near 0 dB and near 0 degrees, not gain. A scratch run of int2_ac at
ss_cold printed it: in phi1 |T| falls to +0.05 dB at 500 to 630 MHz (phase -16 to -11 degrees), then
rises to +1.1 dB at 10 GHz; in phi2 it crosses down at 320 MHz and back up at 1.3 GHz.

Fix (measurement only; the 45 degree limit is unchanged): int1_ac.sp and int2_ac.sp take the margin at
the first downward 0 dB crossing after |T| falls below 10 dB. Where there is none because the plateau
stays just above 0 dB, they take it where |T| is least past that point, if it is within 1 dB of 0 dB.
From there to the top of the sweep, wherever |T| >= 0 dB, 180 - |phase| must stay as large, so the margin
is the smaller of the two (a Nyquist check on the plateau). Otherwise pm_deg is -999 and the row fails.
Each phase and side prints where its margin was taken. Scratch run, ss_cold: int2 165.2 degrees in phi1
(at 562 MHz, |T| +0.07 dB), 149.4 in phi2; int1 114.1 and 124.4.
