.include tgate.sp

.subckt vcm_buffer inp inn out en enb vdd vss
* reference current
* rhigh to the supply, 0.5 ua at tt. every stage runs on a multiple of it, so the loop's poles move
* together over the corners
xrs rtop enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrr1 rtop r1 vss rhigh w=0.5u l=202.8u
xrr2 r1 r2 vss rhigh w=0.5u l=202.8u
xrr3 r2 nb vss rhigh w=0.5u l=202.8u  $ 1.8 mohm in all
xnbc nb nb nbm vss sg13_lv_nmos w=4u l=1u
xnb nbm nb vss vss sg13_lv_nmos w=1u l=4u  $ the unit of the tail and the sink
xnboff nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* input pair
* nmos: at ss_cold the tail keeps 0.28 v under a vcm of 0.57 v. the current sources are split in
* length, a wide upper part over a narrow long lower part, since one long device's current rises
* 9 % from 0.3 v to 0.6 v of drain voltage and the sink would set a systematic offset
xtailc tail nb tailm vss sg13_lv_nmos w=4u l=1u
xtail tailm nb vss vss sg13_lv_nmos w=1u l=4u
xin1 x inp tail vss sg13_lv_nmos w=4u l=2u  $ weak inversion, for the most gm a microampere
xin2 d inn tail vss sg13_lv_nmos w=4u l=2u
xld1c x d x1 vdd sg13_lv_pmos w=4u l=1u
xld1 x1 d vdd vdd sg13_lv_pmos w=1u l=4u
xld2c d d d1 vdd sg13_lv_pmos w=4u l=1u
xld2 d1 d vdd vdd sg13_lv_pmos w=1u l=4u  $ split in length as the current sources
xxoff x en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xoutoff out en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ with x, so the miller capacitor powers up near its operating voltage

* output stage
* four load halves at twice the tail current: no systematic offset
xdrvc out x drvm vdd sg13_lv_pmos w=4u l=1u m=4
xdrv drvm x vdd vdd sg13_lv_pmos w=1u l=4u m=4
xsinkc out nb sinkm vss sg13_lv_nmos w=4u l=1u m=2  $ units with m, since a 2u device is not twice a 1u one
xsink sinkm nb vss vss sg13_lv_nmos w=1u l=4u m=2

* miller compensation
xrz x z vss rppd w=0.5u l=290u  $ 150 kohm, three times 1/gm of the output stage: a left-half-plane zero near the unity gain
xcc z out cap_cmim w=36.5u l=36.5u  $ 2 pf, unity gain 0.4 mhz at tt, under half the output pole on vcm's 3.2 pf
.ends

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
* rhigh, 1.2 mohm a side, 0.5 ua, with nothing on the tap but the buffer's gate
xsp top enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrt1 top t1 vss rhigh w=0.5u l=202.8u
xrt2 t1 ref vss rhigh w=0.5u l=202.8u
xrb1 ref b1 vss rhigh w=0.5u l=202.8u
xrb2 b1 bot vss rhigh w=0.5u l=202.8u
xsn bot en vss vss sg13_lv_nmos w=0.5u l=0.13u

* run, en and not rst
xrp1 runm enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp2 run rst runm vdd sg13_lv_pmos w=0.6u l=0.13u
xrn1 run enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn2 run rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xri1 runb run vss vss sg13_lv_nmos w=0.3u l=0.13u
xri2 runb run vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* buffer
* in reset the boost holds vcm and the buffer runs on its own output, so that the preset inverters'
* current, more than the class a sink, does not wind up its miller capacitor. at the release vcm is a
* few millivolts off and the loop takes it back in its linear range
xbuf ref fb drive en enb vdd vss vcm_buffer
xout drive out run runb vdd vss tgate wn=1u wp=2u
xfbrun out fb run runb vdd vss tgate
xfbrst drive fb runb run vdd vss tgate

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
xc out vss cap_cmim w=44.7u l=44.7u  $ 3 pf
xcs outs vss cap_cmim w=44.7u l=44.7u  $ 3 pf: 7 mv of kickback ripple at tt, common to both comparator inputs
.ends
