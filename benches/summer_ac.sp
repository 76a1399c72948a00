summer coefficients: three copies in phi1, each driven at one input, top plates floating
vdd vdd 0 {vdd}
vss vss 0 0
vp1 phi1 0 {vdd}
vp1b phi1b 0 0
vp2 phi2 0 0
vp2b phi2b 0 {vdd}
vcm vcm 0 {vdd/2}
vx1 dx1 vcm dc 0 ac 1
vx2 dx2 vcm dc 0 ac 1
vu du vcm dc 0 ac 1

xsx1 dx1 vcm vcm vcm vcm vcm s1p s1n phi1 phi1b phi2 phi2b vcm vdd vss summer
xsx2 vcm vcm dx2 vcm vcm vcm s2p s2n phi1 phi1b phi2 phi2b vcm vdd vss summer
xsu vcm vcm vcm vcm du vcm s3p s3n phi1 phi1b phi2 phi2b vcm vdd vss summer

* dc paths for the floating top plates, far above the plates' impedance at 1 mhz
rs1p s1p vcm 1g
rs1n s1n vcm 1g
rs2p s2p vcm 1g
rs2n s2n vcm 1g
rs3p s3p vcm 1g
rs3n s3n vcm 1g

.control
set num_threads=1
ac lin 1 1meg 1meg
let ratio_x1 = mag(v(s1p))/mag(v(s3p))
let ratio_x2 = mag(v(s2p))/mag(v(s3p))
print ratio_x1 ratio_x2
.endc
