clkgen bench: phases, non-overlap, delays, edges and power at 45 % and 55 % clk duty

.param tclk=195.3125n

* two copies, one per duty, each on its own supply
vdd_45 vdd_45 0 {vdd}
vdd_55 vdd_55 0 {vdd}
vss vss 0 0

* clk pin: 1 kohm source with 0.3 ns edges
vclk_45 src_45 0 pulse(0 {vdd} 5n 0.3n 0.3n {0.45*tclk-0.3n} {tclk})
vclk_55 src_55 0 pulse(0 {vdd} 5n 0.3n 0.3n {0.55*tclk-0.3n} {tclk})
rclk_45 src_45 clk_45 1k
rclk_55 src_55 clk_55 1k

xdut_45 clk_45 phi1_45 phi1b_45 phi1d_45 phi1db_45 phi2_45 phi2b_45 phi2d_45 phi2db_45 phic_45 vdd_45 vss clkgen
xdut_55 clk_55 phi1_55 phi1b_55 phi1d_55 phi1db_55 phi2_55 phi2b_55 phi2d_55 phi2db_55 phic_55 vdd_55 vss clkgen

* each line's load in the macro: switch gates counted from the netlists at 1.31 fF/um (nmos) and
* 1.10 fF/um (pmos), int1's extracted wiring, and 40 fF of routing between the blocks (20 fF for phic,
* which only reaches the comparator beside clkgen)
xl1a phi1_45 vss cparasitic c=107f
xl2a phi1b_45 vss cparasitic c=126f
xl3a phi1d_45 vss cparasitic c=107f
xl4a phi1db_45 vss cparasitic c=117f
xl5a phi2_45 vss cparasitic c=135f
xl6a phi2b_45 vss cparasitic c=160f
xl7a phi2d_45 vss cparasitic c=48f
xl8a phi2db_45 vss cparasitic c=41f
xl9a phic_45 vss cparasitic c=29f
xl1b phi1_55 vss cparasitic c=107f
xl2b phi1b_55 vss cparasitic c=126f
xl3b phi1d_55 vss cparasitic c=107f
xl4b phi1db_55 vss cparasitic c=117f
xl5b phi2_55 vss cparasitic c=135f
xl6b phi2b_55 vss cparasitic c=160f
xl7b phi2d_55 vss cparasitic c=48f
xl8b phi2db_55 vss cparasitic c=41f
xl9b phic_55 vss cparasitic c=29f

* test currents for the output resistance, off in the transient
itesth phi2_45 vss dc 0
itestl phi1_45 vss dc 0

* rshunt: 1 pS from every node; at ss and -40 C the operating point failed without it
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vdd_45) i(vdd_45) i(vdd_55) v(phi1_45) v(phi1b_45) v(phi1d_45) v(phi1db_45) v(phi2_45) v(phi2b_45) v(phi2d_45) v(phi2db_45) v(phic_45)
save v(phi1_55) v(phi1b_55) v(phi1d_55) v(phi1db_55) v(phi2_55) v(phi2b_55) v(phi2d_55) v(phi2db_55) v(phic_55)
* 20 ps maximum step: at tt (121dada) nonoverlap12_ns, delay1_ns, edge_ns and clk_p_uw read 2.0841, 1.3928,
* 0.2960 and 27.490, against 2.0846, 1.3936, 0.2954 and 27.473 with 10 ps (100 ps moved them 5 ps and 0.2 %)
tran 20p 600n 0 20p

let vsup = v(vdd_45)[0]
let mid = 0.5*vsup
let lo = 0.1*vsup
let hi = 0.9*vsup
let t0 = 2*195.3125e-9
let t1 = 3*195.3125e-9

let nov12 = 2.25
let nov21 = 2.25
let delay1 = 1.5
let delay2 = 1.5
let edge = 0
let skew = 0
let power = 0

