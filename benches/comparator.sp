comparator bench: decision time, sign, kickback and power on floating 0.6 pF inputs

.param tclk=195.3125n
.param tfire=120n
.param vcm={vdd/2}

vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* clocks: 200 ohm and 0.3 ns edges, about a clkgen output driver
* phic rises at tfire + k tclk; phi2d rises 4 ns later and falls 4 ns before phic does
vphic phicsrc 0 pulse(0 {vdd} {tfire} 0.3n 0.3n {tclk/2-0.3n} {tclk})
vphi2d phi2dsrc 0 pulse(0 {vdd} {tfire+4n} 0.3n 0.3n {tclk/2-8.3n} {tclk})
rphic phicsrc phic 200
rphi2d phi2dsrc phi2d 200

* summer stand-in: two 0.6 pF mim nodes, charged through 1 kohm and a tgate while phic is low,
* floating from 3 ns before phic rises; the 4u/8u tgate still settles 0.6 pF in the 90 ns at ss_cold, vgs 0.57 V
vtrk trk 0 pulse({vdd} 0 {tfire-3n} 0.3n 0.3n {tclk/2+5.7n} {tclk})
vtrkb trkb 0 pulse(0 {vdd} {tfire-3n} 0.3n 0.3n {tclk/2+5.7n} {tclk})
* differential input per decision k: -20 mV, +1 mV, -1 mV, +50 uV, -50 uV
vsp srcp 0 pwl(0 {vcm-10m}
+ {tfire+0.5*tclk+10n} {vcm-10m} {tfire+0.5*tclk+10.3n} {vcm+0.5m}
+ {tfire+1.5*tclk+10n} {vcm+0.5m} {tfire+1.5*tclk+10.3n} {vcm-0.5m}
+ {tfire+2.5*tclk+10n} {vcm-0.5m} {tfire+2.5*tclk+10.3n} {vcm+25u}
+ {tfire+3.5*tclk+10n} {vcm+25u} {tfire+3.5*tclk+10.3n} {vcm-25u}
+ {tfire+4.5*tclk+10n} {vcm-25u} {tfire+4.5*tclk+10.3n} {vcm+10m})
vsn srcn 0 pwl(0 {vcm+10m}
+ {tfire+0.5*tclk+10n} {vcm+10m} {tfire+0.5*tclk+10.3n} {vcm-0.5m}
+ {tfire+1.5*tclk+10n} {vcm-0.5m} {tfire+1.5*tclk+10.3n} {vcm+0.5m}
+ {tfire+2.5*tclk+10n} {vcm+0.5m} {tfire+2.5*tclk+10.3n} {vcm-25u}
+ {tfire+3.5*tclk+10n} {vcm-25u} {tfire+3.5*tclk+10.3n} {vcm+25u}
+ {tfire+4.5*tclk+10n} {vcm+25u} {tfire+4.5*tclk+10.3n} {vcm-10m})
rsp srcp sump 1k
rsn srcn sumn 1k
xtpn sump trk inp vss sg13_lv_nmos w=4u l=0.13u ng=1
xtpp sump trkb inp vddb sg13_lv_pmos w=8u l=0.13u ng=1
xtnn sumn trk inn vss sg13_lv_nmos w=4u l=0.13u ng=1
xtnp sumn trkb inn vddb sg13_lv_pmos w=8u l=0.13u ng=1
xcsp inp vss cap_cmim w=20u l=20u
xcsn inn vss cap_cmim w=20u l=20u

xdut inp inn phic phi2d vddc q qb valid dacp dacpb dacn dacnb vddc vss comparator

* loads: q, qb and valid about 10 fF of logic input and wire; each dac select about 20 fF of switch gates
xlq q vss cparasitic c=10f
xlqb qb vss cparasitic c=10f
xlv valid vss cparasitic c=10f
xldp dacp vss cparasitic c=20f
xldpb dacpb vss cparasitic c=20f
xldn dacn vss cparasitic c=20f
xldnb dacnb vss cparasitic c=20f

* the sr latch starts holding q = 0
.ic v(q)=0 v(qb)={vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vddc) i(vddc) v(phic) v(phi2d) v(inp) v(inn) v(q) v(qb) v(valid) v(dacp) v(dacn) v(dacpb) v(dacnb)
* 10 ps maximum step: at tt (121dada) t_decide_ns and cmp_p_uw read 0.5684 and 1.5703, against 0.5690 and
* 1.5712 with 5 ps; 50 ps moved them to 0.5593 and 1.5589
tran 10p 1u 0 10p
let vdiff = v(inp)-v(inn)

let vsup = v(vddc)[0]
let mid = 0.5*vsup
let tclk = 195.3125e-9
let tfire = 120e-9

