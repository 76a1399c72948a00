# int1 layout: p and n halves that the channel loaded unequally

With the inputs out of the channel (commit 993941a), stab1 at ss_cold on the extraction read
int1_cm_stability 37 cycles (24 allowed; 25 at commit 2097e76, 8 on the schematic). kc had risen from
0.41 to 0.53, but the output common mode no longer settled: from cycle 10 on it swung by about 3 mV
with the bench's decision pattern (+1, -1, -1, +1), about a -3.6 mV mean, so its peaks stayed beyond
the 5 mV band (cm.log of that run; on the schematic it stayed within 0.1 mV of a -2.6 mV mean).

Cause: the channel was not the same for the two halves. Each net's track spanned only its own pins and
the ports sat at the left edge, so a p net and its n partner had different neighbours: tp-bp 7.0 fF
against tn-bn 5.1 fF (a 0.7 % difference between the two sampling capacitors, which turns each dac
decision partly into common-mode charge), vbps-bn 6.1 fF against vbps-bp 0.1 fF, outp-vgnr 10.5 fF
against outn-vgnr 7.5 fF, and the dac gate lines of one side ran along the whole cell.

Fix (commit 5f30ec2): the channel is drawn mirror-symmetric. Every span takes its mirror image (a
pair's partner's), a pair shares a track, bp and bn, which meet at the axis, take two neighbouring
tracks with free tracks outside them, and the n half's dac gates and output leave at the right edge.
The largest p-n difference left in the extraction is outp-vss against outn-vss (63.4 and 66.2 fF),
from the lanes above the strip. stab1 at ss_cold then read 8 cycles (kc 0.54), and 8 at tt.

The sense node m's couplings to the transconductor's output and mirror went with the quiet tracks of
commit 993941a (m-vcf 7.2 to under 0.3 fF, m-od 6.7 to 2.4 fF), and kc rose from 0.41 to 0.53 at
ss_cold. Cutting m's wiring further, from 36.9 to 25.8 fF (commit 3a92183: its pins reach its track on
metal5), did not raise kc (stab1 at tt, ss_cold and ff_hot: 0.435, 0.542, 0.343 at commit 58ed03a;
0.421, 0.534, 0.332 at 3a92183), most likely because m-rfp and m-rfn, which went from 5.9 to 1.9 fF each,
sense the outputs in phi2 as the refresh caps do.
