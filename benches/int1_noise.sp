first integrator, inverter noise at the reset operating point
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
xvcm en vcm vdd vss vcm

* phases held in phi2 with the reset on: the only state whose operating point the loop defines
vp1 phi1 0 0
vp1b phi1b 0 {vdd}
vp2 phi2 0 {vdd}
vp2b phi2b 0 0
vdp dacp 0 {vdd}
vdpb dacpb 0 0
vdn dacn 0 0
vdnb dacnb 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0
vhi hi 0 {vdd}
rinp vinp vcm 1k
rinn vinn vcm 1k

* the inverters' vcm port is the common-mode loop's output vcf, as in the integrator; the integrator as
* int1 builds it, with ac sources between its virtual grounds and the inverters
xnet vinp vinn vrefp x1p x1n dacp dacpb dacn dacnb phi1 phi1b phi1 phi1b phi2 phi2b phi2 phi2b
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss vgp vgn vcf int1_net
vbrp gip vgp dc 0 ac 1
vbrn gin vgn dc 0 ac -1
xip gip x1p vgnr vgpr vcf vbns vbps vbnc vbpc phi2 phi2b phi1 phi1b rst rstb vdd vss inv
xin gin x1n vgnr vgpr vcf vbns vbps vbnc vbpc phi2 phi2b phi1 phi1b rst rstb vdd vss inv

* loads: the second integrator, held in reset on its own vdd/2 so that its inverters' imbalance stays off vcm,
* and the summer
vcm2 vcm2 0 {vdd/2}
xint2 x1p x1n x2p x2n phi1 phi1b phi1 phi1b phi2 phi2b phi2 phi2b
+ hi vss vgnr vgpr vbns vbps vbnc vbpc vcm2 vdd vss int2
xsum x1p x1n x2p x2n vinp vinn sp sn phi1 phi1b phi2 phi2b vcm vdd vss summer

* dc paths for the floating nodes of an ac operating point; 10 mohm holds them against switch leakage; the gate ones follow the virtual ground, so they carry no ac
* gates follow the virtual ground as the refreshed gate caps do, about vcf (the trip point follows vcf)
efnp fnp 0 vol='v(gip)+v(vgnr)-v(vcf)'
efpp fpp 0 vol='v(gip)+v(vgpr)-v(vcf)'
efnn fnn 0 vol='v(gin)+v(vgnr)-v(vcf)'
efpn fpn 0 vol='v(gin)+v(vgpr)-v(vcf)'
efop fop 0 vol='v(x1p)'
efon fon 0 vol='v(x1n)'
rf1 xip.gn fnp 10meg
rf2 xip.gp fpp 10meg
rf3 xin.gn fnn 10meg
rf4 xin.gp fpn 10meg
rf5 gip fop 10meg
rf6 gin fon 10meg
rf7 xnet.bp vcm 10meg
rf8 xnet.bn vcm 10meg
rf9 xnet.tp vcm 10meg
rf10 xnet.tn vcm 10meg
rf11 sp vcm 10meg
rf12 sn vcm 10meg
* the common-mode sense node follows the output common mode, so the common-mode loop closes at dc
efm fm 0 vol='(v(x1p)+v(x1n))/2'
rf17 xnet.m fm 10meg
rf13 xint2.xnet.bp vcm2 10meg
rf14 xint2.xnet.bn vcm2 10meg
rf15 xint2.xnet.tp vcm2 10meg
rf16 xint2.xnet.tn vcm2 10meg


* current into the output for its impedance, which refers each device's output noise back to a drain current
iz 0 x1p dc 0 ac 1

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let iq_ua = 1e6*@n.xip.xps.nsg13_lv_pmos[ids]
let gm_n_us = 1e6*@n.xip.xni.nsg13_lv_nmos[gm]
let gm_p_us = 1e6*@n.xip.xpi.nsg13_lv_pmos[gm]
let cgg_n_ff = 1e15*@n.xip.xni.nsg13_lv_nmos[cgg]
let cgg_p_ff = 1e15*@n.xip.xpi.nsg13_lv_pmos[cgg]
print iq_ua gm_n_us gm_p_us cgg_n_ff cgg_p_ff
ac dec 10 100 100meg
wrdata impedance.txt mag(v(x1p))
noise v(x1p) vbrp dec 10 100 100meg 1
setplot noise1
wrdata stack.txt onoise_n.xip.xps.nsg13_lv_pmos onoise_n.xip.xpi.nsg13_lv_pmos onoise_n.xip.xpc.nsg13_lv_pmos
+ onoise_n.xip.xnc.nsg13_lv_nmos onoise_n.xip.xni.nsg13_lv_nmos onoise_n.xip.xns.nsg13_lv_nmos
.endc
.end
