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
