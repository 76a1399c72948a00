first integrator settling on the largest step in use, then on a full-scale step from a displaced output, then the dc sign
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

* clock: two long low halves (cycles 5 and 6) show the end of each step
vclk clk_s 0 pwl(0 {vdd} 97.6562n {vdd} 97.9562n 0 195.3125n 0 195.6125n {vdd} 292.9688n {vdd} 293.2688n 0
+ 390.6250n 0 390.9250n {vdd} 488.2812n {vdd} 488.5813n 0 585.9375n 0 586.2375n {vdd} 683.5938n {vdd}
+ 683.8937n 0 781.2500n 0 781.5500n {vdd} 878.9062n {vdd} 879.2062n 0 976.5625n 0 976.8625n {vdd}
+ 1074.2188n {vdd} 1074.5187n 0 1474.2188n 0 1474.5187n {vdd} 1571.8750n {vdd} 1572.1750n 0 1971.8750n 0
+ 1972.1750n {vdd} 2069.5312n {vdd} 2069.8313n 0 2167.1875n 0 2167.4875n {vdd} 2264.8438n {vdd} 2265.1438n 0)
rclk clk_s clk 100
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic vdd vss clkgen

* input: u = -0.7, then 0, then +0.5 of full scale, each changed while the input switches are open
.param fs={vdd}
vup up_s 0 pwl(0 {vdd/2-0.35*fs} 1.3u {vdd/2-0.35*fs} 1.3003u {vdd/2} 1.8u {vdd/2} 1.8003u {vdd/2+0.25*fs})
vun un_s 0 pwl(0 {vdd/2+0.35*fs} 1.3u {vdd/2+0.35*fs} 1.3003u {vdd/2} 1.8u {vdd/2} 1.8003u {vdd/2-0.25*fs})
rup up_s vinp 1k
run un_s vinn 1k

* comparator input: v = +1 for the two steps, then v = -1
vcp cp_s 0 pwl(0 {vdd/2+0.01} 2u {vdd/2+0.01} 2.0003u {vdd/2-0.01})
vcn cn_s 0 pwl(0 {vdd/2-0.01} 2u {vdd/2-0.01} 2.0003u {vdd/2+0.01})
rcp cp_s cp 10k
rcn cn_s cn 10k
ccp cp 0 0.6p
ccn cn 0 0.6p
xcmp cp cn phic phi2d rstb v vb valid dacp dacpb dacn dacnb vdd vss comparator

* reset released just after clk rises into cycle 5, as the control logic releases it
vrst rst_s 0 pwl(0 {vdd} 0.978u {vdd} 0.9783u 0)
vrstb rstb_s 0 pwl(0 0 0.978u 0 0.9783u {vdd})
rrst rst_s rst 100
rrstb rstb_s rstb 100

xint1 vinp vinn vrefp x1p x1n dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int1
xint2 x1p x1n x2p x2n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int2
xsum x1p x1n x2p x2n vinp vinn sp sn phi1 phi1b phi2 phi2b vcms vdd vss summer
csp sp 0 20f
csn sn 0 20f

* rshunt: 1 pS from every node gives the nodes behind open switches a dc value; at ss, 1.32 V, -40 C the
* operating point failed without it
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12
.control
set num_threads=1
* operating point: gmin and source stepping, then a 10 us pseudo-transient in 10 ns steps (the default
* 100 ns steps failed at ss_cold)
optran 1 1 1 10n 10u 0
save v(x1p) v(x1n) v(phi2) v(vdd) v(dacp) v(dacn)
* 0.5 ns output and maximum step: at tt (circuits of 121dada) t_settle_ns read 46.57, against 46.65 with
* 0.25 ns; longer steps move it (1 ns: 46.19, 2 ns: 44.22): the 0.1 % crossing needs short steps in the tail
tran 0.5n 2.2u 0 0.5n
let x1 = v(x1p) - v(x1n)
let half = v(vdd)/2

meas tran ta when v(phi2)=half rise=6
meas tran xa0 find x1 at=ta
meas tran xa find x1 at=1.47u
let erra = abs(x1 - xa)/abs(xa - xa0)
* a measure that fails leaves the value set before it, and the figure at its failing sentinel
let tsa = 0
meas tran tsa when erra=1e-3 cross=last from=ta to=1.47u
let t_settle_reset_ns = 999
if (tsa > ta)
  let t_settle_reset_ns = (tsa - ta)*1e9
end
let step_fs = (xa - xa0)/(v(vdd)[0]/8)

meas tran tb when v(phi2)=half rise=7
meas tran xb0 find x1 at=tb
meas tran xb find x1 at=1.97u
let errb = abs(x1 - xb)/abs(xb - xb0)
let tsb = 0
meas tran tsb when errb=1e-3 cross=last from=tb to=1.97u
let t_settle_1fs_ns = 999
if (tsb > tb)
  let t_settle_1fs_ns = (tsb - tb)*1e9
end

* the row reads the harder of the two steps
let t_settle_ns = t_settle_reset_ns
if (t_settle_1fs_ns > t_settle_reset_ns)
  let t_settle_ns = t_settle_1fs_ns
end

* dc sign (design review R4): u = +0.5 fs and, from the comparator, v = -1 (dacn selected, dacp not) in the
* integrating phase that starts near 2.07 us; x1 must rise over it
let xc = -9
let dpc = 9
let dnc = -9
meas tran xc find x1 at=2.16u
meas tran dpc find v(dacp) at=2.12u
meas tran dnc find v(dacn) at=2.12u
let sign_ok = 0
if (xc > xb) & (dnc > v(vdd)[0]/2) & (dpc < v(vdd)[0]/2)
  let sign_ok = 1
end
print t_settle_ns t_settle_reset_ns t_settle_1fs_ns step_fs sign_ok
.endc
.end
