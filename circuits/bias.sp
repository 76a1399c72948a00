.subckt bias en trim0 trim1 trim2 trim3 imon bias_ok vgnr vgpr vbns vbps vbnc vbpc vdd vss
* enable and trim inverters
xen1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xen2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtb0n tb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtb0p tb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtb1n tb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtb1p tb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtb2n tb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtb2p tb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtb3n tb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtb3p tb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* beta multiplier
xrp1 vp vp vdd vdd sg13_lv_pmos w=1u l=2u m=30  $ d = 30 trim units, weak inversion at 1 ua
xrp2 vq vp rs vdd sg13_lv_pmos w=1u l=2u m=120  $ k = 4: n vt ln 4 ~ 50 mv across rref
xrref vdd rs vss rppd w=0.5u l=92u  $ ~47 kohm: iref ~1 ua
xrn1 vp vq vss vss sg13_lv_nmos w=0.5u l=4u  $ long: the nmos drain-voltage error enters only as ln(k)
xrn2 vq vq vss vss sg13_lv_nmos w=0.5u l=4u

* start-up
xsu1 x enb vdd vdd sg13_lv_pmos w=0.15u l=20u  $ ~0.3 ua pull-up: x falls once the reference carries about a third of its current
xsu3 x vq vss vss sg13_lv_nmos w=0.5u l=4u  $ ~1 ua once the reference runs
xsu4 vp x vss vss sg13_lv_nmos w=0.3u l=2u  $ pulls the reference out of its zero state, weakly: vp carries ~5 pf of gates
xsu5 x enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* nmos replica feed, 8 x iref (22 + code) / 30
xa0 a0 vp vdd vdd sg13_lv_pmos w=1u l=2u m=8
xa1 a1 vp vdd vdd sg13_lv_pmos w=1u l=2u m=16
xa2 a2 vp vdd vdd sg13_lv_pmos w=1u l=2u m=32
xa3 a3 vp vdd vdd sg13_lv_pmos w=1u l=2u m=64
xaf af vp vdd vdd sg13_lv_pmos w=1u l=2u m=174  $ 2 short of 8 x 22: the replica input sees ~20 mv less drain voltage than an int1 input
xas0 a0 tb0 vbnc vdd sg13_lv_pmos w=1u l=0.13u  $ drain-side switches: no drop at the mirror's source
xas1 a1 tb1 vbnc vdd sg13_lv_pmos w=1u l=0.13u
xas2 a2 tb2 vbnc vdd sg13_lv_pmos w=1u l=0.13u
xas3 a3 tb3 vbnc vdd sg13_lv_pmos w=1u l=0.13u
xasf af enb vbnc vdd sg13_lv_pmos w=1u l=0.13u

* sink feed, iref (22 + code) / 30
xb0 b0 vp vdd vdd sg13_lv_pmos w=1u l=2u m=1
xb1 b1 vp vdd vdd sg13_lv_pmos w=1u l=2u m=2
xb2 b2 vp vdd vdd sg13_lv_pmos w=1u l=2u m=4
xb3 b3 vp vdd vdd sg13_lv_pmos w=1u l=2u m=8
xbf bf vp vdd vdd sg13_lv_pmos w=1u l=2u m=22
xbs0 b0 tb0 vcn vdd sg13_lv_pmos w=0.5u l=0.13u
xbs1 b1 tb1 vcn vdd sg13_lv_pmos w=0.5u l=0.13u
xbs2 b2 tb2 vcn vdd sg13_lv_pmos w=0.5u l=0.13u
xbs3 b3 tb3 vcn vdd sg13_lv_pmos w=0.5u l=0.13u
xbsf bf enb vcn vdd sg13_lv_pmos w=0.5u l=0.13u

* sinks, 0.33 ua a unit, cascoded where the current must be exact
xnmc vcn vcn vnm vss sg13_lv_nmos w=1u l=0.5u m=3  $ stacked diodes: every cascoded sink copies the diode's drain voltage
xnm vnm vnm vss vss sg13_lv_nmos w=1u l=2u m=3
xnpc vbpc vcn np1 vss sg13_lv_nmos w=1u l=0.5u m=8
xnp np1 vnm vss vss sg13_lv_nmos w=1u l=2u m=8
xnic imon vcn ni1 vss sg13_lv_nmos w=1u l=0.5u  $ imon = pmos replica / 8, flat within the tester's +-0.1 v
xni ni1 vnm vss vss sg13_lv_nmos w=1u l=2u
xnps ps vnm vss vss sg13_lv_nmos w=0.5u l=2u m=3  $ 0.5 ua
xnok y vnm vss vss sg13_lv_nmos w=1u l=2u m=2

