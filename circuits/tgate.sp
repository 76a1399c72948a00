.subckt tgate a b en enb vdd vss wn=0.5u wp=1u
xn a en b vss sg13_lv_nmos w={wn} l=0.13u  $ minimum length, width set by the caller
xp a enb b vdd sg13_lv_pmos w={wp} l=0.13u  $ twice the nmos width to even out ron across the swing
.ends
