# int2: common mode slow to return when slow, hot and at low supply

At the crossing ss_hot_lv (ss, 1.14 V, 85 C, passives wcs) the stab2 bench read int2_cm_stability at
52 cycles, against the specification's 24. The other figures of the run met their rows: phase margin
148 deg, cm_leak 7.2 mV. The same deck gave int1 13 cycles, with its output common mode 4.93 mV from
VDD/2 at cycle 24, just inside the 5 mV band.

What the cm deck printed: int2's output common mode crosses zero at cycle 4, undershoots to -24 mV
at cycle 7, then stays between -7.3 and -4.4 mV. It is -7.0 mV at cycle 20 and -7.25 mV at cycle 24,
and only passes -5 mV at cycle 52. Over the same time the common mode of int2's virtual grounds decays
slowly from -99 mV (cycle 6) through -42 mV (cycle 24) and -18 mV (cycle 50) to -9.5 mV (cycle 100).
The output error follows that tail, about 0.15 V for each volt at the virtual grounds. At ss_cold_hv,
ff_cold_hv and ff_hot_lv the virtual grounds of int2 had moved to within 4 to 32 mV by cycle 24 and the
output settled in 7 to 10 cycles.

Cause, from the logs only: Ccm2 drains the common-mode charge on int2's virtual grounds at kq 0.040 a
cycle here (the lowest of the six crossings, 0.045 to 0.19 elsewhere, about 0.08 planned), a time
constant of about 25 cycles. With kc at 0.42 the output common mode is held against that slow tail
only partly, so it stays outside 5 mV while the tail lasts. The output also settles towards about
-4.4 mV rather than zero, which leaves little room in the 5 mV band.

Three more stab2 runs at ss with passives wcs locate it. They were made by `signoff sim
crossings/crossings.toml stab2 --corner ss_hot_lv --samples 0` with `--at vdd=1.2,1.32` and with
`--at temp=27`, on commit 8293318 (schematic):

| Temperature | Supply | int2_cm_stability | kc | kq |
|---|---|---|---|---|
| 85 C | 1.14 V | 52 cycles | 0.42 | 0.040 |
| 85 C | 1.20 V | 39 cycles | 0.42 | 0.039 |
| 85 C | 1.32 V | 24 cycles | 0.42 | 0.039 |
| 27 C | 1.14 V | 10 cycles | 0.42 | 0.094 |

So on slow silicon 85 C more than halves kq while kc stays put. At 85 C the virtual grounds' tail is
the same at every supply (-42 mV at cycle 24), and a higher supply leaves a smaller output error on
it (-5.2 mV at 1.32 V against -7.3 mV at 1.14 V, at cycle 24). At 85 C and 1.32 V the row is met
exactly at its limit. At 27 C the virtual grounds are back within 7 mV by cycle 24.

Fix: see int2-cm-sampling-caps.md. After it, stab2 at ss_hot_lv read 12 cycles (doc/crossings.rst).

Run: `make crossings` on commit 51e50f2 (schematic), build/crossings/stab2.ss_hot_lv.
