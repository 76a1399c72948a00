ctrl: reset sequence, bitstream register and enable of the control logic

.include $ROOT/circuits/ctrl.sp
* the logic by a path relative to the run folder (build/signoff/CONFIG/spec/ctrl/CORNER), all in lower case:
* ngspice lowercases the model line, so a path with capitals would not be found
.model dsm_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["../../../../../../build/rtl/dsm_ctrl.vvp"] delay=0.25n)

.param tclk=195.3125n

vsup vdd 0 {vdd}
vgnd vss 0 0

* clk rises at 3/4 t + k t, so bias_ok lands mid-cycle
vclk clk_s 0 pulse(0 {vdd} {0.75*tclk-0.15n} 0.3n 0.3n {tclk/2-0.3n} {tclk})
rclk clk_s clk 1k

ven en_s 0 pwl(0 0 0.5u 0 0.5003u {vdd} 38.15u {vdd} 38.1503u 0)
ren en_s en 1k

* bias_ok from an inverter-like source, about 10 kOhm
vbias bias_s 0 pwl(0 0 2u 0 2.001u {vdd})
rbias bias_s bias_ok 10k

* held decision, 3 ns after clk falls, pattern 1110100 repeated
vv v_s 0 pwl(0 0 0.3n {vdd} {tclk} {vdd} {tclk+0.3n} {vdd} {2*tclk} {vdd} {2*tclk+0.3n} {vdd}
+ {3*tclk} {vdd} {3*tclk+0.3n} 0 {4*tclk} 0 {4*tclk+0.3n} {vdd} {5*tclk} {vdd} {5*tclk+0.3n} 0
+ {6*tclk} 0 {6*tclk+0.3n} 0 {7*tclk} 0) r=0 td={1.25*tclk+3n-0.15n}
rv v_s v 1k

xctrl clk en bias_ok v dout ready int_rst int_rstb vdd vss ctrl

* loads
xldout dout vss cparasitic c=50f
xlready ready vss cparasitic c=50f
* 50f: microcontroller input pin and routing, estimate
xlrst int_rst vss cparasitic c=200f
xlrstb int_rstb vss cparasitic c=200f
* 200f: reset switch gates of both integrators and wire, estimate

.control
set num_threads=1
save v(vdd) v(clk) v(en) v(bias_ok) v(v) v(dout) v(ready) v(int_rst) v(int_rstb) i(vsup)
* output on a quarter-period grid (linearize below); maximum step a quarter period: at tt (121dada) every
* figure read as with 10 ns but edge_max_ns, 0.2223 against 0.2197; a whole period gave the same as 48.8 ns
tran 48.828125n 40u 0 48.828125n
set tran_plot = $curplot

let tclk = 195.3125e-9
let vsup = 0
meas tran vsup find v(vdd) at=20u
let vh = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* reset release and ready, counted in clk rises
let tclk0 = -1
let tbias = -1
let trst = -1
let tready = -1
meas tran tclk0 when v(clk)=$&vh rise=1
meas tran tbias when v(bias_ok)=$&vh rise=1
meas tran trst when v(int_rst)=$&vh fall=1
meas tran tready when v(ready)=$&vh rise=1
let rst_release_cycles = -999
let ready_cycles = -999
if (tclk0 gt 0) & (tbias gt tclk0) & (trst gt tbias)
  let rst_release_cycles = floor((trst - tclk0)/tclk) - floor((tbias - tclk0)/tclk)
end
if (trst gt 0) & (tready gt trst)
  let ready_cycles = floor((tready - tclk0)/tclk) - floor((trst - tclk0)/tclk)
end

* dout against v, on a quarter-period grid: clk rises at index 3 + 4k
let dout_ok = 0
let dout_checked = 0
let dout_errors = -999
linearize v(v) v(dout)
set grid_plot = $curplot
let vh = {$tran_plot}.vh
let nq = length(v(dout))
let k = 12
let dout_errors = 0
let dout_checked = 0
while k le 193
  let nr = 3 + 4*k
  if nr + 3 lt nq
    let want = v(v)[nr - 1] gt vh
    let early = v(dout)[nr + 1] gt vh
    let late = v(dout)[nr + 3] gt vh
    if (early ne want) | (late ne want)
      let dout_errors = dout_errors + 1
    end
    let dout_checked = dout_checked + 1
  end
  let k = k + 1
end
let k = 2
while k le 9
  let nr = 3 + 4*k
  if v(dout)[nr + 1] gt vh
    let dout_errors = dout_errors + 1
  end
  let k = k + 1
end
let dout_ok = 0
if (dout_checked eq 182) & (dout_errors eq 0)
  let dout_ok = 1
