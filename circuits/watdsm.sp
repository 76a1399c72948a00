.subckt watdsm vinp vinn vrefp clk en trim0 trim1 trim2 trim3 imon dout ready vdd vss
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic vdd vss clkgen
xbias en trim0 trim1 trim2 trim3 imon bias_ok vgnr vgpr vbns vbps vbnc vbpc vdd vss bias
xvcm en int_rst vcm vcms vdd vss vcm
xint1 vinp vinn vrefp x1p x1n dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ int_rst int_rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int1
xint2 x1p x1n x2p x2n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ int_rst int_rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss int2
xsum x1p x1n x2p x2n vinp vinn sp sn phi1 phi1b phi2 phi2b vcms vdd vss summer
xcmp sp sn phic phi2d int_rstb v vb valid dacp dacpb dacn dacnb vdd vss comparator
xctl clk en bias_ok v dout ready int_rst int_rstb vdd vss ctrl
.ends
