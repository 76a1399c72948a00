whole modulator at a dc input, from en rising at t = 0 on a steady supply
.include $ROOT/circuits/watdsm.sp
.include $ROOT/circuits/ctrl.sp
* the logic by its name in the run folder, where the bench copies it: ngspice lowercases the model line,
* so a path with capitals would not be found
.model dsm_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["dsm_ctrl.vvp"])

vdd vdd 0 {vdd}
vss vss 0 0
* vrefp tied to the supply, as vdd is: a resistive pin stalled ngspice ('timestep too small' at node
* vrefp) when the dac switches opened
vrefp vrefp 0 {vdd}

* input at uin of full scale (vrefp - vss, differential peak) about vdd/2, through 1 kohm each
vinp vinp_s 0 {vdd/2 + uin*vdd/2}
vinn vinn_s 0 {vdd/2 - uin*vdd/2}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

vclk clk_s 0 pulse(0 {vdd} 20n 0.3n 0.3n 97.3562n 195.3125n)
rclk clk_s clk 100
ven en_s 0 pwl(0 0 1n {vdd})
ren en_s en 1k
vt0 trim0 0 {trim0*vdd}
vt1 trim1 0 {trim1*vdd}
vt2 trim2 0 {trim2*vdd}
vt3 trim3 0 {trim3*vdd}
vimon imon 0 {vdd/2}

xdut vinp vinn vrefp clk en trim0 trim1 trim2 trim3 imon dout ready vdd vss watdsm
xld1 dout vss cparasitic c=50f
xld2 ready vss cparasitic c=50f

* rshunt: 1 tohm from every node to ground, far below any leakage that matters here, gives the
* powered-down operating point (en low at t = 0) a defined value on its floating nodes
* reltol 1e-3 with chgtol 1e-15: the tighter charge tolerance keeps the steps short on the small
* switching nodes, where runs at reltol 1e-3 alone stopped on 'timestep too small' as phi1 rose, and
* takes about 35 minutes a run in place of about 50 at reltol 1e-4 (doc/notes/sim-dcmean-stall.md)
.option method=gear reltol=1e-3 chgtol=1e-15 rshunt=1e12
.control
set num_threads=1
* operating point: gmin and source stepping, then a 10 us pseudo-transient in 10 ns steps
optran 1 1 1 10n 10u 0
save v(clk) v(dout) v(ready) i(vdd) i(vrefp) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.int_rst) v(xdut.bias_ok)
tran 2n 38.6u
wrdata dcmean.txt v(clk) v(dout) v(ready) i(vdd) i(vrefp)
wrdata states.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.int_rst) v(xdut.bias_ok)
.endc
.end
