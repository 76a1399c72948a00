.include tgate.sp

.subckt inv2 in out vgnr vgpr vcm vbns vbps vbnc vbpc pha phab phb phbb rst rstb vdd vss
* stack
* a quarter of inv at inv's current density, in 2 um fingers. narrow nmos fingers need more gate voltage
* than the 8 um replica gives, and the common-mode loop takes that up on vcf
xps vrp vbps vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3  $ starve, 3 iq as in inv
xpi np gp vrp vdd sg13_lv_pmos w=6u l=0.5u ng=3  $ inv's pmos density, about 0.33 ua/um
xpc out vbpc np vdd sg13_lv_pmos w=6u l=0.3u ng=3  $ cascode
xnc out vbnc nn vss sg13_lv_nmos w=2u l=0.3u  $ cascode
xni nn gn vrn vss sg13_lv_nmos w=2u l=0.5u  $ inv's nmos density, about 1 ua/um
xns vrn vbns vss vss sg13_lv_nmos w=2u l=0.5u  $ starve, sets the current

* floating gate bias
xccn gn in cap_cmim w=4.1u l=4.1u  $ 25 ff, > 5 cgg of the nmos input (4 ff)
xccp gp in cap_cmim w=7.1u l=7.1u  $ 75 ff, > 5 cgg of the pmos input (15 ff)
xcrn rn1 rn2 cap_cmim w=5.8u l=5.8u  $ 50 ff, twice ccn as in inv: the gate keeps the same share of its error
xcrp rp1 rp2 cap_cmim w=10u l=10u  $ 150 ff, same ratio as the nmos side
xs1 rn1 vgnr pha phab vdd vss tgate wn=0.3u wp=0.6u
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
