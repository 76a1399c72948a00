.include tgate.sp

.subckt vcm en rst out outs vdd vss
* enable
xen1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xen2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* boost enable, en and rst
xbn1 boostb en bmid vss sg13_lv_nmos w=0.3u l=0.13u
xbn2 bmid rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xbp1 boostb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbp2 boostb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbi1 boost boostb vss vss sg13_lv_nmos w=0.3u l=0.13u
xbi2 boost boostb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* divider
* 60 kohm a side, 10 ua. the charge that ccm draws from vcm moves vcm, and the integrators' output common
* mode with it. at 5 ua the common-mode bench's leak put int1's output 5.7 mv off mid-supply at ss_cold
xsp top enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ ~0.6 kohm, matched to the nmos switch: < 0.1 mv of offset
xrt1 top t1 vss rppd w=0.5u l=58.1u
xrt2 t1 out vss rppd w=0.5u l=58.1u
xrb1 out b1 vss rppd w=0.5u l=58.1u
xrb2 b1 bot vss rppd w=0.5u l=58.1u
xsn bot en vss vss sg13_lv_nmos w=1.3u l=0.13u

* reset boost
* holds vcm while the integrators are in reset. each preset inverter puts the difference of its nmos and
* pmos currents into vcm, up to 0.3 ua at ss_cold in steady state and far more while the bias starts
xbsp btop boostb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2  $ ~0.2 kohm, matched to the nmos switch
xbrt btop out vss rppd w=0.5u l=58u  $ 30 kohm a side, 20 ua, only in reset
xbrb out bbot vss rppd w=0.5u l=58u
xbsn bbot boost vss vss sg13_lv_nmos w=4u l=0.13u

* summer reset node
* rhigh, 600 kohm a side, 1 ua. the comparator's kickback, about 0.1 ua on average, shifts only the
* comparator's input common mode
xssp stop enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsrt1 stop s1 vss rhigh w=0.5u l=101.4u
xsrt2 s1 outs vss rhigh w=0.5u l=101.4u
xsrb1 outs s2 vss rhigh w=0.5u l=101.4u
xsrb2 s2 sbot vss rhigh w=0.5u l=101.4u
xssn sbot en vss vss sg13_lv_nmos w=0.5u l=0.13u
xtie outs out boost boostb vdd vss tgate wn=1u wp=2u  $ in reset outs follows the boosted vcm

* decoupling
xc out vss cap_cmim w=44.7u l=44.7u  $ 3 pf: 0.1 us with the divider, under 1 mv of step a cycle from ccm
xcs outs vss cap_cmim w=44.7u l=44.7u  $ 3 pf: 7 mv of kickback ripple at tt, common to both comparator inputs
.ends
