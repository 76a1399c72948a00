.subckt comparator inp inn phic phi2d dacen q qb valid dacp dacpb dacn dacnb vdd vss

* strongarm latch, reset while phic is low; latn falls when inp is higher
* tail 4u: far below the pair's resistance, so the pair sets the discharge current
xntail tail phic vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* pair 8u/0.35u (wl 2.8 um2): about 3.3 mV of vth sigma for the pair; 140 uA a side at ss_cold, vgs 0.57 V
xnin1 dip inp tail vss sg13_lv_nmos w=8u l=0.35u ng=4
xnin2 din inn tail vss sg13_lv_nmos w=8u l=0.35u ng=4
* nmos latch 2u/0.2u: l above minimum for matching, 8.7 mV vth sigma before the pair's gain
xnlt1 latn latp dip vss sg13_lv_nmos w=2u l=0.2u ng=1
xnlt2 latp latn din vss sg13_lv_nmos w=2u l=0.2u ng=1
* pmos latch 2u/0.2u: as the nmos latch; 0.9 ns decision for 1 mV at ss_cold
xplt1 latn latp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
xplt2 latp latn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
* reset 1u on the outputs, 0.5u on the pair's drains: small loads, and the reset phase lasts 90 ns
xprs1 latn phic vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xprs2 latp phic vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xprs3 dip phic vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xprs4 din phic vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* routing from the latch to its buffer, about 10 um a side
xcw1 latn vss cparasitic c=1f
xcw2 latp vss cparasitic c=1f

* latch output buffers
* 1u/2u inverters: equal loads on both latch outputs whatever q holds, else the sr latch state sets an offset
xpsn setn latn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnsn setn latn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpsp setp latp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnsp setp latp vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* sr latch: setn sets q, setp sets qb
* nor 1u nmos, 2u series pmos: drives the 10 fF pin and a nand3 input
xps1 q setp psq vdd sg13_lv_pmos w=2u l=0.13u ng=1
xps2 psq qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xns1 q setp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xns2 q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xps3 qb setn psqb vdd sg13_lv_pmos w=2u l=0.13u ng=1
xps4 psqb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xns3 qb setn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xns4 qb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* decision valid
* nor 1u/2u series pmos: falls when either latch output has fallen
xpvd1 resolvedn setn pvd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpvd2 pvd setp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnvd1 resolvedn setn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnvd2 resolvedn setp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* two 0.5u/1u inverters and the output one hold valid back until the sr latch has flipped: three gate delays of margin
xpvd3 valid1 resolvedn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnvd3 valid1 resolvedn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpvd4 valid2 valid1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnvd4 valid2 valid1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 1u/2u: drives the 10 fF pin and two nand3 inputs
xpvd6 valid valid2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnvd6 valid valid2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* dac selects, held off by dacen low (integrator reset), so the sampling caps move no charge while the
* virtual grounds are held at vcm
* a nor latch never has q and qb high together, so the two selects exclude each other
* nand4 1u pmos, 2u series nmos: drives the 20 fF pin and the output inverter
xpdp1 dacpb phi2d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdp2 dacpb valid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdp3 dacpb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdp5 dacpb dacen vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xndp1 dacpb phi2d dps1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xndp2 dps1 valid dps2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xndp3 dps2 q dps3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xndp5 dps3 dacen vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 1u/2u: 20 fF pin
xpdp4 dacp dacpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xndp4 dacp dacpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdn1 dacnb phi2d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdn2 dacnb valid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdn3 dacnb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdn5 dacnb dacen vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xndn1 dacnb phi2d dns1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xndn2 dns1 valid dns2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xndn3 dns2 qb dns3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xndn5 dns3 dacen vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpdn4 dacn dacnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xndn4 dacn dacnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator
