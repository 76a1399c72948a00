# Power: the 70 uW project row at tt

The project row power_budget holds the macro's supply power from VDD and VREFP at tt to 70 uW, on
dcmean's own runs at -0.5, 0 and +0.5 FS with the extracted int1. Each attempt below is a whole design
state, measured by `signoff sim signoff/watdsm.toml dcmean --corner tt --samples 0` on the commit named.

| Attempt | Commit | Change | Worst p_uw at tt |
|---|---|---|---|
| before | 4d31450 | | 106.5 |
| 1 | ded46f3 | bias line and starving diodes at 0.5 uA; clkgen's output stages at 2u/4u; the summer's resets on vcms (1 uA) and the main VCM divider at 10 uA with a 20 uA boost in reset; int2 on its own quarter-size inverter (1.64 uA) | 74.97 (0 FS) |
| 2 | 6c5369f | as 1, with the main VCM from a 0.5 uA rhigh divider through a two-stage Miller buffer (2.3 uA in all at tt) in place of the 10 uA divider | 65.66 (0 FS), row met |

Attempt 1 missed the row, and at the crossing ss, 1.14 V, 85 C its 10 uA divider also put int1's
output common mode 5.38 mV from VDD/2, so int1_cm_stability read 28 cycles there (crossings on
ded46f3). The main VCM divider could not go below 10 uA as a plain divider: about 40 nA of DC load sags VCM by
the load times the source resistance, and at ss_cold int1_cm_stability then missed its 24 cycles at
5 uA (33 cycles, stab1 at ss_cold, *VCM: the summer's resets on a node of their own*).

Attempt 2 holds VCM within 0.5 mV of VDD/2 under 100 nA of load at every corner (about 3 kOhm at DC)
and took int1_cm_stability at ss_cold from 15 to 9 cycles (*VCM: the buffered main reference*). Its
random offset, about 2.3 mV (1 sigma), is listed in `signoff/pending`.
