.include inv2.sp

.subckt int2_net inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss vgp vgn vcf
* sampling caps: bottom plates on vcm in phi1, top plates shorted in phi2, so only x1's difference moves charge
* tie the bottom plates to vcm, not to each other: shorted, the caps' common mode had no reference, kept what
* the operating point left (0.36 v at ss and 85 c) and bled it onto the virtual grounds for about 50 cycles
xcsp bp tp cap_cmim w=8.1u l=8.1u  $ cs2 = 0.1 pf
xcsn bn tn cap_cmim w=8.1u l=8.1u
xs1 tp inp phi1d phi1db vdd vss tgate wn=0.5u wp=1u  $ ~100 kohm at mid-rail at ss_cold: 10 ns on cs2
xs2 tn inn phi1d phi1db vdd vss tgate wn=0.5u wp=1u
xs3 bp vcm phi1 phi1b vdd vss tgate wn=0.5u wp=1u  $ opens before xs1, so its injection does not depend on x1
xs7 bn vcm phi1 phi1b vdd vss tgate wn=0.5u wp=1u
xs4 bp vgp phi2 phi2b vdd vss tgate wn=0.5u wp=1u
xs5 bn vgn phi2 phi2b vdd vss tgate wn=0.5u wp=1u
xs6 tp tn phi2d phi2db vdd vss tgate wn=0.5u wp=1u

* integrating caps and reset
xcip vgp outp cap_cmim w=12.9u l=12.9u  $ ci2 = 0.25 pf: cs2/ci2 = k1/k2 = 0.4 with k2 = 20 (r11)
xcin vgn outn cap_cmim w=12.9u l=12.9u
xr1 vgp outp rst rstb vdd vss tgate wn=0.5u wp=1u  $ reset has 32 cycles
xr2 vgn outn rst rstb vdd vss tgate wn=0.5u wp=1u

* common mode as in int1 (R13, R15, R16): ccm drains each virtual ground, the cmfb integrates onto vcf
* ccm2 drains with the cs2 top plates' parasitic in series with cs2 (about 10 ff), so together they
* remove about 0.09 of ci2's common-mode error a cycle; 20 ff alone rang to 14 cycles at ff_hot
xcqp qp vss cap_cmim w=2.9u l=2.9u  $ ccm2 = 13 ff
xcqn qn vss cap_cmim w=2.9u l=2.9u
xq1 qp vcm phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u  $ minimum: 13 ff
xq2 qn vcm phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xq3 qp vgp phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xq4 qn vgn phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u

* integrating cmfb onto the floating batteries' reference vcf, as in int1
xm1 m outp cap_cmim w=3.6u l=3.6u  $ 20 ff sense
xm2 m outn cap_cmim w=3.6u l=3.6u
xm3 m rfp cap_cmim w=2.6u l=2.6u  $ 10 ff refresh
xm4 m rfn cap_cmim w=2.6u l=2.6u
xm5 rfp m phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u  $ minimum: 10 ff refresh caps
xm6 rfn m phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xm7 rfp outp phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm8 rfn outn phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm9 m vcm rst rstb vdd vss tgate wn=0.3u wp=0.6u  $ presets the sense node during reset
xo1 drain1 m os vss sg13_lv_nmos w=1u l=6u  $ as int1
xo2 drain2 vcm os vss sg13_lv_nmos w=1u l=6u  $ as int1
* cascode the pair: vcf and od sit up to 0.15 v apart, which through the pair's drain conductance left a
* 3 to 4 mv offset at ss, most of the output common mode's 5 mv band
xo6 vcf vcm drain1 vss sg13_lv_nmos w=20u l=0.5u  $ wide: source 0.12 to 0.3 v under vcm, so the pair keeps 0.19 v
xo7 od vcm drain2 vss sg13_lv_nmos w=20u l=0.5u  $ as xo6
xo3 os vbns vss vss sg13_lv_nmos w=2u l=5u  $ 1.3 ua at tt, half of int1's tail: vcf carries a quarter of int1's caps
xo4 od od vdd vdd sg13_lv_pmos w=2.4u l=10u  $ as int1
xo5 vcf od vdd vdd sg13_lv_pmos w=2.4u l=10u  $ as int1
xch vcf vss cap_cmim w=5.8u l=5.8u  $ ch = 50 ff, with 0.4 pf of the inverters' refresh caps in phi2 (a quarter of int1's)
xm13 vcf vcm rst rstb vdd vss tgate wn=0.3u wp=0.6u  $ presets the hold cap to vcm during reset

* wire and plate loads
xw1 tp vss cparasitic c=8f  $ assumed: 5% bottom-plate parasitic of cs2 plus wire from int1
xw2 tn vss cparasitic c=8f
xw3 outp vss cparasitic c=40f  $ assumed: 5% bottom plate of ci2 plus wire to the summer
xw4 outn vss cparasitic c=40f
xw5 vgp vss cparasitic c=5f  $ assumed: top-plate fringe and wire
xw6 vgn vss cparasitic c=5f
* the inverters' own loads, which inv2 does not carry; their 1 ff on the gates has no net here
xw7 vgp vss cparasitic c=7f  $ assumed: 5% bottom-plate parasitic of ccn and ccp plus wire
xw8 vgn vss cparasitic c=7f
xw9 outp vss cparasitic c=5f  $ assumed: drain wiring of the two cascodes
xw10 outn vss cparasitic c=5f
.ends

.subckt int2 inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss
xnet inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss vgp vgn vcf int2_net
* the inverters' vcm port is the loop's output vcf
xip vgp outp vgnr vgpr vcf vbns vbps vbnc vbpc phi2 phi2b phi1 phi1b rst rstb vdd vss inv2
xin vgn outn vgnr vgpr vcf vbns vbps vbnc vbpc phi2 phi2b phi1 phi1b rst rstb vdd vss inv2
.ends
