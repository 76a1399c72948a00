second integrator, inverter loops broken at their inputs, static phases
.param p1=1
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

* phases held in the phi1 (p1 = 1) or phi2 (p1 = 0) configuration; v = +1 in phi2
vp1 phi1 0 {p1*vdd}
vp1b phi1b 0 {(1-p1)*vdd}
vp2 phi2 0 {(1-p1)*vdd}
vp2b phi2b 0 {p1*vdd}
vdp dacp 0 {(1-p1)*vdd}
vdpb dacpb 0 {p1*vdd}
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

* the inverters' vcm port is the common-mode loop's output vcf, as in the integrator; the integrator as
* int2 builds it, with ac sources between its virtual grounds and the inverters
xnet x1p x1n x2p x2n phi1 phi1b phi1 phi1b phi2 phi2b phi2 phi2b
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss vgp vgn vcf int2_net
vbrp gip vgp dc 0 ac 1
vbrn gin vgn dc 0 ac -1
xip gip x2p vgnr vgpr vcf vbns vbps vbnc vbpc phi2 phi2b phi1 phi1b rst rstb vdd vss inv2
xin gin x2n vgnr vgpr vcf vbns vbps vbnc vbpc phi2 phi2b phi1 phi1b rst rstb vdd vss inv2

* load: the summer
xsum x1p x1n x2p x2n vinp vinn sp sn phi1 phi1b phi2 phi2b vcms vdd vss summer

* dc paths for the floating nodes of an ac operating point; 10 mohm holds them against switch leakage; the gate ones follow the virtual ground, so they carry no ac
* gates follow the virtual ground as the refreshed gate caps do, about vcf (the trip point follows vcf)
efnp fnp 0 vol='v(gip)+v(vgnr)-v(vcf)'
efpp fpp 0 vol='v(gip)+v(vgpr)-v(vcf)'
efnn fnn 0 vol='v(gin)+v(vgnr)-v(vcf)'
efpn fpn 0 vol='v(gin)+v(vgpr)-v(vcf)'
rf1 xip.gn fnp 10meg
rf2 xip.gp fpp 10meg
rf3 xin.gn fnn 10meg
rf4 xin.gp fpn 10meg
rf5 gip x2p 10meg
rf6 gin x2n 10meg
rf7 xnet.bp vcm 10meg
rf8 xnet.bn vcm 10meg
rf9 xnet.tp vcm 10meg
rf10 xnet.tn vcm 10meg
rf11 sp vcm 10meg
rf12 sn vcm 10meg
* the common-mode sense node follows the output common mode, so the common-mode loop closes at dc
efm fm 0 vol='(v(x2p)+v(x2n))/2'
rf17 xnet.m fm 10meg
rf13 xint1.xnet<.>bp vcm1 10meg
rf14 xint1.xnet<.>bn vcm1 10meg
rf15 xint1.xnet<.>tp vcm1 10meg
rf16 xint1.xnet<.>tn vcm1 10meg

.option method=gear reltol=1e-4
.control
set num_threads=1
let pm = vector(4)
let k = 0
foreach phase 1 0
  alterparam p1=$phase
  reset
  ac dec 20 10 10g
  let tp = -v(vgp)/v(gip)
  let tn = -v(vgn)/v(gin)
  let magp = db(tp)
  let magn = db(tn)
  let php = 180/pi*cph(tp)
  let phn = 180/pi*cph(tn)
  * wrap into -180 to 180 degrees: with the smaller inverters the phi1 phase unwraps from +78 degrees at
  * 10 hz and reached 289 degrees (that is -71) at the crossover
  let php = php - 360*floor((php + 180)/360)
  let phn = phn - 360*floor((phn + 180)/360)
  let fr = real(frequency)
  let nf = length(fr)
  * margin at the active crossover: the first downward 0 db crossing. above it a voltage-broken loop
  * shows the ratio of the impedances on either side of the break (capacitive feedthrough, near 0 db and
  * near 0 degrees), not gain; where that plateau stays just above 0 db the active gain never crosses, so
  * the margin is taken where |t| is least above the 10 db point, if that is within 1 db of 0 db. past it,
  * wherever |t| >= 1 the phase must stay as far from -180: the margin is the least of both. -999 if none
  let pm[k] = -999
  let pm[k+1] = -999
  let side = 0
  while side < 2
    if side = 0
      let mg = magp
      let ph = php
    else
      let mg = magn
      let ph = phn
    end
    let i10 = -1
    let i = 0
    while i < nf - 1
      if i10 < 0 and mg[i] >= 10 and mg[i+1] < 10
        let i10 = i + 1
      end
      let i = i + 1
    end
    let ic = -1
    let fx = 0
    if i10 >= 0
      let i = i10
      while i < nf - 1
        if ic < 0 and mg[i] >= 0 and mg[i+1] < 0
          let ic = i + 1
          let fx = mg[i]/(mg[i] - mg[i+1])
        end
        let i = i + 1
      end
      if ic < 0
        let imin = i10
        let i = i10
        while i < nf
          if mg[i] < mg[imin]
            let imin = i
          end
          let i = i + 1
        end
        if mg[imin] < 1
          let ic = imin
        end
      end
    end
    if ic > 0
      let m = 180 + ph[ic-1] + fx*(ph[ic] - ph[ic-1])
      if fx = 0
        let m = 180 + ph[ic]
      end
      let i = ic
      while i < nf
        if mg[i] >= 0 and 180 - abs(ph[i]) < m
          let m = 180 - abs(ph[i])
        end
        let i = i + 1
      end
      let pm[k+side] = m
      let fc = fr[ic]
      let mc = mg[ic]
      echo "phi1 $phase side $&side: margin $&m deg, taken at $&fc hz, |t| $&mc db there"
    else
      echo "phi1 $phase side $&side: no active 0 db crossing found"
    end
    let side = side + 1
  end
  let k = k + 2
end
let pm_deg = vecmin(pm)
print pm
print pm_deg
.endc
.end
