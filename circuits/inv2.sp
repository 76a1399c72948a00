.include tgate.sp

.subckt inv2 in out vgnr vgpr vcm vbns vbps vbnc vbpc pha phab phb phbb rst rstb vdd vss
* stack
* a quarter of inv by finger count, in 2 um fingers. on the 8 um replica's voltages the narrow nmos
* fingers carry about 0.8 ua/um and need about 20 mv more gate voltage, which int2's loop puts on vcf
xps vrp vbps vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3  $ starve, sized as in inv
xpi np gp vrp vdd sg13_lv_pmos w=6u l=0.5u ng=3  $ weak inversion, about 0.3 ua/um as in inv
xpc out vbpc np vdd sg13_lv_pmos w=6u l=0.3u ng=3  $ cascode
xnc out vbnc nn vss sg13_lv_nmos w=2u l=0.3u  $ cascode
xni nn gn vrn vss sg13_lv_nmos w=2u l=0.5u  $ weak inversion
xns vrn vbns vss vss sg13_lv_nmos w=2u l=0.5u  $ starve, sets the current: 1.6 ua at tt

* floating gate bias
xccn gn in cap_cmim w=4.1u l=4.1u  $ 25 ff, > 5 cgg of the nmos input (4 ff)
xccp gp in cap_cmim w=7.1u l=7.1u  $ 75 ff, > 5 cgg of the pmos input (15 ff)
xcrn rn1 rn2 cap_cmim w=5.8u l=5.8u  $ 50 ff, twice ccn as in inv: the gate keeps the same share of its error
xcrp rp1 rp2 cap_cmim w=10u l=10u  $ 150 ff, same ratio as the nmos side
xs1 rn1 vgnr pha phab vdd vss tgate wn=0.3u wp=0.6u  $ minimum switches on every refresh cap
xs2 rn2 vcm pha phab vdd vss tgate wn=0.3u wp=0.6u
xs3 rn1 gn phb phbb vdd vss tgate wn=0.3u wp=0.6u
xs4 rn2 in phb phbb vdd vss tgate wn=0.3u wp=0.6u
xs5 rp1 vgpr pha phab vdd vss tgate wn=0.3u wp=0.6u
xs6 rp2 vcm pha phab vdd vss tgate wn=0.3u wp=0.6u
xs7 rp1 gp phb phbb vdd vss tgate wn=0.3u wp=0.6u
xs8 rp2 in phb phbb vdd vss tgate wn=0.3u wp=0.6u
xs9 gn vgnr rst rstb vdd vss tgate wn=0.3u wp=0.6u
xs10 gp vgpr rst rstb vdd vss tgate wn=0.3u wp=0.6u
xs11 in vcm rst rstb vdd vss tgate wn=0.5u wp=1u  $ half of inv's: a quarter of the imbalance to carry
.ends
