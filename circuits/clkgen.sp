.subckt clkgen clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic vdd vss

* clock input
* 0.5u/1u: small load on the pin, 1 kohm source edge stays fast
xpin0 ckn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnin0 ckn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 1u/2u: drives the phase 1 nand; ckn drives the phase 2 nand
xpin1 ck ckn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnin1 ck ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* phase 1 set gate
* nand 1u/1u: drives only the 2u/4u phase inverter
xpna1 ph1n ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpnb1 ph1n allow1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnna1 ph1n ck mid1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnnb1 mid1 allow1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 2u/4u: drives a pre-driver and two tgates into 4u/8u gates
xpph1 ph1 ph1n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnph1 ph1 ph1n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* routing from phase node to three drivers, about 40 um
xcw1 ph1 vss cparasitic c=4f

* phase 1 delay, from the phi1 pre-driver
* 16 kohm x 84 fF: rc sets most of the 1 to 2 ns, so it tracks rppd and mim (about +-20 %);
* centred again for the lighter output stages
xrd1 phi1x dly1 vss rppd w=0.5u l=31u
xcd1 dly1 vss cap_cmim w=7.5u l=7.5u
* 1.4u/2u, threshold at mid-supply: a large receiver on a light load wastes little of the slow ramp
xprd1 ph1dr dly1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnrd1 ph1dr dly1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
* 0.7u/1u: keeps the receiver load near 3 fF
xpdm1 ph1dn ph1dr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xndm1 ph1dn ph1dr vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* 1.5u/3u: drives a pre-driver and a tgate into 4u/8u gates
xpdl1 ph1del ph1dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xndl1 ph1del ph1dn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* routing to two drivers, about 30 um
xcw2 ph1del vss cparasitic c=3f

* non-overlap after phi1d falls, from the phi1d pre-driver
* 25 kohm x 84 fF: rc sets most of the 1.5 to 3 ns gap
xrg1 phi1dx gap1 vss rppd w=0.5u l=48u
xcg1 gap1 vss cap_cmim w=7.5u l=7.5u
* 1.4u/2u receiver, threshold at mid-supply
xpgr1 gap1n gap1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xngr1 gap1n gap1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
* 0.5u/1u: drives one nand input
xpal2 allow2 gap1n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnal2 allow2 gap1n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* phase 2 set gate
* nand 1u/1u: drives only the 2u/4u phase inverter
xpna2 ph2n ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpnb2 ph2n allow2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnna2 ph2n ckn mid2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnnb2 mid2 allow2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 2u/4u: drives a pre-driver and a tgate into 4u/8u gates
xpph2 ph2 ph2n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnph2 ph2 ph2n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* routing from phase node to two drivers, about 30 um
xcw3 ph2 vss cparasitic c=3f

* phase 2 delay, from the phi2 pre-driver
* 16 kohm x 84 fF: as phase 1
xrd2 phi2x dly2 vss rppd w=0.5u l=31u
xcd2 dly2 vss cap_cmim w=7.5u l=7.5u
* 1.4u/2u receiver, threshold at mid-supply
xprd2 ph2dr dly2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnrd2 ph2dr dly2 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
* 0.7u/1u: keeps the receiver load near 3 fF
xpdm2 ph2dn ph2dr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xndm2 ph2dn ph2dr vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* 1.5u/3u: drives a pre-driver and a tgate into 4u/8u gates
xpdl2 ph2del ph2dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xndl2 ph2del ph2dn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* routing to two drivers, about 30 um
xcw4 ph2del vss cparasitic c=3f

* non-overlap after phi2d falls, from the phi2d pre-driver
* 25 kohm x 84 fF: as phase 1
xrg2 phi2dx gap2 vss rppd w=0.5u l=48u
xcg2 gap2 vss cap_cmim w=7.5u l=7.5u
* 1.4u/2u receiver, threshold at mid-supply
xpgr2 gap2n gap2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xngr2 gap2n gap2 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
* 0.5u/1u: drives one nand input
xpal1 allow1 gap2n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnal1 allow1 gap2n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output drivers
* true outputs: 1u/2u pre-driver, then 2u/4u for the lines' 30 to 160 fF (gates, int1's extracted wiring
* and routing between the blocks); the pre-driver also drives the delay rc, so it keeps its size
* complements: an always-on 1u/2u tgate in place of the pre-driver, so both edges cross near mid-supply
xpo1a phi1x ph1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xno1a phi1x ph1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpo1b phi1 phi1x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xno1b phi1 phi1x vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpt1 ph1 vss phi1bx vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnt1 ph1 vdd phi1bx vss sg13_lv_nmos w=1u l=0.13u ng=1
xpo1c phi1b phi1bx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xno1c phi1b phi1bx vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* phic: its own copy of the phi1b driver
xptc ph1 vss phicx vdd sg13_lv_pmos w=2u l=0.13u ng=1
xntc ph1 vdd phicx vss sg13_lv_nmos w=1u l=0.13u ng=1
xpoc phic phicx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnoc phic phicx vss vss sg13_lv_nmos w=2u l=0.13u ng=1

xpo2a phi2x ph2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xno2a phi2x ph2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpo2b phi2 phi2x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xno2b phi2 phi2x vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpt2 ph2 vss phi2bx vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnt2 ph2 vdd phi2bx vss sg13_lv_nmos w=1u l=0.13u ng=1
xpo2c phi2b phi2bx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xno2c phi2b phi2bx vss vss sg13_lv_nmos w=2u l=0.13u ng=1

xpd1a phi1dx ph1del vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnd1a phi1dx ph1del vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpd1b phi1d phi1dx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnd1b phi1d phi1dx vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xptd1 ph1del vss phi1dbx vdd sg13_lv_pmos w=2u l=0.13u ng=1
xntd1 ph1del vdd phi1dbx vss sg13_lv_nmos w=1u l=0.13u ng=1
xpd1c phi1db phi1dbx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnd1c phi1db phi1dbx vss vss sg13_lv_nmos w=2u l=0.13u ng=1

xpd2a phi2dx ph2del vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnd2a phi2dx ph2del vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpd2b phi2d phi2dx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnd2b phi2d phi2dx vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xptd2 ph2del vss phi2dbx vdd sg13_lv_pmos w=2u l=0.13u ng=1
xntd2 ph2del vdd phi2dbx vss sg13_lv_nmos w=1u l=0.13u ng=1
xpd2c phi2db phi2dbx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnd2c phi2db phi2dbx vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends clkgen
