# Power: the 70 uW project row at tt

The project row power_budget holds the macro's supply power from VDD and VREFP at tt to 70 uW, on
dcmean's own runs at -0.5, 0 and +0.5 FS with the extracted int1. Each attempt below is a whole design
state, measured by `signoff sim signoff/watdsm.toml dcmean --corner tt --samples 0` on the commit named.

| Attempt | Commit | Change | Worst p_uw at tt |
|---|---|---|---|
| before | 4d31450 | | 106.5 |
| 1 | ded46f3 | bias line and starving diodes at 0.5 uA; clkgen's output stages at 2u/4u; the summer's resets on vcms (1 uA) and the main VCM divider at 10 uA with a 20 uA boost in reset; int2 on its own quarter-size inverter (1.64 uA) | 74.97 (0 FS) |

The main VCM divider could not go below 10 uA as a plain divider: about 40 nA of DC load sags VCM by
the load times the source resistance, and at ss_cold int1_cm_stability then missed its 24 cycles at
5 uA (33 cycles, stab1 at ss_cold, *VCM: the summer's resets on a node of their own*).