foreach s _45 _55
  let tp1r = -1
  let tp1f = -1
  let tp1dr = -1
  let tp1df = -1
  let tp2r = -1
  let tp2f = -1
  let tp2dr = -1
  let tp2df = -1
  meas tran tp1r when v(phi1$s)=$&mid rise=1 td=$&t0
  meas tran tp1f when v(phi1$s)=$&mid fall=1 td=$&t0
  meas tran tp1dr when v(phi1d$s)=$&mid rise=1 td=$&t0
  meas tran tp1df when v(phi1d$s)=$&mid fall=1 td=$&t0
  meas tran tp2r when v(phi2$s)=$&mid rise=1 td=$&t0
  meas tran tp2f when v(phi2$s)=$&mid fall=1 td=$&t0
  meas tran tp2dr when v(phi2d$s)=$&mid rise=1 td=$&t0
  meas tran tp2df when v(phi2d$s)=$&mid fall=1 td=$&t0

  let n12 = (tp2r - tp1df)*1e9
  let n21 = (tp1r - tp2df)*1e9
  let d1r = (tp1dr - tp1r)*1e9
  let d1f = (tp1df - tp1f)*1e9
  let d2r = (tp2dr - tp2r)*1e9
  let d2f = (tp2df - tp2f)*1e9
  if (tp1r < 0) or (tp1f < 0) or (tp1dr < 0) or (tp1df < 0) or (tp2r < 0) or (tp2f < 0) or (tp2dr < 0) or (tp2df < 0)
    let n12 = -999
    let n21 = -999
    let d1r = -999
    let d2r = -999
  end
  echo "duty$s: nonoverlap12 $&n12 nonoverlap21 $&n21 delay1 rise $&d1r fall $&d1f delay2 rise $&d2r fall $&d2f"
  if abs(n12 - 2.25) > abs(nov12 - 2.25)
    let nov12 = n12
  end
  if abs(n21 - 2.25) > abs(nov21 - 2.25)
    let nov21 = n21
  end
  if abs(d1r - 1.5) > abs(delay1 - 1.5)
    let delay1 = d1r
  end
  if abs(d1f - 1.5) > abs(delay1 - 1.5)
    let delay1 = d1f
  end
  if abs(d2r - 1.5) > abs(delay2 - 1.5)
    let delay2 = d2r
  end
  if abs(d2f - 1.5) > abs(delay2 - 1.5)
    let delay2 = d2f
  end

  foreach n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic
    let er = 999e-9
    let ef = 999e-9
    meas tran er trig v($n$s) val=$&lo rise=1 td=$&t0 targ v($n$s) val=$&hi rise=1 td=$&t0
    meas tran ef trig v($n$s) val=$&hi fall=1 td=$&t0 targ v($n$s) val=$&lo fall=1 td=$&t0
    if er > edge*1e-9
      let edge = er*1e9
    end
    if ef > edge*1e-9
      let edge = ef*1e9
    end
  end

  foreach n phi1 phi1d phi2 phi2d
    let tr = -1
    let tf = -1
    let cf = 1
    let cr = 1
    meas tran tr when v($n$s)=$&mid rise=1 td=$&t0
    meas tran tf when v($n$s)=$&mid fall=1 td=$&t0
    meas tran cf when v({$n}b$s)=$&mid fall=1 td=$&t0
    meas tran cr when v({$n}b$s)=$&mid rise=1 td=$&t0
    let sk = max(abs(cf - tr), abs(cr - tf))*1e9
    if sk > skew
      let skew = sk
    end
  end
  let tr = -1
  let tf = -1
  let cf = 1
  let cr = 1
  meas tran tr when v(phi1$s)=$&mid rise=1 td=$&t0
  meas tran tf when v(phi1$s)=$&mid fall=1 td=$&t0
  meas tran cf when v(phic$s)=$&mid fall=1 td=$&t0
  meas tran cr when v(phic$s)=$&mid rise=1 td=$&t0
  let sk = max(abs(cf - tr), abs(cr - tf))*1e9
  if sk > skew
    let skew = sk
  end

  let iav = 1
  meas tran iav avg i(vdd$s) from=$&t0 to=$&t1
  let pw = -iav*vsup*1e6
  if pw > power
    let power = pw
  end
  if iav > 0
    let power = 999
  end
end

echo "nonoverlap12_ns = $&nov12"
echo "nonoverlap21_ns = $&nov21"
echo "delay1_ns = $&delay1"
echo "delay2_ns = $&delay2"
echo "edge_ns = $&edge"
echo "skew_ns = $&skew"
echo "clk_p_uw = $&power"

* output resistance of the 4u/2u final stage, high (phi2) and low (phi1), from two operating points
* with clk held low: 50 uA drawn from phi2 and pushed into phi1
* (the first point's values are carried as strings: the second op opens a new plot)
op
let vhigh0 = v(phi2_45)
let vlow0 = v(phi1_45)
set vhigh = "$&vhigh0"
set vlow = "$&vlow0"
alter @itesth[dc] = 50u
alter @itestl[dc] = -50u
op
let rout_high_ohm = ($vhigh - v(phi2_45))/50u
let rout_low_ohm = (v(phi1_45) - $vlow)/50u
if ($vhigh < 0.9*v(vdd_45)) or ($vlow > 0.1*v(vdd_45))
  let rout_high_ohm = 999
  let rout_low_ohm = 999
end
echo "rout_high_ohm = $&rout_high_ohm"
echo "rout_low_ohm = $&rout_low_ohm"
.endc
.end