* decision k fires at phic's k-th rise after tfire
let tdecide = 0
let sign = 1
let kick = 0
let kickdiff = 0
let kickreset = 0
let vinmv = 0
foreach k 1 2 3 4
  let tstart = tfire + ($k - 0.5)*tclk
  let tph = -1
  meas tran tph when v(phic)=$&mid rise=1 td=$&tstart
  let tend = tph + 50e-9
  let before = tph - 1e-9
  let vp0 = 0
  let vn0 = 0
  meas tran vp0 find v(inp) at=$&before
  meas tran vn0 find v(inn) at=$&before
  let vin = (vp0 - vn0)*1e3
  let qup = 1
  let qbdown = 1
  let qend = 0
  meas tran qend find v(q) at=$&tend
  if $k = 1 or $k = 3
    meas tran qup when v(q)=$&mid rise=1 td=$&tph
    meas tran qbdown when v(qb)=$&mid fall=1 td=$&tph
    if qend < mid
      let sign = 0
    end
  else
    meas tran qup when v(qb)=$&mid rise=1 td=$&tph
    meas tran qbdown when v(q)=$&mid fall=1 td=$&tph
    if qend > mid
      let sign = 0
    end
  end
  let td = (max(qup, qbdown) - tph)*1e9
  if tph < 0
    let td = 999
    let sign = 0
  end
  echo "decision $k: input $&vin mV, q settled $&td ns after phic"
  if $k < 3
    if td > tdecide
      let tdecide = td
    end
    if abs(vin) > vinmv
      let vinmv = abs(vin)
    end
    let kstart = tph - 0.5e-9
    let kend = tph + 20e-9
    let pmax = 9
    let pmin = -9
    let nmax = 9
    let nmin = -9
    let dmax = 9
    let dmin = -9
    meas tran pmax max v(inp) from=$&kstart to=$&kend
    meas tran pmin min v(inp) from=$&kstart to=$&kend
    meas tran nmax max v(inn) from=$&kstart to=$&kend
    meas tran nmin min v(inn) from=$&kstart to=$&kend
    meas tran dmax max vdiff from=$&kstart to=$&kend
    meas tran dmin min vdiff from=$&kstart to=$&kend
    let kk = 1e3*max(max(abs(pmax - vp0), abs(pmin - vp0)), max(abs(nmax - vn0), abs(nmin - vn0)))
    let kd = 1e3*max(abs(dmax - (vp0 - vn0)), abs(dmin - (vp0 - vn0)))
    let tfall = -1
    meas tran tfall when v(phic)=$&mid fall=1 td=$&tph
    let rbefore = tfall - 0.5e-9
    let rafter = tfall + 2.5e-9
    let rd0 = 9
    let rd1 = -9
    meas tran rd0 find vdiff at=$&rbefore
    meas tran rd1 find vdiff at=$&rafter
    let kr = 1e3*abs(rd1 - rd0)
    if kr > kickreset
      let kickreset = kr
    end
    if kk > kick
      let kick = kk
    end
    if kd > kickdiff
      let kickdiff = kd
    end
  end
end

* dac selects: the right one high in phi2d, never both, never the wrong one on a slow decision
let dacprod = v(dacp)*v(dacn)
let both = sqrt(vecmax(dacprod))
let t1 = tfire + tclk + 50e-9
let t2 = tfire + 2*tclk + 50e-9
let dp1 = 0
let dn1 = 0
let dp2 = 0
let dn2 = 0
meas tran dp1 find v(dacp) at=$&t1
meas tran dn1 find v(dacn) at=$&t1
meas tran dp2 find v(dacp) at=$&t2
meas tran dn2 find v(dacn) at=$&t2
let dacok = 1
if (dp1 < mid) or (dn1 > mid) or (dp2 > mid) or (dn2 < mid)
  let dacok = 0
end
let w3s = tfire + 3*tclk - 1e-9
let w3e = tfire + 3.5*tclk
let w4s = tfire + 4*tclk - 1e-9
let w4e = tfire + 4.5*tclk
let wrong3 = 9
let wrong4 = 9
meas tran wrong3 max v(dacn) from=$&w3s to=$&w3e
meas tran wrong4 max v(dacp) from=$&w4s to=$&w4e
let wrong = max(wrong3, wrong4)

let pstart = tfire + 0.5*tclk
let pend = tfire + 2.5*tclk
let iav = 1
meas tran iav avg i(vddc) from=$&pstart to=$&pend
let power = -iav*vsup*1e6
if iav > 0
  let power = 999
end

echo "t_decide_ns = $&tdecide"
echo "sign_ok = $&sign"
echo "kickback_mv = $&kick"
echo "kickback_diff_mv = $&kickdiff"
echo "kickback_reset_diff_mv = $&kickreset"
echo "vin_mv = $&vinmv"
echo "dac_ok = $&dacok"
echo "dac_both_v = $&both"
echo "dac_wrong_v = $&wrong"
echo "cmp_p_uw = $&power"
.endc
.end
