# Bias: cascode gate ripple

With 1 pF on vbnc and vbpc, the clocked int1 in the startup bench moved vbpc by 2 to 4.6 mV peak to
peak and vbnc by 2.1 mV. The int1 cascode gates see every output step and phase glitch through Cgd
(the PMOS cascodes are 24 um wide), and vbnc and vbpc are driven through the replicas' 28 kOhm and
83 kOhm resistors, not by a diode. Fix: 2 pF on vbnc and 3 pF on vbpc, which gives 0.95 and 1.5 mV
at tt. This cost 0.6 us of start-up at tt (vbpc charges from its 2.67 uA sink).
