# clkgen: delay and non-overlap spread over corners

The first cut built each delay from an rppd resistor and a MIM capacitor read by a small
receiver (0.5u/1u) that drove a 2u/4u inverter. The phi1 to phi1d delay was 1.85 ns at tt, 2.55
ns at ss_cold and 1.28 ns at ff_hot, so its corner ratio (2.0) used the whole 1 to 2 ns window
and ss_cold failed. The non-overlap spread the same way (2.5, 3.3 and 2.0 ns).

The cause was the receiver, not the RC. On a 1.7 ns ramp a small receiver with 12 fF of load
needs a large overdrive before its output moves, and at ss_cold (-40 C, 1.14 V) it sits near
threshold: 0.37 ns at tt, 0.81 ns at ss_cold, 0.17 ns at ff_hot. The RC itself only moves from
0.85 to 1.17 of typical (rppd and MIM corners with rppd's temperature coefficient).

The receiver was enlarged to 1.4u/2u with its threshold at mid-supply and given a 3 fF load
(0.14, 0.30 and 0.10 ns in a receiver test on the same RC), the RC is now driven from the output
pre-drivers so the matched output stages cancel, and the resistors were re-centred (15.5 and 25
kOhm). The clkgen bench now gives delay 1.09 to 1.85 ns and non-overlap 1.63 to 2.74 ns over the
three corners, 7 to 9 % inside each end of both windows.
