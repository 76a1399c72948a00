first integrator's harder settling step, short: 1 fs from a displaced output, for the model bench
vdd vdd 0 {vdd}
vss vss 0 0
* reference as the settle bench feeds it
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

* clock: two cycles in reset, the 1.7 fs step in cycle 2, the 1 fs step in cycle 3, each low half held 300 ns
* longer. the 1 fs step after a held displaced output read 76.8 ns at ss_cold, against 70.4 ns after a
* normal phase and 79.3 ns in the settle bench
vclk clk_s 0 pwl(0 {vdd} 97.6562n {vdd} 97.9562n 0 195.3125n 0 195.6125n {vdd} 292.9688n {vdd}
+ 293.2688n 0 390.6250n 0 390.9250n {vdd} 488.2812n {vdd} 488.5813n 0 885.9375n 0 886.2375n {vdd}
+ 983.5938n {vdd} 983.8937n 0)
rclk clk_s clk 100
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic vdd vss clkgen

* input: u = -0.7 fs for cycle 2, then 0, changed while the input switches are open
.param fs={vdd}
vup up_s 0 pwl(0 {vdd/2-0.35*fs} 0.7u {vdd/2-0.35*fs} 0.7003u {vdd/2})
vun un_s 0 pwl(0 {vdd/2+0.35*fs} 0.7u {vdd/2+0.35*fs} 0.7003u {vdd/2})
rup up_s vinp 1k
run un_s vinn 1k

* comparator input: v = +1 for both steps
vcp cp_s 0 {vdd/2+0.01}
vcn cn_s 0 {vdd/2-0.01}
rcp cp_s cp 10k
rcn cn_s cn 10k
ccp cp 0 0.6p
ccn cn 0 0.6p
xcmp cp cn phic phi2d rstb v vb valid dacp dacpb dacn dacnb vdd vss comparator

* reset released just after clk rises into cycle 2
vrst rst_s 0 pwl(0 {vdd} 0.392u {vdd} 0.3923u 0)
vrstb rstb_s 0 pwl(0 0 0.392u 0 0.3923u {vdd})
rrst rst_s rst 100
rrstb rstb_s rstb 100

xint1 vinp vinn vrefp x1p x1n dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int1
xint2 x1p x1n x2p x2n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int2
xsum x1p x1n x2p x2n vinp vinn sp sn phi1 phi1b phi2 phi2b vcms vdd vss summer
csp sp 0 20f
csn sn 0 20f

* rshunt: 1 pS from every node gives the nodes behind open switches a dc value, as in the settle bench
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12
.control
set num_threads=1
optran 1 1 1 10n 10u 0
save v(x1p) v(x1n) v(phi2) v(vdd)
* 0.5 ns maximum step, as the settle bench: the 0.1 % tail needs short steps
tran 0.5n 1.38u 0 0.5n
let x1 = v(x1p) - v(x1n)
let phase = v(phi2)/v(vdd)
wrdata step.txt x1 phase
.endc
.end
