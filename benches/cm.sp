common-mode loops of both integrators: 100 mv of common-mode charge on all four integrating caps, and a constant leak
vdd vdd 0 {vdd}
vss vss 0 0
* reference as a board feeds it: a buffer's output through a 10 ohm isolation resistor, 100 nf ceramic at
* the pin; the package between them is not modelled. a larger rc would not charge in the 10 us
* pseudo-transient that stands in for a failed operating point
vref vref_s 0 {vdd}
rref vref_s vrefp 10
cref vrefp 0 100n
ven en 0 {vdd}
vt0 trim0 0 {trim0*vdd}
vt1 trim1 0 {trim1*vdd}
vt2 trim2 0 {trim2*vdd}
vt3 trim3 0 {trim3*vdd}
vimon imon 0 {vdd/2}
xbias en trim0 trim1 trim2 trim3 imon bias_ok vgnr vgpr vbns vbps vbnc vbpc vdd vss bias
xvcm en rst vcm vcms vdd vss vcm

* two-phase clock from sources, 5.12 mhz: phi2 high from the start of each cycle (so the operating point has
* the sampling caps' bottom plates on the virtual grounds and the dac switches closed), phi1 in the second half;
* 2 ns of non-overlap and 1.5 ns of delay for phi1d and phi2d, as clkgen gives over corners (its own bench
* holds them). this bench judges the common-mode loops, so it leaves out clkgen's and the comparator's 140
* devices and their sub-ns edges
* each phase through 285 ohm, the largest output resistance of clkgen's final stage on its bench (pulling
* high at ss_cold; 166 to 285 ohm over the three corners)
.param tc=195.3125n th={tc/2} tr=0.3n rphase=285
vp2 phi2_s 0 pulse({vdd} 0 {th-2n-tr/2} {tr} {tr} {th+2n-tr} {tc})
vp2b phi2b_s 0 pulse(0 {vdd} {th-2n-tr/2} {tr} {tr} {th+2n-tr} {tc})
vp2d phi2d_s 0 pulse({vdd} 0 {th-0.5n-tr/2} {tr} {tr} {th+2n-tr} {tc})
vp2db phi2db_s 0 pulse(0 {vdd} {th-0.5n-tr/2} {tr} {tr} {th+2n-tr} {tc})
vp1 phi1_s 0 pulse(0 {vdd} {th-tr/2} {tr} {tr} {th-2n-tr} {tc})
vp1b phi1b_s 0 pulse({vdd} 0 {th-tr/2} {tr} {tr} {th-2n-tr} {tc})
vp1d phi1d_s 0 pulse(0 {vdd} {th+1.5n-tr/2} {tr} {tr} {th-2n-tr} {tc})
vp1db phi1db_s 0 pulse({vdd} 0 {th+1.5n-tr/2} {tr} {tr} {th-2n-tr} {tc})
rp2 phi2_s phi2 {rphase}
rp2b phi2b_s phi2b {rphase}
rp2d phi2d_s phi2d {rphase}
rp2db phi2db_s phi2db {rphase}
rp1 phi1_s phi1 {rphase}
rp1b phi1b_s phi1b {rphase}
rp1d phi1d_s phi1d {rphase}
rp1db phi1db_s phi1db {rphase}

* zero input; the decision runs +1, -1, -1, +1 from the first cycle after reset (cycles 0 and 1 mod 4 are
* +1), so x1 steps through -1, 0, +1, 0 and neither integrator ramps; the dac switches close on phi2d as
* the comparator's valid output lets them
rup vinp vcm 1k
run vinn vcm 1k
vsel sel 0 pulse(1 0 {2*tc-10n} 0.1n 0.1n {2*tc-0.2n} {4*tc})
* the dac selects come from the comparator's 1u/2u inverters, a quarter of clkgen's final stage, so each
* goes through four times its resistance
bdp dacp_s 0 v = v(phi2d)*v(sel)
bdpb dacpb_s 0 v = {vdd} - v(phi2d)*v(sel)
bdn dacn_s 0 v = v(phi2d)*(1 - v(sel))
bdnb dacnb_s 0 v = {vdd} - v(phi2d)*(1 - v(sel))
rdp dacp_s dacp {4*rphase}
rdpb dacpb_s dacpb {4*rphase}
rdn dacn_s dacn {4*rphase}
rdnb dacnb_s dacnb {4*rphase}

* reset released after the operating point and four and a half cycles
vrst rst_s 0 pwl(0 {vdd} 0.9u {vdd} 0.9003u 0)
vrstb rstb_s 0 pwl(0 0 0.9u 0 0.9003u {vdd})
rrst rst_s rst 100
rrstb rstb_s rstb 100

