.include inv.sp
.include int1_net.sp

.subckt int1 inp inn refp outp outn dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss
xnet inp inn refp outp outn dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss vgp vgn vcf int1_net
* the inverters' vcm port is the loop's output vcf
xip vgp outp vgnr vgpr vcf vbns vbps vbnc vbpc phi2 phi2b phi1 phi1b rst rstb vdd vss inv
xin vgn outn vgnr vgpr vcf vbns vbps vbnc vbpc phi2 phi2b phi1 phi1b rst rstb vdd vss inv
.ends
