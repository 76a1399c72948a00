first integrator, each inverter stack's noise at the reset operating point, in place
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 {trim0*vdd}
vt1 trim1 0 {trim1*vdd}
vt2 trim2 0 {trim2*vdd}
vt3 trim3 0 {trim3*vdd}
vimon imon 0 {vdd/2}
xbias en trim0 trim1 trim2 trim3 imon bias_ok vgnr vgpr vbns vbps vbnc vbpc vdd vss bias
xvcm en rst vcm vcms vdd vss vcm

* phi2 with the reset on: each inverter's input held at vcm and its output tied to its virtual ground, the
* only state whose operating point the loop defines
vp1 phi1 0 0
vp1b phi1b 0 {vdd}
vp2 phi2 0 {vdd}
vp2b phi2b 0 0
vdp dacp 0 0
vdpb dacpb 0 {vdd}
vdn dacn 0 0
vdnb dacnb 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0
vhi hi 0 {vdd}
rinp vinp vcm 1k
rinn vinn vcm 1k

xi vinp vinn vrefp x1p x1n dacp dacpb dacn dacnb phi1 phi1b phi1 phi1b phi2 phi2b phi2 phi2b
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int1

* loads: the second integrator, held in reset on its own vdd/2 so that its inverters' imbalance stays off
* vcm, and the summer
vcm2 vcm2 0 {vdd/2}
xint2 x1p x1n x2p x2n phi1 phi1b phi1 phi1b phi2 phi2b phi2 phi2b
+ hi vss vgnr vgpr vbns vbps vbnc vbpc vcm2 vdd vss int2
xsum x1p x1n x2p x2n vinp vinn sp sn phi1 phi1b phi2 phi2b vcms vdd vss summer

* nodes that only capacitors hold in this state
rf1 xi.xnet<.>bp vcm 10meg
rf2 xi.xnet<.>bn vcm 10meg
rf3 sp vcm 10meg
rf4 sn vcm 10meg
rf5 xint2.xnet.bp vcm2 10meg
rf6 xint2.xnet.bn vcm2 10meg
rf7 xint2.xnet.tp vcm2 10meg
rf8 xint2.xnet.tn vcm2 10meg

* current into the output for its impedance, which turns each device's output noise back into a drain current
iz 0 x1p dc 0 ac 1

.option method=gear reltol=1e-4
.control
set num_threads=1
op
* stack: the bench writes the device lines here
ac dec 10 100 100meg
wrdata impedance.txt mag(v(x1p))
noise v(x1p) iz dec 10 100 100meg 1
setplot noise1
* noise: the bench writes the device lines here
.endc