* one run, 100 cycles after reset, for both figures of both integrators:
* - a constant current drawn from each virtual ground for the whole run, 10 na in int1 and 1 na in int2
*   (about 2 fc and 0.2 fc a cycle, the order of a switch's residual injection or a junction leak)
* - on top of it, common-mode charge drawn from the four virtual grounds in phi1 of cycle 5, the first
*   after reset, 10 ns long: 0.24 pc a side on ci1 (2.4 pf) and 25 fc on ci2 (0.25 pf) raise each
*   integrator's output common mode by 100 mv. the inverters hold their virtual grounds, so all of it lands
*   on the integrating caps: charge on the capacitors, not a step on the outputs
* the leak runs through the settling, so cm_settle_cycles counts with it (the harder case)
.param tk={5*tc+th+25n}
ik1p xint1.vgp 0 pwl(0 10n {tk} 10n {tk+0.5n} {24u+10n} {tk+10n} {24u+10n} {tk+10.5n} 10n)
ik1n xint1.vgn 0 pwl(0 10n {tk} 10n {tk+0.5n} {24u+10n} {tk+10n} {24u+10n} {tk+10.5n} 10n)
ik2p xint2.vgp 0 pwl(0 1n {tk} 1n {tk+0.5n} {2.5u+1n} {tk+10n} {2.5u+1n} {tk+10.5n} 1n)
ik2n xint2.vgn 0 pwl(0 1n {tk} 1n {tk+0.5n} {2.5u+1n} {tk+10n} {2.5u+1n} {tk+10.5n} 1n)

xint1 vinp vinn vrefp x1p x1n dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int1
xint2 x1p x1n x2p x2n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int2
xsum x1p x1n x2p x2n vinp vinn sp sn phi1 phi1b phi2 phi2b vcms vdd vss summer
csp sp 0 20f
csn sn 0 20f

* trapezoidal, reltol 1e-3 and a 4 ns maximum step (against 2 ns at ff_hot, one run each: kc within
* 0.002, cm_leak_mv within 0.1 mv, 77 s instead of about 100 s); 1 ps shunts hold the nodes
* behind open switches in the ss_cold operating point (1 pa at 1 v, far under the 1 na leak)
.option method=trap reltol=1e-3 rshunt=1e12
.control
set num_threads=1
* operating point: gmin and source stepping, then a 10 us pseudo-transient in 10 ns steps (the default
* 100 ns steps failed at ss_cold)
optran 1 1 1 10n 10u 0
save v(x1p) v(x1n) v(x2p) v(x2n) v(vdd) v(vcm) xint1.vgp xint1.vgn xint2.vgp xint2.vgn
tran 0.5n 20.63u 0 4n
let cm1 = (v(x1p) + v(x1n))/2 - v(vdd)/2
let cm2 = (v(x2p) + v(x2n))/2 - v(vdd)/2
let g1 = (v(xint1.vgp) + v(xint1.vgn))/2 - v(vcm)
let g2 = (v(xint2.vgp) + v(xint2.vgn))/2 - v(vcm)
* samples at the end of phi2 of cycles 6 to 105: sample k is k + 0.55 cycles after the kick and k + 1
* cycles after reset; 999 marks a failed measure
let nk = 100
let err1 = vector(nk)
let err2 = vector(nk)
let q1 = vector(nk)
let q2 = vector(nk)
let t1 = vector(nk)
let t2 = vector(nk)
let bad = 0
let k = 0
while k < nk
  let t = (6 + k)*195.3125e-9 + 94.66e-9
  let e1 = 999
  let e2 = 999
  let s1 = 999
  let s2 = 999
  meas tran e1 find cm1 at=$&t
  meas tran e2 find cm2 at=$&t
  meas tran s1 find g1 at=$&t
  meas tran s2 find g2 at=$&t
  if abs(e1) > 900 or abs(e2) > 900 or abs(s1) > 900 or abs(s2) > 900
    let bad = 1
  end
  let err1[k] = e1
  let err2[k] = e2
  let t1[k] = s1
  let t2[k] = s2
  let q1[k] = e1 - s1
  let q2[k] = e2 - s2
  let k = k + 1
end
echo "output common mode - vdd/2, int1, each cycle (v): $&err1"
echo "virtual ground common mode - vcm, int1 (v): $&t1"
echo "output common mode - vdd/2, int2, each cycle (v): $&err2"
echo "virtual ground common mode - vcm, int2 (v): $&t2"
* cm_settle_cycles: cycles after the kick until the output common mode stays within 5 mv of vdd/2 (to the
* end of the run); 999 if it never does
let cm1_settle_cycles = 0
let cm2_settle_cycles = 0
let k = 0
while k < nk
  if abs(err1[k]) > 5e-3
    let cm1_settle_cycles = k + 1
  end
  if abs(err2[k]) > 5e-3
    let cm2_settle_cycles = k + 1
  end
  let k = k + 1
end
if cm1_settle_cycles > nk - 10
  let cm1_settle_cycles = 999
end
if cm2_settle_cycles > nk - 10
  let cm2_settle_cycles = 999
end
* kc: share of the output error removed a cycle over the first two cycles after the kick
let cm1_kc = 1 - sqrt(abs(err1[2]/err1[0]))
let cm2_kc = 1 - sqrt(abs(err2[2]/err2[0]))
* kq: measured, the charge that ccm moves a cycle per volt of virtual-ground common mode, as a share of ci:
* least squares of q[k+1] - q[k] = kq t[k] + d over cycles 6 to 60 (d takes the leak and the injection);
* q is the common mode across ci, t the virtual grounds' common mode from vcm
let ka = 6
let kb = 60
let dq1 = q1[ka+1,kb+1] - q1[ka,kb]
let dq2 = q2[ka+1,kb+1] - q2[ka,kb]
let x1 = t1[ka,kb]
let x2 = t2[ka,kb]
let cm1_kq = mean((x1 - mean(x1))*(dq1 - mean(dq1)))/mean((x1 - mean(x1))^2)
let cm2_kq = mean((x2 - mean(x2))*(dq2 - mean(dq2)))/mean((x2 - mean(x2))^2)
* cm_leak_mv: largest output common-mode error from cycle 24 after reset to the end (cycle 100)
let cm1_leak_mv = 1e3*vecmax(abs(err1[23,nk-1]))
let cm2_leak_mv = 1e3*vecmax(abs(err2[23,nk-1]))
if bad > 0
  let cm1_settle_cycles = 999
  let cm2_settle_cycles = 999
  let cm1_leak_mv = 999
  let cm2_leak_mv = 999
  let cm1_kc = 999
  let cm2_kc = 999
end
print cm1_settle_cycles cm1_kc cm1_kq cm1_leak_mv
print cm2_settle_cycles cm2_kc cm2_kq cm2_leak_mv
.endc
.end
