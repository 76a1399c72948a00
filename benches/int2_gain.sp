second integrator, inverter dc gain in place, loops closed
.param xo=0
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

* phases held in the phi1 configuration, where int2 drives the summer
vp1 phi1 0 {vdd}
vp1b phi1b 0 0
vp2 phi2 0 0
vp2b phi2b 0 {vdd}
vdp dacp 0 0
vdpb dacpb 0 {vdd}
vdn dacn 0 0
vdnb dacnb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vhi hi 0 {vdd}
rinp vinp vcm 1k
rinn vinn vcm 1k

* the first integrator drives the input, held in reset on its own vdd/2 as a low-impedance source
vcm1 vcm1 0 {vdd/2}
xint1 vinp vinn vrefp x1p x1n dacp dacpb dacn dacnb phi1 phi1b phi1 phi1b phi2 phi2b phi2 phi2b
+ hi vss vgnr vgpr vbns vbps vbnc vbpc vcm1 vdd vss int1

* int2 on a supply of its own, so that its current can be read
vdd2 vdd2 0 {vdd}
xint2 x1p x1n x2p x2n phi1 phi1b phi1 phi1b phi2 phi2b phi2 phi2b
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd2 vss int2

* load: the summer
xsum x1p x1n x2p x2n vinp vinn sp sn phi1 phi1b phi2 phi2b vcms vdd vss summer

* the loops stay closed, so the gain is the ratio of output to virtual ground for a current driven into
* the virtual ground. the nodes that only capacitors hold get 10 mohm dc paths: the virtual ground follows
* its output less xo (the inverter then sits xo from its trip point), the gates follow the virtual ground
* about vcf as the refreshed gate caps do, and the common-mode sense node follows the output common mode.
* the common-mode loop then sets vcf where the inverters' trip point meets vcm
iinp 0 xint2.vgp dc 0 ac 1
iinn 0 xint2.vgn dc 0 ac -1
efop fop 0 vol='v(x2p)-xo'
efon fon 0 vol='v(x2n)+xo'
rf1 xint2.vgp fop 10meg
rf2 xint2.vgn fon 10meg
efnp fnp 0 vol='v(xint2.vgp)+v(vgnr)-v(xint2.vcf)'
efpp fpp 0 vol='v(xint2.vgp)+v(vgpr)-v(xint2.vcf)'
efnn fnn 0 vol='v(xint2.vgn)+v(vgnr)-v(xint2.vcf)'
efpn fpn 0 vol='v(xint2.vgn)+v(vgpr)-v(xint2.vcf)'
rf3 xint2.xip.gn fnp 10meg
rf4 xint2.xip.gp fpp 10meg
rf5 xint2.xin.gn fnn 10meg
rf6 xint2.xin.gp fpn 10meg
efm fm 0 vol='(v(x2p)+v(x2n))/2'
rf7 xint2.xnet.m fm 10meg
rf8 xint2.xnet.bp vcm 10meg
rf9 xint2.xnet.bn vcm 10meg
rf10 xint2.xnet.tp vcm 10meg
rf11 xint2.xnet.tn vcm 10meg
rf12 sp vcm 10meg
rf13 sn vcm 10meg
rf14 xint1.xnet<.>bp vcm1 10meg
rf15 xint1.xnet<.>bn vcm1 10meg
rf16 xint1.xnet<.>tp vcm1 10meg
rf17 xint1.xnet<.>tn vcm1 10meg

* 1 ps shunts for the nodes behind open switches: without them the op at xo = -0.2 found none with int1's schematic
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
let gain = vector(6)
let k = 0
foreach offset 0 0.2 -0.2
  alterparam xo=$offset
  reset
  ac lin 1 100 100
  let gain[k] = db(v(x2p)/v(xint2.vgp))
  let gain[k+1] = db(v(x2n)/v(xint2.vgn))
  let k = k + 2
end
let inv2_gain_db = gain[0]
if gain[1] < inv2_gain_db
  let inv2_gain_db = gain[1]
end
let inv2_gain_hi_db = gain[2]
let k = 3
while k < 6
  if gain[k] < inv2_gain_hi_db
    let inv2_gain_hi_db = gain[k]
  end
  let k = k + 1
end
print gain
print inv2_gain_db inv2_gain_hi_db

* int2's supply current, and where the common-mode loop holds vcf from vcm to put the trip point there
alterparam xo=0
reset
op
let int2_current_ua = -1e6*i(vdd2)
let int2_vcf_mv = 1000*(v(xint2.vcf) - v(vcm))
let inv2_iq_ua = 1e6*abs(@n.xint2.xip.xps.nsg13_lv_pmos[ids])
print int2_current_ua int2_vcf_mv inv2_iq_ua
.endc
.end
