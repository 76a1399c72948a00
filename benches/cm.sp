common-mode loops of both integrators: 100 mv of common mode put on all four integrating caps in one step
vdd vdd 0 {vdd}
vss vss 0 0
* vrefp tied to the supply, as vdd is: a resistive pin stalled ngspice ('timestep too small' at node
* vrefp) when the dac switches opened
vrefp vrefp 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 {trim0*vdd}
vt1 trim1 0 {trim1*vdd}
vt2 trim2 0 {trim2*vdd}
vt3 trim3 0 {trim3*vdd}
vimon imon 0 {vdd/2}
xbias en trim0 trim1 trim2 trim3 imon bias_ok vgnr vgpr vbns vbps vbnc vbpc vdd vss bias
xvcm en vcm vdd vss vcm

* clk starts low, so the operating point has the sampling caps' bottom plates on the virtual grounds
vclk clk_s 0 pulse(0 {vdd} 97.6562n 0.3n 0.3n 97.3562n 195.3125n)
rclk clk_s clk 100
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic vdd vss clkgen

* zero input; the comparator's input alternates each cycle, so v does too
rup vinp vcm 1k
run vinn vcm 1k
vcp cp_s 0 pulse({vdd/2-0.01} {vdd/2+0.01} 0 0.3n 0.3n 195.0125n 390.625n)
vcn cn_s 0 pulse({vdd/2+0.01} {vdd/2-0.01} 0 0.3n 0.3n 195.0125n 390.625n)
rcp cp_s cp 10k
rcn cn_s cn 10k
ccp cp 0 0.6p
ccn cn 0 0.6p
xcmp cp cn phic phi2d rstb v vb valid dacp dacpb dacn dacnb vdd vss comparator

* reset released after the operating point and five cycles
vrst rst_s 0 pwl(0 {vdd} 0.9u {vdd} 0.9003u 0)
vrstb rstb_s 0 pwl(0 0 0.9u 0 0.9003u {vdd})
rrst rst_s rst 100
rrstb rstb_s rstb 100

* charge step into the four virtual grounds late in phi2 of cycle 10: -0.24 pc a side on ci1 and -25 fc
* on ci2 raise each integrator's output common mode by 100 mv; the inverters hold their virtual grounds,
* so all of it lands on the integrating caps
vkick kick 0 pwl(0 {vdd} 2.02u {vdd} 2.021u 0)
ck1p kick xint1.vgp {0.24p/vdd}
ck1n kick xint1.vgn {0.24p/vdd}
ck2p kick xint2.vgp {25f/vdd}
ck2n kick xint2.vgn {25f/vdd}

xint1 vinp vinn vrefp x1p x1n dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int1
xint2 x1p x1n x2p x2n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int2
xsum x1p x1n x2p x2n vinp vinn sp sn phi1 phi1b phi2 phi2b vcm vdd vss summer
csp sp 0 20f
csn sn 0 20f

.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5
.control
set num_threads=1
* operating point: gmin and source stepping, then a 10 us pseudo-transient in 10 ns steps (the default
* 100 ns steps failed at ss_cold)
optran 1 1 1 10n 10u 0
save v(x1p) v(x1n) v(x2p) v(x2n) v(vdd)
tran 1n 10.2u
let cm1 = (v(x1p) + v(x1n))/2 - v(vdd)/2
let cm2 = (v(x2p) + v(x2n))/2 - v(vdd)/2
let err1 = vector(40)
let err2 = vector(40)
let n = 0
while n < 40
  let t = 2.0488e-6 + n*195.3125e-9
  meas tran e1 find cm1 at=$&t
  meas tran e2 find cm2 at=$&t
  let err1[n] = e1
  let err2[n] = e2
  let n = n + 1
end
* cycles until the common mode stays within 5 mv of vdd/2; 999 if it never does in the run
let cm1_settle_cycles = 0
let cm2_settle_cycles = 0
let n = 39
let found1 = 0
let found2 = 0
while n >= 0
  if found1 = 0
    if abs(err1[n]) > 5e-3
      let found1 = 1
      let cm1_settle_cycles = n + 1
    end
  end
  if found2 = 0
    if abs(err2[n]) > 5e-3
      let found2 = 1
      let cm2_settle_cycles = n + 1
    end
  end
  let n = n - 1
end
if abs(err1[39]) > 5e-3
  let cm1_settle_cycles = 999
end
if abs(err2[39]) > 5e-3
  let cm2_settle_cycles = 999
end
* loop gain per cycle, averaged over cycles 1 to 10
let cm1_loop_gain = 1 - (abs(err1[10])/abs(err1[1]))^(1/9)
let cm2_loop_gain = 1 - (abs(err2[10])/abs(err2[1]))^(1/9)
echo "common mode, int1, each cycle (v): $&err1"
echo "common mode, int2, each cycle (v): $&err2"
print cm1_settle_cycles cm1_loop_gain cm2_settle_cycles cm2_loop_gain
.endc
.end
