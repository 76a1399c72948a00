.include tgate.sp

.subckt summer x1p x1n x2p x2n up un sp sn phi1 phi1b phi2 phi2b vcm vdd vss
* p side: tracks a1 x1 + a2 x2 + u in phi1, both plates at vcm in phi2
xa1p sp a1p cap_cmim w=13.56u l=13.56u  $ ca1 = a1 k1 cb3 = 13.9 x 20 ff (area and edge terms of the kit's model)
xa2p sp a2p cap_cmim w=14.63u l=14.63u  $ ca2 = a2 k2 cb3 = 16.15 x 20 ff
xb3p sp b3p cap_cmim w=3.6u l=3.6u  $ cb3 = 20 ff, kept above the mim's smallest useful size
xs1 a1p x1p phi1 phi1b vdd vss tgate wn=1u wp=2u  $ ~60 kohm at mid-rail at ss_cold: 17 ns on 0.3 pf, settles within phi1
xs2 a2p x2p phi1 phi1b vdd vss tgate wn=1u wp=2u
xs3 b3p up phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u  $ minimum: 20 ff
xs4 a1p vcm phi2 phi2b vdd vss tgate wn=1u wp=2u
xs5 a2p vcm phi2 phi2b vdd vss tgate wn=1u wp=2u
xs6 b3p vcm phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xs7 sp vcm phi2 phi2b vdd vss tgate wn=1u wp=2u

* n side
xa1n sn a1n cap_cmim w=13.56u l=13.56u
xa2n sn a2n cap_cmim w=14.63u l=14.63u
xb3n sn b3n cap_cmim w=3.6u l=3.6u
xs8 a1n x1n phi1 phi1b vdd vss tgate wn=1u wp=2u
xs9 a2n x2n phi1 phi1b vdd vss tgate wn=1u wp=2u
xs10 b3n un phi1 phi1b vdd vss tgate wn=0.3u wp=0.6u
xs11 a1n vcm phi2 phi2b vdd vss tgate wn=1u wp=2u
xs12 a2n vcm phi2 phi2b vdd vss tgate wn=1u wp=2u
xs13 b3n vcm phi2 phi2b vdd vss tgate wn=0.3u wp=0.6u
xs14 sn vcm phi2 phi2b vdd vss tgate wn=1u wp=2u

* wire and plate loads
xw1 sp vss cparasitic c=10f  $ assumed: top-plate fringe and wire to the comparator
xw2 sn vss cparasitic c=10f
xw3 a1p vss cparasitic c=15f  $ assumed: 5% bottom-plate parasitic
xw4 a1n vss cparasitic c=15f
xw5 a2p vss cparasitic c=17f
xw6 a2n vss cparasitic c=17f
.ends