end
setplot $tran_plot
let dout_ok = {$grid_plot}.dout_ok
let dout_checked = {$grid_plot}.dout_checked
let dout_errors = {$grid_plot}.dout_errors

* en falling mid-cycle, with dout and ready high
let ten = -1
let tdout_off = -1
let tready_off = -1
let trst_on = -1
let trstb_off = -1
meas tran ten when v(en)=$&vh fall=1
meas tran tdout_off when v(dout)=$&vh fall=last
meas tran tready_off when v(ready)=$&vh fall=last
meas tran trst_on when v(int_rst)=$&vh rise=last
meas tran trstb_off when v(int_rstb)=$&vh fall=last
let before = 0
let after = 0
let held = 0
meas tran dout_before find v(dout) at=38.148u
meas tran ready_before find v(ready) at=38.148u
meas tran rst_before find v(int_rst) at=38.148u
meas tran dout_after find v(dout) at=38.16u
meas tran ready_after find v(ready) at=38.16u
meas tran rst_after find v(int_rst) at=38.16u
meas tran rstb_after find v(int_rstb) at=38.16u
meas tran dout_end find v(dout) at=39.99u
meas tran ready_end find v(ready) at=39.99u
meas tran rst_end find v(int_rst) at=39.99u
if (dout_before gt vhi) & (ready_before gt vhi) & (rst_before lt vlo)
  let before = 1
end
if (dout_after lt vlo) & (ready_after lt vlo) & (rst_after gt vhi) & (rstb_after lt vlo)
  let after = 1
end
if (dout_end lt vlo) & (ready_end lt vlo) & (rst_end gt vhi)
  let held = 1
end
let en_low_ok = before * after * held
let en_to_out_ns = 999
if (ten gt 0) & (tdout_off gt ten) & (tready_off gt ten) & (trst_on gt ten) & (trstb_off gt ten)
  let t_a = (tdout_off + tready_off + abs(tdout_off - tready_off))/2
  let t_b = (trst_on + trstb_off + abs(trst_on - trstb_off))/2
  let en_to_out_ns = 1e9 * ((t_a + t_b + abs(t_a - t_b))/2 - ten)
end

* output edges, 10-90 %, and int_rst against int_rstb
let tr_rst = 999e-9
let tf_rst = 999e-9
let tr_rstb = 999e-9
let tf_rstb = 999e-9
let tr_dout = 999e-9
let tf_dout = 999e-9
let tr_ready = 999e-9
let trstb_on = -1
meas tran tf_rst trig v(int_rst) val=$&vhi fall=1 targ v(int_rst) val=$&vlo fall=1
meas tran tr_rstb trig v(int_rstb) val=$&vlo rise=1 targ v(int_rstb) val=$&vhi rise=1
meas tran tr_rst trig v(int_rst) val=$&vlo rise=last targ v(int_rst) val=$&vhi rise=last
meas tran tf_rstb trig v(int_rstb) val=$&vhi fall=last targ v(int_rstb) val=$&vlo fall=last
meas tran tr_dout trig v(dout) val=$&vlo rise=1 targ v(dout) val=$&vhi rise=1
meas tran tf_dout trig v(dout) val=$&vhi fall=1 targ v(dout) val=$&vlo fall=1
meas tran tr_ready trig v(ready) val=$&vlo rise=1 targ v(ready) val=$&vhi rise=1
meas tran trstb_on when v(int_rstb)=$&vh rise=1
let edge_max = tr_rst
foreach edge tf_rst tr_rstb tf_rstb tr_dout tf_dout tr_ready
  if $edge gt edge_max
    let edge_max = $edge
  end
end
let edge_max_ns = 1e9 * edge_max
let rst_skew_ns = 999
if (trst gt 0) & (trstb_on gt 0) & (trst_on gt 0) & (trstb_off gt 0)
  let skew_fall = abs(trstb_on - trst)
  let skew_rise = abs(trstb_off - trst_on)
  let rst_skew_ns = 1e9 * (skew_fall + skew_rise + abs(skew_fall - skew_rise))/2
end

* supply power, reset released, dout toggling
meas tran isup avg i(vsup) from=16u to=36u
let p_uw = -1e6 * isup * vsup

echo
print rst_release_cycles ready_cycles dout_ok dout_checked dout_errors en_low_ok
print en_to_out_ns edge_max_ns rst_skew_ns p_uw
let checks_failed = 0
if rst_release_cycles ne 34
  let checks_failed = checks_failed + 1
end
if ready_cycles ne 32
  let checks_failed = checks_failed + 1
end
if dout_ok ne 1
  let checks_failed = checks_failed + 1
end
if en_low_ok ne 1
  let checks_failed = checks_failed + 1
end
if edge_max_ns gt 1
  let checks_failed = checks_failed + 1
end
print checks_failed
.endc

.end
