startup bench: bias, vcm and int1 in reset, from a supply ramp and from en rising, then copy b clocked with the summer and comparator

.param tramp=1u ten=1u

* copy a: supply ramps from 0 v in 1 us with en tied high
vsa sa 0 pwl(0 0 {tramp} {vdd})
vdia sia 0 pwl(0 0 {tramp} {vdd})
vcma sva 0 pwl(0 0 {tramp} {vdd})
ren_a sa ena 1k
rt3a sa t3a 1k
rt0a 0 t0a 1k
rima ina ima 1k
eina ina 0 sa 0 0.5
xba ena t0a t0a t0a t3a ima oka vgnra vgpra vbnsa vbpsa vbnca vbpca sa 0 bias
xva ena hia vcma vcmsa sva 0 vcm
rinpa ina inpa 1k
rinna ina inna 1k
rrefa sa refpa 1k
rhia sia hia 1k
rloa 0 loa 1k
xia inpa inna refpa outpa outna loa hia loa hia hia loa hia loa loa hia loa hia hia loa
+ vgnra vgpra vbnsa vbpsa vbnca vbpca vcma sia 0 int1

* copy b: supply up, en rises at ten
vsb sb 0 {vdd}
vdib sib 0 {vdd}
vcmb svb 0 {vdd}
venb enbs 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren_b enbs enb 1k
rt3b sb t3b 1k
rt0b 0 t0b 1k
vimb imb 0 {vdd/2}
einb inb 0 sb 0 0.5
xbb enb t0b t0b t0b t3b imb okb vgnrb vgprb vbnsb vbpsb vbncb vbpcb sb 0 bias
xvb enb rstc vcmb vcmsb svb 0 vcm
rinpb inb inpb 1k
rinnb inb innb 1k
rrefb sb refpb 1k
* phases: static in the first run (phi1 high, phi2 low); the second run clocks copy b from tc and releases
* its reset at tc + 0.5 us, with the dac alternating, for the ripple on the bias lines
.param t=195.3125n tr=0.5n tc=100u
vp1 p1s 0 pulse({vdd} 0 {tc+0.5*t-4n} {tr} {tr} {0.5*t+4n-2*tr} {t})
vp1b p1bs 0 pulse(0 {vdd} {tc+0.5*t-4n} {tr} {tr} {0.5*t+4n-2*tr} {t})
vp1d p1ds 0 pulse({vdd} 0 {tc+0.5*t-2.5n} {tr} {tr} {0.5*t+4n-2*tr} {t})
vp1db p1dbs 0 pulse(0 {vdd} {tc+0.5*t-2.5n} {tr} {tr} {0.5*t+4n-2*tr} {t})
vp2 p2s 0 pulse(0 {vdd} {tc+0.5*t} {tr} {tr} {0.5*t-4n} {t})
vp2b p2bs 0 pulse({vdd} 0 {tc+0.5*t} {tr} {tr} {0.5*t-4n} {t})
vp2d p2ds 0 pulse(0 {vdd} {tc+0.5*t+1.5n} {tr} {tr} {0.5*t-4n} {t})
vp2db p2dbs 0 pulse({vdd} 0 {tc+0.5*t+1.5n} {tr} {tr} {0.5*t-4n} {t})
vdp dps 0 pulse(0 {vdd} {tc+0.5*t+3n} {tr} {tr} {0.5*t-6n} {2*t})
vdpb dpbs 0 pulse({vdd} 0 {tc+0.5*t+3n} {tr} {tr} {0.5*t-6n} {2*t})
vdn dns 0 pulse(0 {vdd} {tc+1.5*t+3n} {tr} {tr} {0.5*t-6n} {2*t})
vdnb dnbs 0 pulse({vdd} 0 {tc+1.5*t+3n} {tr} {tr} {0.5*t-6n} {2*t})
vrst rsts 0 pwl(0 {vdd} {tc+0.5u} {vdd} {tc+0.5u+1n} 0)
vrstb rstbs 0 pwl(0 0 {tc+0.5u} 0 {tc+0.5u+1n} {vdd})
rc1 p1s p1 200
rc2 p1bs p1b 200
rc3 p1ds p1d 200
rc4 p1dbs p1db 200
rc5 p2s p2 200
rc6 p2bs p2b 200
rc7 p2ds p2d 200
rc8 p2dbs p2db 200
rc9 dps dp 200
rc10 dpbs dpb 200
rc11 dns dn 200
rc12 dnbs dnb 200
rc13 rsts rstc 200
rc14 rstbs rstbc 200
xib inpb innb refpb outpb outnb dp dpb dn dnb p1 p1b p1d p1db p2 p2b p2d p2db rstc rstbc
+ vgnrb vgprb vbnsb vbpsb vbncb vbpcb vcmb sib 0 int1

