capacitors of the integrators, the inverters' gate coupling and the summer at the corner, from their current at 1 mhz
* one source and one capacitor group each, bottom plate grounded as in the circuits
vcs1 ncs1 0 dc 0 ac 1
xcs1a ncs1 0 cap_cmim w=10u l=10u
xcs1b ncs1 0 cap_cmim w=10u l=10u
vci1 nci1 0 dc 0 ac 1
xci1a nci1 0 cap_cmim w=10u l=10u
xci1b nci1 0 cap_cmim w=10u l=10u
xci1c nci1 0 cap_cmim w=10u l=10u
xci1d nci1 0 cap_cmim w=10u l=10u
xci1e nci1 0 cap_cmim w=10u l=10u
xci1f nci1 0 cap_cmim w=10u l=10u
xci1g nci1 0 cap_cmim w=10u l=10u
xci1h nci1 0 cap_cmim w=10u l=10u
xci1i nci1 0 cap_cmim w=10u l=10u
xci1j nci1 0 cap_cmim w=10u l=10u
xci1k nci1 0 cap_cmim w=10u l=10u
xci1l nci1 0 cap_cmim w=10u l=10u
xci1m nci1 0 cap_cmim w=10u l=10u
xci1n nci1 0 cap_cmim w=10u l=10u
xci1o nci1 0 cap_cmim w=10u l=10u
xci1p nci1 0 cap_cmim w=10u l=10u
vccm1 nccm1 0 dc 0 ac 1
xccm1 nccm1 0 cap_cmim w=6.3u l=6.3u
vcs2 ncs2 0 dc 0 ac 1
xcs2 ncs2 0 cap_cmim w=8.1u l=8.1u
vci2 nci2 0 dc 0 ac 1
xci2 nci2 0 cap_cmim w=12.9u l=12.9u
vccm2 nccm2 0 dc 0 ac 1
xccm2 nccm2 0 cap_cmim w=2.9u l=2.9u
vca1 nca1 0 dc 0 ac 1
xca1 nca1 0 cap_cmim w=13.56u l=13.56u
vca2 nca2 0 dc 0 ac 1
xca2 nca2 0 cap_cmim w=14.63u l=14.63u
vcb3 ncb3 0 dc 0 ac 1
xcb3 ncb3 0 cap_cmim w=3.6u l=3.6u
vccn nccn 0 dc 0 ac 1
xccn nccn 0 cap_cmim w=8.2u l=8.2u
vccp nccp 0 dc 0 ac 1
xccp nccp 0 cap_cmim w=14.2u l=14.2u
vcrn ncrn 0 dc 0 ac 1
xcrn ncrn 0 cap_cmim w=11.6u l=11.6u
vcrp ncrp 0 dc 0 ac 1
xcrp ncrp 0 cap_cmim w=20u l=20u

.control
set num_threads=1
ac lin 1 1meg 1meg
foreach name cs1 ci1 ccm1 cs2 ci2 ccm2 ca1 ca2 cb3 ccn ccp crn crp
  let c_$name = mag(i(v$name))/(2*pi*1e6)
  print c_$name
end
.endc
