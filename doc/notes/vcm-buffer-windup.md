# VCM: the buffer's Miller capacitor wound up in reset

The first buffered design drove VCM directly, in reset as well as running. stab1 at ss_cold (commit
64637db) then read int1 cm_settle_cycles 25 (int1_cm_stability missed) and cm_leak_mv 11.4, and the
start-up bench at tt read VCM 12 mV low in reset and 4.1 mV high while clocked.

Cause. In reset the preset inverters put about 1.5 uA into VCM at ss_cold, three times the buffer's
class A sink. VCM rose 15 mV until the boost took the rest, the output device cut off and the Miller
capacitor charged to nearly the supply. After the reset the first stage had to bring its output back
across the output device's cut-off with the small input difference that the boost leaves, and VCM fell
245 mV below mid-supply within 1.7 us before the loop took hold. At power-up the same thing happened
from the other side. The capacitor held the supply from power-down while the boost pulled VCM up, and
the buffer took 8 us to reach its operating point.

Fix. In reset the buffer drives only its own output (a tgate to VCM is open) and closes its loop there,
so it sits at its operating point when the reset ends. The boost alone holds VCM in reset, as before.
At the release VCM is a few millivolts off and the buffer takes it back within its linear range.
stab1 at ss_cold then read 9 cycles and 1.89 mV (commit cbef8df).

## At power-up

With that fix alone the start-up bench's clocked run at tt (released from reset 3 us after en) showed
VCM 223 mV below mid-supply 0.8 us after the release (hand run of the bench's second transient, commit
cbef8df). At power-down the first stage's output sat at VDD and the buffer's output near ground, so the
Miller capacitor held the whole supply, and it took the first stage's 0.45 uA more than 3 us to bring it
to its operating 0.2 V. The output switch closed on a buffer that had not started.

Fix. At power-down the buffer's output is pulled to VDD with the first stage's output, and the output
switch now opens whenever the buffer is not running (en high and rst low), so VCM still floats. The
capacitor starts near zero, and the buffer's own output comes within 1 mV of mid-supply 2 us after en
(hand run at tt, commit 6c5369f).