* summer and comparator on copy b, so that vcms takes the kickback. x2 is held at mid-supply through
* 1 kohm, and the comparator has its own supply so that iq_clocked_ua stays int1's
vdcb scb 0 {vdd}
rc15 p1bs phic 200
rx2p inb x2pb 1k
rx2n inb x2nb 1k
xsb outpb outnb x2pb x2nb inpb innb spb snb p1 p1b p2 p2b vcmsb scb 0 summer
xcb spb snb phic p2d rstbc qc qbc validc dcp dcpb dcn dcnb scb 0 comparator
xlc1 qc 0 cparasitic c=10f
xlc2 qbc 0 cparasitic c=10f
xlc3 validc 0 cparasitic c=10f
xlc4 dcp 0 cparasitic c=20f
xlc5 dcpb 0 cparasitic c=20f
xlc6 dcn 0 cparasitic c=20f
xlc7 dcnb 0 cparasitic c=20f
.ic v(qc)=0 v(qbc)={vdd}

* int2 on the bias lines: two inverters as int1's and its cmfb tail, in reset
xla1 vbpsa 0 cparasitic c=100f  $ estimate: two 24u starving gates, 50 ff each
xla2 vbnsa 0 cparasitic c=70f  $ estimate: two 8u starving gates (20 ff) and the cmfb tail (up to 30 ff)
xla3 vgnra 0 cparasitic c=600f  $ refresh (200 ff) and coupling (100 ff) caps of two inverters, on vgnr in reset
xla4 vgpra 0 cparasitic c=1.8p  $ refresh (600 ff) and coupling (300 ff) caps of two inverters
xla5 vbnca 0 cparasitic c=40f  $ estimate: nmos cascode gates, 20 ff an inverter
xla6 vbpca 0 cparasitic c=120f  $ estimate: pmos cascode gates, 58 ff an inverter
xlb1 vbpsb 0 cparasitic c=100f
xlb2 vbnsb 0 cparasitic c=70f
xlb3 vgnrb 0 cparasitic c=600f
xlb4 vgprb 0 cparasitic c=1.8p
xlb5 vbncb 0 cparasitic c=40f
xlb6 vbpcb 0 cparasitic c=120f

* vcm buffer loop
* broken at the inverting input: 100 mohm closes the loop at dc and 10 uf brings the test signal above
* 0.2 hz. the load is the output switch, vcm's 3 pf and an estimate of its wiring
vsl sl 0 {vdd}
vrefl refl 0 {vdd/2}
xbl refl innl drivel sl 0 sl 0 vcm_buffer
xtl drivel outl sl 0 sl 0 tgate wn=1u wp=2u
xcl outl 0 cap_cmim w=44.7u l=44.7u
xlw outl 0 cparasitic c=200f  $ estimate: vcm's wiring to int1, int2 and the boost
rl outl innl 100meg
cl innl acl 10u
vacl acl 0 dc 0 ac 1