* nmos replica: a whole int1 half at 8 ua, since narrower nmos fingers shift vgs by 20 mv
xrnc vgnr vbnc rn1 vss sg13_lv_nmos w=8u l=0.3u
xrni rn1 vgnr rn2 vss sg13_lv_nmos w=8u l=0.5u
xrns rn2 ns vss vss sg13_lv_nmos w=8u l=0.5u  $ one 8u device, as the inverter's starve: a 6u + 2u split set vgnr 6 % strong
xrnr vbnc vgnr vss rppd w=0.5u l=53u  $ ~28 kohm: vbnc = vgnr + 0.22 v leaves the input ~0.2 v of vds
xmns ns vp vdd vdd sg13_lv_pmos w=1u l=2u m=15  $ 0.5 ua
* two 0.5u/0.5u devices in series halve the diode's current at the density of one: a single 0.5u/1u
* diode sits 36 mv lower, since the longer channel has the lower threshold
xdns ns ns nsm vss sg13_lv_nmos w=0.5u l=0.5u  $ the starving devices' gate, corners within 20 mv
xdns2 nsm ns vss vss sg13_lv_nmos w=0.5u l=0.5u
xmnl vbns vp vdd vdd sg13_lv_pmos w=1u l=2u m=15  $ own diode for the line: the replica settles before the line's cap is charged
xdnl vbns vbns nlm vss sg13_lv_nmos w=0.5u l=0.5u  $ as xdns
xdnl2 nlm vbns vss vss sg13_lv_nmos w=0.5u l=0.5u

* pmos replica: one 8u finger of each int1 pmos at 2.67 ua
xrpc vgpr vbpc rp1 vdd sg13_lv_pmos w=8u l=0.3u
xrpi rp1 vgpr rp2 vdd sg13_lv_pmos w=8u l=0.5u
xrps rp2 ps vdd vdd sg13_lv_pmos w=8u l=0.5u
xrpr vgpr vbpc vss rppd w=0.5u l=160u  $ ~83 kohm: vbpc = vgpr - 0.22 v
xdps ps ps vdd vdd sg13_lv_pmos w=0.5u l=0.5u  $ 1 ua/um: the starving devices saturate at 3 iq
xnpl vbps vnm vss vss sg13_lv_nmos w=0.5u l=2u m=3  $ own diode for the line, as on vbns
xdpl vbps vbps vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* bias_ok
xpok y vbps vdd vdd sg13_lv_pmos w=1.5u l=0.5u  $ 1.5 ua once vbps is down, against 0.67 ua
xok1 y x vss vss sg13_lv_nmos w=0.3u l=0.13u
xok2 y enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xok3 yb y vss vss sg13_lv_nmos w=0.3u l=0.13u
xok4 yb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xok5 bias_ok yb vss vss sg13_lv_nmos w=0.3u l=0.13u
xok6 bias_ok yb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* power-down
xoff1 vp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xoff2 vq enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff3 vcn enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff10 vnm enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff4 vbns enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff5 vgnr enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff6 vbnc enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff7 vbps en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xoff8 vgpr en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xoff9 vbpc en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* decoupling
xcns vbns vss cap_cmim w=36u l=36u  $ 2 pf
xcps vbps vdd cap_cmim w=36u l=36u  $ 2 pf
xcnr vgnr vss cap_cmim w=26u l=26u  $ 1 pf
xcpr vgpr vdd cap_cmim w=26u l=26u  $ 1 pf
xcnc vbnc vss cap_cmim w=36u l=36u  $ 2 pf: the cascode gates see the output steps through cgd
xcpc vbpc vdd cap_cmim w=45u l=45u  $ 3 pf: the cascode gates see the output steps through cgd

* wire and plate loads
xw1 vgnr vss cparasitic c=30f  $ assumed: 200 um route to int1 and int2, plus top-plate fringe
xw2 vgpr vss cparasitic c=30f  $ assumed: as vgnr
xw3 vbns vss cparasitic c=30f  $ assumed: as vgnr
xw4 vbps vss cparasitic c=30f  $ assumed: as vgnr
xw5 vbnc vss cparasitic c=30f  $ assumed: as vgnr
xw6 vbpc vss cparasitic c=30f  $ assumed: as vgnr
xw7 vp vss cparasitic c=20f  $ assumed: gate wiring across the mirror array
.ends
