.include inv.sp

.subckt int2_net inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss vgp vgn cmn
* sampling caps: bottom plates shorted in phi1, top plates shorted in phi2, so only x1's difference moves charge
xcsp bp tp cap_cmim w=8.1u l=8.1u  $ cs2 = 0.1 pf
xcsn bn tn cap_cmim w=8.1u l=8.1u
xs1 tp inp phi1d phi1db vdd vss tgate wn=0.5u wp=1u  $ ~100 kohm at mid-rail at ss_cold: 10 ns on cs2
xs2 tn inn phi1d phi1db vdd vss tgate wn=0.5u wp=1u
xs3 bp bn phi1 phi1b vdd vss tgate wn=0.5u wp=1u
xs4 bp vgp phi2 phi2b vdd vss tgate wn=0.5u wp=1u
xs5 bn vgn phi2 phi2b vdd vss tgate wn=0.5u wp=1u
xs6 tp tn phi2d phi2db vdd vss tgate wn=0.5u wp=1u

* integrating caps and reset
xcip vgp outp cap_cmim w=12.9u l=12.9u  $ ci2 = 0.25 pf: cs2/ci2 = k1/k2 = 0.4 with k2 = 20 (r11)
xcin vgn outn cap_cmim w=12.9u l=12.9u
xr1 vgp outp rst rstb vdd vss tgate wn=0.5u wp=1u  $ reset has 32 cycles
xr2 vgn outn rst rstb vdd vss tgate wn=0.5u wp=1u

* common-mode charge bridge, as in int1
xq1 rp lp cap_cmim w=6.3u l=6.3u  $ cq = 60 ff: ci/(ci + 2 cq) = 0.68 a cycle
xq2 rp ln cap_cmim w=6.3u l=6.3u
xq3 rn ln cap_cmim w=6.3u l=6.3u
xq4 rn lp cap_cmim w=6.3u l=6.3u
xq5 lp outp phi1 phi1b vdd vss tgate wn=1u wp=2u  $ ~60 kohm at mid-rail at ss_cold: 4 ns on 60 ff
xq6 ln outn phi1 phi1b vdd vss tgate wn=1u wp=2u
xq7 rp vgp phi1 phi1b vdd vss tgate wn=1u wp=2u
xq8 rn vgn phi1 phi1b vdd vss tgate wn=1u wp=2u
xq9 lp vcm phi2 phi2b vdd vss tgate wn=1u wp=2u
xq10 ln vcm phi2 phi2b vdd vss tgate wn=1u wp=2u
xq11 rp vcm phi2 phi2b vdd vss tgate wn=1u wp=2u
xq12 rn vcm phi2 phi2b vdd vss tgate wn=1u wp=2u

* proportional common-mode loop onto a quarter of the nmos starving devices
xm1 cmn outp cap_cmim w=3.6u l=3.6u  $ 20 ff sense
xm2 cmn outn cap_cmim w=3.6u l=3.6u
xm3 mp1 mp2 cap_cmim w=2u l=2u  $ 6 ff refresh
xm4 mn1 mn2 cap_cmim w=2u l=2u
xm5 mp1 vbns phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm6 mp2 vcm phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm7 mn1 vbns phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm8 mn2 vcm phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm9 mp1 cmn phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xm10 mp2 outp phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xm11 mn1 cmn phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xm12 mn2 outn phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xm13 cmn vbns rst rstb vdd vss tgate wn=0.3u wp=0.6u

* wire and plate loads
xw1 tp vss cparasitic c=8f  $ assumed: 5% bottom-plate parasitic of cs2 plus wire from int1
xw2 tn vss cparasitic c=8f
xw3 outp vss cparasitic c=40f  $ assumed: 5% bottom plate of ci2 plus wire to the summer
xw4 outn vss cparasitic c=40f
xw5 vgp vss cparasitic c=5f  $ assumed: top-plate fringe and wire
xw6 vgn vss cparasitic c=5f
.ends

.subckt int2 inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss
xnet inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss vgp vgn cmn int2_net
xip vgp outp vgnr vgpr vcm vbns vbps vbnc vbpc cmn phi2 phi2b phi1 phi1b rst rstb vdd vss inv
xin vgn outn vgnr vgpr vcm vbns vbps vbnc vbpc cmn phi2 phi2b phi1 phi1b rst rstb vdd vss inv
.ends