* rshunt: 1 tohm from every node gives the summer's floating top plates, open in phi1, a defined
* operating point; 1 pa at 1 v is far under any current measured here
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save i(vdia) i(vdib) v(vcma) v(vcmb) v(vcmsa) v(vcmsb) v(oka) v(okb) v(sb) i(vsb) i(vcmb) i(vimb)
save @n.xvb.xsn.nsg13_lv_nmos[ids] @n.xvb.xssn.nsg13_lv_nmos[ids]
save @n.xvb.xbuf.xnb.nsg13_lv_nmos[ids] @n.xvb.xbuf.xtail.nsg13_lv_nmos[ids] @n.xvb.xbuf.xsink.nsg13_lv_nmos[ids]
save v(outl) v(innl)
save v(vgnrb) v(vgprb) v(vbnsb) v(vbpsb) v(vbncb) v(vbpcb)
* 1 ns maximum step: at tt (circuits of 121dada) t_start_us read 2.0235, against 2.0234 with 0.5 ns;
* longer steps delay the start from the supply ramp (2.5 ns: 2.0285, 5 ns: 2.0500, 20 ns: 2.0881).
* ending at 10 us instead of 14 us moved t_start_us by 0.4 ns and vcm_err_mv by 0.03 mV at tt, nothing
* past the fourth digit at ff_hot, and saved about 15 s
tran 5n 10u 0 1n

let ia = -i(vdia)
let ib = -i(vdib)
meas tran ia_end avg ia from=8u to=10u
meas tran ib_end avg ib from=8u to=10u
meas tran vcma_end avg v(vcma) from=8u to=10u
meas tran vcmb_end avg v(vcmb) from=8u to=10u
let ea = abs(ia - ia_end) - 0.1*ia_end
let eb = abs(ib - ib_end) - 0.1*ib_end
meas tran vcmsa_end avg v(vcmsa) from=8u to=10u
meas tran vcmsb_end avg v(vcmsb) from=8u to=10u
let ca = abs(v(vcma) - vcma_end) - 0.01*vcma_end
let cb = abs(v(vcmb) - vcmb_end) - 0.01*vcmb_end
let csa = abs(v(vcmsa) - vcmsa_end) - 0.01*vcmsa_end
let csb = abs(v(vcmsb) - vcmsb_end) - 0.01*vcmsb_end
* a failed time measure keeps its -1, and its figure the failing sentinel 999
let ta = -1
let tb = -1
let tca = -1
let tcb = -1
let tcsa = -1
let tcsb = -1
let toka = -1
let tokb = -1
meas tran ta when ea=0 cross=last
meas tran tb when eb=0 cross=last
meas tran tca when ca=0 cross=last
meas tran tcb when cb=0 cross=last
meas tran tcsa when csa=0 cross=last
meas tran tcsb when csb=0 cross=last
meas tran toka when v(oka)=0.6 rise=last
meas tran tokb when v(okb)=0.6 rise=last
meas tran okb_off max v(okb) from=0 to=0.9u
meas tran ioff avg i(vsb) from=0.5u to=0.9u
meas tran ioffv avg i(vcmb) from=0.5u to=0.9u
meas tran vcm_off max v(vcmb) from=0.5u to=0.9u
meas tran ibias avg i(vsb) from=8u to=10u
meas tran ivcm avg i(vcmb) from=8u to=10u
meas tran imon avg i(vimb) from=8u to=10u
* each divider's current through its bottom switch, the same in reset and running, and the buffer's
* three branches
meas tran ivmain avg @n.xvb.xsn.nsg13_lv_nmos[ids] from=8u to=10u
meas tran ivref avg @n.xvb.xbuf.xnb.nsg13_lv_nmos[ids] from=8u to=10u
meas tran ivtail avg @n.xvb.xbuf.xtail.nsg13_lv_nmos[ids] from=8u to=10u
meas tran ivsink avg @n.xvb.xbuf.xsink.nsg13_lv_nmos[ids] from=8u to=10u
meas tran ivsum avg @n.xvb.xssn.nsg13_lv_nmos[ids] from=8u to=10u
meas tran vsup avg v(sb) from=8u to=10u


let t_start_us = 999
let vcm_settle_us = 999
let ok_delay_us = 999
let vcms_settle_us = 999
if (ta > 0) & (tb > 0)
  let t_start_us = 1e6*max(ta, tb - 1u)
end
if (tca > 0) & (tcb > 0)
  let vcm_settle_us = 1e6*max(tca, tcb - 1u)
end
if (tcsa > 0) & (tcsb > 0)
  let vcms_settle_us = 1e6*max(tcsa, tcsb - 1u)
end
if (toka > 0) & (tokb > 0) & (okb_off < 0.1)
  let ok_delay_us = 1e6*max(toka, tokb - 1u)
