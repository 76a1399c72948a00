.include tgate.sp

.subckt inv in out vgnr vgpr vcm vbns vbps vbnc vbpc pha phab phb phbb rst rstb vdd vss
* stack
xps vrp vbps vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3  $ sat current 3 iq: sits near the edge of triode at iq, so gm_dc ~ gm/2 (r2)
xpi np gp vrp vdd sg13_lv_pmos w=24u l=0.5u ng=3  $ weak inversion at 8 ua, gm ~160 us; 8u fingers (wider single fingers model badly)
xpc out vbpc np vdd sg13_lv_pmos w=24u l=0.3u ng=3  $ cascode, same density as the input device
xnc out vbnc nn vss sg13_lv_nmos w=8u l=0.3u  $ cascode
xni nn gn vrn vss sg13_lv_nmos w=8u l=0.5u  $ weak inversion at 8 ua, gm ~170 us
xns vrn vbns vss vss sg13_lv_nmos w=8u l=0.5u  $ starve, the replica's width

* floating gate bias
xccn gn in cap_cmim w=8.2u l=8.2u  $ 100 ff, > 5 cgg of the nmos input (15 ff)
xccp gp in cap_cmim w=14.2u l=14.2u  $ 300 ff, > 5 cgg of the pmos input (59 ff)
xcrn rn1 rn2 cap_cmim w=11.6u l=11.6u  $ 200 ff: the gate keeps 0.37 of its error a cycle; the common-mode loop acts
* through these refresh caps (their vcm plate is the loop's output in int1 and int2), so they must be fast
xcrp rp1 rp2 cap_cmim w=20u l=20u  $ 600 ff, same ratio as the nmos side
xs1 rn1 vgnr pha phab vdd vss tgate wn=0.3u wp=0.6u  $ minimum switches on the 200 ff caps, 0.5u/1u on the 600 ff ones
xs2 rn2 vcm pha phab vdd vss tgate wn=0.3u wp=0.6u
xs3 rn1 gn phb phbb vdd vss tgate wn=0.3u wp=0.6u
xs4 rn2 in phb phbb vdd vss tgate wn=0.3u wp=0.6u
xs5 rp1 vgpr pha phab vdd vss tgate wn=0.5u wp=1u
xs6 rp2 vcm pha phab vdd vss tgate wn=0.5u wp=1u
xs7 rp1 gp phb phbb vdd vss tgate wn=0.5u wp=1u
xs8 rp2 in phb phbb vdd vss tgate wn=0.5u wp=1u
xs9 gn vgnr rst rstb vdd vss tgate wn=0.3u wp=0.6u  $ reset presets the gate caps to the replica's bias about vcm
xs10 gp vgpr rst rstb vdd vss tgate wn=0.3u wp=0.6u
xs11 in vcm rst rstb vdd vss tgate wn=1u wp=2u  $ carries the small imbalance of a preset inverter; mid-rail tgates are weak at ss_cold
.ends
