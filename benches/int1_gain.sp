first integrator, inverter dc gain in place, loops closed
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

* phases held in the phi1 configuration, where int1 drives int2's sampling caps and the summer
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

xi vinp vinn vrefp x1p x1n dacp dacpb dacn dacnb phi1 phi1b phi1 phi1b phi2 phi2b phi2 phi2b
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int1

* loads: the second integrator, held in reset on its own vdd/2 so that its inverters' imbalance stays off
* vcm, and the summer
vcm2 vcm2 0 {vdd/2}
xint2 x1p x1n x2p x2n phi1 phi1b phi1 phi1b phi2 phi2b phi2 phi2b
+ hi vss vgnr vgpr vbns vbps vbnc vbpc vcm2 vdd vss int2
xsum x1p x1n x2p x2n vinp vinn sp sn phi1 phi1b phi2 phi2b vcms vdd vss summer

* the loops stay closed, so the gain is the ratio of output to virtual ground for a current driven into
* the virtual ground. the nodes that only capacitors hold get 10 mohm dc paths: the virtual ground follows
* its output less xo (the inverter then sits xo from its trip point), the gates follow the virtual ground
* about vcf as the refreshed gate caps do, and the common-mode sense node follows the output common mode.
* at 100 hz the paths carry the gate and sense nodes along and load only the virtual ground, which the
* current drives
iinp 0 xi.vgp dc 0 ac 1
iinn 0 xi.vgn dc 0 ac -1
efop fop 0 vol='v(x1p)-xo'
efon fon 0 vol='v(x1n)+xo'
rf1 xi.vgp fop 10meg
rf2 xi.vgn fon 10meg
efnp fnp 0 vol='v(xi.vgp)+v(vgnr)-v(xi.vcf)'
efpp fpp 0 vol='v(xi.vgp)+v(vgpr)-v(xi.vcf)'
efnn fnn 0 vol='v(xi.vgn)+v(vgnr)-v(xi.vcf)'
efpn fpn 0 vol='v(xi.vgn)+v(vgpr)-v(xi.vcf)'
rf3 xi.xip<.>gn fnp 10meg
rf4 xi.xip<.>gp fpp 10meg
rf5 xi.xin<.>gn fnn 10meg
rf6 xi.xin<.>gp fpn 10meg
efm fm 0 vol='(v(x1p)+v(x1n))/2'
rf7 xi.xnet<.>m fm 10meg
rf8 xi.xnet<.>bp vcm 10meg
rf9 xi.xnet<.>bn vcm 10meg
rf10 sp vcm 10meg
rf11 sn vcm 10meg
rf12 xint2.xnet.bp vcm2 10meg
rf13 xint2.xnet.bn vcm2 10meg
rf14 xint2.xnet.tp vcm2 10meg
rf15 xint2.xnet.tn vcm2 10meg

.option method=gear reltol=1e-4
.control
set num_threads=1
let gain = vector(6)
let k = 0
foreach offset 0 0.2 -0.2
  alterparam xo=$offset
  reset
  ac lin 1 100 100
  let gain[k] = db(v(x1p)/v(xi.vgp))
  let gain[k+1] = db(v(x1n)/v(xi.vgn))
  let k = k + 2
end
let inv_gain_db = gain[0]
if gain[1] < inv_gain_db
  let inv_gain_db = gain[1]
end
let inv_gain_hi_db = gain[2]
let k = 3
while k < 6
  if gain[k] < inv_gain_hi_db
    let inv_gain_hi_db = gain[k]
  end
  let k = k + 1
end
print gain
print inv_gain_db inv_gain_hi_db

* trip points: each virtual ground follows its own output at xo = 0
alterparam xo=0
reset
op
let trip_diff_mv = 1000*(v(xi.vgp) - v(xi.vgn))
print trip_diff_mv
.endc
.end