end
let iq_ua = 1e6*ib_end/2
let ibias_ua = -1e6*ibias
let ivcm_reset_ua = -1e6*ivcm
let ivcm_buffer_ua = 1e6*(ivref + ivtail + ivsink)
let ivcm_main_ua = 1e6*ivmain + ivcm_buffer_ua
let ivcms_ua = 1e6*ivsum
let imon_ua = -1e6*imon
let ioff_na = -1e9*(ioff + ioffv)
let vcm_err_mv = 1e3*(vcmb_end - 0.5*vsup)
print t_start_us vcm_settle_us vcms_settle_us ok_delay_us iq_ua ibias_ua ivcm_reset_ua ivcm_main_ua ivcm_buffer_ua ivcms_ua imon_ua
print vcm_err_mv ioff_na

alterparam tc=3.5u
reset
* 4 ns maximum step: at tt (121dada) ripple_mv read 1.0420 and iq_clocked_ua 8.1416 at 5 ns, against
* 1.0411 and 8.1390 with 0.25 ns. at 5 ns the run with the buffered vcm (cbef8df) stopped on 'timestep
* too small' at 5.94 us at tt, and at 4 ns it ran through
* run on to 7.5 us so that vcm and vcms, released from the reset boost at 4 us, have settled for the
* last four cycles
tran 0.5n 7.5u 0 4n
meas tran rip_vgnr pp v(vgnrb) from=4.5u to=5.5u
meas tran rip_vgpr pp v(vgprb) from=4.5u to=5.5u
meas tran rip_vbns pp v(vbnsb) from=4.5u to=5.5u
meas tran rip_vbps pp v(vbpsb) from=4.5u to=5.5u
meas tran rip_vbnc pp v(vbncb) from=4.5u to=5.5u
meas tran rip_vbpc pp v(vbpcb) from=4.5u to=5.5u
meas tran iclk avg i(vdib) from=4.5u to=5.5u
let tw = 7.5u - 4*195.3125n
meas tran ivcmr avg i(vcmb) from=$&tw to=7.5u
meas tran vcmr avg v(vcmb) from=$&tw to=7.5u
meas tran vcmsr avg v(vcmsb) from=$&tw to=7.5u
meas tran vsupr avg v(sb) from=$&tw to=7.5u
* ripple: the largest peak-to-peak within one cycle over the last four
let rip_vcm = 0
let rip_vcms = 0
let k = 1
while k <= 4
  let tw0 = 7.5u - k*195.3125n
  let tw1 = tw0 + 195.3125n
  let pv = 999
  let ps = 999
  meas tran pv pp v(vcmb) from=$&tw0 to=$&tw1
  meas tran ps pp v(vcmsb) from=$&tw0 to=$&tw1
  let rip_vcm = max(rip_vcm, pv)
  let rip_vcms = max(rip_vcms, ps)
  let k = k + 1
end
let ripple_mv = 1e3*max(max(max(rip_vgnr, rip_vgpr), max(rip_vbns, rip_vbps)), max(rip_vbnc, rip_vbpc))
let vcm_ripple_mv = 1e3*rip_vcm
let vcms_ripple_mv = 1e3*rip_vcms
let iq_clocked_ua = -1e6*iclk/2
let ivcm_ua = -1e6*ivcmr
let vcm_run_err_mv = 1e3*(vcmr - 0.5*vsupr)
let vcms_err_mv = 1e3*(vcmsr - 0.5*vsupr)
print ripple_mv vcm_ripple_mv vcms_ripple_mv iq_clocked_ua ivcm_ua vcm_run_err_mv vcms_err_mv

* vcm buffer loop gain, inverting, so its phase starts at 180 deg
ac dec 50 10 1g
let loop = v(outl)/v(innl)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
let ugf = -1
let pm = -1
let a0 = -1
meas ac ugf when loop_db=0 fall=1
meas ac pm find loop_deg at=$&ugf
meas ac a0 find loop_db at=100
let vcm_pm_deg = pm
let vcm_ugf_mhz = 1e-6*ugf
let vcm_loop_db = a0
if ugf <= 0
  let vcm_pm_deg = -1
end
print vcm_pm_deg vcm_ugf_mhz vcm_loop_db
.endc
.end
