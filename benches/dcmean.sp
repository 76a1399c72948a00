whole modulator at a dc input, from en rising at t = 0 on a steady supply
.include $ROOT/circuits/watdsm.sp
.include $ROOT/circuits/ctrl.sp
* the logic by its name in the run folder, where the bench copies it: ngspice lowercases the model line,
* so a path with capitals would not be found
.model dsm_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["dsm_ctrl.vvp"])

vdd vdd 0 {vdd}
vss vss 0 0
* reference as a board feeds it: a buffer's output through a 10 ohm isolation resistor, 100 nf ceramic at
* the pin; the package between them is not modelled. a larger rc would not charge in the 10 us
* pseudo-transient that stands in for a failed operating point
vref vref_s 0 {vref_board}
rref vref_s vrefp 10
cref vrefp 0 100n

* input at uin of full scale (vrefp - vss, differential peak) about vdd/2 + vicm_offset, through 1 kohm each
vinp vinp_s 0 {vdd/2 + vicm_offset + uin*vref_board/2}
vinn vinn_s 0 {vdd/2 + vicm_offset - uin*vref_board/2}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* clock: 1 ns edges in four 0.25 ns pieces, so that each edge puts breakpoints where the switching is
vclk clk_s 0 pwl(0 0 20n 0 20.25n {0.25*vdd} 20.5n {0.5*vdd} 20.75n {0.75*vdd} 21n {vdd}
+ 117.65625n {vdd} 117.90625n {0.75*vdd} 118.15625n {0.5*vdd} 118.40625n {0.25*vdd} 118.65625n 0
+ 215.3125n 0) r=20n
rclk clk_s clk 100
ven en_s 0 pwl(0 0 1n {vdd})
ren en_s en 1k
vt0 trim0 0 {trim0*vdd}
vt1 trim1 0 {trim1*vdd}
vt2 trim2 0 {trim2*vdd}
vt3 trim3 0 {trim3*vdd}
vimon imon 0 {vdd/2}

* breakpoints from 2.5 to 8 ns after each clk rise, where phi1 rises: runs that reached that edge
* with a long step stopped on 'timestep too small' (doc/notes/sim-phi1-breakpoints.md). more breakpoints
* did not lower the rate of such stops, whose cause is in ngspice (doc/notes/sim-nan-retry.md); the
* source drives only its own resistor
vbrk brk 0 pwl(0 0 20n 0 22.5n 1m 23n 0m 23.5n 1m 24n 0m 24.5n 1m 25n 0m
+ 25.5n 1m 26n 0m 26.5n 1m 27n 0m 27.5n 1m 28n 0m 215.3125n 0) r=20n
rbrk brk 0 1k

xdut vinp vinn vrefp clk en trim0 trim1 trim2 trim3 imon dout ready vdd vss watdsm
xld1 dout vss cparasitic c=50f
xld2 ready vss cparasitic c=50f

* rshunt: 1 tohm from every node to ground, far below any leakage that matters here, gives the
* powered-down operating point (en low at t = 0) and nodes behind open switches a defined value;
* xtrtol 7 keeps the truncation-error factor that the logic's xspice devices would lower to 1; klu
* solves each step in less time than the default solver (this deck has no noise analysis, which klu breaks)
.option method=trap reltol=1e-3 rshunt=1e12 xtrtol=7 klu
.control
set num_threads=1
* operating point: gmin and source stepping, then a 10 us pseudo-transient in 10 ns steps
optran 1 1 1 10n 10u 0
save v(clk) v(dout) v(ready) i(vdd) i(vref) v(vrefp) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.int_rst) v(xdut.bias_ok)
* the step is capped at 4 ns on purpose: 0.2 ns is only the output resolution. the run ends about seven
* cycles after the 128th bit at tt, since at ss and 1.14 V the bias comes up late enough to move READY
* three cycles later
tran 0.2n 39.8u 0 4n
wrdata dcmean.txt v(clk) v(dout) v(ready) i(vdd) i(vref) v(vrefp)
wrdata states.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.int_rst) v(xdut.bias_ok)
.endc
.end
