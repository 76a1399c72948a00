.include tgate.sp

.subckt int1_net inp inn refp outp outn dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss vgp vgn vcf
* sampling caps, bottom plates shorted in phi1 so no common-mode charge moves (r5)
xcsp1 bp tp cap_cmim w=10u l=10u  $ 150 ff unit of the array: two make cs1 = 0.3 pf (kT/C budget)
xcsp2 bp tp cap_cmim w=10u l=10u
xcsn1 bn tn cap_cmim w=10u l=10u  $ as xcsp1
xcsn2 bn tn cap_cmim w=10u l=10u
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
xcip1 vgp outp cap_cmim w=10u l=10u  $ sixteen array units make ci1 = 2.4 pf, k1 = ci1/cs1 = 8
xcip2 vgp outp cap_cmim w=10u l=10u
xcip3 vgp outp cap_cmim w=10u l=10u
xcip4 vgp outp cap_cmim w=10u l=10u
xcip5 vgp outp cap_cmim w=10u l=10u
xcip6 vgp outp cap_cmim w=10u l=10u
xcip7 vgp outp cap_cmim w=10u l=10u
xcip8 vgp outp cap_cmim w=10u l=10u
xcip9 vgp outp cap_cmim w=10u l=10u
xcip10 vgp outp cap_cmim w=10u l=10u
xcip11 vgp outp cap_cmim w=10u l=10u
xcip12 vgp outp cap_cmim w=10u l=10u
xcip13 vgp outp cap_cmim w=10u l=10u
xcip14 vgp outp cap_cmim w=10u l=10u
xcip15 vgp outp cap_cmim w=10u l=10u
xcip16 vgp outp cap_cmim w=10u l=10u
xcin1 vgn outn cap_cmim w=10u l=10u  $ as xcip1
xcin2 vgn outn cap_cmim w=10u l=10u
xcin3 vgn outn cap_cmim w=10u l=10u
xcin4 vgn outn cap_cmim w=10u l=10u
xcin5 vgn outn cap_cmim w=10u l=10u
xcin6 vgn outn cap_cmim w=10u l=10u
xcin7 vgn outn cap_cmim w=10u l=10u
xcin8 vgn outn cap_cmim w=10u l=10u
xcin9 vgn outn cap_cmim w=10u l=10u
xcin10 vgn outn cap_cmim w=10u l=10u
xcin11 vgn outn cap_cmim w=10u l=10u
xcin12 vgn outn cap_cmim w=10u l=10u
xcin13 vgn outn cap_cmim w=10u l=10u
xcin14 vgn outn cap_cmim w=10u l=10u
xcin15 vgn outn cap_cmim w=10u l=10u
xcin16 vgn outn cap_cmim w=10u l=10u
xr1 vgp outp rst rstb vdd vss tgate wn=1u wp=2u  $ reset has 32 cycles
xr2 vgn outn rst rstb vdd vss tgate wn=1u wp=2u

* common mode (architecture, Common mode; R13, R15, R16): two integrating paths, no charge bridge
* ccm a side drains the virtual ground: charged to vcm in phi1, on the virtual ground in phi2, it takes
* kq = ccm/ci1 = 0.025 of the virtual ground's common-mode error onto ci1 each cycle
xcqp qp vss cap_cmim w=6.3u l=6.3u  $ ccm1 = 60 ff (0.2 cs1, R17, R18)
xcqn qn vss cap_cmim w=6.3u l=6.3u
xq1 qp vcm phi1 phi1b vdd vss tgate wn=0.5u wp=1u  $ ~100 kohm at mid-rail at ss_cold: 6 ns on 60 ff
xq2 qn vcm phi1 phi1b vdd vss tgate wn=0.5u wp=1u
xq3 qp vgp phi2 phi2b vdd vss tgate wn=0.5u wp=1u
xq4 qn vgn phi2 phi2b vdd vss tgate wn=0.5u wp=1u

* integrating cmfb onto the floating batteries' reference: the inverters' refresh caps are charged
* against vcf instead of vcm, so each inverter's trip point follows vcf (the nmos starving devices give
* the trip point only about 10 mv of range, too little to hold 100 mv of charge on ci). m follows the
* output common mode through two sense caps; two refresh caps, emptied in phi1 and across the sense caps
* in phi2, hold m's dc at the output common mode (one network for both sides)
xm1 m outp cap_cmim w=3.6u l=3.6u  $ 20 ff sense
xm2 m outn cap_cmim w=3.6u l=3.6u
xm3 m rfp cap_cmim w=2.6u l=2.6u  $ 10 ff refresh: m's dc error falls to 2/3 a cycle
xm4 m rfn cap_cmim w=2.6u l=2.6u
xm5 rfp m phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u  $ minimum: 10 ff refresh caps
xm6 rfn m phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xm7 rfp outp phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm8 rfn outn phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xm9 m vcm rst rstb vdd vss tgate wn=0.3u wp=0.6u  $ presets the sense node during reset
* transconductor m - vcm into the hold cap on vcf: vcf integrates the output common-mode error, so the
* output common mode settles to vcm and the trip points take the shift the virtual grounds need
xo1 vcf m os vss sg13_lv_nmos w=1u l=6u  $ long: drain-induced shift in vt sets the offset (vcf and od sit apart)
xo2 od vcm os vss sg13_lv_nmos w=1u l=6u  $ pair half, as xo1
xo3 os vbns vss vss sg13_lv_nmos w=2u l=2u  $ tail from the starving bias: gm 9 to 13 us; 3u overshot at tt
xo4 od od vdd vdd sg13_lv_pmos w=2.4u l=10u  $ width puts od near vcf over corners: offset -2.6 to +2.1 mv (dc sweep)
xo5 vcf od vdd vdd sg13_lv_pmos w=2.4u l=10u  $ mirror half, as xo4
xch vcf vss cap_cmim w=11.5u l=11.5u  $ ch = 0.2 pf, with 1.6 pf of the inverters' refresh caps in phi2
xm13 vcf vcm rst rstb vdd vss tgate wn=0.3u wp=0.6u  $ presets the hold cap to vcm during reset
.ends
