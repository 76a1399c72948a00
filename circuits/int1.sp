.include inv.sp

.subckt int1_net inp inn refp outp outn dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss vgp vgn cmn
* sampling caps, bottom plates shorted in phi1 so no common-mode charge moves (r5)
xcsp bp tp cap_cmim w=14.1u l=14.1u  $ cs1 = 0.3 pf: kT/C budget
xcsn bn tn cap_cmim w=14.1u l=14.1u
xs1 tp inp phi1d phi1db vdd vss tgate wn=4u wp=8u  $ mid-rail tgates are weakest at ss_cold: ~15 kohm there, tau 4.5 ns on cs1
xs2 tn inn phi1d phi1db vdd vss tgate wn=4u wp=8u
xs3 bp bn phi1 phi1b vdd vss tgate wn=4u wp=8u
xs4 bp vgp phi2 phi2b vdd vss tgate wn=4u wp=8u  $ in the loop: 1u/2u gave a 20 ns tail at ss_cold (ron x cs1)
xs5 bn vgn phi2 phi2b vdd vss tgate wn=4u wp=8u

* dac: v = +1 puts refp on the p side and vss on the n side, only once the decision is valid
xd1 tp dacpb refp vdd sg13_lv_pmos w=2u l=0.13u  $ ~2 kohm at vsg = vrefp
xd2 tp dacn vss vss sg13_lv_nmos w=1u l=0.13u  $ ~1.5 kohm
xd3 tn dacnb refp vdd sg13_lv_pmos w=2u l=0.13u
xd4 tn dacp vss vss sg13_lv_nmos w=1u l=0.13u

* integrating caps and reset
xcip vgp outp cap_cmim w=40u l=40u  $ ci1 = 2.4 pf, k1 = ci1/cs1 = 8
xcin vgn outn cap_cmim w=40u l=40u
xr1 vgp outp rst rstb vdd vss tgate wn=1u wp=2u  $ reset has 32 cycles
xr2 vgn outn rst rstb vdd vss tgate wn=1u wp=2u

* common-mode charge bridge: each virtual ground takes -cq (outp + outn - 2 vg) per cycle, no differential part
xq1 rp lp cap_cmim w=14.1u l=14.1u  $ cq = 0.3 pf: ci/(ci + 2 cq) = 0.8 per cycle, 100 mV to 5 mV in ~14 cycles
xq2 rp ln cap_cmim w=14.1u l=14.1u
xq3 rn ln cap_cmim w=14.1u l=14.1u
xq4 rn lp cap_cmim w=14.1u l=14.1u
xq5 lp outp phi1 phi1b vdd vss tgate wn=2u wp=4u  $ 0.5u/1u at mid-rail left the bridge half done at ss_cold (28 cycles)
xq6 ln outn phi1 phi1b vdd vss tgate wn=2u wp=4u
xq7 rp vgp phi1 phi1b vdd vss tgate wn=2u wp=4u
xq8 rn vgn phi1 phi1b vdd vss tgate wn=2u wp=4u
xq9 lp vcm phi2 phi2b vdd vss tgate wn=2u wp=4u
xq10 ln vcm phi2 phi2b vdd vss tgate wn=2u wp=4u
xq11 rp vcm phi2 phi2b vdd vss tgate wn=2u wp=4u
xq12 rn vcm phi2 phi2b vdd vss tgate wn=2u wp=4u

* proportional common-mode loop onto a quarter of the nmos starving devices
xm1 cmn outp cap_cmim w=5.8u l=5.8u  $ 50 ff sense, small load on x1
xm2 cmn outn cap_cmim w=5.8u l=5.8u
xm3 mp1 mp2 cap_cmim w=2.6u l=2.6u  $ 10 ff refresh, sense caps settle in ~6 cycles
xm4 mn1 mn2 cap_cmim w=2.6u l=2.6u
xm5 mp1 vbns phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u  $ minimum: 10 ff refresh caps
xm6 mp2 vcm phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm7 mn1 vbns phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm8 mn2 vcm phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm9 mp1 cmn phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xm10 mp2 outp phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xm11 mn1 cmn phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xm12 mn2 outn phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xm13 cmn vbns rst rstb vdd vss tgate wn=0.3u wp=0.6u  $ presets the loop during reset

* wire and plate loads
xw1 tp vss cparasitic c=20f  $ assumed: 5% bottom-plate parasitic of cs1 plus input wire
xw2 tn vss cparasitic c=20f
xw3 outp vss cparasitic c=130f  $ assumed: 5% bottom plate of ci1 plus wire to int2 and the summer
xw4 outn vss cparasitic c=130f
xw5 vgp vss cparasitic c=10f  $ assumed: top-plate fringe and wire of the virtual ground
xw6 vgn vss cparasitic c=10f
.ends

.subckt int1 inp inn refp outp outn dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss
xnet inp inn refp outp outn dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss vgp vgn cmn int1_net
xip vgp outp vgnr vgpr vcm vbns vbps vbnc vbpc cmn phi2 phi2b phi1 phi1b rst rstb vdd vss inv
xin vgn outn vgnr vgpr vcm vbns vbps vbnc vbpc cmn phi2 phi2b phi1 phi1b rst rstb vdd vss inv
.ends
