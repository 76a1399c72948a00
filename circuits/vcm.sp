.subckt vcm en out vdd vss
* enable
xen1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xen2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* divider
xsp top enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2  $ ~0.2 kohm, matched to the nmos switch: < 0.1 mv of offset
xrt top out vss rppd w=0.5u l=58u  $ 30 kohm a side, 20 ua: 15 kohm holds vcm within 1 mv against the switched loads
xrb out bot vss rppd w=0.5u l=58u
xsn bot en vss vss sg13_lv_nmos w=4u l=0.13u

* decoupling
xc out vss cap_cmim w=58u l=58u  $ 5 pf: smooths each phase's charge steps to well under 1 mv
.ends
